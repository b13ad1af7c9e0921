#!/usr/bin/env python3
# ----------------------------------------------------------------------
# headroom.py  operating points and stack headroom by corner
# ----------------------------------------------------------------------
"""VTUNE, inversion and headroom of every two-device stack at each corner.

VTUNE is the gate voltage at which one pair device reaches the trimmed G
with its drain at the same voltage, as in the core.  After trim G follows
the MIM: 65 uS at typical, 1.1 times at wcs capacitance, 0.9 at bcs.
"""
import argparse
import sys

import numpy as np

import kit

BOLTZMANN_Q = 8.617333e-5
G_TYPICAL = 65e-6
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
SWING_AT_65US = 0.071          # largest wired-across gate-to-drain swing, 8 uA peak
PAIR_MARGIN = 0.05             # kept above that swing
NODE_SWING = 0.06              # half the largest differential node swing
ADC_LOW = 0.55
ISPEC_PMOS = {"tt": 0.20e-6, "slow": 0.15e-6, "fast": 0.26e-6, "ss_hot": 0.24e-6, "ff_hot_low": 0.26e-6}
VT_NMOS_1U = {"tt": 0.207, "slow": 0.295, "fast": 0.120, "ss_hot": 0.202, "ff_hot_low": 0.120}
ISPEC_NMOS_1U = {"tt": 0.80e-6, "slow": 0.68e-6, "fast": 0.86e-6, "ss_hot": 0.76e-6, "ff_hot_low": 0.86e-6}


def pair_point(corner, width, length):
    """Gate voltage, current and gm of one pair device with its drain at its gate."""
    deck = f"""* pair device at gate = drain
{kit.header(corner)}
Vg g 0 0
XM1 g g 0 0 sg13_lv_nmos w={width}u l={length}u ng=1
.control
dc Vg 0.2 1.0 0.002
wrdata pair.txt -i(Vg)
.endc
.end
"""
    table = kit.run(deck, {"pair.txt": 2})["pair.txt"]
    gate, current = table[:, 0], table[:, 1]
    return gate, current, np.gradient(current, gate)


def vdsat(inversion, temp):
    ut = BOLTZMANN_Q * (temp + 273.15)
    return 2 * ut * np.sqrt(inversion + 0.25) + 3 * ut


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", type=float, default=1.0, help="pair width, um")
    parser.add_argument("--length", type=float, default=1.0, help="pair length, um")
    parser.add_argument("--pmos-ratio", type=float, default=5.0,
                        help="W/L of the PMOS average source per pair device")
    arguments = parser.parse_args()

    print(f"{'corner':<11} {'G/uS':>5} {'VTUNE':>6} {'I/uA':>5} {'IC':>5} "
          f"{'pmos need':>9} {'have':>5} {'avg need':>8} {'have':>5} "
          f"{'across swing':>12} {'Vt-50mV':>7} {'adc need':>8}")
    for corner, (process, vdd, temp, passive) in kit.CORNERS.items():
        target = G_TYPICAL * CAP_FACTOR[passive]
        gate, current, gm = pair_point(corner, arguments.width, arguments.length)
        index = int(np.argmax(gm >= target))
        if gm[index] < target:
            print(f"{corner:<11} G of {target * 1e6:.0f} uS not reached")
            continue
        vtune, drain = gate[index], current[index]
        inversion = drain / (ISPEC_NMOS_1U[corner] * arguments.width / arguments.length)
        pmos_inversion = drain / (ISPEC_PMOS[corner] * arguments.pmos_ratio)
        pmos_need = vdsat(pmos_inversion, temp)
        pmos_have = vdd - vtune - NODE_SWING
        average_need = vdsat(inversion, temp)
        swing = SWING_AT_65US * G_TYPICAL / target
        adc_need = vtune + NODE_SWING - VT_NMOS_1U[corner]
        print(f"{corner:<11} {target * 1e6:>5.1f} {vtune:>6.3f} {drain * 1e6:>5.1f} {inversion:>5.1f} "
              f"{pmos_need:>9.3f} {pmos_have:>5.3f} {average_need:>8.3f} {vtune:>5.3f} "
              f"{swing:>12.3f} {VT_NMOS_1U[corner] - PAIR_MARGIN:>7.3f} {adc_need:>8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
