* ----------------------------------------------------------------------
* integrator_c1.spice  node 1 integrator with the source termination
* ----------------------------------------------------------------------

.include gm_average.spice
.include gm_output.spice
.include cm_feedback.spice

.subckt integrator_c1 VDD VSS N1P N1N N2P N2N VREF NBIAS PBIAS

* transconductor T1
XAVG  VDD  VSS  N1P  N1N  AVG1  NBIAS  PBIAS  VREF  gm_average

* The average source widths are set so that each output's sources carry
* exactly its pair copy's current at typical, which leaves no standing
* common-mode current for the node's loop to absorb. The copies depart
* from their width ratio by up to 3 %, so each width comes from simulation.

* termination Rs, straight
* 0.89 unit, trimmed so that node 1 totals G with the source's 1 uS
XRS   VDD  VSS  N1P  N1N  AVG1  N1P  N1N  gm_output  wn=1.335u  wp=6.55u   ngp=1

* into node 2, wired across
* 0.75 unit, node 2 scaled by 0.75
XT12  VDD  VSS  N1P  N1N  AVG1  N2N  N2P  gm_output  wn=1.125u  wp=5.50u   ngp=1

* common-mode loop
XCM   VDD  VSS  N1P  N1N  VREF  NBIAS  cm_feedback

* node 1 capacitors
* 2.37 pF, with the source, the devices and the extracted wiring for 1.296 units
XC1P  N1P  VSS  cap_cmim  w=39.71u  l=39.71u
* 2.37 pF, with the source, the devices and the extracted wiring for 1.296 units
XC1N  N1N  VSS  cap_cmim  w=39.71u  l=39.71u

.ends integrator_c1
