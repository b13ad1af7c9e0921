======================
Design failures
======================

Each note gives what failed, its cause and the fix now in the design. All
were met on the schematic, in block simulations at the corner named, but
1.13 and 3.16, which were met in the drawn layout.

1 Filter core
=============

1.1 Node-2 capacitor scaled with its inputs
-------------------------------------------

Scaling the node-2 capacitor by 0.75 together with its inputs left L2 at
0.75 of its value, and the edge moved to 5.07 MHz with the zero at 11.5 MHz
(typical). The node voltage is set by the input conductances over the
capacitance, so only the inputs (0.75) and the outputs (1/0.75) are scaled.
The capacitor keeps the full 0.965 units (2.38 pF per side).

1.2 Pair width too small for ss, 85 C, 1.08 V
---------------------------------------------

With 0.82 um pair devices the node common mode needed 0.69 V at ss, 85 C and
1.08 V, which pushed the PMOS average sources out of saturation. The DC gain
fell by 0.8 dB and the edge could not be trimmed up. The kit's pinch-off
lies above the sqrt(Id) threshold, so the square-law estimate was low. The
pair devices are now 1 um by 1 um, for a VTUNE of 0.47 V at typical and
0.59 V at ss, 85 C, 1.08 V.

1.3 Fixed level shift in the averaging diode
--------------------------------------------

A fixed 0.15 V shift left the averaging pair's drain 0.35 to 0.55 V above
VTUNE. With a gds of 2.3 uS at L = 1 um that put 0.8 to 1.4 uA of
common-mode error on every output, more than the common-mode injectors could
absorb. The level shift is now a servo that holds that drain at VREF.

1.4 Servo tail in triode
------------------------

The first servo pair (4 um) left its tail source in triode, which unbalanced
the current returned to the diode. The pair is now 40 um in weak inversion.
Its tail is at the edge of saturation at the slow corner, with a node
common-mode error below 0.3 mV.

1.5 Wide single fingers
-----------------------

A single 40 um finger carries a current density far from that of a 1 um
device in this kit (NMOS 12.2 against 6.6 uA/um at equal bias). Wide devices
are drawn as 4 um fingers.

1.6 Long cancellation device
----------------------------

A single long-channel device for the node-2 cancellation has a threshold
unlike the 1 um pair devices, so the cancelled fraction drifted over corners
and the residual node-2 conductance spread from -1.3 % to +1.2 % of G. The
device is five 1 um segments in series, and the residual is -0.10 % to
+0.76 %.

1.7 Output conductance at L = 1 um
----------------------------------

The NMOS gds at L = 1 um is 3.5 % of G for every unit output, so the
terminations would carry too much conductance. Rs and RL are trimmed to 0.884
and 0.896 units.

1.8 Subcircuit parameter named ln
---------------------------------

A subcircuit parameter named ``ln`` collides with the ngspice function
``ln()``. The length parameters are named ``lenn`` and ``lenp``.

1.9 Noise at ss, 85 C, 1.08 V
-----------------------------

The input noise after trim was 25.5 nA at slow_hot against the 25 nA row
(noise bench, extracted core). A .noise run of the schematic at that
corner, grouped by device, gave 32 % of the noise power to the flicker
noise of the 1 um by 1 um pair copies, 43 % to the PMOS average sources
(29 % of it white), 14 % to the white noise of the pair copies and 8 % to
the common-mode injectors and sinks. Since G is fixed by the trim, only
the noise per unit of G can fall. The pair copies are now 1.5 um by
1.5 um, 2.25 times the gate area at the same W/L (1.15), and the average
sources and the averaging diode 7.5 um by 3 um, half the W/L for 30 % less
gm at the same current (1.10, 1.14). The noise is 21.7 nA at slow_hot and
18.0 nA at tt (extracted core).

1.10 Average sources against the level-shift servo
--------------------------------------------------

Average sources of 8 um by 4 um (W/L 2) gave 19.5 nA at slow_hot on the
schematic, but their higher Vsg pulled AVG down to 0.29 V. The servo's
VREF device XSB, whose drain is AVG, was left with 27 mV across it and its
tail XST fell out of saturation, so SUM sat 76 mV under VREF and the
sources carried up to 4.5 % less than their pair copies. The tail cannot
move down, because XST has only 30 mV of margin at the slow corner. The
sources keep W/L 2.5, which leaves SUM about 50 mV under VREF at slow_hot
and every source within 4 % of its pair copy (the node loops absorb the
rest, with node offsets under 0.5 mV at slow_hot).

1.11 Noise goal at ss, 85 C, 1.08 V
-----------------------------------

The goal of 20 nA at every corner is not met at slow_hot, where the
present sizes give 21.7 nA (extracted core). The limit of 25 nA holds at
every corner. Three attempts came closer and were dropped:

* Pair copies 2 um by 2 um with average sources 10 um by 4 um gave
  20.5 nA (extracted), but the node-2 common-mode loop fell to 9 degrees
  at fast_cold (1.14).
* The same pair copies with sources 7.5 um by 3 um gave 20.9 nA
  (extracted), but the tuning loop fell to 49 degrees at fast_cold (1.15).
* Sources of W/L 2 gave 19.5 nA on the schematic and broke the level-shift
  servo (1.10).

Pair copies 2.5 um and 3 um long (19.5 nA and 19.2 nA on the schematic
with 4 um sources) load every node and the trim taps still more. What is
left above the pair copies' white noise is mostly the average sources,
whose gm is bounded by the servo, and the common-mode injectors (10 % of
the power).

1.12 Wide single-finger average sources
---------------------------------------

The average sources and the averaging diode were drawn and simulated as
single fingers of 7 um to 13 um. Those wider than 8 um are now split into
fingers (``ngp`` of gm_output), like the other wide devices (3.1).

