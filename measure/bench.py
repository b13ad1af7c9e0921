# ----------------------------------------------------------------------
# bench.py  decks around ladder_filter for the command benches
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, response
from measure.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TARGET_EDGE_HZ = 4.2e6
CODES = 16
RESET_CODE = 8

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

    def models(self, temp, vdd):
        """The header with its temperature and supply replaced."""
        text = self.header.read_text()
        text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
        text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if temps != 1 or supplies != 1:
            raise MeasurementError(f"{self.header}: expected one .temp and one .param vdd line")
        return text

    def deck(self, title, body, temp, vdd, code):
        return "\n".join([
            f"* {title}",
            self.models(temp, vdd),
            ".option method=gear reltol=1e-4",
            f".include {self.netlist}",
            f".include {ROOT / 'spice' / 'ladder_filter.spice'}",
            f".include {ROOT / 'benches' / 'fixture.spice'}",
            f".param code = {code}",
            "Vdd      vdd      0        {vdd}",
            body,
            ".end",
            "",
        ])


AC_BODY = """
Iin      iinn     iinp     dc 0 ac 0.5
.save i(vsensep) i(vsensen)
.control
ac dec 60 10k 100meg
let gain = db(i(vsensep) - i(vsensen))
wrdata ac.txt gain
.endc
"""


def ac_response(corner, code, temp, vdd, name):
    """Differential current gain in dB from the source to the ADC."""
    deck = corner.deck(f"ac response, code {code}", AC_BODY, temp, vdd, code)
    table = ngspice.run(deck, corner.folder / name, name, {"ac.txt": 2})["ac.txt"]
    return table[:, 0], table[:, 1]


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
