# ----------------------------------------------------------------------
# blocks.py  block simulations that give the model its parameters
# ----------------------------------------------------------------------
import re

import numpy as np

from measure import ngspice
from measure.bench import POWER_UP, ROOT, SETTLE_CONTROL, powered_up_nodeset
from measure.wrdata import MeasurementError, read_point, read_table
from model import filter_model as model

# ----------------------------------------------------------------------
# Integrators and their ports
# ----------------------------------------------------------------------
# Each port is a differential pair of nets and the filter node it sits on.
# The first port is the integrator's own node, which its common-mode loop
# holds; the others are held at VTUNE (or at the ADC's 0.6 V) as the
# neighbouring loops and the ADC hold them in the filter.
INTEGRATORS = {
    "integrator_c1": [("n1", 1), ("n2", 2)],
    "integrator_l2": [("n2", 2), ("n1", 1), ("n3", 3)],
    "integrator_c3": [("n3", 3), ("n2", 2), ("n1", 1), ("iout", 4)],
}
OUTPUT_COMMON_MODE = 0.6

AC_SWEEP = "ac dec 40 10k 100meg"
NOISE_SWEEP = "dec 20 1k 10meg"
SWEEP_STEP_A = 0.25e-6
SENSE_OHM = 1.0
SWEEP_LIMIT_A = 40e-6

# Node 2 alone has a negative differential conductance (its loss is
# cancelled against the drains of its neighbours), so a current drive
# needs a load to find a DC point; its current is taken back out.
LOAD_OHM = 50e3


def instance(cell):
    pins = " ".join(f"{net}p {net}n" for net, _ in INTEGRATORS[cell])
    return f"Xdut     vdd 0 {pins} vtune nbias pbias {cell}"


def holds(cell, drive=None, sense=False, free=False):
    """Port networks: the own node through a floating pair, the others to their hold voltage.

    The own node is joined to its other phase through two sources (or two
    sense resistors) in series, which fix the differential voltage and leave
    the common mode to the integrator's own loop. drive names the port that
    gets 1 V of differential AC; sense puts 1 Ohm resistors in place of the
    sources, so that a port's differential voltage reads its short-circuit
    current in amperes. free leaves the own node to a current drive.
    """
    lines = [
        "Ehold    vhold    0        vtune    0        1",
        f"Vhout    vhout    0        {OUTPUT_COMMON_MODE}",
    ]
    for index, (net, node) in enumerate(INTEGRATORS[cell]):
        ac = 0.5 if index == drive else 0.0
        hold = "vhout" if node == 4 else "vhold"
        if index == 0 and free:
            continue
        if index == 0:
            ends, levels = [(f"{net}p", f"{net}m"), (f"{net}m", f"{net}n")], (ac, ac)
        else:
            ends, levels = [(f"{net}p", hold), (f"{net}n", hold)], (ac, -ac)
        for side, (first, second), level in zip("pn", ends, levels):
            if sense:
                lines.append(f"R{net}{side}    {first}    {second}    {SENSE_OHM}  noisy=0")
            else:
                lines.append(f"V{net}{side}    {first}    {second}    dc 0 ac {level}")
    return "\n".join(lines)


def port_currents(cell):
    """Expressions of the differential current into the block at each port, P less N."""
    expressions = []
    for index, (net, _) in enumerate(INTEGRATORS[cell]):
        if index == 0:
            expressions.append(f"(-2 * i(v{net}p))")
        else:
            expressions.append(f"(i(v{net}n) - i(v{net}p))")
    return expressions


