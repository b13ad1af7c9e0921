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
that `.ci/run` made on a clean clone of commit 0d655a9 (about 12 minutes in
all). The three integrators are drawn and simulated as extracted
(capacitance only), and the bias generator and tuning loop are schematic.
Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives;
fast is ff, 1.32 V, 85 C with bcs passives. Trim is chosen at 27 C and
1.2 V with each corner's process and passives and held at the corner. The
table lists every row of the specification and the rows of the design.
Mismatch rows give the worst of 30 dies at each corner. The model rows
come from the filter model, whose parameters come from block simulations
of the extracted integrators at the same corner, at the reset code.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Passband edge after trim (MHz) | 3.906 to 4.494 | 4.197 | 4.223 | 4.053 | met, extracted |
| Edge at reset code 8, untrimmed, 27 C 1.2 V (MHz) | reported | 4.197 | 3.561 | 5.013 | reported |
| Trim step (%) | 0 to 3.5 | 3.16 to 3.27 | 3.13 to 3.28 | 3.19 to 3.26 | met |
| Passband ripple (dB) | at most 0.6 | 0.33 | 0.36 | 0.32 | met |
| Attenuation from 9.24 MHz (dB) | at least 28 | 31.8 | 31.8 | 31.8 | met |
| Input noise, 10 kHz to 4.2 MHz (nA rms) | at most 25 | 20.8 | 18.9 | 22.3 | met, extracted core |
| Input noise, stretch (nA rms) | at most 15 | 20.8 | 18.9 | 22.3 | not met, stretch |
| THD, 8 uA peak at 500 kHz (dBc) | at most -40 | -58.3 | -56.3 | -58.6 | met |
| Supply ripple to output, 30 dies (nA) | below 20 | 0.35 to 13.7 | | | met, typical |
| Tuning loop phase margin (deg) | at least 55 | 68.3 | 75.2 | 68.7 | met |
| Common-mode loop phase margin (deg) | at least 50 | 62.1 | 62.6 | 61.2 | met |
| Reference current after both ramps (uA) | at least 1 | 5.57 | 3.48 | 8.41 | met |
| Power (mW) | at most 1.5 | 0.876 | | | met, typical |
| 1 MHz gain after power-up, logic in d_cosim (dB) | -1 to 1 | -0.050 | 0.087 | -0.249 | met |
| Model edge against transistors (%) | at most 3 | 0.07 | 0.04 | 0.13 | met, model |
| Dynamic range on the model (dB), stretch | at least 50 | 57.4 | 54.3 | 60.0 | met, model |
| Logic testbench failures | 0 | 0 | | | met, Icarus |
| Setup and hold slack at slow and fast, 5 % derate (ns) | at least 0 | 8.89 and 0.145 | | | met, OpenROAD |
| Routing violations | 0 | 0 | | | met, OpenROAD |
| Node common-mode offset (mV), design | at most 2 | 0.34 | 0.88 | 0.84 | met |
| VTUNE after both ramps (V), design | 0.3 to 0.8 | 0.474 | 0.504 | 0.475 | met |
| VTUNE at codes 0 and 15, ss 85 C 1.08 V (V), design | 0.3 to 0.8 | | 0.492 to 0.619 | | met |
| SEL lines off code 8 in the function run, design | 0 | 0 | 0 | 0 | met |
| Model THD at 8 uA, code 8 (dBc), design | at most -40 | -59.0 | -49.6 | -67.7 | met, model |
| Model THD less the transistors' (dB), design | -6 to 6 | -0.76 | 1.04 | -2.22 | met |
| Largest miss of the model's polynomials (%), design | at most 1 | 0.31 | 0.69 | 0.01 | met, model |
| Edge of every die after trim (MHz), design | 3.906 to 4.494 | 4.13 to 4.26 | 4.17 to 4.36 | 4.04 to 4.17 | met |
| Ripple of every die after trim (dB), design | at most 0.6 | 0.37 | 0.44 | 0.35 | met |
| Attenuation of every die after trim (dB), design | at least 28 | 30.6 | 31.0 | 29.4 | met |
| Node offset of every die (mV), design | at most 5 | 3.6 | 7.0 | 4.1 | not met, pending |
| Untrimmed edge sigma over 30 dies (%), design | reported | 1.51 | 1.60 | 1.42 | reported |
| DC output offset, mean, sigma, worst (uA), design | reported | 0.05, 1.24, 2.13 | 0.07, 1.33, 2.25 | 0.06, 1.17, 1.99 | reported |

The verdict of that run is SIGNOFF OPEN. Every specification row is met at
every corner on the extracted core. What stands in signoff/pending is the
node offset of the mismatch dies, which misses its own 5 mV bar in 1 of 90
dies, and two crossings of the tuning loop (doc/crossings.rst). Each drawn
integrator has its own configuration (signoff/integrator_*.toml) with DRC,
LVS, extraction and a row on the block, and all three pass. The planted
faults each fail their item: a missing start-up branch (bias_startup), a
broken average subtraction (the model's distortion row), a swapped
common-centroid connection (LVS of integrator_c1) and a wrong reset code of
trim_control (the logic testbench).

The datasheet (doc/datasheet.rst) gives the ports, operating conditions,
every figure with its source, the headroom and inversion of every branch,
power and noise by block and the trim procedure. The trimmed AC response at
the three corners is shown below (drawn by `make datasheet-plots` from the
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
| IINP, IINN | input | differential current from a source of at least 1 MOhm and at most 0.25 pF per side, at most 1 uA common mode; node common mode is VTUNE |
| IOUTP, IOUTN | output | differential current into the ADC input, held at 0.55 V to 0.7 V by the ADC |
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
