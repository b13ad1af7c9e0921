==================================================================
crux-ladder: 4.2 MHz elliptic Gm-C anti-alias filter, IHP SG13G2
==================================================================

1 Description
=============

crux-ladder is a third-order elliptic low-pass filter for the input of a
microcontroller's ADC. It takes a differential current from a source of
real impedance, passes it with a 4.2 MHz passband edge and at least 28 dB
of attenuation from 9.24 MHz, and delivers a differential current into the
ADC's input. It runs from one 1.2 V supply on IHP SG13G2 and uses the
kit's 1.2 V MOS devices, MIM capacitors and rppd resistors.

The filter is a current-mode simulation of a doubly terminated LC ladder
with three integrators. Each transconductor is a pseudo-differential NMOS
pair in strong inversion, linearised by dynamic biasing: the average of
the two drain currents is subtracted from every output, so the output
difference stays linear while the devices stay square-law. A common-mode
loop built on a tailless differential-difference pair holds each
integrator's nodes at VTUNE. A master loop forces a replica of the pair
devices to the conductance of a tapped rppd string and sets VTUNE, so G
follows the resistor and the edge follows 1/(R C). A 4-bit trim code,
registered by the small logic block trim_control, selects the string's
tap in steps of 3.2 % to 3.4 %.

Features:

* 4.2 MHz edge within 7 % after a one-time trim at 27 C and 1.2 V, held
  over 1.08 V to 1.32 V and -40 C to 85 C
* ripple at most 0.40 dB and attenuation at least 29.7 dB in every die
  simulated, and at least 28 dB with the edge anywhere in the window
* 15.0 nA to 22.0 nA rms of input noise from 10 kHz to 4.2 MHz
* THD of -50 dBc or better for 8 uA peak at 500 kHz
* 1 uA of common-mode source current per input absorbed with less than
  0.05 mV of node movement
* 0.792 mW at 1.2 V, core area 0.186 mm2 drawn

Unless a table says otherwise, the figures of this datasheet come from the
sign-off run that ``.ci/run`` made on a clean clone of commit 9e2bc87
(``signoff run signoff/ladder_filter.toml``). In that run the three
integrators are drawn and simulated as extracted (capacitance only), and
the bias generator and tuning loop are simulated from their schematics.
The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
resistors and capacitors), fast (ff, 1.32 V, 85 C, bcs resistors and
capacitors), slow hot (ss, 1.08 V, 85 C, wcs) and fast cold (ff, 1.32 V,
-40 C, bcs).


2 Block diagram
===============

The signal path, the tuning loop and the bias are shown below. Every arrow
of the ladder is one output of a transconductor, and C2 is a pair of
floating MIM capacitors between nodes 1 and 3.

