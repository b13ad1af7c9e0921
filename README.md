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

RESULTS_TABLE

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
