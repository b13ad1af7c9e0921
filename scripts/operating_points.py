#!/usr/bin/env python3
# ----------------------------------------------------------------------
# operating_points.py  headroom, inversion and power of every branch
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench  # noqa: E402
from measure.wrdata import MeasurementError  # noqa: E402

# ----------------------------------------------------------------------
# Branches
# ----------------------------------------------------------------------
# One device stands for each kind of branch: figure key, block, branch,
# device path under the filter instance. The upper unit of a series stack
# is listed, because the stack saturates when its top device does.
DEVICES = [
    ("c1_pair",             "integrator_c1",    "pair copy half, wired across",   "xcore.xi1.xt12.xmpa"),
    ("c1_source",           "integrator_c1",    "PMOS average source",            "xcore.xi1.xt12.xsp"),
    ("c1_average",          "integrator_c1",    "averaging pair half",            "xcore.xi1.xavg.xma1a"),
    ("c1_diode",            "integrator_c1",    "level-shifted diode",            "xcore.xi1.xavg.xmd1"),
    ("c1_shift_sink",       "integrator_c1",    "level-shift sink",               "xcore.xi1.xavg.xms"),
    ("c1_shift_source",     "integrator_c1",    "level-shift return source",      "xcore.xi1.xavg.xmc"),
    ("c1_servo_diode",      "integrator_c1",    "shift servo, diode side",        "xcore.xi1.xavg.xsa"),
    ("c1_servo_input",      "integrator_c1",    "shift servo, VREF side",         "xcore.xi1.xavg.xsb"),
    ("c1_servo_tail",       "integrator_c1",    "shift servo tail",               "xcore.xi1.xavg.xst"),
    ("c1_servo_source",     "integrator_c1",    "shift servo return source",      "xcore.xi1.xavg.xss"),
    ("c1_dda_sense",        "cm_feedback (c1)", "DDA sense device",               "xcore.xi1.xcm.xds1"),
    ("c1_dda_reference",    "cm_feedback (c1)", "DDA reference device",           "xcore.xi1.xcm.xdr1"),
    ("c1_dda_load",         "cm_feedback (c1)", "DDA load, cascoded diode",       "xcore.xi1.xcm.xls"),
    ("c1_load_cascode",     "cm_feedback (c1)", "DDA load cascode",               "xcore.xi1.xcm.xkls"),
    ("c1_reference_load",   "cm_feedback (c1)", "reference load, cascoded diode", "xcore.xi1.xcm.xlr"),
    ("c1_gain_copy",        "cm_feedback (c1)", "gain stage copy",                "xcore.xi1.xcm.xcs"),
    ("c1_gain_cascode",     "cm_feedback (c1)", "gain stage PMOS cascode",        "xcore.xi1.xcm.xks"),
    ("c1_reference_copy",   "cm_feedback (c1)", "reference copy",                 "xcore.xi1.xcm.xcr"),
    ("c1_reference_cascode", "cm_feedback (c1)", "reference PMOS cascode",        "xcore.xi1.xcm.xkr"),
    ("c1_cascode_bias",     "cm_feedback (c1)", "cascode gate diode",             "xcore.xi1.xcm.xkb"),
    ("c1_cascode_sink",     "cm_feedback (c1)", "cascode gate sink",              "xcore.xi1.xcm.xkt"),
    ("c1_diode_cascode",    "cm_feedback (c1)", "mirror diode cascode",           "xcore.xi1.xcm.xnc1"),
    ("c1_mirror_diode",     "cm_feedback (c1)", "mirror diode",                   "xcore.xi1.xcm.xnm1"),
    ("c1_mirror_cascode",   "cm_feedback (c1)", "mirror output cascode",          "xcore.xi1.xcm.xnc2"),
    ("c1_mirror",           "cm_feedback (c1)", "mirror output",                  "xcore.xi1.xcm.xnm2"),
    ("c1_injector",         "cm_feedback (c1)", "injector",                       "xcore.xi1.xcm.xip"),
    ("c1_sink",             "cm_feedback (c1)", "node sink, upper unit",          "xcore.xi1.xcm.xsp1"),
    ("l2_pair",             "integrator_l2",    "pair copy half, straight",       "xcore.xi2.xt21.xmpa"),
    ("l2_source",           "integrator_l2",    "PMOS average source",            "xcore.xi2.xt21.xsp"),
    ("l2_cancel",           "integrator_l2",    "loss cancellation, top segment", "xcore.xi2.xlp1"),
    ("l2_cancel_source",    "integrator_l2",    "loss cancellation source",       "xcore.xi2.xlsp"),
    ("l2_injector",         "cm_feedback (l2)", "injector",                       "xcore.xi2.xcm.xip"),
    ("c3_pair",             "integrator_c3",    "pair copy half, straight",       "xcore.xi3.xt32.xmpa"),
    ("c3_source",           "integrator_c3",    "PMOS average source",            "xcore.xi3.xt32.xsp"),
    ("c3_output",           "integrator_c3",    "output copy half into the ADC",  "xcore.xi3.xoa.xmpa"),
    ("c3_output_source",    "integrator_c3",    "output average source",          "xcore.xi3.xoa.xsp"),
    ("c3_injector",         "cm_feedback (c3)", "injector",                       "xcore.xi3.xcm.xip"),
    ("bias_source",         "bias_generator",   "PMOS unit source",               "xbias.xp1"),
    ("bias_pdiode",         "bias_generator",   "PMOS diode",                     "xbias.xp2"),
    ("bias_ndiode",         "bias_generator",   "NMOS diode",                     "xbias.xn1"),
    ("bias_sink",           "bias_generator",   "K = 4 sink, one of four",        "xbias.xn2a"),
    ("bias_pullup",         "bias_generator",   "start-up pull-up",               "xbias.xs1"),
    ("ladder_source",       "trim_ladder",      "I_T source over the string",     "xtune.xladder.xmt1"),
    ("replica_pair",        "tuning_replica",   "replica half, TAPP side",        "xtune.xreplica.xmp1"),
    ("replica_reference",   "tuning_replica",   "reference unit",                 "xtune.xreplica.xmr1"),
    ("replica_load",        "tuning_replica",   "drain load",                     "xtune.xreplica.xmlp"),
    ("replica_servo_input", "tuning_replica",   "drain servo input",              "xtune.xreplica.xmsa"),
    ("replica_servo_tail",  "tuning_replica",   "drain servo tail",               "xtune.xreplica.xmst"),
    ("replica_servo_diode", "tuning_replica",   "drain servo diode, DN side",     "xtune.xreplica.xmds"),
    ("replica_servo_source", "tuning_replica",  "drain servo output source",      "xtune.xreplica.xmos"),
    ("replica_servo_sink",  "tuning_replica",   "drain servo output sink",        "xtune.xreplica.xmnl"),
    ("amplifier_tail",      "tuning_amplifier", "input tail",                     "xtune.xamplifier.xmt"),
    ("amplifier_input",     "tuning_amplifier", "input device, MIRROR side",      "xtune.xamplifier.xma"),
    ("amplifier_input_first", "tuning_amplifier", "input device, FIRST side",     "xtune.xamplifier.xmb"),
    ("amplifier_mirror",    "tuning_amplifier", "mirror output",                  "xtune.xamplifier.xmd"),
    ("amplifier_output",    "tuning_amplifier", "output source",                  "xtune.xamplifier.xmp2"),
    ("amplifier_sink",      "tuning_amplifier", "output sink",                    "xtune.xamplifier.xmoc"),
]

