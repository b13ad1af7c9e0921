=================================
crux-ladder design note
=================================

1 Device data
=============

Every size in the filter is taken from Ispec and threshold extracted on the
kit's PSP models by ``sizing/device_data.py`` (``make device-data``). Ispec
is read where gm n Ut / Id falls to 0.5, which is an inversion coefficient
of 2 in the EKV model. The threshold is the root of sqrt(Id) extrapolated
from IC 10 to 30, the range in which the pair devices work. The drain sits
at 0.6 V and the width is 10 um.

The table below lists the lengths in use. It was produced by the script at
the commit that adds this note, from the schematic models (no layout).

============  ======  =====  ===========  =======  =====
Corner        Device  L/um   Ispec/sq nA  Vt (V)   n
============  ======  =====  ===========  =======  =====
tt 27 C       nmos    1.0    802          0.207    1.22
tt 27 C       nmos    2.0    805          0.188    1.21
tt 27 C       pmos    1.0    191          0.334    1.19
tt 27 C       pmos    2.0    202          0.330    1.21
ss -40 C      nmos    1.0    678          0.295    1.22
ss -40 C      nmos    2.0    721          0.273    1.21
ss -40 C      pmos    2.0    151          0.412    1.19
ff 85 C       nmos    1.0    860          0.120    1.24
ff 85 C       nmos    2.0    902          0.106    1.24
ff 85 C       pmos    2.0    265          0.241    1.24
ss 85 C       nmos    1.0    764          0.202    1.21
ss 85 C       pmos    2.0    237          0.339    1.23
============  ======  =====  ===========  =======  =====

The long-channel NMOS threshold falls with length, as the process
specification states. At 1 um and ff, 85 C it is only 0.120 V.

2 Pair length and transconductance
==================================

A wired-across output has its gate on one node and its drain on the
opposite phase of the next node, so it stays saturated only while the
gate-to-drain swing is below Vt. The rule is to keep 50 mV of Vt above the
largest such swing at ff and 85 C, with the longest length of at least 1 um.

The swing was computed on the ideal doubly terminated ladder for 8 uA peak
of differential input (``sizing/headroom.py`` keeps the result as a
constant). With G = 50 uS it reaches 110 mV near the edge, and 92 mV with
node 2 scaled by 0.75. No length of 1 um or more leaves 50 mV at G = 50 uS,
so G rises. At G = 65 uS and node 2 scaled by 0.75 the swing is 71 mV, and
L = 1 um (Vt 0.120 V) leaves 49 mV. The unit capacitance is then
G / (2 pi 4.2 MHz) = 2.463 pF. The pair devices are 1 um by 1 um (IC 9 at
typical), wider than the 0.82 um that IC 13 would give, because VTUNE at
ss, 85 C, 1.08 V otherwise rises until the PMOS average sources leave
saturation (doc/failures.rst, 1.2).

Note that this holds for G at its typical value. After trim G follows the
MIM, and at the fast corner it is 0.9 times typical, so the swing grows to
79 mV against 70 mV. The shortfall is 9 mV and is listed in section 3.

3 Headroom at every corner
==========================

Every stack is two devices deep, and no cascode fits at 1.08 V. The table
below is printed by ``sizing/headroom.py`` at the commit that adds it. It
finds, on the schematic models, the gate voltage at which one 1 um by 1 um
pair device with its drain at its gate reaches the trimmed G, which is the
VTUNE of that corner. Vdsat is taken as 2 Ut sqrt(IC + 0.25) + 3 Ut. The
PMOS average source is 10 um by 2 um and its node may swing 60 mV.

==============  =====  ======  =====  ====  =========  ======  ========  ============  ========
Corner          G/uS   VTUNE   I/uA   IC    PMOS need  PMOS    Average   Across swing  Vt less
                                            (V)        has     pair need (V)           50 mV
==============  =====  ======  =====  ====  =========  ======  ========  ============  ========
tt 27 C 1.2 V   65.0   0.462   7.2    9.0   0.219      0.678   0.235     0.071         0.157
ss -40 C 1.08   71.5   0.512   6.4    9.4   0.180      0.508   0.185     0.065         0.245
ff 85 C 1.32    58.5   0.414   7.8    9.0   0.247      0.846   0.281     0.079         0.070
ss 85 C 1.08    71.5   0.576   11.6   15.3  0.287      0.444   0.336     0.065         0.152
ff 85 C 1.08    58.5   0.414   7.8    9.0   0.247      0.606   0.281     0.079         0.070
==============  =====  ======  =====  ====  =========  ======  ========  ============  ========

