* ----------------------------------------------------------------------
* tuning_replica.spice  replica pairs against the reference current
* ----------------------------------------------------------------------

.subckt tuning_replica VDD VSS TAPP TAPN CENTRE DP DN LOWER RAISE NBIAS PBIAS

* ----------------------------------------------------------------------
* Replica pairs
* ----------------------------------------------------------------------
* Separate instances, so each device takes its own mismatch draw.
* Thirty-two half-width copies a side, the halves of the core's pair
* copies, hold the replica's share of the edge spread to about 1 % sigma.
XMP1    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP2    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP3    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP4    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP5    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP6    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP7    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP8    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP9    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP10   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP11   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP12   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP13   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP14   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP15   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP16   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP17   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP18   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP19   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP20   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP21   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP22   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP23   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP24   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP25   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP26   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP27   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP28   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP29   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP30   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP31   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMP32   DP      TAPP    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core

XMN1    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN2    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN3    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN4    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN5    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN6    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN7    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN8    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN9    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN10   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN11   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN12   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN13   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN14   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN15   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN16   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN17   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN18   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN19   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN20   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN21   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN22   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN23   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN24   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN25   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN26   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN27   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN28   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN29   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN30   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN31   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core
XMN32   DN      TAPN    VSS     VSS  sg13_lv_nmos  w=0.75u l=1.5u  ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u   $ half pair device of the core

* ----------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------
* Thirty-two units against the two of I_T, m = 16. The units are 8u/4u
* for a quarter of the ratio error of 4u/2u units.
XMR1    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR2    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR3    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR4    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR5    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR6    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR7    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR8    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR9    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR10   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR11   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR12   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR13   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR14   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR15   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR16   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR17   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR18   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR19   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR20   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR21   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR22   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR23   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR24   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR25   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR26   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR27   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR28   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR29   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR30   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR31   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long
XMR32   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ PBIAS unit, long

* ----------------------------------------------------------------------
* Drain loads
* ----------------------------------------------------------------------
XMLP    DP      LOAD    VDD     VDD  sg13_lv_pmos  w=192u  l=2u    ng=24 as=65.28p  ad=65.28p  ps=400.3u  pd=400.3u  $ 8 um fingers, 15 to 250 uA saturated at 0.38 V
XMLN    DN      LOAD    VDD     VDD  sg13_lv_pmos  w=192u  l=2u    ng=24 as=65.28p  ad=65.28p  ps=400.3u  pd=400.3u  $ matched to XMLP

* XRD sets the error gain at DP and carries no current at balance.
XRD     DP      DN      VSS          rppd          w=2u    l=30.8u                                                     $ 4 kOhm, halved with k doubled

* ----------------------------------------------------------------------
* Drain servo
* ----------------------------------------------------------------------
* Holds DN at the string centre, so the replica drains sit at the node
* common mode as the core pair drains do. The output is a current-mirror
* stage, because fingered loads need LOAD anywhere from 0.45 V up to
* 0.35 V under VDD, which no follower reaches.
XMST    STAIL   NBIAS   VSS     VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ NBIAS unit, 5 uA
XMSA    SENSE   DN      STAIL   VSS  sg13_lv_nmos  w=16u   l=4u    ng=2 as=5.44p   ad=5.44p   ps=33.36u  pd=33.36u  $ weak inversion, tail headroom
XMSB    MEAN    CENTRE  STAIL   VSS  sg13_lv_nmos  w=16u   l=4u    ng=2 as=5.44p   ad=5.44p   ps=33.36u  pd=33.36u  $ matched to XMSA
XMDS    SENSE   SENSE   VDD     VDD  sg13_lv_pmos  w=4u    l=4u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ long, for a small offset from Vds
XMDM    MEAN    MEAN    VDD     VDD  sg13_lv_pmos  w=4u    l=4u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ matched to XMDS
XMOS    LOAD    SENSE   VDD     VDD  sg13_lv_pmos  w=4u    l=4u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ copy of XMDS, lifts LOAD
XMOM    TURN    MEAN    VDD     VDD  sg13_lv_pmos  w=4u    l=4u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ copy of XMDM
XMNT    TURN    TURN    VSS     VSS  sg13_lv_nmos  w=2u    l=8u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long, LOAD swings against TURN
XMNL    LOAD    TURN    VSS     VSS  sg13_lv_nmos  w=2u    l=8u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ copy of XMNT, pulls LOAD down
* The loads form a second gain stage, so the Miller capacitors are split
* across both loads and keep the two drains equally loaded.
XCSP    LOAD    DP                   cap_cmim      w=31.6u l=31.6u                                                     $ 1.5 pF
XCSN    LOAD    DN                   cap_cmim      w=31.6u l=31.6u                                                     $ 1.5 pF

* ----------------------------------------------------------------------
* Overrun detector
* ----------------------------------------------------------------------
* With VTUNE far too high the replica outruns its loads and both drains
* fall into triode. The difference current then looks too small and the
* loop would hold VTUNE there. XML pulls LOWER down once DN is a
* threshold below the string centre.
XML     LOWER   CENTRE  DN      VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ off at balance

* ----------------------------------------------------------------------
* Start-up detector
* ----------------------------------------------------------------------
* With VTUNE near VSS the replica is off, I_ref lifts DP to VDD and the
* amplifier input pair can no longer turn its output device off. XMH
* raises RAISE once DP is a threshold above the string centre.
XMH     RAISE   CENTRE  DP      VDD  sg13_lv_pmos  w=4u    l=1u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ off at balance
XMHB    RAISE   NBIAS   VSS     VSS  sg13_lv_nmos  w=0.2u  l=2u    ng=1 as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u   $ weak hold-down, about 1 uA

.ends tuning_replica