# ----------------------------------------------------------------------
# Device data
# ----------------------------------------------------------------------
# Ispec per square in nA from the design note's device data table, by
# process and temperature, device and length in um. A device takes the
# nearest length that its corner lists.
ISPEC_NA = {
    ("tt", 27):  {("nmos", 1.0): 802, ("nmos", 2.0): 805, ("pmos", 1.0): 191, ("pmos", 2.0): 202},
    ("ss", -40): {("nmos", 1.0): 678, ("nmos", 2.0): 721, ("pmos", 2.0): 151},
    ("ff", 85):  {("nmos", 1.0): 860, ("nmos", 2.0): 902, ("pmos", 2.0): 265},
    ("ss", 85):  {("nmos", 1.0): 764, ("pmos", 2.0): 237},
}

# ----------------------------------------------------------------------
# Power blocks
# ----------------------------------------------------------------------
# figure key, block, part and device path prefix; the longest prefix wins
BLOCKS = [
    ("bias",      "bias_generator", "",                 "xbias."),
    ("ladder",    "tuning_loop",    "trim_ladder",      "xtune.xladder."),
    ("replica",   "tuning_loop",    "tuning_replica",   "xtune.xreplica."),
    ("amplifier", "tuning_loop",    "tuning_amplifier", "xtune.xamplifier."),
    ("c1_gm",     "integrator_c1",  "transconductor",   "xcore.xi1."),
    ("c1_cm",     "integrator_c1",  "cm_feedback",      "xcore.xi1.xcm."),
    ("l2_gm",     "integrator_l2",  "transconductor",   "xcore.xi2."),
    ("l2_cm",     "integrator_l2",  "cm_feedback",      "xcore.xi2.xcm."),
    ("c3_gm",     "integrator_c3",  "transconductor",   "xcore.xi3."),
    ("c3_cm",     "integrator_c3",  "cm_feedback",      "xcore.xi3.xcm."),
]

