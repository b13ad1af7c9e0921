======================
Design review
======================

The plan was read against the specification before any design work, and
each failing case found is kept below with its severity, the fix or the
reason for none, and the bench and figure or run that covers it. Cases
DR-1 to DR-15 come from the first review. Cases R2-1 and R2-2 come from a
second reading of the plan and were checked here by simulation.

1 Serious cases
===============

The table below lists the cases that would break a binding row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - Node-2 loss: a node-2 Q of 30 alone gives 0.71 dB of ripple, and two
       unit outputs and an injector give a Q of about 20.
     - A fractional wired-across output of T2 onto node 2 cancels the loss,
       built as five 1 um segments in series so that it tracks the pair
       devices. The residual is -0.10 % to +0.76 % of G over five corners.
     - ac.ripple_db at every corner
   * - DR-2
     - The source's common-mode current pulls node 1 below VTUNE through a
       single-pole loop and shifts the G of T1.
     - Each common-mode loop has a gain stage after the differential-
       difference pair.
     - ac.cm_error_mv, own row cm_offset (2 mV)
   * - DR-3
     - A tail under the differential-difference pair does not fit at ss,
       -40 C, 1.08 V.
     - The pair is tailless, four NMOS with grounded sources at the pair
       devices' current density.
     - cmfb.pm_deg and ac.cm_error_mv at the slow corner
   * - DR-4
     - A plain PMOS diode leaves the averaging pair's drain 60 mV short of
       saturation at ss, 85 C, 1.08 V.
     - The diode is level-shifted by a servo that holds the averaging
       pair's drain at VREF. Pair devices were widened to 1 um so that VTUNE
       stays at 0.59 V there.
     - sizing/headroom.py; block runs at ss, 85 C, 1.08 V (design note 3)
   * - DR-5
     - A wired-across output leaves saturation when its gate-to-drain swing
       exceeds Vt, which is 0.12 V at L = 1 um, ff, 85 C.
     - G raised to 65 uS and node 2 scaled by 0.75. At the fast corner after
       trim the computed swing still exceeds Vt less 50 mV by 9 mV, which is
       open. The block simulation gives 59 mV of swing there.
     - thd.thd_dbc at the fast corner
   * - DR-6
     - Short-channel trim switches sit in weak inversion at mid-rail taps
       at ss, -40 C, 1.08 V and add a pole to the tuning loop.
     - Taps are sensed through long-channel transmission gates that carry
       no current.
     - tuning.pm_deg at codes 0 and 15
   * - DR-7
     - If the clock stops between break and make, no tap is selected.
     - trim_control registers SEL itself, one flip-flop a line, so exactly
       one bit is high in reset, after every clock edge and while the clock
       is stopped, and a code changes in one edge.
     - logic bench (a stop in every state), row logic_bench; function
       bench with the clock stopped, row trim_select
   * - DR-8
     - The drawn core would get no DRC or LVS in a configuration of kind
       models.
     - Each drawn integrator gets a configuration of kind analog. The
       layout is not built yet and stands in the pending list.
     - lvs of each drawn integrator (pending)
   * - R2-1
     - After a 100 us supply ramp the tuning amplifier can drive VTUNE to
       the supply, where the ladder current source loses headroom and the
       loop latches.
     - A detector on the replica drains pulls the amplifier back when the
       drains collapse, and a second one pulls it up when the replica is
       still off. VTUNE settles at 0.471 V (tt), 0.492 V (slow), 0.479 V
       (fast) and 0.544 V (ss, 85 C, 1.08 V) after both ramps in block
       runs.
     - startup.vtune_v, own row tuning_startup (0.3 V to 0.8 V)
   * - R2-2
     - The ladder current source loses headroom at ss, 85 C, 1.08 V,
       because the top of the string lies above the selected tap.
     - The string is budgeted from its outermost tap. It carries 10 uA and
       drops 0.218 V in all at ss, 85 C, 1.08 V, wcs resistors and code 15,
       which leaves the source 0.105 V above saturation. The replica input
       is 152 mV instead of 200 mV.
     - tuning.vtune_v at codes 0 and 15, own row tuning_hot_low_supply
       (0.3 V to 0.8 V) at ss, 85 C, 1.08 V

2 Minor cases
=============

