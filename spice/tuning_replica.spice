* ----------------------------------------------------------------------
* tuning_replica.spice  replica pairs against the reference current
* ----------------------------------------------------------------------

.subckt tuning_replica VDD VSS TAPP TAPN CENTRE DP DN LOWER RAISE NBIAS PBIAS

* ----------------------------------------------------------------------
* Replica pairs
* ----------------------------------------------------------------------
* Separate instances, so each device takes its own mismatch draw.
XMP1    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMP2    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMP3    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMP4    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMP5    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMP6    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMP7    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMP8    DP      TAPP    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core

XMN1    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMN2    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMN3    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMN4    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMN5    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMN6    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMN7    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core
XMN8    DN      TAPN    VSS     VSS  sg13_lv_nmos  w=1u    l=1u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ pair device of the core

* ----------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------
* Sixteen units against the two of I_T, m = 8.
XMR1    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR2    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR3    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR4    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR5    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR6    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR7    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR8    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR9    DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR10   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR11   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR12   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR13   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR14   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR15   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit
XMR16   DP      PBIAS   VDD     VDD  sg13_lv_pmos  w=4u    l=2u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ PBIAS unit

* ----------------------------------------------------------------------
* Drain loads
* ----------------------------------------------------------------------
XMLP    DP      LOAD    VDD     VDD  sg13_lv_pmos  w=96u   l=2u    ng=1 as=32.64p  ad=32.64p  ps=192.7u  pd=192.7u  $ In to 120 uA, saturated at 0.38 V
XMLN    DN      LOAD    VDD     VDD  sg13_lv_pmos  w=96u   l=2u    ng=1 as=32.64p  ad=32.64p  ps=192.7u  pd=192.7u  $ matched to XMLP

* XRD sets the error gain at DP and carries no current at balance.
XRD     DP      DN      VSS          rppd          w=2u    l=61.6u                                                     $ 8 kOhm, loop gain against offset

* ----------------------------------------------------------------------
* Drain servo
* ----------------------------------------------------------------------
* Holds DN at the string centre, so the replica drains sit at the node
* common mode as the core pair drains do.
XMST    STAIL   NBIAS   VSS     VSS  sg13_lv_nmos  w=0.2u  l=2u    ng=1 as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u   $ about 1 uA from NBIAS
XMSA    SMIR    DN      STAIL   VSS  sg13_lv_nmos  w=16u   l=4u    ng=1 as=5.44p   ad=5.44p   ps=32.68u  pd=32.68u  $ weak inversion, tail headroom
XMSB    SOUT    CENTRE  STAIL   VSS  sg13_lv_nmos  w=16u   l=4u    ng=1 as=5.44p   ad=5.44p   ps=32.68u  pd=32.68u  $ matched to XMSA
XMSC    SMIR    SMIR    VDD     VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ low Vsg, works at 1.08 V
XMSD    SOUT    SMIR    VDD     VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ matched to XMSC
* The follower lets LOAD go down to 0.1 V, out of reach of the pair.
XMF     VDD     SOUT    LOAD    VSS  sg13_lv_nmos  w=2u    l=1u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ drives the load gates
XMFB    LOAD    NBIAS   VSS     VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ NBIAS unit
XCS     SOUT    DN                   cap_cmim      w=26u   l=26u                                                       $ 1 pF, servo Miller capacitor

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