The averaging pair's drain is held at VREF, so it has VTUNE to work with.
The output copies drain into the ADC at 0.55 V or more, which needs VTUNE
plus 60 mV less Vt, at most 0.434 V (ss, 85 C). Every stack fits, except
that the wired-across swing at ff, 85 C exceeds Vt less 50 mV by 9 mV. The
rule takes saturation at Vds = Vgs - Vt, and the kit's PSP saturates near
(Vgs - Vt)/n, so the real margin is larger. The core's own transient at the
fast corner gives 59 mV of peak swing and -58.9 dBc of distortion at 8 uA.

The tuning loop's ladder source is budgeted from the outermost tap. At ss,
85 C, 1.08 V with wcs resistors and code 15 (highest VTUNE, 0.609 V), the
whole string drops 0.218 V and the source keeps 0.105 V above its PSP
saturation voltage (block simulation of tuning_loop with bias_generator).

4 Blocks
========

The blocks and their main sizes are listed below. Each file under spice/
gives the reason for every size beside the device.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Design
   * - gm_output
     - NMOS pair copy 1 um by 1 um, two PMOS average sources 10 um by 2 um.
       Fractional outputs scale the widths.
   * - gm_average
     - averaging pair like the pair copies into a PMOS diode of two units.
       The diode closes through a 100 kOhm rppd, and a weak-inversion servo
       (40 um pair in 4 um fingers, 10 uA tail) holds the pair's drain at
       VREF.
   * - integrator_c1, _l2, _c3
     - node capacitors (total with parasitics): node 1 3.19 pF, node 2
       2.38 pF, node 3 3.19 pF per side, C2 0.470 pF per side. Rs and RL
       are 0.884 and 0.896 units, and the node-2 cancellation is 0.07 unit
       made of five 1 um segments in series.
   * - cm_feedback
     - tailless differential-difference pair of four 1 um by 1 um NMOS with
       diode loads, a gain stage of 1/8 copies with PMOS cascodes and a
       cascoded NMOS mirror, 4 um by 2 um PMOS injectors, and two NBIAS
       unit sinks in series on each node (2.5 uA). The compensation is
       91 kOhm and 3.75 pF, a zero at 470 kHz. The DC loop transconductance
       is 5 to 6 mS and each loop draws about 51 uA.
   * - bias_generator
     - beta multiplier of ratio 4 built from unit devices with a 24.7 kOhm
       rppd resistor, and a start-up branch that draws 75 to 117 nA once
       the generator runs. NBIAS and PBIAS give 5 uA in a unit device (NMOS
       1 um by 2 um, PMOS 4 um by 2 um) at typical, 3.1 uA at slow and
       7.7 uA at fast.
   * - trim_ladder
     - rppd string, 2 um wide, carrying 10 uA, with 16 symmetric tap pairs
       sensed through 2 um transmission gates.
   * - tuning_replica
     - eight 1 um by 1 um pair copies on each side, compared with 16 PBIAS
       units of reference current. Two detectors pull the amplifier out of
       a latched state.
   * - tuning_amplifier
     - two-stage Miller amplifier with a weak-inversion input pair. The
       filtered tuning voltage leaves through 155 kOhm and 6 pF.

5 Open items
============

The items below are known and not yet closed. Each figure comes from a
block simulation on the schematic at the corner named.

* The replica's mismatch gives 1.41 % sigma of G (36 samples at typical),
  or 4.2 % at 3 sigma, against the 2.5 % of the edge budget.
* The common-mode offset of a node under mismatch has a sigma of 4.5 mV (30
  samples at typical), about 1.6 % of G for each integrator, which the edge
  budget does not hold yet.
* The differential-difference pair reads the differential swing as common
  mode (square law), so the node common mode falls by 3.1 mV at 80 mV of
  differential swing. It sets the distortion at -54 to -57 dBc.
* The wired-across swing at the fast corner exceeds the pair-length rule by
  9 mV (section 3).
* The loop-3 common-mode crossover at the slow corner is 0.98 MHz, just
  under the 1 MHz goal.
* The power is 0.628 mW at typical, above the first budget of 0.55 mW, as
  the common-mode loops take 153 uA instead of 36 uA. Three attempts to
  cut it each cost the node offset row (doc/failures.rst, 3.9).
* cm_feedback has a PBIAS port that it does not use.