TOP_PINS = ["vdd", "0", "iinp", "iinn", "ioutp", "ioutn"] + [f"sel{index}" for index in range(16)]
TERMINALS = ("ide", "ige", "ise", "ibe")
LOW_MARGIN_V = 0.05
LIVE_CURRENT_A = 50e-9

# Lower units of series stacks and the start-up pull-down work in triode
# by design, so the saturation scan leaves them out.
TRIODE = re.compile(r"\.(xsp2|xsn2|xl[pn][2-5]|xs2)$")

OP_BODY = """
Iin      iinn     iinp     dc 0
.control
op
let supply_a = -i(vdd)
print supply_a
print v(xdut.vtune)
{prints}
.endc
"""


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
def subcircuits(paths):
    """Ports and instances of every subcircuit, first definition kept."""
    cells = {}
    for path in paths:
        text = re.sub(r"\n\s*\+", " ", path.read_text().lower())
        current = None
        for line in text.splitlines():
            fields = line.split("$")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt":
                current = ([field for field in fields[2:] if "=" not in field], [])
                cells.setdefault(fields[1], current)
            elif fields[0] == ".ends":
                current = None
            elif current is not None and fields[0].startswith("x"):
                pins = [field for field in fields[1:] if "=" not in field]
                current[1].append((fields[0], pins[:-1], pins[-1]))
    return cells


def flatten(cells, cell, path, nets, devices):
    """MOS devices below one instance: {path: (kind, [d, g, s, b] nets)}."""
    ports, instances = cells[cell]
    if len(ports) != len(nets):
        raise MeasurementError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    local = dict(zip(ports, nets))
    for name, pins, model in instances:
        mapped = [local.get(pin, pin if pin == "0" else f"{path}.{pin}") for pin in pins]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[f"{path}.{name}"] = (model[-4:], mapped)
        elif model in cells:
            flatten(cells, model, f"{path}.{name}", mapped, devices)


def spice_name(path, kind):
    return f"@n.{path}.nsg13_lv_{kind}"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def ispec_na(corner, kind, length_um):
    key = (os.environ.get("SIGNOFF_PROCESS", ""), round(corner.temp))
    if key not in ISPEC_NA:
        raise MeasurementError(f"no Ispec for process and temperature {key}")
    lengths = [length for device, length in ISPEC_NA[key] if device == kind]
    nearest = min(lengths, key=lambda length: abs(length - length_um))
    return ISPEC_NA[key][(kind, nearest)]


def printed_values(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(@n\.\S+|supply_a|v\(xdut\.vtune\)) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"unparsed value in {line!r}") from error
    return values


