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
79 mV against 70 mV.

The noise row then set the pair length instead (Design failures, 1.9). The
pair copies are now 1.5 um by 1.5 um, at the same W/L and nearly the same
current, for 2.25 times the gate area and less flicker noise. Their
threshold at ff, 85 C is lower, and the computed rule would leave no
margin. The rule is
therefore replaced by a measured one (design review R4-16): every pair copy
must keep its drain-source voltage at least 25 mV above the model's own
saturation voltage (vdss) over the last periods of an 8 uA peak tone at
500 kHz and at 4.2 MHz, after trim. The thd bench prints the least margin
over all 32 pair copies as thd.saturation_mv, and the row pair_saturation
holds it at every corner. It is read on the extracted core, whose drain and
gate voltages carry the wiring capacitance. Extraction renumbers the
devices, so the bench finds the pair copies by their connections (gate on
the integrator's own node, one end on VSS and the other on a node or the
output). The table below gives the figure (thd bench, extracted core, sign-off
run named in section 10). The
1 um copies read 97 mV at the fast corner and 158 mV at fast_cold on the
same bench, so the swing sets the margin far more than the threshold.

The table below splits the input noise at slow_hot by kind of device, for
the 1 um pair copies with 10 um by 2 um sources and for the present sizes
(noise bench deck rerun with every source written, schematic core, each
at its own trimmed code). The figures are the rms of each group alone, in
nA, and the groups add in power. The split is of the transconductor work
alone. The extracted core read 25.5 nA before it, and reads 22.0 nA with
the common-mode loops of doc/failures.rst 5.11 as well (sign-off run named
in section 10).

===================================  ==========  =========
Contribution                         1 um pairs  Present
===================================  ==========  =========
Pair copies, flicker                 14.1        9.5
Pair copies, white                   9.3         9.2
Pair copies, gate noise              4.3         4.3
Average sources, white               13.5        11.7
Average sources, flicker             6.4         4.9
Average sources, gate noise          6.4         5.3
Common-mode injectors and sinks      6.9         6.9
Loss cancellation                    2.1         1.9
Total                                25.0        20.9
===================================  ==========  =========

