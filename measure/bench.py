# ----------------------------------------------------------------------
# bench.py  decks around ladder_filter for the command benches
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, response, spectrum
from measure.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TARGET_EDGE_HZ = 4.2e6
EDGE_WINDOW_HZ = (3.906e6, 4.494e6)
CODES = 16
RESET_CODE = 8
NOMINAL_STEP = 1.034

# nets of the filter core and the tuning voltage, as named in ladder_filter;
# node 1 is the input net itself
NODES = ["iinp", "iinn", "xdut.xcore.n2p",
         "xdut.xcore.n2n", "xdut.xcore.n3p", "xdut.xcore.n3n"]
VTUNE = "xdut.vtune"


class Corner:
    """The corner that the sign-off tool sets in the environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise MeasurementError(f"sign-off environment incomplete: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path}: no such file")
        self.seeds = {}

    def models(self, temp, vdd):
        """The header with its temperature and supply replaced."""
        text = self.header.read_text()
        text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
        text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if temps != 1 or supplies != 1:
            raise MeasurementError(f"{self.header}: expected one .temp and one .param vdd line")
        return text

    def deck(self, title, body, temp, vdd, code, supply="{vdd}", nodeset=""):
        return "\n".join([
            f"* {title}",
            self.models(temp, vdd),
            ".option method=gear reltol=1e-4",
            f".include {self.netlist}",
            f".include {ROOT / 'spice' / 'ladder_filter.spice'}",
            f".include {ROOT / 'benches' / 'fixture.spice'}",
            f".include {ROOT / 'benches' / 'trim_lines.spice'}",
            f".param code = {code}",
            f"Vdd      vdd      0        {supply}",
            nodeset,
            body,
            ".end",
            "",
        ])

    def solve(self, title, body, temp, vdd, code, name, outputs, supply="{vdd}"):
        """Run a deck on a DC operating point; return its wrdata tables and its folder.

        Newton starts from the settled state of a power-up transient of the
        same die at the same temperature and supply, with every node seeded.
        The first code run at a condition is powered up; later codes start
        from its state, and one that still finds no DC solution is powered
        up at its own code.
        """
        folder = self.folder / name
        key = (temp, vdd)
        if key not in self.seeds:
            self.seeds[key] = settled_nodeset(self, temp, vdd, code, folder)
        try:
            deck = self.deck(title, body, temp, vdd, code, supply, self.seeds[key])
            return ngspice.run(deck, folder, name, outputs), folder
        except ngspice.OperatingPointError:
            self.seeds[key] = settled_nodeset(self, temp, vdd, code, folder)
            deck = self.deck(title, body, temp, vdd, code, supply, self.seeds[key])
            return ngspice.run(deck, folder, name, outputs), folder

    def core_net(self, integrator, net):
        """Name of a net inside integrator_cN or _lN (xcm.gain), schematic or extracted.

        An extracted integrator is flat, and its inner nets are named with
        underscores for the hierarchy (xcm_gain).
        """
        text = self.netlist.read_text().lower()
        match = re.search(rf"^\.subckt\s+{integrator}\b(.*?)^\.ends", text, re.M | re.S)
        if not match:
            raise MeasurementError(f"{self.netlist}: no subcircuit {integrator}")
        instance = {"integrator_c1": "xi1", "integrator_l2": "xi2", "integrator_c3": "xi3"}[integrator]
        flat = net.replace(".", "_")
        if re.search(rf"\b{flat}\b", match.group(1)):
            return f"xdut.xcore.{instance}.{flat}"
        return f"xdut.xcore.{instance}.{net}"


# The power-up transient of the start-up bench settles within 20 us at
# every corner; 50 us leaves margin. It starts from every node at 0 V
# (uic), as the supply does, so no operating point is needed.
SETTLE_STEP = "100n"
SETTLE_CONTROL = f"""
.control
tran 20n 50u 49.9u {SETTLE_STEP} uic
set wr_vecnames
set wr_singlescale
wrdata settled.txt all
.endc
"""
SETTLE_BODY = "Iin      iinn     iinp     dc 0" + SETTLE_CONTROL

# With steps of up to 100 ns the kit's MOS model now and then stops the
# power-up with "timestep too small" while the bias generator is still
# starting (fast_cold, and two tt mismatch dies of the combined loops,
# failures 7.7). The same power-up with steps of at most 20 ns runs
# through and ends in the same state to 20 nV at tt; it takes twice as
# long, so it is the second try and not the first.
SETTLE_FINE_STEP = "20n"


POWER_UP = "pwl(0 0 1u {vdd})"


def powered_up_nodeset(deck, folder):
    """.nodeset of every node at its voltage at the end of a power-up deck (SETTLE_CONTROL)."""
    (folder / "settled.txt").unlink(missing_ok=True)
    try:
        ngspice.run(deck, folder, "settle", {})
    except MeasurementError as error:
        if "timestep too small" not in str(error).lower() or SETTLE_CONTROL not in deck:
            raise
        fine = SETTLE_CONTROL.replace(f" {SETTLE_STEP} uic", f" {SETTLE_FINE_STEP} uic")
        ngspice.run(deck.replace(SETTLE_CONTROL, fine), folder, "settle", {})
    nodes = ngspice.settled_nodes(folder / "settled.txt")
    return ".nodeset\n" + "\n".join(f"+ v({node})={value:.6g}" for node, value in nodes.items())


def settled_nodeset(corner, temp, vdd, code, folder):
    """.nodeset of every node at its voltage after a power-up transient."""
    deck = corner.deck(f"power-up, code {code}", SETTLE_BODY, temp, vdd, code, supply=POWER_UP)
    return powered_up_nodeset(deck, folder)


AC_BODY = """
Iin      iinn     iinp     dc 0 ac 0.5
.save i(vsensep) i(vsensen)
.control
ac dec 240 10k 100meg
let gain = db(i(vsensep) - i(vsensen))
wrdata ac.txt gain
.endc
"""


def ac_response(corner, code, temp, vdd, name):
    """Differential current gain in dB from the source to the ADC."""
    tables, _ = corner.solve(f"ac response, code {code}", AC_BODY, temp, vdd, code, name, {"ac.txt": 2})
    return tables["ac.txt"][:, 0], tables["ac.txt"][:, 1]


# 4 uA on the floating source is 8 uA peak of differential current
TONE_HZ = 500e3
TONE_PERIODS = 4
THD_BODY = """
Iin      iinn     iinp     dc 0 sin(0 4u 500k)
.save i(vsensep) i(vsensen)
.control
tran 2n 14u 0 4n
let out = i(vsensep) - i(vsensen)
wrdata tran.txt out
.endc
"""


def distortion(corner, code, name):
    """THD of an 8 uA peak tone at 500 kHz at the corner, and the output record."""
    tables, _ = corner.solve(f"distortion, code {code}", THD_BODY, corner.temp, corner.vdd, code,
                             name, {"tran.txt": 2})
    table = tables["tran.txt"]
    return spectrum.thd_dbc(table[:, 0], table[:, 1], TONE_HZ, TONE_PERIODS), table


def edge_at(corner, code, temp, vdd, name):
    frequency, gain = ac_response(corner, code, temp, vdd, name)
    return response.passband_edge(frequency, gain)


def search_code(edge_of, target=TARGET_EDGE_HZ, codes=CODES):
    """Code whose edge is nearest the target, by bisection on an edge that rises with code.

    edge_of(code) gives the edge; each code is simulated once at most.
    Returns the code and the edges found, by code.
    """
    edges = {}

    def edge(code):
        if code not in edges:
            edges[code] = edge_of(code)
        return edges[code]

    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if edge(middle) < target:
            low = middle
        else:
            high = middle
    if edge(low) >= edge(high):
        raise MeasurementError(f"edge does not rise from code {low} to code {high}")
    pair = [low, high]
    best = pair[response.nearest_code([edges[low], edges[high]], target)]
    return best, edges


def walk_code(edge_of, start, start_edge, step=NOMINAL_STEP, target=TARGET_EDGE_HZ, codes=CODES):
    """Code whose edge is nearest the target, predicted from one edge and walked to the bracket.

    The first guess assumes equal steps of `step` from `start`, whose edge is
    already known. From there the walk goes one code at a time toward the
    target until the target lies between two simulated codes (or an end code
    is reached), so a right guess costs one run more. Returns the code and the
    edges found, by code.
    """
    edges = {start: start_edge}

    def edge(code):
        if code not in edges:
            edges[code] = edge_of(code)
        return edges[code]

    guess = start + int(round(np.log(target / start_edge) / np.log(step)))
    code = min(max(guess, 0), codes - 1)
    direction = 1 if edge(code) < target else -1
    while 0 <= code + direction < codes:
        neighbour = code + direction
        if (edge(neighbour) - edge(code)) * direction <= 0:
            raise MeasurementError(f"edge does not rise from code {min(code, neighbour)} "
                                   f"to code {max(code, neighbour)}")
        if (edge(neighbour) >= target) == (direction > 0):
            break
        code = neighbour
    bracket = sorted({code, min(max(code + direction, 0), codes - 1)})
    best = bracket[response.nearest_code([edges[c] for c in bracket], target)]
    return best, edges


def trimmed_code(corner):
    """Trim code chosen at 27 C and 1.2 V with the corner's process."""
    code, _ = search_code(lambda code: edge_at(corner, code, TRIM_TEMP, TRIM_VDD, f"trim{code:02d}"))
    return code


def main(bench, name):
    """Run a command bench; a failed measurement or simulation exits 1."""
    try:
        return bench()
    except MeasurementError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1


def print_figure(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
