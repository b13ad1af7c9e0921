#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cmfb.py  phase margin of the three common-mode loops in place
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, ngspice  # noqa: E402

INTEGRATORS = ("integrator_c1", "integrator_l2", "integrator_c3")
NODES = (("iinp", "iinn"), ("xdut.xcore.n2p", "xdut.xcore.n2n"), ("xdut.xcore.n3p", "xdut.xcore.n3n"))

# All test currents are AC only and the circuit itself is never altered,
# so every analysis starts from the same operating point. Opening a loop
# with a large capacitor gives the same return ratio in theory, but it
# changes the operating-point search, which then settles elsewhere at the
# slow corner.
SOURCES = """
It{loop}p   0  {p}     dc 0 ac 0
It{loop}n   0  {n}     dc 0 ac 0
It{loop}g   0  {gain}  dc 0 ac 0
"""

# The node common mode and the gain node form a two-port. The return
# ratio of the loop through both is -z12 z21 / (z11 z22), which is what
# opening the loop at either port and comparing impedances would give.
LOOP = """
alter @it{loop}p[acmag] = 1
alter @it{loop}n[acmag] = 1
ac dec 20 10k 100meg
set node = $curplot
alter @it{loop}p[acmag] = 0
alter @it{loop}n[acmag] = 0
alter @it{loop}g[acmag] = 1
ac dec 20 10k 100meg
alter @it{loop}g[acmag] = 0
let ret = -(v({p}) + v({n})) * {{$node}}.v({gain}) / (({{$node}}.v({p}) + {{$node}}.v({n})) * v({gain}))
let gain = abs(ret)
let phase = 180 / pi * cph(ret)
let hit = -1
let k = 1
while k < length(gain)
  if (hit < 0) & (gain[k] < 1)
    let hit = k
  end
  let k = k + 1
end
if (hit > 0) & (gain[0] > 1)
  let upper = ln(gain[hit - 1])
  let lower = ln(gain[hit])
  let fraction = upper / (upper - lower)
  let pm_deg = 180 + phase[hit - 1] + fraction * (phase[hit] - phase[hit - 1])
  print pm_deg
else
  echo "loop {loop} has no unity crossing between 10 kHz and 100 MHz"
end
"""


def main():
    corner = bench.Corner()
    code = bench.RESET_CODE
    loops = []
    for number, (integrator, (p, n)) in enumerate(zip(INTEGRATORS, NODES), 1):
        loops.append({"loop": number, "p": p, "n": n, "gain": corner.core_net(integrator, "xcm.gain")})

    saves = " ".join(f"v({loop[key]})" for loop in loops for key in ("p", "n", "gain"))
    body = "\n".join(["Iin   iinn  iinp  dc 0"] + [SOURCES.format(**loop) for loop in loops]
                     + [f".save {saves}", ".control"] + [LOOP.format(**loop) for loop in loops] + [".endc"])
    _, folder = corner.solve("common-mode loops", body, corner.temp, corner.vdd, code, "cmfb", {})
    margins = ngspice.printed(folder / "cmfb.log", "pm_deg")
    if len(margins) != len(loops):
        raise bench.MeasurementError(f"cmfb: {len(margins)} margins printed, expected {len(loops)}")
    for margin in margins:
        bench.print_figure("pm_deg", margin)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "cmfb"))