# ----------------------------------------------------------------------
# Passive elements around the blocks
# ----------------------------------------------------------------------
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasurementError(f"unparsed value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def element_values(path):
    """Value of every two-terminal R or C of a netlist, by name."""
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "RrCc":
            values[fields[0].lower()] = (fields[1].lower(), fields[2].lower(), spice_number(fields[3]))
    return values


def passives():
    """Source, wiring and ADC load around the core, per side, as the benches place them.

    Returns {node: (g, c)} of shunts to a fixed voltage and the ADC's (g, c).
    """
    fixture = element_values(ROOT / "benches" / "fixture.spice")
    core = element_values(ROOT / "spice" / "filter_core.spice")
    try:
        source = (1 / fixture["rsrcp"][2], fixture["csrcp"][2])
        adc = (1 / fixture["radcp"][2], fixture["cadcp"][2])
        wiring = {node: core[f"cwn{node}p"][2] for node in (1, 2, 3)}
    except KeyError as error:
        raise MeasurementError(f"passive element {error} not found") from error
    shunts = {node: (0.0, capacitance) for node, capacitance in wiring.items()}
    shunts[1] = (source[0], source[1] + wiring[1])
    return shunts, adc


# ----------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------

class Block:
    """One integrator with the real bias and tuning loop."""

    def __init__(self, corner, cell, code, temp, vdd):
        if cell not in INTEGRATORS:
            raise MeasurementError(f"no integrator {cell}")
        self.corner = corner
        self.cell = cell
        self.code = code
        self.temp = temp
        self.vdd = vdd
        self.folder = corner.folder / f"{cell}_code{code:02d}_{temp:g}C_{vdd:g}V"
        self.nodesets = {}

    def deck(self, title, body, supply="{vdd}", nodeset=""):
        return "\n".join([
            f"* {title}",
            self.corner.models(self.temp, self.vdd),
            ".option method=gear reltol=1e-4",
            f".include {self.corner.netlist}",
            f".include {ROOT / 'spice' / (self.cell + '.spice')}",
            f".include {ROOT / 'benches' / 'integrator_fixture.spice'}",
            f".param code = {self.code}",
            f"Vdd      vdd      0        {supply}",
            instance(self.cell),
            nodeset,
            body,
            ".end",
            "",
        ])

    def run(self, name, body, outputs, ports=None):
        """Run one analysis; Newton starts from a settled power-up of the block.

        ports is the port network of the analysis when its own node is left
        to a current drive, and the power-up then uses the same network.
        The held node's power-up can leave Newton without a DC point there,
        as with the planted fault of a broken average subtraction.
        """
        key = ports or "held"
        if key not in self.nodesets:
            network = ports or holds(self.cell)
            settle = self.deck(f"{self.cell} power-up", network + "\n" + SETTLE_CONTROL, POWER_UP)
            self.nodesets[key] = powered_up_nodeset(settle, self.folder)
        deck = self.deck(f"{self.cell} {name}", body, nodeset=self.nodesets[key])
        try:
            return ngspice.run(deck, self.folder, name, outputs)
        except ngspice.OperatingPointError:
            if ports is None:
                raise
        self.check_sweep_start(name, body, key, outputs)
        return {output: read_table(self.folder / output, columns) for output, columns in outputs.items()}

    def check_sweep_start(self, name, body, key, outputs):
        """Keep a sweep whose first point came from ngspice's transient fallback only if it is the DC point.

        The dc command's first point can fail Newton where an op from the
        same nodeset converges (node 1 under the planted broken average
        subtraction at slow). The op must converge by Newton and give the
        sweep's first row to 1 uV and 1 nA, or the sweep fails.
        """
        (output, columns), = outputs.items()
        start = f"{name}_start.txt"
        lines = []
        for line in body.splitlines():
            if line.startswith("dc "):
                line = "op"
            elif line.startswith(f"wrdata {output}"):
                line = line.replace(f"wrdata {output}", f"wrdata {start}", 1)
            lines.append(line)
        deck = self.deck(f"{self.cell} {name}, start", "\n".join(lines), nodeset=self.nodesets[key])
        (self.folder / start).unlink(missing_ok=True)
        ngspice.run(deck, self.folder, f"{name}_start", {})

        point = read_point(self.folder / start, columns - 1)
        sweep = read_table(self.folder / output, columns)
        tolerance = np.array([1e-6] + [1e-9] * (columns - 2))
        if np.any(np.abs(point - sweep[0, 1:]) > tolerance):
            raise MeasurementError(f"{self.cell} {name}: the sweep's first point, from the transient "
                                   "fallback, is not the DC point of an op")

    # ------------------------------------------------------------------
    # Small-signal admittance
    # ------------------------------------------------------------------
    def admittance(self):
        """Frequencies and Y[f, m, d]: differential current into port m per volt on port d."""
        currents = port_currents(self.cell)
        columns = []
        for drive in range(len(currents)):
            vectors = " ".join(f"real(y{m}) imag(y{m})" for m in range(len(currents)))
            lets = "\n".join(f"let y{m} = {expression}" for m, expression in enumerate(currents))
            body = "\n".join([
                holds(self.cell, drive=drive),
                ".control",
                AC_SWEEP,
                lets,
                f"wrdata admittance{drive}.txt {vectors}",
                ".endc",
            ])
            tables = self.run(f"admittance{drive}", body, {f"admittance{drive}.txt": 1 + 2 * len(currents)})
            columns.append(tables[f"admittance{drive}.txt"])
        frequency = columns[0][:, 0].real
        count = len(currents)
        y = np.zeros((len(frequency), count, count), dtype=complex)
        for drive, table in enumerate(columns):
            if len(table) != len(frequency) or np.any(table[:, 0] != frequency):
                raise MeasurementError(f"{self.cell}: admittance sweeps differ in frequency")
            for m in range(count):
                y[:, m, drive] = table[:, 1 + 2 * m] + 1j * table[:, 2 + 2 * m]
        return frequency, y

    # ------------------------------------------------------------------
    # Large-signal transfer
    # ------------------------------------------------------------------
    def transfer(self, limit_a):
        """Own-node differential voltage, and the current into the block at each port, over a drive.

        The node is driven by a floating current source with the block's own
        common-mode loop closed, so the loop's reading of the swing moves the
        node's common mode and with it G, as it does in the filter.
        """
        net = INTEGRATORS[self.cell][0][0]
        currents = port_currents(self.cell)
        lets = "\n".join(f"let c{m} = {expression}" for m, expression in enumerate(currents[1:], 1))
        vectors = " ".join(["v_in"] + [f"c{m}" for m in range(1, len(currents))])
        halves = []
        for name, stop in (("rising", limit_a / 2), ("falling", -limit_a / 2)):
            step = SWEEP_STEP_A / 2 if stop > 0 else -SWEEP_STEP_A / 2
            ports = "\n".join([
                holds(self.cell, free=True),
                f"Idrive   {net}n     {net}p     dc 0",
                f"Rload    {net}p     {net}n     {LOAD_OHM}  noisy=0",
            ])
            body = "\n".join([
                ports,
                ".control",
                f"dc Idrive 0 {stop:.6g} {step:.6g}",
                f"let v_in = v({net}p) - v({net}n)",
                lets,
                f"wrdata {name}.txt {vectors}",
                ".endc",
            ])
            tables = self.run(name, body, {f"{name}.txt": 1 + len(currents)}, ports=ports)
            halves.append(tables[f"{name}.txt"])

        # The floating source puts twice its current into the node as P
        # less N, and the load takes 2 v / R of it.
        rising, falling = halves
        table = np.concatenate([falling[::-1], rising[1:]])
        voltage = table[:, 1]
        own = 2.0 * table[:, 0] - 2.0 * voltage / LOAD_OHM
        columns = [own] + [table[:, 1 + m] for m in range(1, len(currents))]
        return voltage, np.array(columns)

    # ------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------
    def noise(self):
        """Frequencies and the short-circuit differential noise current density at each port."""
        densities = []
        frequency = None
        for index, (net, node) in enumerate(INTEGRATORS[self.cell]):
            body = "\n".join([
                holds(self.cell, sense=True),
                "Vprobe   probe    0        dc 0 ac 1",
                "Rprobe   probe    0        1k       noisy=0",
                ".control",
                f"noise v({net}p, {net}n) Vprobe {NOISE_SWEEP}",
                "setplot noise1",
                f"wrdata noise{index}.txt onoise_spectrum",
                ".endc",
            ])
            table = self.run(f"noise{index}", body, {f"noise{index}.txt": 2})[f"noise{index}.txt"]
            if frequency is None:
                frequency = table[:, 0]
            elif len(table) != len(frequency):
                raise MeasurementError(f"{self.cell}: noise sweeps differ in frequency")
            densities.append(table[:, 1] / SENSE_OHM)
        return frequency, np.array(densities)


# ----------------------------------------------------------------------
# The model from its block simulations
# ----------------------------------------------------------------------

def filter_model(corner, code, temp, vdd, large_signal=True):
    """The filter model with every parameter from block simulations at this condition.

    Without large_signal the blocks give their admittance alone, which is
    all that the response needs.
    """
    parts = []
    for cell, ports in INTEGRATORS.items():
        block = Block(corner, cell, code, temp, vdd)
        frequency, admittance = block.admittance()
        extra = (block.transfer(SWEEP_LIMIT_A), *block.noise()) if large_signal else ()
        parts.append(model.Block(cell, [node for _, node in ports], frequency, admittance, *extra))
    shunts, adc = passives()
    return model.FilterModel(parts, shunts, adc)