1.13 Node pins under the capacitor straps
-----------------------------------------

The wider transconductors moved the node pins of T1 and T2 under the top
plate straps of the node capacitors, and the via stacks of one net
overlapped (DRC V4.a and V4.b in integrator_c1 and integrator_l2). The
signal pins of a transconductor now start beyond its PBIAS pin.

1.14 Average sources 4 um long against the node-2 loop
------------------------------------------------------

Average sources and a diode of 10 um by 4 um gave the lowest noise, but
the node-2 common-mode loop fell to 48 degrees at tt, 38 degrees at the
fast corner and 9 degrees at fast_cold (cmfb bench, extracted core). Their
gate area loads AVG with about 3 pF against the diode's gm, which puts the
pole of the average near 5 MHz. Above that pole each output passes the
common mode of its input node, and the node-2 loop, which crosses over
highest, runs through that path into nodes 1 and 3 and back. Sources of
5 um by 2 um and of 7.5 um by 3 um both gave 61 degrees at fast_cold on
the schematic, and the 3 um sources are used because they keep more of
the flicker noise out (20.1 nA at slow_hot on the schematic, against
21.0 nA for 2 um).

1.15 Replica halves on the trim taps
------------------------------------

With pair copies of 2 um by 2 um the replica's 32 halves on each trim tap
(1 um by 2 um) took the tuning loop to 49.2 degrees at fast_cold, code 0
and 1.32 V, against 60.5 degrees with the 0.5 um by 1 um halves (tuning
bench). The old halves with 0.45 pF added on each tap gave 49.4 degrees,
and transmission gates twice as wide did not help (47.9 degrees), so the
tap capacitance itself costs the phase. The halves must stay equal to the
core's (5.5), so the pair copies are 1.5 um by 1.5 um, which gives
55.2 degrees there. That case keeps only 0.2 degrees over the 55 degree
row, and a larger pair copy needs a tuning loop that tolerates more
capacitance on its taps. With the replica servo and output stage of 2.10
to 2.15 the same case keeps 64.7 degrees (tuning bench, fast_cold at
1.32 V, extracted core).

1.16 Transmission zero above the prototype's
--------------------------------------------

On the extracted core the attenuation from 9.24 MHz fell to 27.5 dB at
tt, code 10, where the edge is 4.473 MHz and still inside its window. The
zero sat at 2.50 times the edge against the prototype's 2.33. Each
re-centring on the extracted edge had scaled C2 with the node capacitors
(0.470 pF, then 0.427 pF and 0.402 pF), but the node capacitors carry
their own parasitics and C2 has almost none, so C2 ended 15 % under its
0.191 units. C2 is now 0.455 pF drawn, which puts the zero at 2.34 times
the edge, and the node capacitors were re-centred for 4.21 MHz at code 8
(ac bench, tt, extracted). The code with the highest edge in the window
(4.489 MHz) keeps 30.0 dB, and the own row window_top_attenuation holds
it at every corner.

1.17 Level-shift servo squeezed after the noise work
----------------------------------------------------

The operating-point record of the combined circuit (make op-records on
commit b497a6b, schematic) puts the tail XST of every level-shift servo
7 mV, 3 mV and -4 mV from the model's saturation voltage at tt, slow and
ss, 85 C, 1.08 V (30 mV and 27 mV before), and the servo's VREF-side
device XSB 12 mV inside it at ss, 85 C, 1.08 V. The tail sits one Vgs of
the weak-inversion servo pair below VREF, and VREF (VTUNE) is 16 mV lower
at tt with the 1.5 um pair copies, whose threshold is lower. XSB's drain
is AVG, one Vsg of the 3 um long diode under VDD, which is higher than
that of the former 2 um diode at 1.08 V. The two margins share
AVG - Vdsat(XSB) - Vdsat(XST), which is -16 mV at ss, 85 C, 1.08 V, so a
longer or wider servo pair moves the shortfall from one device to the
other, and a shorter diode gives back the noise of 1.11. Every row holds
at the five corners with the servo as it is; the case is not mended.

2 Tuning loop
=============

2.1 Operating point with VTUNE near the supply
----------------------------------------------

The DC solution of the loop could settle with VTUNE near 1 V and the
replica drains at 0.2 to 0.3 V. The replica then outran its loads, so its
difference current looked too small and the amplifier kept VTUNE high. A
detector on the replica drains now asserts LOWER when they fall into
triode, which pulls the amplifier's first stage back.

2.2 Stuck low at start-up
-------------------------

With the replica still off, the reference current lifted the positive drain
to VDD and the amplifier's input tail rose with it, so its first stage
could not fall (ff, and a 1 us ramp at typical). A second detector asserts
RAISE when that drain sits a threshold above the string centre.

2.3 Oscillation from the detector pulls
---------------------------------------

With the real bias generator, strong detector pulls kicked VTUNE past its
target and set the other detector, for a rail-to-rail oscillation near
3 MHz. The pull devices are weak (0.3 um by 4 um), and neither detector is
asserted in regulation.

2.4 Drain servo range
---------------------

The servo that holds the replica's negative drain at the string centre
could not pull its load gates low enough at high codes, leaving the drains
20 mV under the centre. A source follower now drives the load gates.

2.5 PMOS mirrors at 1.08 V
--------------------------

Long, narrow PMOS mirrors matched for Vsg starved the servo and the
amplifier at ss, 85 C, 1.08 V. They are 2 um by 2 um and 1 um by 4 um.

2.6 Amplifier input range
-------------------------

A strong-inversion input pair starved its tail at ff and left a 29 mV
error. The input pair is 10 um by 4 um in weak inversion, and the first
stage's load keeps its output above the tail.

2.7 Zero in the loop gain
-------------------------

