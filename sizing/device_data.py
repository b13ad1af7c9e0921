#!/usr/bin/env python3
# ----------------------------------------------------------------------
# device_data.py  Ispec and threshold of sg13_lv MOS
# ----------------------------------------------------------------------
"""Ispec and threshold of sg13_lv_nmos and sg13_lv_pmos by length and corner.

Ispec is taken where gm*n*Ut/Id = 0.5, which is IC = 2 in the EKV model.
The threshold is the extrapolated root of sqrt(Id) in strong inversion
(IC 10 to 30), the range the pair devices use.
"""
import sys

import numpy as np

import kit

BOLTZMANN_Q = 8.617333e-5
LENGTHS_UM = (0.5, 1.0, 2.0, 3.0, 5.0, 10.0)
WIDTH_UM = 10.0
VDS = 0.6


def sweep(corner, device, length):
    sign = 1 if device == "nmos" else -1
    deck = f"""* device sweep
{kit.header(corner)}
Vd d 0 {sign * VDS}
Vg g 0 0
XM1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1
.control
dc Vg 0 {sign * 1.2} {sign * 0.002}
wrdata id.txt {-sign}*i(Vd)
.endc
.end
"""
    data = kit.run(deck, {"id.txt": 2})["id.txt"]
    return sign * data[:, 0], data[:, 1]


def extract(vg, current, temp):
    ut = BOLTZMANN_Q * (temp + 273.15)
    # leakage and gate current spoil the slope below 1 nA
    usable = current > 1e-9
    vg, current = vg[usable], current[usable]
    ratio = np.gradient(np.log(current), vg)
    peak = np.argmax(ratio)
    slope_factor = 1.0 / (ut * ratio[peak])
    normalized = ratio * slope_factor * ut
    index = peak + np.argmax(normalized[peak:] < 0.5)
    ispec = current[index] / 2.0
    strong = (current > 10 * ispec) & (current < 30 * ispec)
    root = np.sqrt(current[strong])
    fit = np.polyfit(vg[strong], root, 1)
    vt = -fit[1] / fit[0]
    return ispec, vt, slope_factor


def main():
    rows = []
    for corner in kit.CORNERS:
        process, vdd, temp, _ = kit.CORNERS[corner]
        for device in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                vg, current = sweep(corner, device, length)
                ispec, vt, n = extract(vg, current, temp)
                square = ispec * length / WIDTH_UM
                rows.append((corner, device, length, square * 1e9, vt, n))
    print(f"{'corner':<11} {'device':<5} {'L/um':>5} {'Ispec/sq nA':>12} {'Vt/V':>7} {'n':>5}")
    for corner, device, length, square, vt, n in rows:
        print(f"{corner:<11} {device:<5} {length:>5.1f} {square:>12.1f} {vt:>7.3f} {n:>5.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
