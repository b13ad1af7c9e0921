* ----------------------------------------------------------------------
* cm_feedback.spice  common-mode loop of one integrator
* ----------------------------------------------------------------------

* The cascode gate is made locally from VREF, because a gate at PBIAS
* leaves the copies in triode at ss, -40 C.
.subckt cm_feedback VDD VSS NODEP NODEN VREF NBIAS

* ----------------------------------------------------------------------
* Differential-difference pair
* ----------------------------------------------------------------------
* Half the W/L of a pair copy at the area of a 6u/6u device, so the
* threshold mismatch and the node load stay as they were while the pair
* draws half the current. The loads then run at a lower IC, which leaves
* the copies below them more headroom.
* 4.2u/8.4u
XDS1  SENSE          NODEP          VSS            VSS  sg13_lv_nmos  w=4.2u   l=8.4u  ng=1  as=1.428p  ad=1.428p  ps=9.08u   pd=9.08u
* 4.2u/8.4u
XDS2  SENSE          NODEN          VSS            VSS  sg13_lv_nmos  w=4.2u   l=8.4u  ng=1  as=1.428p  ad=1.428p  ps=9.08u   pd=9.08u
* 4.2u/8.4u, same length as the sense pair
XDR1  REFERENCE      VREF           VSS            VSS  sg13_lv_nmos  w=4.2u   l=8.4u  ng=1  as=1.428p  ad=1.428p  ps=9.08u   pd=9.08u
* 4.2u/8.4u
XDR2  REFERENCE      VREF           VSS            VSS  sg13_lv_nmos  w=4.2u   l=8.4u  ng=1  as=1.428p  ad=1.428p  ps=9.08u   pd=9.08u

* diode loads
* The PMOS current density drops steeply above 16 um of finger width in
* this kit (by half at 32 um), so wide devices use 4 um and 8 um fingers.
* Each load is cascoded into its diode, so it works at the Vds of its
* copy. The copy ratio then holds on either side whatever the length, and
* the reference side is made twice as long for matching, which costs no
* loop phase because SENSE alone is in the loop.
* eight 4u/4u fingers, IC 8
XLS   SENSE_LOAD     SENSE          VDD            VDD  sg13_lv_pmos  w=32u     l=4u    ng=8  as=10.88p  ad=10.88p  ps=69.44u  pd=69.44u
* eight 8u/8u fingers, IC 8
XLR   REFERENCE_LOAD REFERENCE      VDD            VDD  sg13_lv_pmos  w=64u     l=8u    ng=8  as=21.76p  ad=21.76p  ps=133.44u pd=133.44u

* load cascodes
* eight 8u/1u fingers, IC 1 as the copy cascodes
XKLS  SENSE          CASCODE_BIAS   SENSE_LOAD     VDD  sg13_lv_pmos  w=64u     l=1u    ng=8  as=21.76p  ad=21.76p  ps=133.44u pd=133.44u
* eight 8u/1u fingers
XKLR  REFERENCE      CASCODE_BIAS   REFERENCE_LOAD VDD  sg13_lv_pmos  w=64u     l=1u    ng=8  as=21.76p  ad=21.76p  ps=133.44u pd=133.44u

* ----------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------
* The load to copy ratio error is the largest node offset in the loop, so
* each copy is three fingers of its load, 3/8 of the DDA current. The loop
* gain grows with the copy current, and the lag network below is scaled
* to keep it.
* three fingers of the diode
XCS   SENSE_TOP      SENSE          VDD            VDD  sg13_lv_pmos  w=12u     l=4u    ng=3  as=4.08p   ad=4.08p   ps=26.04u  pd=26.04u
* three fingers of the diode
XCR   REFERENCE_TOP  REFERENCE      VDD            VDD  sg13_lv_pmos  w=24u     l=8u    ng=3  as=8.16p   ad=8.16p   ps=50.04u  pd=50.04u

* PMOS cascodes
* Both copies are cascoded, so their drains sit at one voltage and their
* ratio errors cancel at any level of GAIN. The gate bias current comes
* from a long device on VREF that matches the DDA, and its diode is sized
* so that the copies keep 50 mV to 100 mV above their saturation voltage
* from ss, 85 C to ff, -40 C.
* IC 35, sets the cascode gate
XKB   CASCODE_BIAS   CASCODE_BIAS   VDD            VDD  sg13_lv_pmos  w=1u      l=4.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* a quarter of a DDA device
XKT   CASCODE_BIAS   VREF           VSS            VSS  sg13_lv_nmos  w=1u      l=8u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* three 8u/1u fingers, IC 1
XKS   GAIN           CASCODE_BIAS   SENSE_TOP      VDD  sg13_lv_pmos  w=24u     l=1u    ng=3  as=8.16p   ad=8.16p   ps=50.04u  pd=50.04u
* three 8u/1u fingers, IC 1
XKR   CASCODE        CASCODE_BIAS   REFERENCE_TOP  VDD  sg13_lv_pmos  w=24u     l=1u    ng=3  as=8.16p   ad=8.16p   ps=50.04u  pd=50.04u

