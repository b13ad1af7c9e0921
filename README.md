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

All figures below come from the `signoff run signoff/ladder_filter.toml`
that `.ci/run` made on a clean clone of commit 9e2bc87 (27.5 minutes in all).
The three integrators are drawn and simulated as extracted (capacitance
only), and the bias generator and tuning loop are schematic. The five
corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
passives), fast (ff, 1.32 V, 85 C, bcs passives), slow hot (ss, 1.08 V,
85 C, wcs passives) and fast cold (ff, 1.32 V, -40 C, bcs passives). Trim
is chosen at 27 C and 1.2 V with each corner's process and passives and
held at the corner. The table lists every row of the specification and
the rows of the design. The tuning loop margin is the worse of 1.08 V and
1.32 V at each corner. Mismatch rows give the worst of 30 dies at each of
tt, slow and fast. The model rows come from the filter model, whose
parameters come from block simulations of the extracted integrators at the
same corner, at the reset code.

| Row | Limit | Typical | Slow | Fast | Slow hot | Fast cold | Status |
|---|---|---|---|---|---|---|---|
| Passband edge after trim (MHz) | 3.906 to 4.494 | 4.160 | 4.285 | 4.156 | 4.113 | 4.272 | met |
| Edge at reset code 8, untrimmed, 27 C 1.2 V (MHz) | reported | 4.160 | 3.517 | 4.985 | 3.517 | 4.985 | reported |
| Trim step (%) | 0 to 3.5 | 3.22 to 3.36 | 3.18 to 3.34 | 3.25 to 3.35 | 3.18 to 3.34 | 3.25 to 3.35 | met |
| Passband ripple (dB) | at most 0.6 | 0.31 | 0.36 | 0.33 | 0.33 | 0.33 | met |
| Attenuation from 9.24 MHz (dB) | at least 28 | 30.0 | 30.0 | 30.1 | 29.7 | 30.3 | met |
| Input noise, 10 kHz to 4.2 MHz (nA rms) | at most 25 | 18.3 | 16.4 | 20.1 | 22.0 | 15.0 | met |
| Input noise, stretch (nA rms) | at most 15 | 18.3 | 16.4 | 20.1 | 22.0 | 15.0 | not met, stretch |
| THD, 8 uA peak at 500 kHz (dBc) | at most -40 | -58.9 | -57.0 | -60.8 | -65.9 | -50.6 | met |
| Supply ripple to output, worst of 30 dies (nA) | below 20 | 4.3 | 4.4 | 4.6 |  |  | met |
| Tuning loop phase margin, 1.08 V and 1.32 V (deg) | at least 55 | 73.3 | 79.4 | 69.0 | 77.0 | 64.8 | met |
| Common-mode loop phase margin (deg) | at least 50 | 68.0 | 70.0 | 66.0 | 70.4 | 58.3 | met |
| Reference current after both ramps (uA) | at least 1 | 5.56 | 3.48 | 8.41 | 5.49 | 5.51 | met |
| Power (mW) | at most 1.5 | 0.792 |  |  |  |  | met |
| 1 MHz gain after power-up, logic in d_cosim (dB) | -1 to 1 | -0.022 | 0.115 | -0.190 | -0.259 | 0.208 | met |
| Model edge against transistors (%) | at most 3 | 0.07 | 0.06 | 0.22 | 0.15 | 0.06 | met, model |
| Dynamic range on the model (dB), stretch | at least 50 | 58.2 | 54.5 | 61.2 | 57.8 | 57.6 | met, model |
| Logic testbench failures | 0 | 0 | | | | | met, Icarus |
| Setup and hold slack at slow and fast, 5 % derate (ns) | at least 0 | 8.89 and 0.145 | | | | | met, OpenROAD |
| Routing violations | 0 | 0 | | | | | met, OpenROAD |
| Node common-mode offset (mV), design | at most 2 | 0.07 | 0.19 | 0.32 | 0.29 | 0.18 | met |
| VTUNE after both ramps (V), design | 0.3 to 0.8 | 0.458 | 0.477 | 0.468 | 0.525 | 0.399 | met |
| VTUNE of the two ramps apart (mV), design | at most 2 | 0.0004 | 0.0003 | 0.0001 | below 0.0001 | below 0.0001 | met |
| VTUNE ripple, last 10 us (mV), design | at most 2 | below 0.001 | 0.005 | below 0.001 | 0.023 | below 0.001 | met |
| VTUNE at codes 0 and 15, ss 85 C 1.08 V (V), design | 0.3 to 0.8 |  | 0.467 to 0.588 |  |  |  | met |
| Attenuation, edge at the window's top (dB), design | at least 28 | 30.1 | 29.9 | 30.2 | 29.9 | 30.2 | met |
| Pair copies above saturation at full scale (mV), design | at least 25 | 184 | 283 | 98 | 228 | 156 | met |
| SEL lines off code 8 in the function run, design | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Model THD at 8 uA, code 8 (dBc), design | at most -40 | -58.5 | -47.8 | -67.7 | -60.1 | -54.6 | met, model |
| Model THD less the transistors' (dB), design | -6 to 6 | 0.42 | 2.17 | -1.23 | 0.04 | 2.05 | met |
| Largest miss of the model's polynomials (%), design | at most 1 | 0.37 | 0.54 | 0.02 | 0.03 | 0.87 | met, model |
| Edge of every die after trim (MHz), design | 3.906 to 4.494 | 4.13 to 4.26 | 4.13 to 4.31 | 4.06 to 4.21 |  |  | met |
| Ripple of every die after trim (dB), design | at most 0.6 | 0.35 | 0.40 | 0.35 |  |  | met |
| Attenuation of every die after trim (dB), design | at least 28 | 29.8 | 29.7 | 29.9 |  |  | met |
| Node offset of every die (mV), design | at most 5 | 2.18 | 1.91 | 2.48 |  |  | met |
| Node offset, 1 uA source current either way (mV), design | at most 5 |  | 1.91 | 2.48 |  |  | met |

