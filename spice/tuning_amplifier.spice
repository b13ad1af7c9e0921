* ----------------------------------------------------------------------
* tuning_amplifier.spice  two-stage Miller amplifier of the tuning loop
* ----------------------------------------------------------------------

.subckt tuning_amplifier VDD VSS INP INN OUT TOP LOWER RAISE NBIAS PBIAS

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------
XMT     TAIL    NBIAS   VSS     VSS  sg13_lv_nmos  w=0.15u l=2u    ng=1 as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ about 0.7 uA, low gm1 for a small Cc
XMA     MIRROR  INN     TAIL    VSS  sg13_lv_nmos  w=10u   l=4u    ng=2 as=3.4p    ad=3.4p    ps=21.36u  pd=21.36u  $ weak inversion, area for offset
XMB     FIRST   INP     TAIL    VSS  sg13_lv_nmos  w=10u   l=4u    ng=2 as=3.4p    ad=3.4p    ps=21.36u  pd=21.36u  $ matched to XMA
XMC     MIRROR  MIRROR  VDD     VDD  sg13_lv_pmos  w=4u    l=4u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ IC about 2, clears TAIL with inputs at 0.7 V
XMD     FIRST   MIRROR  VDD     VDD  sg13_lv_pmos  w=4u    l=4u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ matched to XMC

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------
* OUT is the foot of the string, loaded by I_T through the string. XMOC
* sinks 1.5 I_T and XMP2 sources the rest. XMP2 works at the current
* density of XMD, so FIRST sits at the level of MIRROR at every corner
* and supply and the first stage keeps no systematic offset.
XMOC    DRIVE   NBIAS   VSS     VSS  sg13_lv_nmos  w=3u    l=2u    ng=1 as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   $ three NBIAS units, 15 uA
XMP2    DRIVE   FIRST   VDD     VDD  sg13_lv_pmos  w=56u   l=4u    ng=7 as=19.04p  ad=19.04p  ps=116.76u pd=116.76u $ density of XMD at 5 uA
XRZ     FIRST   ZERO    VSS          rppd          w=2u    l=154u                                                      $ 20 kOhm, Miller zero near 4 MHz
XCC     ZERO    DRIVE                cap_cmim      w=46u   l=46u                                                       $ 3.2 pF, crossover 0.25 to 1.3 MHz
* XRO separates the output stage from the string so that the loop gain
* can be measured across it without a source in the cell.
XRO     DRIVE   OUT     VSS          rppd          w=2u    l=8u                                                        $ 1 kOhm, 10 mV drop

* ----------------------------------------------------------------------
* Recovery
* ----------------------------------------------------------------------
* LOWER low and RAISE high are the replica's fault flags, both clear in
* regulation. The pull devices are weak on purpose. Strong ones kick
* VTUNE past its target, set the other flag and start a relaxation
* oscillation.
XMKL    LOWER   PBIAS   VDD     VDD  sg13_lv_pmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ quarter unit pull-up
XMKP    FIRST   LOWER   VDD     VDD  sg13_lv_pmos  w=0.3u  l=4u    ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ a few uA, slews FIRST up
XMPD    FIRST   RAISE   VSS     VSS  sg13_lv_nmos  w=0.3u  l=4u    ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ a few uA, slews FIRST down

* At 1.08 V the string can rise until its source leaves saturation. I_T
* and the tap voltages then collapse together, and the loop would hold
* VTUNE near 1 V. XMTD sees TOP come within the source's saturation
* voltage of VDD, which is its own threshold against PBIAS, and lifts
* FIRST. At the locked corners it stays 0.1 V short of its threshold in
* regulation.
XMTD    FIRST   PBIAS   TOP     VDD  sg13_lv_pmos  w=4u    l=4u    ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ about 1 uA once I_T sags, long for low DIBL

.ends tuning_amplifier
