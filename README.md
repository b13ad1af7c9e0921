# crux-ladder

crux-ladder is a third-order elliptic Gm-C low-pass filter for the input of a
microcontroller's ADC, on IHP SG13G2 at 1.2 V. It takes a differential
current from a source with real impedance, passes it with a 4.2 MHz
passband edge and 28 dB of attenuation from 9.24 MHz, and delivers a
differential current into the ADC's input. The filter is a current-mode
simulation of a doubly terminated LC ladder. Its transconductors are
pseudo-differential NMOS pairs in strong inversion, linearized by dynamic
biasing: the average of the two drain currents is subtracted from every
output, so the output difference is linear while the devices stay
square-law. A master loop tunes every transconductor to the conductance of
an rppd string, and a 4-bit trim selects the string's tap.

## 1 Block diagram

The signal path, the tuning loop and the bias are shown below. Every arrow
of the ladder is one output of a transconductor (G = 65 uS), and C2 is a
pair of floating MIM capacitors between nodes 1 and 3.

```
                 +----------------------- C2 -----------------------+
                 |                                                  |
 IINP/N --> node 1 (C1) --T1 +0.75G--> node 2 (L2) --T2 +G/0.75--> node 3 (C3) --T3 +2G--> IOUTP/N
            ^  |  ^                    |   ^   ^                   ^  |  ^
            |  +--+ T1 -G (Rs)         |   |   +- T2 +0.07G        |  +--+ T3 -G (RL)
            +------- T2 -G/0.75 -------+   +---- T3 -0.75G --------+      (loss cancel)

 SEL[15:0] --> trim_ladder --> tuning_replica --> tuning_amplifier --> RC low-pass --> VTUNE
                  (rppd taps)     (pair copies)     (two-stage Miller)       |
                                                                            +--> VREF of every common-mode loop

 bias_generator (beta multiplier, rppd, start-up) --> NBIAS, PBIAS --> loops, references
```

Each node holds its common mode at VTUNE through a common-mode loop built on
a tailless differential-difference pair with a gain stage. The pair
devices' gates are the nodes, so VTUNE sets their current and with it G.

## 2 Results

All figures below come from the `signoff run signoff/ladder_filter.toml` that
`.ci/run` made on a clean clone of commit 8c71d28, on the schematic (transistors with estimated junction areas
and wire loads, no layout). Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V,
-40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Trim is
chosen at 27 C and 1.2 V with each corner's process and held at the corner.
The table lists every row of the specification and three rows of the design.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Passband edge after trim (MHz) | 3.906 to 4.494 | 4.256 | 4.220 | 4.111 | met, schematic |
| Edge at reset code 8, untrimmed, 27 C 1.2 V (MHz) | reported | 4.256 | 3.551 | 5.210 | reported |
| Trim step (%) | 0 to 3.5 | 3.21 to 3.44 | 3.21 to 3.44 | 3.26 to 3.47 | met |
| Passband ripple (dB) | at most 0.6 | 0.39 | 0.42 | 0.33 | met |
| Attenuation from 9.24 MHz (dB) | at least 28 | 30.4 | 30.5 | 30.3 | met |
| Input noise, 10 kHz to 4.2 MHz (nA rms) | at most 25 | 20.9 | 19.0 | 22.1 | met, schematic |
| Input noise, stretch (nA rms) | at most 15 | 20.9 | 19.0 | 22.1 | not met, stretch |
| THD, 8 uA peak at 500 kHz (dBc) | at most -40 | -57.2 | -54.2 | -57.3 | met |
| Supply ripple to output, 30 samples (nA) | below 20 | 0.56 to 13.8 | | | met, typical |
| Tuning loop phase margin (deg) | at least 55 | 68.0 | 74.2 | 68.4 | met |
| Common-mode loop phase margin (deg) | at least 50 | 70.0 | 71.1 | 66.9 | met |
| Reference current after both ramps (uA) | at least 1 | 5.57 | 3.48 | 8.43 | met |
| Power (mW) | at most 1.5 | 0.628 | | | met, typical |
| 1 MHz gain after power-up (dB) | -1 to 1 | 0.006 | 0.101 | -0.152 | met |
| Node common-mode offset (mV), design | at most 2 | 0.41 | 0.22 | 1.09 | met |
| VTUNE after both ramps (V), design | 0.3 to 0.8 | 0.472 | 0.493 | 0.481 | met |
| VTUNE at codes 0 and 15, ss 85 C 1.08 V (V), design | 0.3 to 0.8 | | 0.485 to 0.612 | | met |
| Model edge against transistors (%) | at most 3 | | | | open, no model yet |
| Dynamic range on the model (dB), stretch | at least 50 | | | | open, no model yet |
| Logic bench, slack and routing | 0 failures, no negative slack | | | | open, no logic yet |

The verdict of that run is SIGNOFF OPEN: every transistor row is met at
every corner, and what is not built yet (the model, the trim logic and the
drawn core) stands in signoff/pending. The edge, the noise and the other
rows are still judged on the schematic core, because the drawn and
extracted core is not built yet. The trimmed AC response at typical is
shown below (schematic, drawn by `make plots`).

![AC response](doc/ac_response.png)

The power is 0.628 mW against the 1.5 mW limit. The common-mode loops take
about 153 uA, more than the 36 uA first budgeted, so the total is above the
0.55 mW that the first budget allowed.

## 3 Ports

The ports of the analog top, ladder_filter, are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| IINP, IINN | input | differential current from a source of at least 1 MOhm and at most 0.25 pF per side, at most 1 uA common mode; node common mode is VTUNE |
| IOUTP, IOUTN | output | differential current into the ADC input, held at 0.55 V to 0.7 V by the ADC |
| SEL0 to SEL15 | input | one-hot trim tap select; code 8 is the reset code, a higher code gives a higher edge |

## 4 Use

Two commands do all the set-up on a fresh machine with the PDK, ngspice and
signoff installed. `make` creates the Python environment, runs the filter's
benches at the typical corner and prints their results table, and draws
the AC response into doc/ac_response.png. `make test` runs the tests of the
measurement code. `make signoff` runs the whole sign-off, and `.ci/run` runs
the tests and then the sign-off as CI does.

The project needs `signoff`, the sign-off tool of this workplace, which
runs the benches at every corner and holds each figure to the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which
CI prints.

Python packages come from requirements.txt (numpy, scipy, matplotlib and
pytest), all served as named.

## 5 Contents

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, hand-written for ngspice |
| benches/ | ngspice decks and the Python command benches |
| measure/ | edge, ripple, attenuation, distortion and noise measurements |
| sizing/ | device data and headroom scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, test cases and planted faults |
| doc/ | design note, design review, design failures and plots |