Comparing the positive replica drain with the string centre let the drains'
common-mode motion above the servo's bandwidth flatten the loop gain near
1 MHz. The amplifier compares the two replica drains.

2.8 Headroom clamp at its trip point
------------------------------------

A first clamp compared the current of the second stage with a quarter of
the ladder current, and a half-collapsed ladder source settled right at the
trip point. It was replaced by the drain detector of 2.1.

2.9 Trim steps
--------------

The step from code 0 to 1 was 3.55 %, because the replica departs from
square law at a large input. The tap lengths were calibrated by simulation
at typical. The filter's edge then still stepped by up to 3.53 % at the
fast corner, as the core's small-signal G and the replica's large-signal G
do not track exactly. Every step segment was shortened by 3 %, for steps of
3.21 % to 3.47 % over the three corners (ac bench, schematic).

2.10 Fingered loads outside the servo's range
---------------------------------------------

With the loads as 8 um fingers (R4-1) their gates must sit about 0.26 V
higher than with one 192 um finger (0.74 V against 0.48 V at typical and
code 8), because the single finger carries about half the current density.
The servo's NMOS follower needs 0.45 V from gate to source with its body
at VSS, so the servo's output ran into the supply (1.19 V at 1.2 V) and DN
sat 70 mV above the string centre. The loads were then fixed current
sources, which gave the -174 degrees and the trim steps of 5.2. The servo
now drives the load gates from a current-mirror stage, whose output reaches
from 0.1 V to 0.1 V under VDD (0.43 V to 0.95 V is used), and the loads
are 24 fingers of 8 um. The loads form a second gain stage, compensated by
1.5 pF from the load gates to each drain. Mirror devices 2 um long held the
drains 10 mV above the centre through their Vds difference, so they are
4 um (PMOS) and 8 um (NMOS) long, for 3.5 mV. Bleed sinks of 10 uA on each
drain changed neither the start-up nor the margin once the servo had its
range, so they were not kept. Separate decks of the tuning loop with the
bias generator, schematic.

2.11 Two start-up states at ss, -40 C, 1.32 V
---------------------------------------------

The 1 us and 100 us supply ramps left VTUNE at 0.4773 V and 0.5006 V at
code 8 (R4-3, startup bench at ss_cold_high, 23.4 mV apart, 6.2 mV of
ripple after the fast ramp). After the fast ramp the loop overshoots while
the bias settles. The old servo could lift the load gates only to about
0.84 V there, so the loads pulled both drains to 1.1 V and set RAISE. VTUNE
then rose until the replica pulled the drains down to 20 mV and set LOWER,
and the two weak pulls took turns in a relaxation cycle of 0.5 us. The slow
ramp stays inside the servo's range all the way and settles. The limit
cycle of 6.2 at code 0 is the same mechanism. With the servo of 2.10 both
ramps settle at 0.5035 V with less than 1 uV of ripple. The rows
tuning_startup_agreement and tuning_startup_settled now hold both ramps to
2 mV at every corner.

2.12 Amplifier input stage with its inputs at 0.7 V
---------------------------------------------------

At ss with bcs passives, 85 C, 1.08 V and code 15 the replica drains sit at
0.69 V, which puts the amplifier's tail at 0.46 V. The old output device
held FIRST at its own Vgs of 0.49 V, so the input pair lost its gain and a
step from code 12 to code 15 ran VTUNE away. An output device of higher Vgs
left FIRST 0.1 V to 0.35 V from MIRROR and gave 3 mV to 30 mV of
systematic offset between the drains, each mV about 0.15 % of G. The output
stage now sinks 1.5 I_T and a PMOS at the current density of the first
stage's mirror sources the rest, so FIRST sits at MIRROR. The mirror is
4 um by 4 um, which leaves MIRROR 0.17 V above the tail in that case. The
residual between the drains is within 2 mV at the five corners and the
crossings, except 8.5 mV at the case above, where the detector of 2.13
conducts.

2.13 String source starved at 1.08 V
------------------------------------

A sweep of the foot at ss with bcs passives, 85 C and code 15, with the
replica drains held at the centre, gives a difference current equal to
I_ref at a centre of 0.69 V and again near 0.96 V. There the string's top
lies within 60 mV of VDD and I_T, and the tap voltage with it, has fallen
to 45 %. Between the two crossings the difference exceeds I_ref by 10 % at
most. A loop that overshoots past the second crossing holds VTUNE near 1 V
(0.995 V in a power-up of the loop). The overrun detector stays off there,
because DN sits at 0.76 V and the body effect raises its threshold. XMTD
now lifts FIRST once the top comes within the source's saturation voltage
of VDD. A 3 us pull on FIRST that drives VTUNE to 1.0 V in that case is
recovered with XMTD and stays latched at 1.02 V without it. XMTD leaks
into FIRST there, which moves VTUNE by 9 mV, and nowhere else. A PBIAS
current limit in series with the output PMOS was tried first. It
degenerated the output stage and cost 13 degrees (54.3 degrees at
typical, 1.32 V, code 0), so it was removed.

2.14 Margin at ff, -40 C, 1.32 V
--------------------------------

With the output stage of 2.12 and the old 10 kOhm in series with the Miller
capacitor the margin was 59.6 degrees at ff, -40 C, 1.32 V and code 0,
where the loop crosses over at 1.26 MHz, against the 60 degree goal. The
PMOS output carries 5 uA, so 1/gm is about 6.5 kOhm and the old resistor
put the zero near 15 MHz. With 20 kOhm the zero moves to about 4 MHz. The
tuning bench then reads 69.5 to 82.6 degrees over the five corners, and
over ss_cold_high and ss bcs at 85 C at every code, at both supply ends
(schematic tuning loop, extracted core).

2.15 Power-up of one mismatch die stopped on the time step
----------------------------------------------------------