The verdict of that run is SIGNOFF PASS for every configuration, and
signoff/pending is empty. Every row of the specification and of the design
is met at every corner on the extracted core, and the 15 nA noise stretch
row is printed as not met. Under the same five corners the landed circuit missed the noise at
slow hot (25.5 nA), the tuning loop margin at slow and 1.32 V (-207
degrees, a limit cycle) and the node offset of one mismatch die (7.0 mV);
doc/design_review.rst, section 4, gives each repair. Each drawn
integrator has its own configuration (signoff/integrator_*.toml) with DRC,
LVS, extraction and a row on the block, and all three pass. The planted
faults each fail their item: a missing start-up branch (bias_startup), a
broken average subtraction (the model's distortion row), a swapped
common-centroid connection (LVS of integrator_c1) and a wrong reset code of
trim_control (the logic testbench). `make crossings` runs the shortest
bench of each block at seven crossings of supply, temperature and passives
outside the locked corners, with the tuning loop at all 16 codes
(doc/crossings.rst), and every row holds there too.

The datasheet (doc/datasheet.rst) gives the ports, operating conditions,
every figure with its source, the headroom and inversion of every branch,
power and noise by block and the trim procedure. The trimmed AC response at
the five corners is shown below (drawn by `make datasheet-plots` from the
run's own output).

![AC response](doc/datasheet_response.png)

The drawn integrator_c3, with its transconductor (left), its common-mode
loop (right) and the node and C2 capacitors (top), is shown below
(`make layout-plots`).

![integrator_c3](doc/layout_integrator_c3.png)

## 3 Ports

The ports of the analog top, ladder_filter, are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| IINP, IINN | input | differential current IINP less IINN from a source of at least 1 MOhm and at most 0.25 pF per side, at most 1 uA common mode; node common mode is VTUNE |
| IOUTP, IOUTN | output | differential current IOUTP less IOUTN into the ADC input, held at 0.55 V to 0.7 V by the ADC |
| SEL0 to SEL15 | input | one-hot trim tap select; code 8 is the reset code, a higher code gives a higher edge |

The trim logic, trim_control (rtl/trim_control.sv), drives SEL. Its ports
are listed below.

| Port | Direction | Description |
|---|---|---|
| clk | input | register clock, up to 50 MHz, may stop at any time |
| rst_n | input | asynchronous reset, active low, selects tap 8 at once |
| trim[3:0] | input | trim code, asynchronous to clk; taken when two synchronised samples agree |
| sel[15:0] | output | one flip-flop a line, exactly one line high |

## 4 Use

A fresh machine needs the PDK, ngspice with its d_cosim library for
Icarus, Icarus Verilog, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts
($FLOW_HOME) and signoff. `make` creates the Python environment, runs the
filter's benches at the typical corner, prints their results table and
draws the typical AC response into doc/ac_response.png.
`make test` runs the tests of the measurement code, the model, the logic
bench and the flow's report reader. `make layout` draws the core into
build/layout/, and `make layout-plots` its pictures in doc/.
`make logic-cosim` compiles trim_control for the function bench. `make
signoff` runs the whole sign-off of the filter, and `.ci/run` runs the
tests, draws the core, compiles the logic and signs off every
configuration in signoff/ as CI does.

Records too long for CI are make targets, run outside CI, whose results
are committed with their generators: `make crossings` (doc/crossings.rst),
`make model-records` (doc/model_records.rst, linearity, spectrum, noise by
block, edge against temperature and trim code on the model), `make
op-records` (doc/operating_points.rst, headroom and inversion of every
branch and power by block) and `make datasheet-plots` (the datasheet's
curves, from the run folders that `make signoff` leaves in build/).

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
| layout/ | KLayout scripts of the drawn core |
| crossings/ | the corners of the crossings run |
| model/ | the filter model and the block simulations that give its parameters |
| rtl/ | trim_control in SystemVerilog, and its wrapper for d_cosim |
| tb/ | the self-checking Icarus testbench of trim_control and its reference model |
| flow/ | the OpenROAD flow of trim_control: configuration, constraints and script |
| records/ | the configuration of the records made outside CI |
| scripts/ | record writers and plot scripts |
| tests/ | tests of the measurements and the model, test cases and planted faults |
| doc/ | datasheet, design note, design review, design failures, records and plots |