The table below lists the cases that cost margin or run time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - DR-9
     - A small replica has a 3 sigma offset larger than the spare trim
       range.
     - The replica has eight pair copies on each side. A 36-sample
       mismatch run of the loop gives 1.41 % sigma of G, or 4.2 % at
       3 sigma, against the 2.5 % goal. Reaching it needs about 23 copies
       and 250 uA more, so the goal is open.
     - mismatch run of the edge (not yet run)
   * - DR-10
     - The plan ran the wrong crossings of process, supply and temperature.
     - The crossings are fast and hot at 1.08 V, ss at 85 C and 1.08 V, and
       each process against the other passive corner. The core ran at the
       first two. A make target for all blocks is not built yet.
     - block runs (design note 3)
   * - DR-11
     - The tuning loop rejects nothing at 1 MHz, so supply ripple reaches
       VTUNE.
     - VTUNE reaches the common-mode references through an RC low-pass.
     - psrr.out_na, 30 mismatch samples
   * - DR-12
     - The source's 0.25 pF and 1 uS detune node 1.
     - Both are absorbed into C1 and the Rs output.
     - ac.edge_mhz and ac.ripple_db
   * - DR-13
     - An edge taken at the first 0.35 dB crossing jumps on a drooping
       response, and ripple read to 4.2 MHz fails on a low edge.
     - Edge, ripple and attenuation follow plan 4.5 in measure/response.py.
     - tests/test_measure.py
   * - DR-14
     - The budgets used a fixed G and an assumed threshold.
     - Budgets are recomputed with the trimmed G and extracted thresholds.
     - sizing/headroom.py, design note 1 to 3
   * - DR-15
     - A 50 MHz clock through the 40 us function run costs hours.
     - The function bench runs trim_control through d_cosim and stops its
       clock after reset release and the synchroniser (R3-10).
     - function.gain_db run time, own row trim_select

3 Review of the landed circuit
==============================

The landed cells and benches were read and re-run from separate decks. The
cases below came from that review. Figures are from the sign-off run named
in the design note, on the extracted core with schematic bias and tuning
loop, unless a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - Serious. Thirty dies at tt with the reset code gave an untrimmed
       edge sigma of about 2.5 % and node offsets up to 12.9 mV.
     - Partly fixed. Mismatch was switched off group by group to find the
       contributors (doc/failures.rst 5.1). The DDA devices are 6 um by
       6 um, the diode loads and copies 4 um long, the NMOS mirror 32 um
       by 16 um, and the replica has 32 half-width copies a side against
       reference units of 8 um by 4 um. The untrimmed sigma at tt is now
       1.51 % against the 1.5 % goal. The node offset is at most 4.1 mV in
       89 of 90 dies, and one die at the slow corner reads 7.0 mV, where
       its loop runs out of injector current, so the 5 mV row is listed
       as unmet.
     - mismatch bench, rows mismatch_edge and mismatch_cm_offset
   * - R3-2
     - Serious. The same dies gave up to about 2.5 uA of DC differential
       output current with no input.
     - Stated, not reduced. With the signal path's mismatch switched off
       the output offset sigma falls from 1.16 uA to 0.13 uA, so the pair
       copies set it. Their size is fixed by G and by the pair-length rule
       (1 um by 1 um), so no cheap reduction exists. The average sources
       now carry their pair copies' current, which removed a standing
       common-mode current of 0.3 uA an output.
     - row mismatch_output_offset (printed, no limit)
   * - R3-3
     - Minor. The largest trim step at the fast corner was 3.465 %.
     - Half of it was the 60-point grid of the AC sweep (doc/failures.rst
       4.3), which now has 240 points a decade. The step segments were
       also shortened by 2 %. The largest step is 3.28 % over the three
       corners on the extracted core. Trim reaches 4.2 MHz at ss with bcs
       passives at code 2 and at ff with wcs passives at code 14.
     - ac.step_pct, make crossings (doc/crossings.rst)
   * - R3-4
     - Serious. psrr, tuning and cmfb took their operating point from
       ngspice's transient fallback at some corners.
     - Fixed. Newton failed from the fixture's typical nodesets and gmin
       stepping stopped on a singular matrix, and the 10 us fallback had
       not settled (doc/failures.rst 4.2). Every command bench now seeds
       every node from a 50 us power-up of the same die and lets Newton
       converge from there. A run that still falls back fails. psrr,
       tuning and cmfb are command benches for this.
     - measure/ngspice.py raises on a fallback; every bench at every corner
   * - R3-5
     - Minor. cm_feedback has an unused PBIAS port.
     - Fixed. The port is removed.
     - lvs of the three integrators
   * - R3-6
     - Serious. A mismatch row trimmed at its own corner cannot fail at tt.
     - Fixed. The mismatch bench trims each die once at 27 C and 1.2 V with
       the corner's process and passives, from its edge at code 8 and one
       neighbour, and judges it at the corner's supply and temperature at
       tt, slow and fast. It takes about 6 minutes of CI with the rest of
       the filter's rows.
     - mismatch bench, rows mismatch_* at tt, slow and fast
   * - R3-7
     - Minor. A swap inside parallel devices vanishes in LVS.
     - Fixed. tests/faults/centroid_swap.patch exchanges the B halves of
       XT12's pair copies between the two phases in the common-centroid
       table of the transconductor, which crosses nets.
     - lvs of integrator_c1, as a [[fault]] of its configuration
   * - R3-8
     - Serious. Node conductances read from one integrator at a time come
       out near 0.93, -0.06 and 0.94 G and put the model edge 3.3 % to
       4.6 % high.
     - Fixed. The model stamps every port of every integrator onto the
       node it sits on, with the source, the wiring of filter_core and the
       ADC load (model/blocks.py, model/filter_model.py). Node 2's
       residual is +0.71 %, +0.11 % and +2.14 % of G at tt, slow and fast
       at the reset code. The model's node-2 voltage is checked against
       the same node in one AC run of the whole filter, and the two differ
       by 0.13 % or less through the passband.
     - model bench, figures node2_conductance_pct and node2_error_pct, row
       model_agreement
   * - R3-9
     - Serious. A transconductor polynomial fitted at a fixed common mode
       misses the distortion that the common-mode loop's square-law reading
       of the swing causes, and reads 17 dB to 24 dB too low.
     - Fixed. Each integrator's node is driven by a differential current
       with its own common-mode loop closed, and a polynomial is fitted to
       every port's current against the node voltage. The model's THD at
       8 uA lies within 2.3 dB of the transistors' at the three corners.
     - own rows model_distortion, model_distortion_agreement and
       model_fit; the [[fault]] average_subtraction.patch fails
       model_distortion
   * - R3-10
     - Serious. A 50 MHz clock that runs through the 40 us function run
       costs hours a corner.
     - Fixed. The function bench runs the clock only through reset release
       and the synchroniser and then stops it, which is also the stopped
       clock of DR-7 on transistors, and checks every SEL line to the end.
     - function bench, own row trim_select
   * - R3-11
     - Serious. Code bits skewed across a clock edge and followed by a
       stopped clock can hold a wrong tap (code 7 to 8 captured as 15).
     - Fixed. trim_control takes a new code only when two successive
       synchronised samples agree. The case list skews 0111 to 1000 both
       ways across an edge and then stops the clock for 200 us with tap 15
       forbidden. A copy of trim_control without the agreement rule gives
       754 failures in the same bench.
     - logic bench (tests/cases/trim_control_cases.txt), row logic_bench

