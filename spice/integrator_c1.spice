* ----------------------------------------------------------------------
* integrator_c1.spice  node 1 integrator with source termination
* ----------------------------------------------------------------------

.include gm_average.spice
.include gm_output.spice
.include cm_feedback.spice

.subckt integrator_c1 VDD VSS N1P N1N N2P N2N VREF NBIAS PBIAS

* transconductor T1
XAVG  VDD  VSS  N1P  N1N  AVG1  NBIAS  PBIAS  gm_average

* source termination Rs, trimmed to leave G on node 1 with the source's 1 uS
XRS   VDD  VSS  N1P  N1N  AVG1  N1P  N1N  gm_output  wn=0.725u  wp=8.83u

* 0.75 G into node 2, wired across
XT12  VDD  VSS  N1P  N1N  AVG1  N2N  N2P  gm_output  wn=0.615u  wp=7.5u

* common-mode loop
XCM   VDD  VSS  N1P  N1N  VREF  NBIAS  PBIAS  cm_feedback

* node 1 capacitors, 3.19 pF per side less parasitics
XC1P  N1P  VSS  cap_cmim  w=44u  l=44u
XC1N  N1N  VSS  cap_cmim  w=44u  l=44u

.ends integrator_c1
