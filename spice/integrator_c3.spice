* ----------------------------------------------------------------------
* integrator_c3.spice  node 3 integrator, load termination and output
* ----------------------------------------------------------------------

.include gm_average.spice
.include gm_output.spice
.include cm_feedback.spice

.subckt integrator_c3 VDD VSS N3P N3N N2P N2N N1P N1N IOUTP IOUTN VREF NBIAS PBIAS

* transconductor T3
XAVG  VDD  VSS  N3P  N3N  AVG3  NBIAS  PBIAS  gm_average

* -0.75 G into node 2, straight
XT32  VDD  VSS  N3P  N3N  AVG3  N2P  N2N  gm_output  wn=0.615u  wp=7.5u

* load termination RL, trimmed to leave G on node 3
XRL   VDD  VSS  N3P  N3N  AVG3  N3P  N3N  gm_output  wn=0.735u  wp=8.95u

* 2 G into the ADC, wired across
XOUTA VDD  VSS  N3P  N3N  AVG3  IOUTN  IOUTP  gm_output  wn=0.805u  wp=9.8u
XOUTB VDD  VSS  N3P  N3N  AVG3  IOUTN  IOUTP  gm_output  wn=0.805u  wp=9.8u

* common-mode loop
XCM   VDD  VSS  N3P  N3N  VREF  NBIAS  PBIAS  cm_feedback

* node 3 capacitors, 3.19 pF per side less parasitics
XC3P  N3P  VSS  cap_cmim  w=45.7u  l=45.7u
XC3N  N3N  VSS  cap_cmim  w=45.7u  l=45.7u

* C2, floating between nodes 1 and 3
XC2P  N1P  N3P  cap_cmim  w=17.65u  l=17.65u
XC2N  N1N  N3N  cap_cmim  w=17.65u  l=17.65u

.ends integrator_c3