==========  ============================  ===================
Corner      Least drain margin (mV)       Tone that sets it
==========  ============================  ===================
tt          184                           4.2 MHz
slow        283                           4.2 MHz
fast        98                            4.2 MHz
slow_hot    228                           4.2 MHz
fast_cold   156                           4.2 MHz
==========  ============================  ===================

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
                                            (V)        has     need (V)  (V)           50 mV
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
(Vgs - Vt)/n, so the real margin is larger, as the measured rule of
section 2 shows. The table is a record of the 1 um pair copies.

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
     - NMOS pair copy 1.5 um by 1.5 um, drawn and simulated as two halves
       of 0.75 um, and two PMOS average sources 7.5 um by 3 um, split into
       fingers of at most 8 um where an output is wider. Fractional
       outputs scale the pair width, and each output's source width is set
       so that its sources carry its pair copy's current at typical.
   * - gm_average
     - averaging pair like the pair copies, in halves, into a PMOS diode of
       two units (7.5 um by 3 um each). The diode closes through a
       100 kOhm rppd, and a weak-inversion servo (40 um pair in 4 um
       fingers, 10 uA tail) holds the pair's drain at VREF.
   * - integrator_c1, _l2, _c3
     - node capacitors 39.71 um, 35.52 um and 41.36 um square (2.37 pF,
       1.89 pF and 2.57 pF per side), C2 17.37 um square (0.455 pF), centred
       on the extracted edge with the zero at 2.34 times the edge. Rs and RL are 0.89 and 0.90 units, and the
       node-2 cancellation is five 0.44 um by 1.5 um segments in series.
   * - cm_feedback
     - tailless differential-difference pair of four 4.2 um by 8.4 um NMOS
       (half the pair copies' W/L) with cascoded diode loads, eight 4 um by
       4 um fingers on the sense side and eight 8 um by 8 um on the
       reference side, a gain stage of 3/8 copies with PMOS cascodes biased
       from a 1 um by 8 um device on VREF, a cascoded NMOS mirror of 48 um
       by 24 um, 5 um by 2 um PMOS injectors, and two 1.4 unit NBIAS sinks
       in series on each node. The compensation is 28 kOhm and 11.0 pF in
       two MIM devices.
   * - bias_generator
     - beta multiplier of ratio 4 built from unit devices with a 24.7 kOhm
       rppd resistor, and a start-up branch. NBIAS and PBIAS give 5 uA in a
       unit device (NMOS 1 um by 2 um, PMOS 4 um by 2 um) at typical.
   * - trim_ladder
     - rppd string, 2 um wide, carrying I_T from two 8 um by 4 um PBIAS
       devices, with 16 symmetric tap pairs sensed through 2 um
       transmission gates. Steps are 3.16 % to 3.29 % at every corner.
   * - tuning_replica
     - 32 half-width pair copies on each side, compared with 32 PBIAS units
       of 8 um by 4 um, into PMOS loads of 24 fingers of 8 um by 2 um. The
       error gain is a 4 kOhm rppd. A drain servo with a current-mirror
       output drives the load gates from 0.1 V to 0.1 V under VDD and
       holds DN at the string centre, with 1.5 pF from the load gates to
       each drain. Two detectors pull the amplifier out of a latched state.
   * - tuning_amplifier
     - two-stage Miller amplifier with a weak-inversion input pair. The
       output stage sinks 1.5 I_T and sources the rest from a PMOS at the
       current density of the first stage's mirror, so the first stage
       carries no systematic offset. A third detector keeps the string
       source in saturation at 1.08 V. The compensation is 3.2 pF with
       20 kOhm. The filtered tuning voltage leaves through 155 kOhm and
       6 pF.

5 Mismatch
==========

Every die of the mismatch bench is trimmed once at 27 C and 1.2 V with its
corner's process and passives, and judged at the corner's supply and
temperature. The code is predicted from the edge at reset code 8 with a
step of 3.4 % and checked against its neighbour. The table below compares
the landed circuit (schematic, 30 dies at tt, ``signoff sim`` of the
mismatch bench on commit f5dcdb5's circuit) with the present one (extracted
core, 30 dies a corner, sign-off run named in section 10).

=============================================  ===============  ===================================
Figure                                         Landed, tt       Present, tt / slow / fast
=============================================  ===============  ===================================
Untrimmed edge at code 8, sigma (%)            2.5              1.02 / 1.08 / 0.93
Edge after trim (MHz)                          4.14 to 4.27     4.13 to 4.26 / 4.13 to 4.31 / 4.06 to 4.21
Ripple after trim, largest (dB)                0.49             0.35 / 0.40 / 0.35
Attenuation after trim, least (dB)             29.6             29.8 / 29.7 / 29.9
Node common-mode offset, largest (mV)          12.9             2.18 / 1.91 / 2.48
Output offset, mean and sigma (uA)             n/a, 1.35        0.08, 0.87 / 0.07, 0.94 / 0.09, 0.82
Output offset, worst (uA)                      2.42             1.64 / 1.79 / 1.58
=============================================  ===============  ===================================

The untrimmed edge spread was found by switching mismatch off one group of
devices at a time (schematic, tt). The common-mode loops gave 1.7 % of edge
sigma, the replica 1.4 % and the signal path 0.7 %, and the repairs are
listed in section 4. The same method on 120 dies at the fast corner
(extracted core) put the loops' node offset sigma at 1.29 mV on the loops
of R4-2, shared by the gain-stage copies, the DDA loads, the DDA and the
NMOS mirror (doc/failures.rst 5.8). Cascoded loads, a reference side 8 um
long and copies of three load fingers cut it to 0.91 mV (5.9 to 5.11), and
the untrimmed edge sigma fell from about 1.5 % to about 1.0 % with it.

The DC output offset comes from the pair copies. With the signal path's
mismatch switched off its sigma fell from 1.16 uA to 0.13 uA (1 um by 1 um
copies), while the common-mode loops and the replica added nothing
measurable. The copies of 1.5 um by 1.5 um have 2.25 times the gate area,
and the sigma fell to 0.82 uA to 0.94 uA.

6 Drawn core
============

The three integrators are drawn by layout/core.py from the kit's PCells
(``make layout``). Each holds its transconductor, one cm_feedback cell and
its node capacitors. The pair copies and the averaging pair of each
transconductor form one common-centroid NMOS array of halves, the diode and
every output's average sources are interdigitated in one PMOS row with
dummies at both ends, the DDA quad is common-centroid, and the two sides of
each node capacitor sit side by side. The table below gives each cell and
its own row (sign-off run of its configuration in the run named in
section 10, extracted, capacitance only).

=============  ================  ===========  ===========================
Cell           Size (um)         Row          tt / slow / fast (MHz)
=============  ================  ===========  ===========================
integrator_c1  324.3 by 178.3    node pole    3.29 / 2.76 / 3.95
integrator_l2  366.3 by 177.7    unity gain   5.28 / 4.63 / 6.13
integrator_c3  338.3 by 187.2    node pole    2.68 / 2.24 / 3.22
=============  ================  ===========  ===========================

Extraction adds about 80 fF a side to each node, most of it inside the
blocks, which put the edge at code 8 about 5 % low. The node capacitors were
re-centred on the extracted edge, so the reset code gave 4.19 MHz at
typical. The larger common-mode loops of 5.11 add node capacitance, and
the reset code now gives 4.16 MHz (-1.0 %), which trim takes up. The extracted figures of the filter are in the README.

.. image:: layout_integrator_c1.png

7 Power and area
================

The power bench reads 0.792 mW at typical and 1.2 V on the extracted core,
averaged from 40 us to 50 us after power-up (sign-off run named in
section 10), against the 1.5 mW limit and the 1.0 mW goal. The landed
circuit read 0.876 mW in the same bench (sign-off run of commit 97127fc,
the landed circuit under the five-corner lock). The table below splits the change
by block from two schematic operating-point records at typical (``make
op-records``, the landed one on commit 94bbbb2 and the present one on commit
ec2f866), with the repair that made each difference.

================  ================  ==============  ==============  ==========================
Block             Part              Landed (uA)     Present (uA)    Repair
================  ================  ==============  ==============  ==========================
tuning_loop       tuning_replica    290.4           291.3           R4-1, fingered loads
tuning_loop       tuning_amplifier  0.8             6.7             R4-1, output stage
integrator_c1     cm_feedback       71.2            44.1            R4-2, half DDA current
integrator_l2     cm_feedback       71.2            43.1            R4-2
integrator_c3     cm_feedback       70.2            43.1            R4-2
integrator_c1     transconductor    57.4            56.8            R4-4, 1.5 um pair copies
integrator_l2     transconductor    75.2            73.1            R4-4
integrator_c3     transconductor    90.8            89.6            R4-4
All blocks        .                 747.0           667.7           .
================  ================  ==============  ==============  ==========================

The drawn core grew from 0.130 mm2 to 0.186 mm2. The integrators measure
324.3 um by 178.3 um, 366.3 um by 177.7 um and 338.3 um by 187.2 um
(``make layout``). Most of the growth is the common-mode loop. Its longer
DDA row, larger compensation capacitor and longer mirror cascodes
(R4-2) widened each cm_feedback cell from 116.9 um to 139.8 um, and the
cascoded loads, the 8 um reference side and the larger copies and lag
capacitor that hold the node offset (doc/failures.rst 5.9 to 5.11) take it
to 172.7 um by 93.8 um. The pair copies of 1.5 um by 1.5 um and the
average sources of 3 um length lengthen each transconductor's arrays, and
C2 shrank to 0.455 pF for the transmission zero (R4-5). The tuning loop of
R4-1 is not drawn yet, and its schematic adds about 1,300 um2 of MIM,
340 um2 of gate area and 150 um2 of rppd. A packed floorplan of the core
(design review R4-11) is the next work.

The noise goal and the power were traded as follows. The noise at slow_hot
fell from 25.5 nA to 22.0 nA (extracted core) at no cost in power, because
the pair copies kept their W/L and current and gained gate area. Reaching
the 20 nA goal by G instead would cost about 1.2 mW (design review R4-16),
so the goal is left open (doc/failures.rst 1.11).

8 Filter model
==============

The model (model/filter_model.py) writes the ladder as node equations in
differential quantities, P less N, with the capacitor nodes 1 to 3 (node 1
is the input) and node 4, the output into the ADC::

    C dv/dt + G v + n(v) = b i_in
    i_out = (g_adc + c_adc d/dt) v4

G and C sum the admittance of every port of every integrator onto the node
that the port sits on, so a node's conductance collects its own
termination, the drains of the neighbours' outputs and the loss
cancellation together. The source (1 MOhm and 0.25 pF a side), the wiring
of filter_core (15 fF a node side) and the ADC (2 kOhm and 1 pF a side) are
read from the benches' netlists. n(v) holds the terms above the first of
each port's fitted polynomial.

Every parameter comes from block simulations that the model bench runs at
the corner and trim code of the comparison (model/blocks.py). Each
integrator is simulated with the schematic bias generator and tuning loop.
Its own node is joined to its other phase through two sources in series,
which fix the differential voltage and leave the common mode to the
integrator's own loop, and its other ports are held at VTUNE (the output at
0.6 V) by sources. The simulations are listed below.