def main():
    corner = bench.Corner()
    root = bench.ROOT / "spice"
    cells = subcircuits([corner.netlist] + sorted(root.glob("*.spice")))
    devices = {}
    flatten(cells, "ladder_filter", "xdut", TOP_PINS, devices)
    for _, _, _, path in DEVICES:
        if f"xdut.{path}" not in devices:
            raise MeasurementError(f"no device xdut.{path}; run with the schematic netlist")

    # every MOS device's point and terminal currents
    quantities = ("ids", "vds", "vdss", "w", "l") + TERMINALS
    prints = "\n".join(f"print {spice_name(path, kind)}[{quantity}]"
                       for path, (kind, _) in devices.items() for quantity in quantities)
    _, folder = corner.solve("operating points", OP_BODY.format(prints=prints), corner.temp, corner.vdd,
                             bench.RESET_CODE, "op", {})
    values = printed_values((folder / "op.log").read_text())

    def value(path, kind, quantity):
        name = f"{spice_name(path, kind)}[{quantity}]"
        if name not in values:
            raise MeasurementError(f"op.log: no {name}")
        return values[name]

    for name in ("supply_a", "v(xdut.vtune)"):
        if name not in values:
            raise MeasurementError(f"op.log: no {name}")
    bench.print_figure("vtune_v", values["v(xdut.vtune)"])

    # headroom and inversion
    for key, _, _, path in DEVICES:
        kind, _ = devices[f"xdut.{path}"]
        current, vds, vdsat = (value(f"xdut.{path}", kind, quantity) for quantity in ("ids", "vds", "vdss"))
        width, length = (1e6 * value(f"xdut.{path}", kind, quantity) for quantity in ("w", "l"))
        ispec = ispec_na(corner, kind, length)
        bench.print_figure(f"{key}_w_um", width)
        bench.print_figure(f"{key}_l_um", length)
        bench.print_figure(f"{key}_id_ua", 1e6 * current)
        bench.print_figure(f"{key}_vds_v", vds)
        bench.print_figure(f"{key}_vdsat_v", vdsat)
        bench.print_figure(f"{key}_vds_margin_v", vds - vdsat)
        bench.print_figure(f"{key}_ispec_na", ispec)
        bench.print_figure(f"{key}_ic", current / (1e-9 * ispec * width / length))

    # Every other device that carries current and sits within 50 mV of
    # saturation is named on stderr, for the record's notes.
    low = 0
    for path, (kind, _) in devices.items():
        margin = value(path, kind, "vds") - value(path, kind, "vdss")
        if abs(value(path, kind, "ids")) > LIVE_CURRENT_A and margin < LOW_MARGIN_V and not TRIODE.search(path):
            low += 1
            print(f"low margin: {path} {1e3 * margin:.0f} mV", file=sys.stderr)
    bench.print_figure("low_margin_devices", low)

    # Power by block is the sum of every terminal current drawn from vdd.
    # PSP gives a PMOS device's currents with the NMOS sign, so they are
    # negated.
    sign = {"nmos": 1.0, "pmos": -1.0}
    drawn = {block: 0.0 for block, _, _, _ in BLOCKS}
    for path, (kind, nets) in devices.items():
        current = sum(sign[kind] * value(path, kind, terminal)
                      for terminal, net in zip(TERMINALS, nets) if net == "vdd")
        if current == 0.0:
            continue
        owners = [(len(prefix), block) for block, _, _, prefix in BLOCKS if path.startswith(f"xdut.{prefix}")]
        if not owners:
            raise MeasurementError(f"{path} draws from the supply and belongs to no block")
        drawn[max(owners)[1]] += current
    for block, current in drawn.items():
        bench.print_figure(f"supply_{block}_ua", 1e6 * current)
        bench.print_figure(f"power_{block}_uw", 1e6 * current * corner.vdd)
    bench.print_figure("supply_blocks_ua", 1e6 * sum(drawn.values()))
    bench.print_figure("power_blocks_uw", 1e6 * sum(drawn.values()) * corner.vdd)
    bench.print_figure("supply_total_ua", 1e6 * values["supply_a"])
    bench.print_figure("power_total_uw", 1e6 * values["supply_a"] * corner.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "operating_points"))