::

                    +--------------------- C2 ----------------------+
                    |                                               |
    IINP/N --> node 1 (C1) --T1--> node 2 (C2') --T2--> node 3 (C3) --T3 (x2)--> IOUTP/N
               ^  |  ^             |   ^   ^            ^  |  ^
               |  +--+ T1 (Rs)     |   |   +- T2 (loss  |  +--+ T3 (RL)
               +------- T2 --------+   +---- T3 --------+      cancellation)

    trim[3:0], clk, rst_n --> trim_control --> SEL[15:0]
    SEL[15:0] --> trim_ladder --> tuning_replica --> tuning_amplifier --> RC --> VTUNE
                                                                           |
                                            VREF of every common-mode loop <+

    bias_generator (beta multiplier, rppd, start-up) --> NBIAS, PBIAS

3 Ports
=======

The ports of the analog top, ladder_filter, are listed below.

=============  =========  ===============================================================
Port           Direction  Description
=============  =========  ===============================================================
VDD, VSS       supply     1.2 V nominal, 1.08 V to 1.32 V
IINP, IINN     input      differential current IINP less IINN; the nodes sit at VTUNE
                          (0.47 V to 0.55 V)
IOUTP, IOUTN   output     differential current IOUTP less IOUTN into the ADC, held at
                          0.55 V to 0.7 V
SEL[15:0]      input      one-hot tap select from trim_control
=============  =========  ===============================================================

The ports of the logic block, trim_control, are listed below.

=========  =========  ===============================================================
Port       Direction  Description
=========  =========  ===============================================================
clk        input      register clock, up to 50 MHz, may stop at any time
rst_n      input      asynchronous reset, active low, selects tap 8 at once
trim[3:0]  input      trim code, asynchronous to clk and quasi-static
sel[15:0]  output     tap select, one flip-flop a line, exactly one line high
=========  =========  ===============================================================

4 Operating conditions
======================

The filter is specified over the conditions below. Differential current is
IINP less IINN at the input and IOUTP less IOUTN at the output, and the
input noise is referred to IINP less IINN.

==================================  ================================================
Condition                           Range
==================================  ================================================
Supply                              1.08 V to 1.32 V
Temperature                         -40 C to 85 C
Source                              at least 1 MOhm and at most 0.25 pF per side,
                                    at most 1 uA of common-mode current
ADC input                           2 kOhm in parallel with 1 pF per side to 0.6 V
Signal                              8 uA peak of IINP less IINN (4 uA peak into each
                                    input) for the distortion figure
Trim clock                          up to 50 MHz, may stop after reset release
==================================  ================================================

Twice the distortion figure's level, 8 uA peak into each input, misses
-40 dBc at fast cold (-36.9 dBc, extracted core, one run of the thd bench
at that level on commit 03d1c00).

5 Electrical characteristics
============================

The passband edge is the highest frequency below 9.24 MHz at which the
gain is within 0.35 dB of its passband maximum, the largest gain below
9.24 MHz. The table below gives every row of the specification with its
limit, the figure at each corner and the source of the figure. Trim is
chosen at 27 C and 1.2 V with each corner's process and passives, and
then held at the corner's supply and temperature. The corners are typical
(tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs), fast (ff, 1.32 V, 85 C,
bcs), slow hot (ss, 1.08 V, 85 C, wcs) and fast cold (ff, 1.32 V, -40 C,
bcs).

============================================  ==============  =======  =====  =====  ========  =========  =======================
Row                                           Limit           Typical  Slow   Fast   Slow hot  Fast cold  Source
============================================  ==============  =======  =====  =====  ========  =========  =======================
Passband edge after trim (MHz)                3.906 to 4.494  4.160    4.285  4.156  4.113     4.272      extracted core
Edge at reset code 8, 27 C, 1.2 V (MHz)       reported        4.160    3.517  4.985  3.517     4.985      extracted core
Trim code chosen                              .               8        14     3      14        3          extracted core
Largest trim step (%)                         0 to 3.5        3.36     3.34   3.35   3.34      3.35       extracted core
Passband ripple after trim (dB)               at most 0.6     0.31     0.36   0.33   0.33      0.33       extracted core
Attenuation from 9.24 MHz (dB)                at least 28     30.0     30.0   30.1   29.7      30.3       extracted core
Input noise, 10 kHz to 4.2 MHz (nA rms)       at most 25      18.3     16.4   20.1   22.0      15.0       extracted core
Input noise, stretch (nA rms)                 at most 15      18.3     16.4   20.1   22.0      15.0       not met
THD, 8 uA peak at 500 kHz (dBc)               at most -40     -58.9    -57.0  -60.8  -65.9     -50.6      extracted core
Output for 10 mV supply ripple at 1 MHz (nA)  below 20        4.3      4.4    4.6    .         .          extracted core, 30 dies
Tuning loop phase margin (deg)                at least 55     73.3     79.4   69.0   77.0      64.8       schematic loop
Common-mode loop phase margin (deg)           at least 50     68.0     70.0   66.0   70.4      58.3       extracted core
Reference current after both ramps (uA)       at least 1      5.56     3.48   8.41   5.49      5.51       schematic bias
Power at 1.2 V (mW)                           at most 1.5     0.792    .      .      .         .          extracted core
1 MHz gain through the whole circuit (dB)     -1 to 1         -0.02    0.12   -0.19  -0.26     0.21       extracted core, logic
Model edge against the transistors (%)        at most 3       0.07     0.06   0.22   0.15      0.06       model
Dynamic range, stretch (dB)                   at least 50     58.2     54.5   61.2   57.8      57.6       model
============================================  ==============  =======  =====  =====  ========  =========  =======================

The tuning loop margin is the worse of 1.08 V and 1.32 V at each corner,
over codes 0, 8, 15 and the trimmed code. The design's own rows are listed
below. The node offset is the largest static difference of a core node
from VTUNE after trim, the tuning voltage is read after a 1 us and a
100 us supply ramp, and the model rows compare the model with the whole
filter at the reset code.

=============================================  ===========  =======  ============  ======  ========  =========  =====================
Row                                            Limit        Typical  Slow          Fast    Slow hot  Fast cold  Source
=============================================  ===========  =======  ============  ======  ========  =========  =====================
Node offset from VTUNE (mV)                    at most 2    0.07     0.19          0.32    0.29      0.18       extracted core
VTUNE after both ramps (V)                     0.3 to 0.8   0.458    0.477         0.468   0.525     0.399      schematic loop
VTUNE of the two ramps apart (mV)              at most 2    0.0004   0.0003        0.0001  0.0000    0.0000     schematic loop
VTUNE ripple over the last 10 us (mV)          at most 2    0.000    0.005         0.000   0.023     0.000      schematic loop
VTUNE at codes 0 and 15, ss, 85 C, 1.08 V (V)  0.3 to 0.8   .        0.47 to 0.59  .       .         .          schematic loop
Attenuation, edge at the window's top (dB)     at least 28  30.1     29.9          30.2    29.9      30.2       extracted core
Pair copies above vdss at full scale (mV)      at least 25  184      283           98      228       156        extracted core
SEL lines off code 8 during the function run   0            0        0             0       0         0          logic in d_cosim
Model THD, 8 uA at 500 kHz, code 8 (dBc)       at most -40  -58.5    -47.8         -67.7   -60.1     -54.6      model
Model THD less the transistors' (dB)           -6 to 6      0.42     2.17          -1.23   0.04      2.05       model, extracted core
Largest miss of the model's polynomials (%)    at most 1    0.37     0.54          0.02    0.03      0.87       model
=============================================  ===========  =======  ============  ======  ========  =========  =====================

The logic rows are listed below. The flow times its own slow and fast
corners, so each figure is the worse of the two.

==================================================  ===============  ==================
Row                                                 Limit            Figure
==================================================  ===============  ==================
Failures of the self-checking logic testbench        0                0 (5223 checks)
Setup slack, 20 ns clock, 5 % derate (ns)           at least 0       8.89 (slow)
Hold slack, 0.1 ns margin, 5 % derate (ns)          at least 0       0.145 (fast)
Routing and final-check violations                  0                0
==================================================  ===============  ==================

6 Mismatch
==========

Thirty dies were simulated at each corner with the kit's mismatch models
and fixed seeds. Each die is trimmed once at 27 C and 1.2 V with its
corner's process and passives, and then judged at the corner's supply and
temperature. The table gives the spread over the dies.

==============================================  ================  ===============  ===============  ===============
Figure                                          Limit             Typical          Slow             Fast
==============================================  ================  ===============  ===============  ===============
Edge after trim (MHz)                           3.906 to 4.494    4.133 to 4.260   4.133 to 4.313   4.063 to 4.210
Trim code chosen                                .                 8 to 9           13 to 14         2 to 4
Ripple after trim, largest (dB)                 at most 0.6       0.35             0.40             0.35
Attenuation after trim, least (dB)              at least 28       29.8             29.7             29.9
Node offset from VTUNE, largest (mV)            at most 5         2.18             1.91             2.48
Same with 1 uA source current either way (mV)   at most 5         .                1.91             2.48
Untrimmed edge at code 8, sigma (%)             reported          1.02             1.08             0.93
DC output offset, mean (uA)                     reported          0.08             0.07             0.09
DC output offset, sigma (uA)                    reported          0.87             0.94             0.82
DC output offset, worst (uA)                    reported          1.64             1.79             1.58
Output for 10 mV supply ripple, largest (nA)    below 20          4.3              4.4              4.6
==============================================  ================  ===============  ===============  ===============

The DC output offset is the differential output current with no input
after trim. It comes from the pair copies, and its sigma of about 0.9 uA is
11 % of the 8 uA full scale. The node offset is the common-mode loops'
sense offset, whose sigma is 0.91 mV over 120 dies at the fast corner
(doc/failures.rst 5.11). The source current that the ports allow moves no
node by more than 0.05 mV.

7 Headroom, stacking and device choices
=======================================

Every branch of the signal path is two devices deep between the rails, and
no cascode fits there at 1.08 V. The common-mode loops' gain stages and the
bias cascodes are the only deeper stacks. The table below gives the margin
of Vds over the model's own saturation voltage (vdss) and the inversion
coefficient of one device of every branch, at 1.2 V (tt, 27 C) and at
1.08 V (ss, -40 C and ss, 85 C). It comes from ``make op-records``
(doc/operating_points.rst), which solves the schematic's operating point
at trim code 8 with no signal. IC is Id over Ispec W/L, with Ispec per
square extracted from the kit's PSP models at the device's length.

===================================  ==========  ===================  ===================
Branch, device                       W/L (um)    Margin (mV)          IC
                                                 tt / ss -40 / ss 85  tt / ss -40 / ss 85
===================================  ==========  ===================  ===================
Unit output: PMOS average source     5.5/3       492 / 423 / 260      16.2 / 13.5 / 15.4
Unit output: pair copy half          0.5625/1.5  243 / 325 / 261      9.9 / 7.1 / 11.8
Averaging pair: level-shifted diode  7.5/3       469 / 423 / 284      16.0 / 13.4 / 15.3
Averaging pair: pair half            0.75/1.5    267 / 324 / 237      10.0 / 7.4 / 11.9
Level shift: return source           4/2         494 / 441 / 322      12.3 / 10.1 / 10.7
Level shift: sink                    1/2         348 / 304 / 121      12.6 / 8.4 / 12.9
Shift servo: pair, VREF side         40/1        228 / 211 / -12      0.1 / 0.1 / 0.2
Shift servo: tail                    2/2         7 / 3 / -4           11.9 / 8.3 / 13.0
DDA: sense device                    4.2/8.4     421 / 303 / 193      15.8 / 15.8 / 18.5
DDA: sense load                      32/4        75 / 51 / 91         7.8 / 9.4 / 7.5
DDA: sense load cascode              64/1        139 / 272 / 112      1.0 / 1.2 / 0.9
DDA: reference load                  64/8        74 / 49 / 89         7.8 / 9.4 / 7.5
Gain stage: PMOS copy                12/4        75 / 50 / 91         7.8 / 9.4 / 7.5
Gain stage: reference copy           24/8        74 / 48 / 88         7.8 / 9.4 / 7.5
Gain stage: PMOS cascode             24/1        138 / 255 / 122      1.0 / 1.2 / 0.9
Gain stage: reference cascode        24/1        255 / 103 / 42       1.0 / 1.2 / 0.9
Gain stage: cascode gate sink        1/8         255 / 186 / -2       13.6 / 12.3 / 15.8
Gain stage: NMOS output cascode      24/4        268 / 102 / 59       1.0 / 1.0 / 1.2
Gain stage: NMOS mirror output       48/24       123 / 194 / 96       3.0 / 3.0 / 3.5
Injector over a node                 5/2         549 / 455 / 322      7.7 / 7.6 / 8.0
Node sink, upper unit                1.4/2       206 / 297 / 223      6.1 / 4.3 / 6.7
Loss cancellation: PMOS source       0.325/3     489 / 425 / 262      20.8 / 16.4 / 18.5
Loss cancellation: top segment       0.44/1.5    193 / 287 / 203      1.9 / 1.3 / 2.3
Output copy into the ADC: source     7.61/3      350 / 300 / 186      15.9 / 13.3 / 15.2
Output copy into the ADC: pair half  0.7395/1.5  386 / 447 / 336      10.3 / 7.7 / 12.2
Bias: PMOS unit source               4/2         500 / 439 / 295      12.3 / 10.1 / 10.7
Bias: NMOS diode                     1/2         246 / 318 / 255      12.3 / 8.4 / 13.3
Ladder source over the rppd string   8/4         423 / 377 / 192      12.1 / 10.0 / 10.5
Replica: drain load, 24 fingers      192/2       588 / 488 / 369      3.2 / 2.8 / 3.5
Replica: pair copy half              0.75/1.5    201 / 297 / 210      17.1 / 12.7 / 19.6
Replica: reference unit              8/4         513 / 438 / 295      12.1 / 10.0 / 10.6
Replica: drain servo input           16/4        282 / 228 / 44       0.7 / 0.5 / 0.8
Replica: drain servo tail            1/2         -8 / 23 / 2          11.4 / 7.6 / 12.4
Replica: drain servo output source   4/4         235 / 341 / 246      11.6 / 9.2 / 10.1
Tuning amplifier: input pair         10/4        408 / 324 / 192      0.2 / 0.1 / 0.2
Tuning amplifier: input tail         0.15/2      9 / 59 / 54          13.8 / 6.2 / 12.4
Tuning amplifier: output source      56/4        708 / 565 / 510      2.1 / 2.2 / 1.9
Tuning amplifier: output sink        3/2         120 / 239 / 127      13.0 / 9.9 / 14.2
===================================  ==========  ===================  ===================

The pair devices sit at IC 7 to 12 with L = 1.5 um, the mirrors at IC 8 to
13 with L = 2 um, the average sources and diodes at IC 13 to 16 with
L = 3 um for lower flicker noise, and the DDA at IC 16 to 19 with its
large area for matching, at half the W/L of a pair copy. The
weak-inversion servos and the amplifier's input pair are chosen for low
Vgs, and the cascodes for low Vdsat.

The gain-stage copies of every common-mode loop keep 48 mV to 91 mV above
the model's vdss in this table. Some tails and cascodes keep less than
50 mV. The level-shift servo's tail XST keeps 7 mV and 3 mV at tt and
ss, -40 C, and at ss, 85 C it is 4 mV inside vdss with the servo's VREF
side 12 mV inside, because AVG sits one Vsg of the 3 um diode under VDD
(doc/failures.rst 1.17). The replica's drain servo tail is 8 mV inside at
tt (doc/failures.rst 2.16), and the amplifier's input tail keeps 9 mV at
tt. At ss, 85 C the cascode gate sink XKT is 2 mV inside, which moves only
the cascode gate, and the reference cascode XKR keeps 42 mV at code 8 and
works in triode at code 14, the code of a slow_hot die (doc/failures.rst
5.12). Every row holds at the five corners and the crossings with these
margins.

8 Power
=======

The power bench gives 0.781 mW at typical and 1.2 V on the extracted core,
averaged from 40 us to 50 us after power-up. The breakdown below is the
schematic's settled operating point at typical (``make op-records``), and
it totals 0.801 mW.

==================  ===================  ============  ==========
Block               Part                 Current (uA)  Power (uW)
==================  ===================  ============  ==========
bias_generator      .                    10.0          12.0
tuning_loop         trim_ladder          9.8           11.7
tuning_loop         tuning_replica       291.3         349.5
tuning_loop         tuning_amplifier     6.7           8.1
integrator_c1       transconductor       56.8          68.2
integrator_c1       cm_feedback          44.1          52.9
integrator_l2       transconductor       73.1          87.7
integrator_l2       cm_feedback          43.1          51.8
integrator_c3       transconductor       89.6          107.6
integrator_c3       cm_feedback          43.1          51.7
Total               .                    667.7         801.2
==================  ===================  ============  ==========

The replica takes 44 % of the power. Its 32 half-width copies a side and
32 reference units set the tuning loop's offset, which is the largest
part of the untrimmed edge spread.

9 Noise
=======

The input-referred noise is integrated from 10 kHz to 4.2 MHz. The table
below splits it by integrator on the model, whose parameters come from
.noise of each extracted integrator with the schematic bias and tuning
loop, at the reset code (``make model-records``, doc/model_records.rst).
Each integrator's ports are taken as independent sources, and the parts
add in power.

=============  ============  ============  ============
Block          Typical (nA)  Slow (nA)     Fast (nA)
=============  ============  ============  ============
integrator_c1  9.5           8.3           10.9
integrator_l2  10.1          9.0           11.7
integrator_c3  11.8          10.3          13.9
All            18.2          16.0          21.2
=============  ============  ============  ============

The transistors give 18.3 nA, 16.4 nA, 20.1 nA, 22.0 nA and 15.0 nA at
typical, slow, fast, slow hot and fast cold after trim (noise bench,
extracted core). The model's figures are at the reset code, so its fast corner, whose
edge sits at 5.0 MHz there, reads higher. The bias generator and the
tuning loop reach the nodes mostly as common mode, and their share is
inside each integrator's figure.

After trim the largest capacitors carry the largest G, so slow_hot (ss,
85 C, 1.08 V, wcs passives) is the noisiest corner. The table below splits
its noise by kind of device (noise bench deck with every source written,
schematic core at its trimmed code). The groups add in power.

===================================  ==========
Contribution at slow_hot             nA rms
===================================  ==========
Pair copies, flicker                 9.5
Pair copies, white                   9.2
Pair copies, gate noise              4.3
Average sources, white               11.7
Average sources, flicker             4.9
Average sources, gate noise          5.3
Common-mode injectors and sinks      6.9
Loss cancellation                    1.9
Total                                20.9
===================================  ==========

10 Trim procedure
=================

The trim is set once per part at 27 C and 1.2 V, and held in the MCU's
non-volatile memory.

1. Power up with rst_n low, and release it with the clock running. SEL
   selects tap 8 from the reset on, and the filter works at code 8.
2. Measure the edge as section 5 defines it. Drive a tone near 4.2 MHz
   and compare its gain with the passband maximum, found by a sweep below
   9.24 MHz, or use the ADC's own spectrum of a swept or noise input.
3. Step the code up to raise the edge and down to lower it. Each code
   moves the edge by 3.2 % to 3.4 %. Choose the code whose edge is
   nearest 4.2 MHz (the benches choose it the same way).
4. Write the code on trim[3:0]. It reaches SEL on the fourth rising clock
   edge after the pins settle. The clock may then stop, and SEL holds.

The benches find code 8 at tt, 14 at slow and slow hot and 3 at fast and
fast cold. Over 90 dies the chosen edges lie within 4.063 MHz to 4.313 MHz.

11 Typical curves
=================

The plots below are made by ``make datasheet-plots`` (scripts/plot_datasheet.py)
from the run folders of the sign-off run named in section 1, extracted core.

.. image:: datasheet_response.png

.. image:: datasheet_trim.png

.. image:: datasheet_noise.png

.. image:: datasheet_distortion.png

.. image:: datasheet_mismatch.png

The model's THD against input level is below (``make model-records``).

.. image:: model_linearity.png

12 Layout
=========

The three integrators are drawn by layout/core.py from the kit's PCells.
Each pair and the averaging pair are common-centroid, the PMOS mirror bank
is interdigitated with dummies, the DDA quad is common-centroid, and the
two sides of each node capacitor sit side by side. The sizes are listed
below, and each cell passes DRC and LVS in its own sign-off configuration.

=============  ================
Cell           Size (um)
=============  ================
integrator_c1  324.3 by 178.3
integrator_l2  366.3 by 177.7
integrator_c3  338.3 by 187.2
=============  ================

.. image:: layout_integrator_c1.png

trim_control is placed and routed by the kit's stock OpenROAD flow as 77
cells. The bias generator and the tuning loop are not drawn yet.

13 Known limitations
====================

The items below are open. Each stands in doc/failures.rst or in the design
note's open items, and no row of the specification or the design is
missed.

* The noise stretch row (15 nA) is not met, and the 20 nA goal is missed at
  slow hot (22.0 nA).
* The common-mode loop margin at fast cold (58.3 degrees) is under the
  plan's 65 degree goal.
* The level-shift servo's tail and VREF-side device, the replica's drain
  servo tail, the cascode gate sink and, at ss, 85 C and code 14, the
  reference cascode work at or just inside their saturation voltage
  (section 7).
* The bias generator and the tuning loop are not drawn, and the core has
  no power-down mode yet.
