* ----------------------------------------------------------------------
* cm_feedback.spice  common-mode loop of one integrator
* ----------------------------------------------------------------------

* The cascode gate is made locally from VREF, because a gate at PBIAS
* leaves the copies in triode at ss, -40 C.
.subckt cm_feedback VDD VSS NODEP NODEN VREF NBIAS

* ----------------------------------------------------------------------
* Differential-difference pair
* ----------------------------------------------------------------------
* Thirty-six times the area of a pair copy at its W/L, for a sixth of
* its threshold mismatch. Every mV of node offset moves G by about 0.4 %.
* 6u/6u, pair copy density
XDS1  SENSE          NODEP          VSS            VSS  sg13_lv_nmos  w=6u     l=6u  ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u
* 6u/6u
XDS2  SENSE          NODEN          VSS            VSS  sg13_lv_nmos  w=6u     l=6u  ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u
* 6u/6u, same length as the sense pair
XDR1  REFERENCE      VREF           VSS            VSS  sg13_lv_nmos  w=6u     l=6u  ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u
* 6u/6u
XDR2  REFERENCE      VREF           VSS            VSS  sg13_lv_nmos  w=6u     l=6u  ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u

* diode loads
* The PMOS current density drops steeply above 16 um of finger width in
* this kit (by half at 32 um), so wide devices use 4 um fingers.
* The copy ratio error of XCS and XCR is an offset at the nodes, so the
* loads and copies are long. L = 4 um halves the error of L = 2 um.
* eight 4u/4u fingers, IC 18
XLS   SENSE          SENSE          VDD            VDD  sg13_lv_pmos  w=32u    l=4u  ng=8  as=10.88p  ad=10.88p  ps=69.44u  pd=69.44u
* eight 4u/4u fingers, IC 18
XLR   REFERENCE      REFERENCE      VDD            VDD  sg13_lv_pmos  w=32u    l=4u  ng=8  as=10.88p  ad=10.88p  ps=69.44u  pd=69.44u

* ----------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------
* one finger of the diode, 1/8 of the DDA current
XCS   SENSE_TOP      SENSE          VDD            VDD  sg13_lv_pmos  w=4u     l=4u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
* one finger of the diode
XCR   REFERENCE_TOP  REFERENCE      VDD            VDD  sg13_lv_pmos  w=4u     l=4u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u

* PMOS cascodes
* Both copies are cascoded, so their drains sit at one voltage and their
* ratio errors cancel at any level of GAIN. The cascode gate current
* follows the DDA current, which keeps about 0.2 V across each copy and
* each cascode from ss, -40 C to ff, 85 C. That leaves the copies 40 mV to
* 90 mV inside triode by the model's own Vdsat, with equal drains.
* IC 25, sets the cascode gate
XKB   CASCODE_BIAS   CASCODE_BIAS   VDD            VDD  sg13_lv_pmos  w=1u     l=2u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* quarter of a pair copy
XKT   CASCODE_BIAS   VREF           VSS            VSS  sg13_lv_nmos  w=0.25u  l=1u  ng=1  as=0.085p  ad=0.085p  ps=1.18u   pd=1.18u
* two 8u/1u fingers, IC 1.1
XKS   GAIN           CASCODE_BIAS   SENSE_TOP      VDD  sg13_lv_pmos  w=16u    l=1u  ng=2  as=5.44p   ad=5.44p   ps=33.36u  pd=33.36u
* two 8u/1u fingers, IC 1.1
XKR   CASCODE        CASCODE_BIAS   REFERENCE_TOP  VDD  sg13_lv_pmos  w=16u    l=1u  ng=2  as=5.44p   ad=5.44p   ps=33.36u  pd=33.36u

* cascoded NMOS mirror
* The NMOS output conductance hardly falls with length in this kit, so
* the mirror output is cascoded from a stacked diode.
* IC 0.7, low gate voltage for the stack
XNC1  CASCODE        CASCODE        MIRROR         VSS  sg13_lv_nmos  w=8u     l=2u  ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u
* The mirror ratio error is a node offset, largest at ss and -40 C.
* eight 4u/16u fingers, IC 1.5, L for matching
XNM1  MIRROR         MIRROR         VSS            VSS  sg13_lv_nmos  w=32u    l=16u ng=8  as=10.88p  ad=10.88p  ps=69.44u  pd=69.44u
* IC 0.7, copy of the stacked diode
XNC2  GAIN           CASCODE        MIRROR_LOW     VSS  sg13_lv_nmos  w=8u     l=2u  ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u
* eight 4u/16u fingers, copy of the mirror diode
XNM2  MIRROR_LOW     MIRROR         VSS            VSS  sg13_lv_nmos  w=32u    l=16u ng=8  as=10.88p  ad=10.88p  ps=69.44u  pd=69.44u

* lag compensation
* The zero at 710 kHz flattens the gain stage below the crossover, so the
* node capacitance sets a crossover of 1 MHz to 3 MHz. Node 2 has the least
* capacitance and the most loop gain, and sets the resistor: at 91 kOhm its
* loop crossed at 4 MHz with 47 degrees at ff, -40 C, 1.32 V.
* 60 kOhm
XRZ   GAIN           ZERO           VSS            rppd  w=2u  l=460u
* 3.75 pF
XCC   ZERO           VDD            cap_cmim       w=50u  l=50u

* ----------------------------------------------------------------------
* Injectors and sinks
* ----------------------------------------------------------------------
* IC 6, 2.5 uA
XIP   NODEP          GAIN           VDD            VDD  sg13_lv_pmos  w=4u     l=2u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
* IC 6, 2.5 uA
XIN   NODEN          GAIN           VDD            VDD  sg13_lv_pmos  w=4u     l=2u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u

* Each sink is two unit sinks in series, 2.5 uA. The stack has less
* output conductance and flicker noise than one half-width device.
* unit sink, upper half of the stack
XSP1  NODEP          NBIAS          SINKP          VSS  sg13_lv_nmos  w=1u     l=2u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* unit sink, lower half
XSP2  SINKP          NBIAS          VSS            VSS  sg13_lv_nmos  w=1u     l=2u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* unit sink, upper half
XSN1  NODEN          NBIAS          SINKN          VSS  sg13_lv_nmos  w=1u     l=2u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* unit sink, lower half
XSN2  SINKN          NBIAS          VSS            VSS  sg13_lv_nmos  w=1u     l=2u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

.ends cm_feedback