The power-up transient of psrr sample 18 at typical stopped with
"timestep too small" at 4.03 us, at NBIAS, while the bias was still
starting. Removing XMTD, resizing XMOC by 3 % or one servo capacitor by
4 % each let the same die run through, so the stop is a numerical accident
of that transient rather than an event of the circuit. XMTD is now 4 um
by 4 um, which also lowers its DIBL with TOP high, and all 90 samples of
the psrr bench at tt, slow and fast run.

2.16 Drain servo tail near its saturation voltage
-------------------------------------------------

The same record puts the drain servo's tail XMST of the tuning replica
8 mV inside the model's saturation voltage at tt and 2 mV above it at
ss, 85 C, 1.08 V (23 mV at slow). It sits one Vgs of the weak-inversion
servo pair under the replica drains. The tuning rows hold at every corner
and crossing (2.14, doc/crossings.rst); the case is not mended.

3 Common-mode loops and bias
============================

3.1 Wide PMOS fingers
---------------------

PMOS single fingers above about 16 um lose current density (half of it at
32 um), so an 8 to 1 mirror came out 3.4 to 1. Wide PMOS devices are drawn
as 4 um fingers.

3.2 Gain stage output conductance
---------------------------------

NMOS output conductance barely falls with length in this kit (0.5 uS at
2.5 uA even at 8 um), so the gain stage reached a gain of about 34 and the
loop only 0.5 mS. The NMOS mirror is cascoded and both PMOS copies carry
cascodes, for a DC loop transconductance of 5 to 6 mS.

3.3 Offset between the mirror halves
------------------------------------

The NMOS mirror node is referenced to ground and the PMOS copies to the
supply, which left up to 6 mV of node offset. Both PMOS copies are now
cascoded from one gate voltage.

3.4 Cascode gate at ss, -40 C
-----------------------------

A cascode gate at PBIAS left the copies 0.09 V at ss, -40 C. The gate comes
from a quarter pair copy on VREF into a high-IC diode, which leaves 0.17 to
0.31 V over the corners.

3.5 Node loading by the quiescent sinks
---------------------------------------

One half-width sink loaded each node with 0.86 uS at the fast corner. Each
node has two unit sinks in series instead.

3.6 Sinks from VREF
-------------------

Sinks biased from VREF pushed the gain node to the edge of its range at the
slow and fast corners, so the sinks stay on NBIAS.

3.7 Loop break by a large capacitor
-----------------------------------

Opening the loop with a 1 F capacitor from the gain node gave 24 to 29
degrees at the slow corner. The whole circuit's operating point fails gmin
and source stepping there, and the altered circuit settled in a state with
one node near 0.9 V that a current kick showed to be unstable. The cmfb
bench now computes the loop gain as -z12 z21 / (z11 z22) from AC-only
current injections, which leaves the circuit and its operating point
unchanged. On a standalone loop it agrees with a conventional break within
0.3 degrees.

3.8 Measure lines read as figures
---------------------------------

ngspice prints every meas result as "name = value", which the sign-off tool
reads as a figure. The cmfb bench finds the crossover in control code.

3.9 Power above the first budget
--------------------------------

The whole filter takes 0.628 mW at typical, against a first budget of
0.55 mW (the limit is 1.5 mW). The three common-mode loops take about
153 uA, where 36 uA was budgeted, and most of it flows in the four
differential-difference devices of each loop (about 31 uA). Three attempts
were run on the whole filter, each with the sign-off benches at the
corners named. Lengthening those devices to 2 um and halving the
compensation capacitor gave 0.575 mW, with the loop margins down to 54 to
60 degrees. Devices of 1 um by 4 um with the full capacitor gave 0.538 mW,
69 to 76 degrees and 5 dB less distortion, but the node offset at the fast
corner rose to 2.39 mV against the 2 mV row. Devices of 1.2 um by 4 um gave
0.549 mW and 2.06 mV at the fast corner. Every cut that meets the budget
costs the loop gain that holds the offset, so the loops keep their
1 um by 1 um devices, and the budget is not met. The tuning replica's
current is set by its matching (section 2), which is short already.

3.10 Node range for source common-mode current
----------------------------------------------

With 1 uA of DC current into each input, one slow die of 30 put node 1
8.3 mV from VTUNE, its injector cut off and its gain node at 0.88 V. At
ff, -40 C and 1.32 V one die of 30 read 34 mV at node 3 with no source
current and 86 mV at node 1 with it (schematic, 30 seeded dies at each
condition). A node loop absorbs current only by throttling its injector,
whose quiescent current is the sink current plus the source's draw less
the standing current of the outputs on the node. That standing current
drifts with the corner, from -0.65 uA at ss, 85 C to +1.3 uA at ff,
-40 C on nodes 1 and 3, and spreads by about 0.5 uA sigma from die to die
with the ratio of the NBIAS and PBIAS currents in the averaging level
shift. The sinks now carry 1.4 unit currents, the injectors are 5 um wide
so that the gain node still clears the mirror at ss, 85 C, and the loads
run at half their current so that the gain stage has room for the range
(3.11 to 3.13). Every one of the 30 dies holds its nodes within 3.1 mV
with +1 uA and -1 uA at slow, fast, tt, ss, 85 C and ff, -40 C
(schematic), and the least injector current left is 0.24 uA, in one die
at ff, -40 C with +1 uA.

3.11 Sinks raised alone
-----------------------

Sinks of 2.5 unit currents on the old gain stage pulled the gain node below
the NMOS mirror's cascode at ss, 85 C (57 mV to 69 mV inside triode) and
cut node 2's loop margin at ff, -40 C, 1.32 V to 33 degrees, because the
injector's transconductance rose with its current (schematic). The sink
current was lowered to 1.4 units and the stage's headroom was found
elsewhere.

