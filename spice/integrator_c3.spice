* ----------------------------------------------------------------------
* integrator_c3.spice  node 3 integrator, load termination and output
* ----------------------------------------------------------------------

.include gm_average.spice
.include gm_output.spice
.include cm_feedback.spice

.subckt integrator_c3 VDD VSS N3P N3N N2P N2N N1P N1N IOUTP IOUTN VREF NBIAS PBIAS

* transconductor T3
XAVG  VDD  VSS  N3P  N3N  AVG3  NBIAS  PBIAS  VREF  gm_average

* Source widths carry each pair copy's current, as in integrator_c1.

* into node 2, straight
* 0.75 unit, node 2 scaled by 0.75
XT32  VDD  VSS  N3P  N3N  AVG3  N2P    N2N    gm_output  wn=1.125u  wp=5.50u   ngp=1

* termination RL, straight
* 0.90 unit, trimmed so that node 3 totals G
XRL   VDD  VSS  N3P  N3N  AVG3  N3P    N3N    gm_output  wn=1.353u  wp=6.65u   ngp=1

* output to the ADC, wired across
* 0.986 unit, the drain at 0.6 V raises gm by 2 %, centred over the corners
XOA   VDD  VSS  N3P  N3N  AVG3  IOUTN  IOUTP  gm_output  wn=1.479u  wp=7.61u   ngp=1
* second output for 2 G
XOB   VDD  VSS  N3P  N3N  AVG3  IOUTN  IOUTP  gm_output  wn=1.479u  wp=7.61u   ngp=1

* common-mode loop
XCM   VDD  VSS  N3P  N3N  VREF  NBIAS  cm_feedback

* node 3 capacitors
* 2.57 pF, with the extracted devices and wiring for 1.296 units
XC3P  N3P  VSS  cap_cmim  w=41.36u  l=41.36u
* 2.57 pF, with the extracted devices and wiring for 1.296 units
XC3N  N3N  VSS  cap_cmim  w=41.36u  l=41.36u

* C2 between nodes 1 and 3
* 0.455 pF, 0.191 unit against the extracted nodes, zero at 2.34 times the edge
XCFP  N1P  N3P  cap_cmim  w=17.37u  l=17.37u
* 0.455 pF, 0.191 unit against the extracted nodes, zero at 2.34 times the edge
XCFN  N1N  N3N  cap_cmim  w=17.37u  l=17.37u

.ends integrator_c3
