* ----------------------------------------------------------------------
* integrator_l2.spice  node 2 integrator with loss cancellation
* ----------------------------------------------------------------------

.include gm_average.spice
.include gm_output.spice
.include cm_feedback.spice

.subckt integrator_l2 VDD VSS N2P N2N N1P N1N N3P N3N VREF NBIAS PBIAS

* transconductor T2
XAVG  VDD  VSS  N2P  N2N  AVG2  NBIAS  PBIAS  gm_average

* -G/0.75 into node 1, straight
XT21  VDD  VSS  N2P  N2N  AVG2  N1P  N1N  gm_output  wn=1.093u  wp=13.33u

* +G/0.75 into node 3, wired across
XT23  VDD  VSS  N2P  N2N  AVG2  N3N  N3P  gm_output  wn=1.093u  wp=13.33u

* loss cancellation, wired across onto node 2
XLC   VDD  VSS  N2P  N2N  AVG2  N2N  N2P  gm_output  wn=0.3u  lenn=7.6u  wp=0.65u

* common-mode loop
XCM   VDD  VSS  N2P  N2N  VREF  NBIAS  PBIAS  cm_feedback

* node 2 capacitors, 2.38 pF per side less parasitics
XC2P  N2P  VSS  cap_cmim  w=39.2u  l=39.2u
XC2N  N2N  VSS  cap_cmim  w=39.2u  l=39.2u

.ends integrator_l2