============  =====================================================  ==================================
Simulation    Drive                                                  Parameter
============  =====================================================  ==================================
Admittance    1 V of differential AC on each port in turn,            G (real part at 10 kHz) and C
              10 kHz to 100 MHz                                       (slope of the imaginary part to
                                                                      20 MHz)
Transfer      floating current into the own node, up to 20 uA each    seventh-order polynomial of each
              way, common-mode loop closed, 50 kOhm across the node   port's current against the node
                                                                      voltage, within 0.5 V
Noise         1 Ohm sense resistors on every port                     short-circuit noise current
                                                                      density of each port
============  =====================================================  ==================================

The edge comes from G and C alone. The distortion comes from integrating
the state equations over eight periods of the tone and reading the last
four, as the thd bench reads the transistors. The noise refers each port's
density to the input through the ladder, with every port taken as an
independent source. Full scale, for the dynamic range, is the peak input
current at which the model's THD at 500 kHz reaches -40 dBc, the
specification's distortion limit. The noise is the model's input-referred
noise from 10 kHz to 4.2 MHz, and the dynamic range is the full scale's rms
value over that noise.

The table below compares the model with one AC run and one 14 us transient
of the whole filter at each corner, at the reset code and the corner's own
supply and temperature (model bench in the sign-off run of commit 0d655a9, extracted core).

