# ----------------------------------------------------------------------
# core.py  integrators of the filter core from their blocks
# ----------------------------------------------------------------------
"""Draws integrator_c1, integrator_l2 and integrator_c3 into build/layout/.

Run from the project root inside KLayout (see `make layout`). Each top
cell holds its transconductor and one cm_feedback in row 0 and the node
capacitors in row 1. The nets run on Metal4 tracks in two channels, one
below the block row and one between the rows. Every block pin and
capacitor plate reaches its track on one Metal5 drop.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cm_feedback  # noqa: E402
import transconductor  # noqa: E402
from drawing import ORIENTATION, label, place_device, rect, snap, via, wire  # noqa: E402

OUTPUT = "build/layout"

# ----------------------------------------------------------------------
# Node capacitors
# ----------------------------------------------------------------------
# Side of each cap_cmim in um as in spice/integrator_*.spice, its top
# plate net (TopMetal1) and its bottom plate net (Metal5).
CAPACITORS = {
    "XC1P": (39.71, "N1P", "VSS"),
    "XC1N": (39.71, "N1N", "VSS"),
    "XC2P": (35.52, "N2P", "VSS"),
    "XC2N": (35.52, "N2N", "VSS"),
    "XC3P": (41.36, "N3P", "VSS"),
    "XC3N": (41.36, "N3N", "VSS"),
    "XCFP": (17.37, "N1P", "N3P"),
    "XCFN": (17.37, "N1N", "N3N"),
}

# Where the top plate strap and the bottom plate tab leave a capacitor,
# as fractions of its width from the left. They are set clear of the
# block pins below, whose drops cross the same channel.
DROP_AT = {
    "XC1P": (0.85, 0.5),
    "XC1N": (0.15, 0.5),
    "XC2P": (0.85, 0.5),
    "XC2N": (0.15, 0.5),
    "XC3P": (0.85, 0.5),
    "XC3N": (0.15, 0.5),
    "XCFP": (0.3, 0.7),
    "XCFN": (0.3, 0.7),
}

# ----------------------------------------------------------------------
# Integrators
# ----------------------------------------------------------------------
# Placement: (block or capacitor, row, column, orientation)
# Both blocks are mirrored, which brings their node pins to the gap
# between them, and the node capacitor pair in columns 0 and 1 is centred
# on that gap. The node wires then stay short.
PLACEMENT = {
    "integrator_c1": [("T1",   0, 0, "MY"), ("XCM",  0, 1, "MY"),
                      ("XC1P", 1, 0, "R0"), ("XC1N", 1, 1, "R0")],
    "integrator_l2": [("T2",   0, 0, "MY"), ("XCM",  0, 1, "MY"),
                      ("XC2P", 1, 0, "R0"), ("XC2N", 1, 1, "R0")],
    "integrator_c3": [("T3",   0, 0, "MY"), ("XCM",  0, 1, "MY"),
                      ("XC3P", 1, 0, "R0"), ("XC3N", 1, 1, "R0"),
                      ("XCFP", 1, 2, "R0"), ("XCFN", 1, 3, "R0")],
}

# Subcircuit ports in the schematic's order
PORTS = {
    "integrator_c1": "VDD VSS N1P N1N N2P N2N VREF NBIAS PBIAS",
    "integrator_l2": "VDD VSS N2P N2N N1P N1N N3P N3N VREF NBIAS PBIAS",
    "integrator_c3": "VDD VSS N3P N3N N2P N2N N1P N1N IOUTP IOUTN VREF NBIAS PBIAS",
}

# Channel tracks, each list from the block row outwards. A net with a
# track in both channels is joined by risers at both ends of the rows.
# The capacitor nets come last in the upper channel, so that a capacitor
# drop ends above the tracks that the block drops below it reach.
LOWER = {
    "integrator_c1": "VREF NBIAS VSS",
    "integrator_l2": "VREF NBIAS VSS",
    "integrator_c3": "VREF NBIAS VSS",
}
UPPER = {
    "integrator_c1": "PBIAS N2P N2N VDD N1N N1P VSS",
    "integrator_l2": "PBIAS N1P N1N N3P N3N VDD N2N N2P VSS",
    "integrator_c3": "PBIAS N2P N2N IOUTP IOUTN VDD N1N N1P N3N N3P VSS",
}

# Integrator net of each cm_feedback pin
CM_NETS = {
    "integrator_c1": {"NODEP": "N1P", "NODEN": "N1N"},
    "integrator_l2": {"NODEP": "N2P", "NODEN": "N2N"},
    "integrator_c3": {"NODEP": "N3P", "NODEN": "N3N"},
}

# ----------------------------------------------------------------------
# Wiring rules
# ----------------------------------------------------------------------
SUPPLIES = ("VDD", "VSS")
ROW_GAP = 6.0             # block row to a channel, channel to the capacitors
COLUMN_GAP = 6.0
TRACK_GAP = 1.0
RISER_GAP = 4.0           # supply risers outside everything else
TRACK_WIDTH = {"supply": 4.0, "signal": 0.8}
DROP_WIDTH = {"supply": 2.0, "signal": 0.8}
STRAP_WIDTH = 2.0         # TopMetal1 from a top plate to its TopVia1
PLATE_MARGIN = 0.6        # bottom plate beyond the MIM (MIM.c)


def kind(net):
    return "supply" if net in SUPPLIES else "signal"


# ----------------------------------------------------------------------
# Block row
# ----------------------------------------------------------------------


def draw_blocks(layout, name):
    """The transconductor and cm_feedback Blocks of an integrator, by placement name."""
    number = name[-1]
    blocks = {"T" + number: transconductor.draw_transconductor(layout, "T" + number),
              "XCM": cm_feedback.draw_cm_feedback(layout)}
    blocks["XCM"].pins = {CM_NETS[name].get(net, net): boxes for net, boxes in blocks["XCM"].pins.items()}
    return blocks


def pin_drops(block, trans, outline, lower, upper):
    """Drops of one placed block: (net, start, channel, width, pin layer) for every pin."""
    drops = []
    for net, pins in sorted(block.pins.items()):
        for layer_name, pin in pins:
            centre = pin.transformed(trans).center()
            if net in lower and net in upper:
                channel = "lower" if centre.y < outline.center().y else "upper"
            else:
                channel = "lower" if net in lower else "upper"
            drops.append((net, centre, channel, DROP_WIDTH[kind(net)], layer_name))
    return drops


# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------


def capacitor_drops(top, device, top_net, bottom_net):
    """Draw the TopMetal1 strap and the Metal5 tab of a placed cmim; returns their drops."""
    plate = device.box_of("BOT")
    upper = device.box_of("TOP")
    strap_at, tab_at = DROP_AT[device.name]
    strap_x = snap(plate.left + strap_at * plate.width())
    tab_x = snap(plate.left + tab_at * plate.width())

    # Top plate: strap past the bottom plate, then TopVia1 down to Metal5
    via_y = snap(plate.bottom - 1.2)
    half = STRAP_WIDTH / 2
    rect(top, "TopMetal1", pya.DBox(strap_x - half, via_y - half, strap_x + half, upper.bottom + 1.0))
    via(top, (strap_x, via_y), "Metal5", "TopMetal1", 2, 2)

    # Bottom plate: a Metal5 tab of the plate itself
    half = DROP_WIDTH[kind(bottom_net)] / 2
    rect(top, "Metal5", pya.DBox(tab_x - half, via_y, tab_x + half, plate.bottom))
    drops = [(top_net, pya.DPoint(strap_x, via_y), "upper", DROP_WIDTH[kind(top_net)], None),
             (bottom_net, pya.DPoint(tab_x, via_y), "upper", DROP_WIDTH[kind(bottom_net)], None)]
    return drops


# ----------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------


def build(name):
    """Draw one integrator into a layout of its own; returns the layout and its top cell."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    blocks = draw_blocks(layout, name)
    lower, upper = LOWER[name].split(), UPPER[name].split()
    ports = PORTS[name].split()
    entries = sorted(PLACEMENT[name], key=lambda entry: (entry[1], entry[2]))
    drops = []

    # Blocks side by side
    x = 0.0
    row_top = 0.0
    for item, row, _, orientation in entries:
        if row != 0:
            continue
        block = blocks[item]
        turned = block.box.transformed(pya.DTrans(ORIENTATION[orientation]))
        trans = pya.DTrans(ORIENTATION[orientation], pya.DVector(snap(x - turned.left), snap(-turned.bottom)))
        top.insert(pya.DCellInstArray(block.cell.cell_index(), trans))
        placed = block.box.transformed(trans)
        drops += pin_drops(block, trans, placed, lower, upper)
        x = placed.right + COLUMN_GAP
        row_top = max(row_top, placed.top)
        if item.startswith("T"):
            gap_centre = placed.right + COLUMN_GAP / 2
    row_right = x - COLUMN_GAP
    gap_centre = snap(gap_centre)

    # Channel tracks
    used = {drop[0] for drop in drops}
    for item, row, *_ in entries:
        if row == 1:
            used |= set(CAPACITORS[item][1:])
    missing = [net for net in ports if net not in used] + [net for net in used if net not in lower + upper]
    if missing:
        raise RuntimeError("%s: nets with no pin or no track: %s" % (name, " ".join(missing)))
    tracks = {}
    y = -ROW_GAP
    for net in lower:
        width = TRACK_WIDTH[kind(net)]
        tracks[(net, "lower")] = (snap(y - width / 2), width)
        y -= width + TRACK_GAP
    y = row_top + ROW_GAP
    for net in upper:
        width = TRACK_WIDTH[kind(net)]
        tracks[(net, "upper")] = (snap(y + width / 2), width)
        y += width + TRACK_GAP
    capacitor_bottom = y - TRACK_GAP + ROW_GAP

    # Capacitors side by side above the upper channel, the node pair centred on the block gap
    sides = [CAPACITORS[item][0] + 2 * PLATE_MARGIN for item, row, *_ in entries if row == 1]
    x = gap_centre - (sides[0] + sides[1] + COLUMN_GAP) / 2
    capacitor_left = x
    for item, row, _, orientation in entries:
        if row != 1:
            continue
        side, top_net, bottom_net = CAPACITORS[item]
        size = "%gu" % side
        device = place_device(top, item, "cmim", {"w": size, "l": size}, (x, capacitor_bottom), orientation)
        drops += capacitor_drops(top, device, top_net, bottom_net)
        x = device.box.right + COLUMN_GAP
    left = min(0.0, capacitor_left)
    right = max(row_right, x - COLUMN_GAP)

    # Drops onto the tracks
    ends = {}
    for net, start, channel, width, pin_layer in drops:
        track_y, _ = tracks[(net, channel)]
        x = start.x
        if pin_layer is not None:
            via(top, start, pin_layer, "Metal5", 2, 2)
        wire(top, "Metal5", [(x, start.y), (x, track_y)], width)
        via(top, (x, track_y), "Metal4", "Metal5", 2, 2)
        low, high = ends.get((net, channel), (x, x))
        ends[(net, channel)] = (min(low, x), max(high, x))

    # Supply risers join a net's two channels at both ends of the rows
    for net in set(lower) & set(upper):
        low_y, high_y = tracks[(net, "lower")][0], tracks[(net, "upper")][0]
        for x in (left - RISER_GAP, right + RISER_GAP):
            wire(top, "Metal5", [(x, low_y), (x, high_y)], DROP_WIDTH[kind(net)])
            for channel in ("lower", "upper"):
                via(top, (x, tracks[(net, channel)][0]), "Metal4", "Metal5", 3, 3)
                low, high = ends.get((net, channel), (x, x))
                ends[(net, channel)] = (min(low, x), max(high, x))

    # Tracks and port labels
    labelled = set()
    for (net, channel), (low, high) in sorted(ends.items()):
        track_y, track_width = tracks[(net, channel)]
        wire(top, "Metal4", [(low - 1.0, track_y), (high + 1.0, track_y)], track_width)
        if net in ports and net not in labelled:
            label(top, "Metal4", net, pya.DPoint(low - 0.5, track_y))
            labelled.add(net)
    return layout, top


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    for name in PLACEMENT:
        layout, top = build(name)
        path = os.path.join(OUTPUT, name + ".gds")
        layout.write(path)
        box = top.dbbox()
        print("%s: %.1f x %.1f um, %s" % (name, box.width(), box.height(), path))


if __name__ == "__main__":
    main()