* cascoded NMOS mirror
* The NMOS output conductance hardly falls with length in this kit, so
* the mirror output is cascoded from a stacked diode. The cascodes are
* long and wide for a low gate voltage, which leaves room above the stack
* for XKR at ss, 85 C, and for less DIBL from the swing of GAIN.
* six 4u/4u fingers, IC 1, low gate voltage for the stack
XNC1  CASCODE        CASCODE        MIRROR         VSS  sg13_lv_nmos  w=24u     l=4u    ng=6  as=8.16p   ad=8.16p   ps=52.08u  pd=52.08u
* The mirror ratio error is a node offset, largest at ss and -40 C.
* eight 6u/24u fingers, IC 2, L for matching
XNM1  MIRROR         MIRROR         VSS            VSS  sg13_lv_nmos  w=48u     l=24u   ng=8  as=16.32p  ad=16.32p  ps=101.44u pd=101.44u
* six 4u/4u fingers, copy of the stacked diode
XNC2  GAIN           CASCODE        MIRROR_LOW     VSS  sg13_lv_nmos  w=24u     l=4u    ng=6  as=8.16p   ad=8.16p   ps=52.08u  pd=52.08u
* eight 6u/24u fingers, copy of the mirror diode
XNM2  MIRROR_LOW     MIRROR         VSS            VSS  sg13_lv_nmos  w=48u     l=24u   ng=8  as=16.32p  ad=16.32p  ps=101.44u pd=101.44u

* lag compensation
* The zero at 520 kHz flattens the gain stage below the crossover, so the
* node capacitance sets a crossover of 0.6 MHz to 3 MHz. Node 2 has the
* least capacitance and the most loop gain and sets both parts: the
* resistor keeps its crossover below the poles of GAIN and SENSE, and the
* capacitor keeps the zero under the crossover of nodes 1 and 3.
* 28 kOhm
XRZ   GAIN           ZERO           VSS            rppd      w=2u     l=213.3u
* 11.0 pF in two halves, since one MIM device may not exceed 5625 um2
XCC1  ZERO           VDD            cap_cmim       w=85.7u  l=42.85u
XCC2  ZERO           VDD            cap_cmim       w=85.7u  l=42.85u

* ----------------------------------------------------------------------
* Injectors and sinks
* ----------------------------------------------------------------------
* The injector reaches its lower currents near the top of GAIN, where the
* cascodes leave saturation, so the sinks carry 1.4 unit currents to
* give node 1 room for 1 uA of source current in either direction
* beside the standing current of the outputs (+1.3 uA at ff, -40 C).
* IC 7, 3.7 uA, wide enough to keep GAIN off the mirror at ss, 85 C
XIP   NODEP          GAIN           VDD            VDD  sg13_lv_pmos  w=5u      l=2u    ng=1  as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
* IC 7, 3.7 uA
XIN   NODEN          GAIN           VDD            VDD  sg13_lv_pmos  w=5u      l=2u    ng=1  as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u

* Each sink is two 1.4 unit sinks in series, 3.5 uA. The stack has less
* output conductance and flicker noise than one half-width device.
* upper half of the stack
XSP1  NODEP          NBIAS          SINKP          VSS  sg13_lv_nmos  w=1.4u    l=2u    ng=1  as=0.476p  ad=0.476p  ps=3.48u   pd=3.48u
* lower half
XSP2  SINKP          NBIAS          VSS            VSS  sg13_lv_nmos  w=1.4u    l=2u    ng=1  as=0.476p  ad=0.476p  ps=3.48u   pd=3.48u
* upper half
XSN1  NODEN          NBIAS          SINKN          VSS  sg13_lv_nmos  w=1.4u    l=2u    ng=1  as=0.476p  ad=0.476p  ps=3.48u   pd=3.48u
* lower half
XSN2  SINKN          NBIAS          VSS            VSS  sg13_lv_nmos  w=1.4u    l=2u    ng=1  as=0.476p  ad=0.476p  ps=3.48u   pd=3.48u

.ends cm_feedback