=========================================  ========  ========  ========
Figure                                     Typical   Slow      Fast
=========================================  ========  ========  ========
Model edge (MHz)                           4.200     3.603     4.894
Transistor edge, one AC run (MHz)          4.197     3.602     4.887
Edge error (%)                             0.07      0.04      0.13
Node-2 residual conductance (% of G)       +0.71     +0.11     +2.14
Node-2 voltage against the filter (%)      0.05      0.12      0.12
Largest miss of the polynomials (%)        0.31      0.69      0.01
Model THD, 8 uA at 500 kHz (dBc)           -59.0     -49.6     -67.7
Model THD less the transistors' (dB)       -0.76     +1.04     -2.22
Model input noise (nA rms)                 20.8      18.0      24.5
Full scale at -40 dBc (uA peak)            21.7      13.2      34.4
Dynamic range (dB)                         57.4      54.3      60.0
=========================================  ========  ========  ========

The model's node 2 follows the same node of the whole filter within the
figures in the table through the passband, so the node conductances that it
builds from the blocks hold in place. The residual node-2 conductance at
the fast corner is +2.1 % of G at the reset code, outside the plus or minus
1 % that the plan budgets, and the ripple row still holds there. With the
larger pair copies and the cancellation re-centred it lies between -0.71 %
and +0.87 % over the five corners (model bench, extracted core).

With the averaging pair's second device on the wrong input
(tests/faults/average_subtraction.patch) the model reads -32.4 dBc at tt,
the transistors -10.9 dBc, and the fit misses its points by 17 %, so the
model's nonlinearity follows the circuit. Records that take too long for
CI are made by ``make model-records`` and kept in doc/model_records.rst.

9 Trim control
==============

trim_control (rtl/trim_control.sv) registers the trim code from its pins
and drives the 16 tap-select lines of the trim ladder. Its ports are listed
below.