3.12 Wide-swing NMOS mirror
---------------------------

A wide-swing mirror with a separate cascode bias was tried to lower the
gain node's floor. The 16 um mirror devices reach a gate voltage of only
0.16 V at ff, 85 C, so the input cascode could not stay saturated, and the
nodes sat 6 mV off at the fast corner. The stacked-diode cascode was kept,
and its floor sets the injector width instead.

3.13 Copies of the gain stage in triode
---------------------------------------

The case of 7.6 (R4-13) is mended. The cascode gate current came from a
quarter pair copy of 0.25 um by 1 um, whose current does not follow the
long DDA devices over the corners, and a lower gate alone moved the copies
from 13 mV inside triode at ss, -40 C to 170 mV above saturation at ff,
85 C. The gate current now comes from a 1 um by 8 um device that matches
the DDA, into a 1 um by 4.5 um diode, and the loads and copies run at half
the current. The copies keep 53 mV to 98 mV above the model's Vdsat over
the five corners (schematic operating point at the trimmed code, and
84 mV, 65 mV and 98 mV at tt, ss, -40 C and ss, 85 C in the operating-point
record).

Two bias devices were squeezed by the lower gate. XKR had 40 mV too little
at ss, 85 C, 1.08 V, because the stacked diode of the NMOS mirror sits
high, so the mirror cascodes are now 16 um by 4 um (lower gate voltage)
and XKR keeps 57 mV in the record. XKT itself works 47 mV inside triode at
ss, 85 C (115 mV at code 13), where the cascodes' body effect asks for a
large gate drive. It only sets the cascode gate, whose current then falls
a little, and the copies keep their 98 mV. A gate for XKT taken from the
NMOS mirror instead gives a second operating point with no current in the
reference path (the slow corner fell to ngspice's transient fallback), so
it was not kept.

3.14 Supply rejection with fewer copies
---------------------------------------

Halving the DDA current with copies of one finger (1/8) and 6 um loads
left about 7 dB less loop gain at 1 MHz, and the supply-ripple output at
the fast corner rose from 3.9 nA to 5.1 nA rms over 30 dies (7.8 nA to
10.1 nA worst, schematic). Copies of two fingers (1/4) restore the loop
gain and give 3.4 nA rms and 6.7 nA worst. They also reduce the copy
ratio error, so the loads went back to 4 um for a higher pole at SENSE.

3.15 Loop margin with the larger stage
--------------------------------------

The wider injectors with their larger current raised the loop gain by
about 4 dB, and the half-current loads lowered the pole at SENSE, which
left node 2's loop with 42 degrees at ff, -40 C, 1.32 V under the old
60 kOhm and 3.75 pF (schematic). The compensation is now 42 kOhm and
7.35 pF, which moves the zero from 710 kHz to 520 kHz and keeps node 2's
crossover below 3 MHz.

3.16 Mirror rows beyond the latch-up distance
---------------------------------------------

In the drawn cm_feedback the four rows of the wide-swing mirror (two
quarters of two 24 um fingers each) had ties only at their two ends, so
the middle of each row lay about 54 um from a tie. The kit's rule
LU.b allows 20 um from every part of N+ active outside the NWell; the
kit's own deck passes a polygon that touches the 20 um zone of a tie,
so the sign-off run did not show it, and a check of every part of the
active gave 8 parts outside in each integrator. A ptap strip now runs
across the mirror in the channel between its second and third rows, its
Metal1 joined to the tie at each end, which keeps every part of the four
rows within 16 um of a tie (layout/cm_feedback.py, TIE_CHANNELS).

4 Whole circuit
===============

4.1 Operating point of the whole top
------------------------------------

The direct Newton solution of the whole filter failed in most runs, and
with mismatch one sample in 30 failed gmin stepping, source stepping and
the transient fallback too. The tuning loop alone needs the transient
fallback, while the bias converges directly and the core with gmin
stepping. The fixture now sets nodesets at typical values on the tuning
loop's and the core's main nets, and every run converges. At 27 C every run
converges directly. The slow corner (ss, -40 C, 1.08 V) and one mismatch
sample in 30 still reach their operating point through ngspice's transient
fallback, with or without the nodesets, which the sign-off tool notes. A
nodeset on PBIAS at its typical value made the slow corner fail outright,
so the bias lines have none. The cause at the slow corner is not found yet
and the item is open.

4.2 Transient operating point at the slow corner
------------------------------------------------

At ss, -40 C and 1.08 V the direct Newton solution failed from the
fixture's typical nodesets in every run, gmin stepping stopped on a
singular matrix at an internal node of the 700 um compensation resistor,
and source stepping failed as well. ngspice then took its 10 us transient
operating point, which had not settled: mismatch dies read node offsets of
5 to 19 mV, and two of them 281 and 349 mV, where a 80 us power-up of the
same die settles within 2 mV. Some trim runs at 27 C with ss models and one
psrr sample at tt fell back the same way. The benches now power the die up
in a 50 us transient, seed every node with its settled voltage, and let
Newton find the DC solution from there. A run that still falls back is an
error. The fixture carries no nodesets any more.

4.3 Trim steps read on a coarse grid
------------------------------------

With 60 points a decade the grid ratio (3.9 %) is larger than a trim step,
and the edge interpolated between grid points rippled by about 0.15 % from
code to code, in a pattern that moved with the corner. The largest step at
the fast corner read 3.44 % where the steps lie between 3.24 % and 3.30 %.
The AC sweeps of the edge use 240 points a decade.

5 Mismatch
==========

5.1 Edge spread and node offsets
--------------------------------

Thirty dies at tt with the reset code gave an untrimmed edge sigma of 2.5 %
and node common-mode offsets up to 12.9 mV. Switching mismatch off group by
group showed the common-mode loops at 1.7 % of edge sigma, the replica at
1.4 % and the signal path at 0.7 %. In the loops the DDA, the PMOS load and
copy ratio and the NMOS mirror ratio each gave 1.4 to 1.9 mV of offset. The
DDA devices are now 6 um by 6 um (5.6), the loads and copies 4 um long, the NMOS
mirror 32 um by 16 um in eight fingers, and the replica has 32 half-width
copies a side with reference units of 8 um by 4 um.

5.2 Fingered replica loads
--------------------------

Splitting the 192 um replica loads into twelve fingers made the tuning loop
read a phase margin of -174 degrees and the trim steps jump between -18 %
and +24 %. The loads were kept as single 192 um devices, as the 96 um ones
were, until the servo of 2.10 gave fingered loads their range.

5.3 Longer loads cost phase
---------------------------

Loads and copies 8 um long cut the node offset at the slow corner from
5.2 mV to 4.7 mV but dropped the common-mode loop margin at the fast corner
to 41.5 degrees, because the sense node's capacitance doubles. A 6 um by
6 um DDA added enough node capacitance to use up the trim range at the slow
corner. Both were dropped, and the mirror was enlarged instead, which sits
on the reference side. The 6 um DDA was taken up again later (5.6).

5.4 Standing common-mode current at node 2
------------------------------------------

A die at ss, -40 C, 1.08 V read 13 mV of node-2 offset, because its loop
had run out of range. Every output's average sources carried 0.3 uA more
than its pair copy, since the averaging diode carries 2 % more than the
averaging pair (the servo's return currents) and narrow copies draw less
than their share. Node 2 gathers three such outputs and the cancellation
stack, about 0.9 uA a side, against 1.6 uA of injector current at that
corner. The source widths are now set from the pair copies' currents, and
the node-2 injectors keep 1.2 uA at the slow corner.

5.5 Pair halves against a full-width replica
--------------------------------------------

Drawing each pair copy as two halves of half width for the common centroid
moved G at ss and -40 C by 7.5 % against the full-width replica, because
narrow devices drift differently over temperature. The replica is now made
of the same halves (32 of 0.5 um a side), and the schematics list the
halves as drawn. The node-2 cancellation was re-centred for the halves
(0.29 um segments), which brought the slow corner's ripple from 0.49 dB
back to 0.39 dB.

5.6 Node offset bar of the mismatch dies
----------------------------------------

With 4 um by 4 um DDA devices the largest node offset on the extracted core
was 5.1 mV at tt and 5.8 mV at the fast corner in 90 dies, against the 5 mV
bar (per-loop sigma 1.3 to 1.8 mV). Each loop's offset is shared by the DDA
(about 1.0 mV), the load to copy ratio (0.9 mV) and the NMOS mirror
(0.4 mV). A 5 um by 5 um DDA gave 50.7 degrees of loop margin at the fast
corner, and copies of a quarter of the diode with a mirror twice as wide and
half the compensation resistor gave 53.9 degrees (schematic, 91 kOhm). Once
the compensation resistor was cut to 60 kOhm for node 2 (6.1), a 6 um by
6 um DDA kept 58 degrees at ff, -40 C, 1.32 V and 62 degrees at the fast
corner, and it is now used with the node capacitors re-centred. The largest
offset is then 3.6 mV at tt and 4.1 mV at the fast corner, but one die of 90
reads 7.0 mV at the slow corner, where the node-3 loop runs out of injector
current (its gain node at 0.90 V). Sinks twice as wide, for twice the
injector current, brought the loop margin at ff, -40 C, 1.32 V down to 51.3
degrees and the attenuation at the fast corner to 28.9 dB (schematic), so
they were not kept. The row stays unmet.

5.7 Node offsets after the rework of the loops
----------------------------------------------

Switching mismatch off group by group in 30 dies at the fast corner
(schematic) showed the ratio of the PMOS loads to their copies as the
largest contributor (node offset sigma 1.5 mV falling to 1.0 mV without
it), ahead of the DDA and the NMOS mirror, each near 0.5 mV. Copies of two
fingers at twice the current (3.14) cut that share. With the loops of
3.10 to 3.15 the largest node offset in 90 dies is 4.21 mV, 3.68 mV and
4.81 mV at tt, slow and fast, and 4.85 mV with +1 uA or -1 uA of source
current into each input (mismatch bench, extracted core), so the 5 mV bar
of 5.6 is met. The fast corner keeps the least margin, 0.19 mV. The loop's
systematic offset there is 0.59 mV (ac bench).

5.8 Node offset sigma of the combined loops
-------------------------------------------

The first full sign-off run on the combined circuit (the loops of 3.10 to
3.15 with the noise work of 1.9 to 1.15 and the capacitors of 1.16, clean
clone of commit db12f79) read 5.38 mV at node 2 of fast sample 18 and
4.39 mV in sample 26, against 5 mV. The same seeds draw other values for
each device once the netlist changes, so these are not the dies of 5.7.
Every sample runs with the same seed at every corner, and those two dies are
the largest at tt and slow too (4.78 mV and 4.28 mV). The node-2 loop of
sample 18 is in range: 0.5 uA into or out of node 2 moves the node by
0.015 mV. Operating points of 120 seeded dies at the fast corner at code 2
(extracted core) put the node offset sigma at 1.29 mV with a mean of
0.6 mV. Switching mismatch off in one group of devices of all three loops
at a time (120 further dies each) gives the shares of the variance: the
gain-stage copies 0.66 mV2, the DDA loads 0.41 mV2, the DDA 0.36 mV2 and the
NMOS mirror 0.24 mV2; cascodes, injectors, sinks and the cascode bias add
nothing measurable. The copies and loads weigh so much because the DDA
runs at IC 18 (its gate at VTUNE and its source at VSS), so a 0.5 %
ratio error reads as 0.65 mV at the node, and that IC does not depend on
the DDA's W/L. Longer loads and copies and copies of a larger share of the
load current each cut the sigma by 10 % to 25 % by hand, at a cost in the
copies' headroom (3.13) or in loop margin (5.3 and 3.15). Both were tried
next (5.9 to 5.11), and the rows are met with them.

5.9 Longer reference side
-------------------------

Only the sense side of each loop (SENSE, the sense copy and its cascode) is
in the loop, so the reference loads and copies were drawn 8 um long and the
NMOS mirror 48 um by 24 um, which costs no loop phase. On 120 seeded dies at
the fast corner (schematic, operating point at code 2) the node offset sigma
fell from 1.23 mV to 1.04 mV, but the mean rose from 0.60 mV to 0.92 mV, and
the offset of the nominal circuit rose by 0.35 mV to 0.6 mV at every corner
(0.84 mV at tt, 0.94 mV at ff, -40 C). Each copy works at about half the
drain voltage of its diode load, and the current error that this leaves
differs between 4 um and 8 um devices, so it no longer cancels between the
two sides. It was not kept on its own (5.10).

5.10 Cascoded loads
-------------------

Each diode load now has a cascode on the copies' gate line (XKLS and XKLR),
so every load works at the drain voltage of its copy, whatever its length.
With the longer reference side of 5.9 the nominal offset is 0.16 mV, 0.47
mV, 0.00 mV and 0.22 mV at tt, fast, slow_hot and fast_cold (schematic),
against 0.22 mV, 0.58 mV, 0.04 mV and 0.29 mV for the old loops. The offset
sigma of 120 dies at the fast corner is 1.05 mV on the schematic and 1.07 mV
on the extracted core, where the old loops give 1.29 mV in the same dies.
The loop margin at fast_cold is 56.2 degrees (extracted). The copies then
keep 48 mV to 91 mV above the model's Vdsat over tt, slow and ss, 85 C
(operating-point record), and the sense copy was still the largest share.

5.11 Copies of three load fingers
---------------------------------

The copies now carry three fingers of their load (3/8 of the DDA current)
with their cascodes and the NMOS mirror cascodes widened to the same current
density. The compensation resistor is 28 kOhm and the capacitor 11.0 pF,
1/1.5 and 1.5 times their old values, which keeps the loop gain above the
zero and the zero at 520 kHz. One MIM device may not exceed 5625 um2
(MIM.g), so the capacitor is two devices of 85.7 um by 42.85 um. With the
48 um by 24 um mirror of 5.9 the offset sigma of 120 dies at the fast corner
is 0.97 mV on the schematic (mean 0.29 mV) and 0.91 mV on the extracted core
(mean 0.36 mV), against 1.23 mV and 1.29 mV for the loops of 3.15. In the 30
dies of the mismatch bench (extracted core) the largest node offset is
2.18 mV, 1.91 mV and 2.48 mV at tt, slow and fast, with or without 1 uA of
source current, against 4.78 mV, 4.28 mV and 5.38 mV before. The smaller lag
resistor also raised the loop margin at fast_cold from 56.1 to 58.3 degrees
(cmfb bench, extracted core).

5.12 Reference cascode at ss, 85 C
----------------------------------

The mirror of 5.9 at the copy current of 5.11 runs at IC 3.5 at ss, 85 C,
and its stacked diode rose until XKR kept only 42 mV above its saturation
voltage at code 8 (operating-point record, 97 mV before) and worked 37 mV
inside triode at code 14, the code that such a die is trimmed to (21 mV
above saturation for the loops of 3.15, nominal schematic operating point).
XCR then takes a lower drain voltage than XCS, and the nominal offset at
slow_hot rose from 0.14 mV to 0.29 mV (ac bench), far inside the 2 mV row.
A mirror of 48 um by 16 um (IC 2 at the new current) gave XKR 70 mV at
code 8 and left it 6 mV inside triode at code 14, but the offset sigma rose
to 1.11 mV at the fast corner (extracted core, 120 dies, mean 0.54 mV) and
the largest offset of the mismatch bench to 3.05 mV, 3.31 mV and 2.92 mV at
tt, slow and fast, so it was not kept. A mirror of 64 um by 24 um gives XKR
76 mV at code 8 and about 1 mV inside triode at code 14, with a sigma of
0.97 mV (schematic, 120 dies at the fast corner, mean 0.42 mV), for 8 um
fingers and about 8 um more cell height. It has not been drawn, and XKR at
ss, 85 C stays open. The figures at code 14 and those of the two mirrors
at code 8 come from schematic operating points that ngspice reached
through its transient fallback, so they are estimates.

6 Crossings
===========

6.1 Node-2 loop at ff, -40 C, 1.32 V
------------------------------------

On the extracted core the node-2 common-mode loop crossed over at 4 MHz
with 47.4 degrees of margin at ff, -40 C, 1.32 V (make crossings), where
loops 1 and 3 crossed at 1.3 to 1.6 MHz. Node 2 has the least capacitance
and about three times the loop gain of the other nodes. The compensation
resistor is now 60 kOhm instead of 91 kOhm, which gives 58 degrees there on
the schematic and 62 degrees at the fast corner.

6.2 Tuning loop at ss, -40 C, 1.32 V, code 0
--------------------------------------------

The tuning bench read a margin of -207 degrees at code 0. A 60 us power-up
of that case shows a limit cycle: the string foot swings between 0.35 V and
0.50 V and VTUNE carries 8 mV of ripple. The loop gain there is 85 dB at DC
with its phase through -180 degrees at 1.4 MHz, against about 0.5 MHz of
crossover elsewhere. The landed circuit reads -174 degrees in the same
case. An ss die reaches code 0 only with bcs passives and about 3 sigma of
mismatch. It was mended with the servo of 2.10 (2.11).

6.3 Tuning loop at ss, 85 C, 1.08 V with bcs passives, code 15
--------------------------------------------------------------

VTUNE runs to 0.90 V at code 15 in this case (``signoff sim`` of
crossings/crossings.toml, tuning, ss_bcs at 85 C), where the replica's
drains need more headroom than the 1.08 V supply leaves. The landed circuit
gives 0.97 V. Such a die is trimmed to about code 2, so code 15 is never
chosen for it. It was mended with the output stage of 2.12 and the
detector of 2.13.

7 Model, logic and benches
==========================

7.1 Node 2 under a current drive
--------------------------------

The model's large-signal sweep drives each integrator's own node with a
floating current source. integrator_l2 found no DC point and fell back to a
transient one, because node 2 alone has a negative differential
conductance (its loss is cancelled against drains that sit in the other two
integrators). A 50 kOhm resistor now loads the node in every sweep, and its
current is taken back out of the node current.

7.2 Polynomial over the whole sweep of node 2
---------------------------------------------

Node 2's sweep reaches 0.95 V, where the pair copies cut off, and a
seventh-order fit over all of it missed its points by 28 % of the largest
port current and gave 1.5 dB more distortion than a fit to 0.5 V. Every fit now stops at
0.5 V, which covers the node swing up to the full scale of the dynamic
range, and the fit's worst miss is a row of the model (model_fit, 1 %).

7.3 A folded node under the planted fault
-----------------------------------------

With the averaging pair's second device on the wrong input
(tests/faults/average_subtraction.patch) node 1's common-mode loop gives way
at 80 mV under the sweep, and the node voltage folds back as the drive
rises. The model first stopped with an error there, which a fault run
counts as a crash, not a catch. The fit now runs on the points sorted by
voltage, and its residual (17 % at tt) and the model's THD (-32.4 dBc)
report the fault.

7.4 Power read during the tuning loop's settling
------------------------------------------------

The power bench averaged the supply current from 8 us to 10 us after the
ramp, while the tuning loop was still settling, and read 5 % low (0.852 mW
against 0.896 mW at the DC point of the schematic). It now runs 50 us and
averages from 40 us, after every loop has settled (startup bench).

7.5 d_cosim output delay
------------------------

A d_cosim delay of exactly 100 ps gave "output scheduled with impossible
delay", because the first time step of the function bench is also 100 ps.
The logic's clock-to-output delay is 150 ps.

7.6 Gain-stage copies of the common-mode loops in triode
--------------------------------------------------------

The operating-point record (doc/operating_points.rst, schematic) finds the
gain-stage copies XCS and XCR of every cm_feedback cell 40 mV to 88 mV below
the model's own saturation voltage at tt, slow and ss, 85 C, 1.08 V. The
cascode gate leaves about 0.22 V across them, against a Vdsat of 0.22 V to
0.30 V at IC 17. Both copies sit at one drain voltage behind their
cascodes, so the loop still works and every row holds, but the copy ratio
then depends on the cascodes' Vgs match as well. A larger Vsd needs the
same amount from the cascode or from the injector's Vsg at GAIN, which
leaves about 0.5 V for both devices at tt. The copies now keep 53 mV to
98 mV above saturation (3.13).

7.7 Power-up stopped by the time step
-------------------------------------

The first full run of the sign-off spec check on the combined loops
(clean clone of commit db12f79) lost six runs to "timestep too small" in
the power-up transient that seeds every operating point: the cmfb and
model benches at fast_cold and the mismatch and supply-ripple benches of
two tt dies, each at 3 us to 4.3 us, while the bias generator was still
lifting NBIAS. With steps of at most 20 ns instead of 100 ns each of these
power-ups runs through, and at tt both step limits end in the same state to
20 nV. The finer power-up takes twice as long (18 s against 8.5 s), so it
is only run when the first one stops on the time step (measure/bench.py).
After the resizing of XMTD in 2.15 the same stop came back in other runs of
the combined circuit; the retry covers every bench that seeds its operating
point from a power-up.

7.8 Planted fault lost to the model's sweep start
-------------------------------------------------

The sign-off run on a clean clone of commit 0d39795 met every row, but the
planted broken average subtraction was not caught: under it the model bench
stopped at slow and fast_cold, because the first point of node 1's current
sweep fell to ngspice's transient fallback, and a row with a run that gives
no value counts as an error, not as a miss. The sweeps seeded Newton from a
power-up with the own node held, while the sweep leaves the node to a
current drive. They now seed it from a power-up of their own network, which
mends fast_cold. At slow the dc command's first point still fails Newton
from that settled state, where an op from the same nodeset converges. A
sweep that starts on the fallback is now kept only when that op converges
by Newton and gives its first row to 1 uV and 1 nA (model/blocks.py); any
other fallback still fails the run. Under the fault the model then reads
-26.4 dBc at slow and -33.5 dBc at fast_cold against -40 dBc, and on the
circuit itself the bench gives the same figures at slow and fast_cold as
that run (-47.845 dBc and -54.635 dBc, signoff sim of the model bench).

7.9 Start-up ramp stopped by the time step
------------------------------------------

After the mirror tie of 3.16 moved the extracted wiring capacitance by a
few fF, the start-up bench's 1 us supply ramp at fast_cold stopped on
"timestep too small" at 3.1 us, with NBIAS still rising, so the four
start-up rows gave no value (sign-off run on a clean clone of commit
8d7e2e5). The ramp now runs with steps of at most 20 ns instead of 50 ns
(benches/startup.sp). The bench then runs through at all five corners;
at tt, slow, fast and slow_hot it gives the same reference current to
1 nA and the same VTUNE to 10 nV as the 50 ns steps in that run.
