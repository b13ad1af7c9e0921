* ----------------------------------------------------------------------
* tuning_amplifier.spice  two-stage Miller amplifier of the tuning loop
* ----------------------------------------------------------------------

.subckt tuning_amplifier VDD VSS INP INN OUT LOWER RAISE NBIAS PBIAS

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------
XMT     TAIL    NBIAS   VSS     VSS  sg13_lv_nmos  w=0.15u l=2u    ng=1 as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ about 0.7 uA, low gm1 for a small Cc
XMA     MIRROR  INN     TAIL    VSS  sg13_lv_nmos  w=10u   l=4u    ng=1 as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u  $ weak inversion, area for offset
XMB     FIRST   INP     TAIL    VSS  sg13_lv_nmos  w=10u   l=4u    ng=1 as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u  $ matched to XMA
XMC     MIRROR  MIRROR  VDD     VDD  sg13_lv_pmos  w=1u    l=4u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ IC about 7, clears TAIL at 1.08 V
XMD     FIRST   MIRROR  VDD     VDD  sg13_lv_pmos  w=1u    l=4u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ matched to XMC

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------
* OUT is the foot of the string, loaded by I_T through the string.
XMO     DRIVE   FIRST   VSS     VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ IC about 25, holds FIRST above TAIL
XRZ     FIRST   ZERO    VSS          rppd          w=2u    l=77u                                                       $ 10 kOhm, moves the Miller zero
XCC     ZERO    DRIVE                cap_cmim      w=46u   l=46u                                                       $ 3.2 pF, crossover 0.3 to 0.8 MHz
* XRO separates the output device from the string so that the loop gain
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

.ends tuning_amplifier