=========  =========  ===========================================================
Port       Direction  Description
=========  =========  ===========================================================
clk        input      register clock, up to 50 MHz, may stop at any time
rst_n      input      asynchronous reset, active low, selects tap 8 at once
trim[3:0]  input      trim code, asynchronous to clk and quasi-static
sel[15:0]  output     tap select, one flip-flop a line, exactly one line high
=========  =========  ===========================================================

The reset is released through two flip-flops, and the code passes a
two-flop synchroniser. A code is taken only when two successive
synchronised samples agree, so a code whose bits change at different times
across a clock edge gives one wrong sample at most, which is never taken.
The select lines change together on one clock edge, and they hold their
state while the clock is stopped. The timing is listed below in rising
clock edges.

===============================================  ===================
Event                                            Latency
===============================================  ===================
rst_n falls                                      tap 8 at once
rst_n rises                                      code path released
                                                 on the second edge
new code on the pins (after release)             on SEL at the
                                                 fourth edge
pins change while the clock is stopped           no change on SEL
===============================================  ===================

The logic bench (benches/logic.py) runs the Icarus testbench
tb/trim_control_tb.sv against a behavioural model (tb/trim_control_model.sv)
through the case list tests/cases/trim_control_cases.txt. It covers the
reset test, which fails on any X or Z output, every code in both
directions and every ordered pair, codes skewed across an edge followed by
a stopped clock, and a clock stopped in every state. The function bench
runs the same RTL through d_cosim, with the clock running only through
reset release and the synchroniser, and every SEL line is checked from
1.2 us to the end of the 40 us run.

The flow (flow/run.sh, the kit's stock OpenROAD flow) takes the RTL to a
routed layout of 77 cells at CORNERS = slow fast, with a 5 % derate, a
0.1 ns hold margin and a 20 ns clock. The worst setup slack is 8.89 ns at the slow corner, on the sel outputs'
budget, the worst hold slack 0.145 ns at the fast corner, and the routed
layout has no DRC, antenna, slew, capacitance or fanout violation (flow
bench in the same run). The kit's density rules are not counted, because a
block of 118 um cannot meet them alone.

10 Sign-off run and open items
==============================

The figures of sections 5 to 7 come from the sign-off run that ``.ci/run``
made on a clean clone of commit 9e2bc87 (27.5 minutes in all), with the five
corners of the lock, the integrators extracted and the bias and tuning
loop on their schematics. Every row of the specification and of the design
is met there, every configuration reads SIGNOFF PASS, and signoff/pending
is empty. The items below are known and
not yet closed. Each figure names its source.

* The noise at slow_hot is 22.0 nA (extracted), over the 20 nA goal
  (doc/failures.rst 1.11), and the 15 nA stretch row is not met.
* The common-mode loop margin is 58.3 degrees at fast_cold and 66.0 to
  70.4 degrees at the other corners (cmfb bench, extracted), under the
  plan's 65 degree goal at fast_cold.
* The level-shift servo's tail and VREF-side device work 4 mV and 12 mV
  inside saturation at ss, 85 C, 1.08 V, the replica's drain servo tail
  8 mV inside at tt, and the cascode gate sink XKT 2 mV inside at ss, 85 C
  (doc/operating_points.rst, doc/failures.rst 1.17 and 2.16). The
  reference cascode XKR works in triode at ss, 85 C at code 14 (5.12).
  Every row holds with these margins.
* The node capacitors were not re-centred after the loops of 5.11, so the
  reset code gives 4.16 MHz at typical and a slow die trims to code 13 or
  14 of 15.
* The outputs put a standing common-mode current on nodes 1 and 3 that
  drifts from -0.65 uA at ss, 85 C to +1.3 uA at ff, -40 C and spreads by
  about 0.5 uA sigma over the dies (doc/failures.rst 3.10). The loops absorb
  it, at the cost of 1.4 unit sinks.
* The differential-difference pair reads the differential swing as common
  mode (square law), which sets the distortion at -50.6 dBc at fast_cold
  and -57 to -66 dBc elsewhere.
* The bias generator and the tuning loop are not drawn, the core is not
  packed (0.186 mm2 against the 0.07 mm2 goal of design review R4-11), and
  the layout cases R4-6 to R4-10 and the power-down of R4-14 and R4-15 are
  open for the drawing of the whole IP.
