* ----------------------------------------------------------------------
* integrator_l2.spice  node 2 integrator with loss cancellation
* ----------------------------------------------------------------------

.include gm_average.spice
.include gm_output.spice
.include cm_feedback.spice

.subckt integrator_l2 VDD VSS N2P N2N N1P N1N N3P N3N VREF NBIAS PBIAS

* transconductor T2
XAVG  VDD  VSS  N2P  N2N  AVG2  NBIAS  PBIAS  VREF  gm_average

* Source widths carry each pair copy's current, as in integrator_c1.

* into node 1, straight
* 1.333 G, node 2 scaled by 0.75, width trimmed, gm grows faster than W
XT21  VDD  VSS  N2P  N2N  AVG2  N1P  N1N  gm_output  wn=1.945u  wp=9.45u   ngp=2

* into node 3, wired across
* 1.333 G, node 2 scaled by 0.75, width trimmed, gm grows faster than W
XT23  VDD  VSS  N2P  N2N  AVG2  N3N  N3P  gm_output  wn=1.945u  wp=9.45u   ngp=2

* loss cancellation, wired across onto node 2
* Five 1.5 um segments in series make a 0.055 unit copy, which would otherwise
* be narrower than the minimum width. Segments as long as the pair copies
* keep their threshold, so the cancelled conductance tracks G over the
* corners.
* 0.44u/7.5u in 1.5 um segments, cancels the output conductance on node 2
XLP1  N2N  N2P   LP1  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
XLP2  LP1  N2P   LP2  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
XLP3  LP2  N2P   LP3  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
XLP4  LP3  N2P   LP4  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
XLP5  LP4  N2P   VSS  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
* 0.44u/7.5u in 1.5 um segments, other side
XLN1  N2P  N2N   LN1  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
XLN2  LN1  N2N   LN2  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
XLN3  LN2  N2N   LN3  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
XLN4  LN3  N2N   LN4  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
XLN5  LN4  N2N   VSS  VSS  sg13_lv_nmos  w=0.44u  l=1.5u ng=1  as=0.180p  ad=0.180p  ps=1.68u  pd=1.68u
* matched to the stack's current, which falls short of its W/L
XLSP  N2N  AVG2  VDD  VDD  sg13_lv_pmos  w=0.325u l=3u ng=1  as=0.111p  ad=0.111p  ps=1.33u  pd=1.33u
* matched to the stack's current
XLSN  N2P  AVG2  VDD  VDD  sg13_lv_pmos  w=0.325u l=3u ng=1  as=0.111p  ad=0.111p  ps=1.33u  pd=1.33u

* common-mode loop
XCM   VDD  VSS  N2P  N2N  VREF  NBIAS  cm_feedback

* node 2 capacitors
* The node is scaled by its inputs alone, so it keeps the full 0.965 unit.
* 1.90 pF, with the extracted devices and wiring for 0.965 units
XC2P  N2P  VSS  cap_cmim  w=35.52u  l=35.52u
* 1.90 pF, with the extracted devices and wiring for 0.965 units
XC2N  N2N  VSS  cap_cmim  w=35.52u  l=35.52u

.ends integrator_l2
