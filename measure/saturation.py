# ----------------------------------------------------------------------
# saturation.py  drain margin of the core's pair copies
# ----------------------------------------------------------------------
import re

import numpy as np

from measure.wrdata import MeasurementError, curve

# filter_core instances and the node ports whose devices each integrator drives
INTEGRATORS = {
    "integrator_c1": ("xi1", ("n1p", "n1n")),
    "integrator_l2": ("xi2", ("n2p", "n2n")),
    "integrator_c3": ("xi3", ("n3p", "n3n")),
}
NMOS = "sg13_lv_nmos"


def _subcircuits(text):
    """Body lines of every .subckt in a netlist, continuation lines joined, by lower-case name."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, name = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            name = fields[1]
            cells[name] = {"ports": [field for field in fields[2:] if "=" not in field], "body": []}
        elif fields[0] == ".ends":
            name = None
        elif name:
            cells[name]["body"].append(fields)
    return cells


def _devices(cells, cell, nets, path):
    """Every NMOS under one instance of cell, as (path, drain, gate, source) on the outer nets."""
    found = []
    for fields in cells[cell]["body"]:
        if not fields[0].startswith("x"):
            continue
        terminals = [field for field in fields[1:] if "=" not in field]
        model, terminals = terminals[-1], terminals[:-1]
        mapped = [nets.get(net, f"{path}.{net}") for net in terminals]
        if model == NMOS and len(mapped) == 4:
            found.append((f"{path}.{fields[0]}", mapped[0], mapped[1], mapped[2]))
        elif model in cells:
            inner = dict(zip(cells[model]["ports"], mapped))
            found += _devices(cells, model, inner, f"{path}.{fields[0]}")
    return found


def pair_copies(text):
    """Instance paths under xdut.xcore of every pair copy of the three integrators.

    A pair copy is an NMOS gated by its integrator's own node with one end on
    VSS and the other on a port of the integrator (a node or the output), in
    the schematic's hierarchy or in a flat extracted cell alike. The
    averaging pair, the common-mode pairs and the loss-cancellation chain
    drain into inner nets, so they are not counted.
    """
    cells = _subcircuits(text)
    paths = []
    for cell, (instance, inputs) in INTEGRATORS.items():
        if cell not in cells:
            raise MeasurementError(f"netlist holds no subcircuit {cell}")
        ports = cells[cell]["ports"]
        signal = set(ports) - {"vdd", "vss"}
        for path, drain, gate, source in _devices(cells, cell, {port: port for port in ports}, instance):
            ends = {drain, source}
            if gate in inputs and "vss" in ends and (ends - {"vss"}) <= signal and len(ends) == 2:
                paths.append(f"xdut.xcore.{path}")
    if not paths:
        raise MeasurementError("no pair copies found in the netlist")
    return paths


def probes(path):
    """ngspice vectors of drain voltage and PSP saturation voltage of one device."""
    return [f"@n.{path}.n{NMOS}[{quantity}]" for quantity in ("vds", "vdss")]


def least_margin(time, vds, vdss, start):
    """Smallest vds less vdss from `start` on, over every device (columns of vds and vdss).

    Returns the margin in volts and the column where it occurs.
    """
    vds, vdss = np.atleast_2d(np.asarray(vds, dtype=float)), np.atleast_2d(np.asarray(vdss, dtype=float))
    if vds.shape != vdss.shape or vds.shape[0] != len(time):
        raise MeasurementError("vds and vdss must be tables of one row a time point")
    curve(time, vds[:, 0], 16, "saturation record")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdss))):
        raise MeasurementError("saturation record holds values that are not finite")
    window = np.asarray(time) >= start
    if np.count_nonzero(window) < 16:
        raise MeasurementError(f"fewer than 16 points after {start:.3g} s")
    margin = np.min(vds[window] - vdss[window], axis=0)
    column = int(np.argmin(margin))
    return float(margin[column]), column
