* ----------------------------------------------------------------------
* bias_generator.spice  constant-gm beta multiplier with start-up
* ----------------------------------------------------------------------

.subckt bias_generator VDD VSS PBIAS NBIAS

* ----------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------
* PMOS mirror
* unit source, 5 uA
XP1   NBIAS   PBIAS   VDD     VDD  sg13_lv_pmos  w=4u     l=2u   ng=1  as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u
* unit source as diode, its gate is PBIAS
XP2   PBIAS   PBIAS   VDD     VDD  sg13_lv_pmos  w=4u     l=2u   ng=1  as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u

* NMOS pair
* unit sink as diode, its gate is NBIAS
XN1   NBIAS   NBIAS   VSS     VSS  sg13_lv_nmos  w=1u     l=2u   ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
* four unit sinks for K = 4, repeated for matching
XN2A  PBIAS   NBIAS   SOURCE  VSS  sg13_lv_nmos  w=1u     l=2u   ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
* K = 4
XN2B  PBIAS   NBIAS   SOURCE  VSS  sg13_lv_nmos  w=1u     l=2u   ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
* K = 4
XN2C  PBIAS   NBIAS   SOURCE  VSS  sg13_lv_nmos  w=1u     l=2u   ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
* K = 4
XN2D  PBIAS   NBIAS   SOURCE  VSS  sg13_lv_nmos  w=1u     l=2u   ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u

* 24.7 kOhm, 5.0 uA at typical
XR1   SOURCE  VSS     VSS     rppd  w=2u  l=190u

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------
* The multiplier also rests with no current at all. While NBIAS is low,
* KICK is high and XS3 drives current from the PMOS diode into the NMOS
* diode. Once the loop runs, XS2 holds KICK near VSS and XS3 is off.
* weak pull-up, L sets a standing current of about 0.1 uA
XS1   KICK    VSS     VDD     VDD  sg13_lv_pmos  w=0.15u  l=60u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
* unit sink, far stronger than the pull-up
XS2   KICK    NBIAS   VSS     VSS  sg13_lv_nmos  w=1u     l=2u   ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
* start-up device, strong enough to lift NBIAS in well under 1 us
XS3   PBIAS   KICK    NBIAS   VSS  sg13_lv_nmos  w=1u     l=1u   ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u

.ends bias_generator