4 Review of the drawn core, the model and the logic
===================================================

A fourth review read the drawn core, the model and the logic against the
specification's ranges: both supply ends, every trim code, the source
current that the ports allow and the corners hot with wcs passives and
cold with bcs passives. The lock gained the corners slow_hot (ss, 1.08 V,
85 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs), the tuning loop margin at
1.08 V and 1.32 V at every corner, and the supply-ripple samples at tt, slow
and fast. The cases below are those of the circuit; the layout cases R4-6
to R4-11 and the power-down cases R4-14 and R4-15 belong to the next work
on the whole drawn IP and stay open. Figures are from the sign-off run
named in the design note (extracted integrators, schematic bias and tuning
loop) unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - Serious. The tuning replica's loads were single 192 um PMOS fingers,
       at half the current density of narrow fingers, and the drain servo's
       range existed only through that. The loop limit-cycled at ss, -40 C,
       1.32 V at code 0 (-207 degrees in the first five-corner run) and
       lost regulation at ss with bcs passives, 85 C, 1.08 V at code 15.
     - Fixed. The loads are 24 fingers of 8 um under a current-mirror
       servo whose output reaches from 0.1 V to 0.1 V under VDD, the
       amplifier's output stage sinks 1.5 I_T so that its first stage keeps
       its gain with the drains at 0.7 V, a detector at the string's top
       recovers a loop that overruns at 1.08 V, and the Miller zero sits
       near 4 MHz (doc/failures.rst 2.10 to 2.14). The tuning bench runs
       codes 0, 8, 15 and the trimmed code at both supply ends; the margin
       is 64.8 degrees at least (fast_cold, 1.32 V) and 69.0 degrees or
       more at the other corners. Both crossings left the pending list;
       make crossings runs all 16 codes (doc/crossings.rst).
     - locked row tuning_loop_margin at 1.08 V and 1.32 V at every corner;
       own row tuning_hot_low_supply; make crossings
   * - R4-2
     - Serious. Node 1's loop absorbed source common-mode current only by
       throttling its injector, so 1 uA a terminal left about 0.6 uA of
       range, inside the die-to-die spread of the outputs' standing
       current.
     - Fixed. The sinks carry 1.4 unit currents, the injectors are 5 um
       wide and the loads run at half their current (doc/failures.rst 3.10
       to 3.15). With +1 uA and with -1 uA into each input no node of any
       die moved by more than 0.05 mV at the slow and fast corners. The
       combined circuit then read 5.38 mV of node offset in one die of 30,
       a sense offset of the loop and not its range (5.8). The loads are now
       cascoded, the reference side is 8 um long and the copies carry three
       load fingers (5.9 to 5.11), which cut the offset sigma of 120 dies at
       the fast corner from 1.29 mV to 0.91 mV. The largest node offset of
       the mismatch dies is 2.48 mV against 5 mV, with or without
       the source current.
     - mismatch bench with source current; own rows mismatch_cm_offset and
       mismatch_source_cm_offset at tt, slow and fast
   * - R4-3
     - Serious. At ss, -40 C, 1.32 V the fast and slow supply ramps left
       VTUNE two codes of G apart at the reset code, and no row saw it.
     - Fixed. After the fast ramp the old follower servo could not lift
       the load gates past about 0.84 V, so RAISE and LOWER took turns in a
       relaxation cycle of 0.5 us (doc/failures.rst 2.11). With the servo
       of R4-1 both ramps end within 0.0004 mV of each other at every
       corner, and VTUNE moves by at most 0.023 mV over the last 10 us of
       either ramp.
     - own rows tuning_startup_agreement and tuning_startup_settled (at
       most 2 mV) at every corner
   * - R4-4
     - Serious. The input noise at slow_hot was 25.5 nA against 25 nA.
     - Fixed. Pair copies of 1.5 um by 1.5 um (2.25 times the gate area at
       the same W/L), average sources and diodes of 3 um length in fingers
       of at most 8 um, outputs re-trimmed for the node-2 residual
       (doc/failures.rst 1.9 to 1.15). A .noise split at slow_hot
       (schematic) put the pair copies' flicker noise at 14.1 nA before and
       9.5 nA after, the average sources' white noise at 13.5 nA and
       11.7 nA, and the total at 25.0 nA and 20.9 nA. The extracted core
       reads 15.0 nA to 22.0 nA over the five corners, under the limit;
       the 20 nA goal is missed at slow_hot (22.0 nA, three attempts in
       doc/failures.rst 1.11), and the 15 nA stretch row is printed as
       missed.
     - locked row input_noise at every corner; make crossings runs the
       noise bench at every crossing
   * - R4-5
     - Serious. The realised transmission zero sat near 2.45 times the
       edge, so the attenuation fell below 28 dB once the edge passed
       about 4.40 MHz, inside the window (27.5 dB at code 10, 4.473 MHz,
       on the landed circuit).
     - Fixed. C2 is 0.455 pF drawn and the node capacitors were re-centred
       on the extracted edge, which puts the zero at 2.34 times the edge
       (doc/failures.rst 1.16). With the edge at the highest code inside
       the window the attenuation is 29.9 dB to 30.2 dB over the five
       corners. The attenuation at the trimmed code fell from about 31.8 dB
       to 29.7 dB to 30.3 dB, the cost of the correct zero.
     - own row window_top_attenuation (ac bench) at every corner
   * - R4-12
     - Minor. The supply-ripple row ran its 30 samples at tt only.
     - Fixed in the lock. The row runs its samples at tt, slow and fast.
     - locked row supply_rejection
   * - R4-13
     - Minor. The common-mode gain-stage copies sat 40 mV to 88 mV inside
       triode by the model's own saturation voltage.
     - Fixed. The cascode gate comes from a long device matched to the DDA
       into a 1 um by 4.5 um diode (doc/failures.rst 3.13). With the loops
       of 5.9 to 5.11 the copies keep 48 mV to 91 mV above saturation at
       tt, slow and ss, 85 C, 1.08 V (operating-point record of commit
       ec2f866, schematic). The cascode gate device XKT works 2 mV inside
       triode at ss, 85 C, 1.08 V, which moves only the cascode gate, and
       the reference cascode XKR keeps 42 mV there at code 8 and works in
       triode at code 14 (5.12), which adds 0.15 mV of nominal offset.
     - operating-point record (make op-records)
   * - R4-16
     - Moderate. The larger pair copies of R4-4 leave no margin against the
       plan's computed 50 mV wired-across rule at ff, 85 C.
     - Fixed by a measured rule. The thd bench prints the least
       drain-source margin above the model's saturation voltage over all
       32 pair copies during an 8 uA peak tone at 500 kHz and at 4.2 MHz;
       it is 98 mV at the fast corner and 156 mV at fast_cold against
       25 mV. The noise goal and power are reported together in the design
       note: 22.0 nA at slow_hot and 0.79 mW at typical.
     - own row pair_saturation (thd bench) at every corner
   * - R4-17
     - Minor. The datasheet left differential current and the passband edge
       undefined.
     - Fixed. Both are defined where the figures and trim use them.
     - datasheet sections 3, 4, 5 and 10
