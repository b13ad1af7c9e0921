#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tuning.py  tuning loop phase margin in place, by trim code
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, ngspice  # noqa: E402

# both ends of the string and the reset code, plus the trimmed code
FIXED_CODES = (0, bench.RESET_CODE, bench.CODES - 1)

# The loop is broken at XRO, the series resistor between the amplifier
# output (node 1) and the string (node 2). Ia and Ib inject AC current on
# either side, one at a time, and carry no DC current, so the operating
# point is the loop's own. XRC is a copy of XRO that gives its transfer
# admittance y21. The return ratio then follows from the node impedances:
#   1 + T = 1 / (z11 z22 / det(Z) + y21 z21)
TUNING_BODY = """
Iin   iinn  iinp  dc 0
Ia    0  xdut.xtune.xamplifier.drive  dc 0 ac 1
Ib    0  xdut.xtune.bottom            dc 0 ac 0
XRC   ra rb 0 rppd w=2u l=8u
Vra   ra 0 dc 0 ac 1
Vrb   rb 0 dc 0

.control
op
let vtune_v = v(xdut.vtune)
print vtune_v

* two injections
alter Ia acmag = 1
alter Ib acmag = 0
ac dec 40 1k 100meg
set first = $curplot
alter Ia acmag = 0
alter Ib acmag = 1
ac dec 40 1k 100meg
let z11 = {$first}.v(xdut.xtune.xamplifier.drive)
let z21 = {$first}.v(xdut.xtune.bottom)
let y21 = -{$first}.i(Vrb)
let z12 = v(xdut.xtune.xamplifier.drive)
let z22 = v(xdut.xtune.bottom)

* return ratio and margin at the unity crossing
let det = z11*z22 - z12*z21
let ratio = 1/(z11*z22/det + y21*z21) - 1
let gain = db(ratio)
let phase = 180/pi*cph(ratio)
let count = length(gain)
let k = 1
let found = 0
while k < count
  if found = 0
    if gain[k] < 0
      if gain[k-1] >= 0
        let found = k
      end
    end
  end
  let k = k + 1
end
if found > 0
  let share = gain[found-1]/(gain[found-1] - gain[found])
  let margin = 180 + phase[found-1] + share*(phase[found] - phase[found-1])
  echo pm_deg = $&margin
else
  echo no crossover below 100 MHz
end
.endc
"""


def codes_to_run(selection, trimmed):
    """Trim codes of one run: the fixed codes and the trimmed one, or every code."""
    if selection == "all":
        return list(range(bench.CODES))
    return sorted(set(FIXED_CODES) | {trimmed})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", choices=("ci", "all"), default="ci")
    arguments = parser.parse_args()

    corner = bench.Corner()
    trimmed = bench.trimmed_code(corner)
    bench.print_figure("trim_code", trimmed)
    for code in codes_to_run(arguments.codes, trimmed):
        _, folder = corner.solve(f"tuning loop, code {code}", TUNING_BODY, corner.temp, corner.vdd, code,
                                 f"code{code:02d}", {})
        log = folder / f"code{code:02d}.log"
        bench.print_figure("vtune_v", ngspice.printed(log, "vtune_v")[-1])
        bench.print_figure("pm_deg", ngspice.printed(log, "pm_deg")[-1])
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "tuning"))
