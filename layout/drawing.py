# ----------------------------------------------------------------------
# drawing.py  shared layout drawing on the SG13G2 PCells
# ----------------------------------------------------------------------
"""Placement, terminals, wires, vias and pins on the IHP SG13G2 PCells.

Coordinates are in um. A placement table row is
(instance name, PCell, parameters, row, column, orientation); orientation
is one of R0, R90, R180, R270, MX (mirrored top to bottom) and MY (mirrored
left to right). MOS rows take two extra keys in their parameters that are
not passed to the PCell: gate ("top", "bottom" or "both", where the gate
contact bar goes, default "top") and join (True ties the source strips on a
Metal1 bar at the side opposite the gate and the drain strips on a Metal2
bar across the fingers).
"""

import os
import re
from dataclasses import dataclass, field

import pya

GRID = 0.005

# ----------------------------------------------------------------------
# Layer table
# ----------------------------------------------------------------------

# The kit's sg13g2.map names only the metals and vias, so the table is read
# from sg13g2.lyp, which holds every layer and purpose.

def _read_layer_table():
    """Return {"Metal1": (8, 0), "Metal1.pin": (8, 2), ...} from the kit's sg13g2.lyp."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    with open(path) as handle:
        text = handle.read()
    table = {}
    for match in re.finditer(r"<name>([^<]*)</name>.*?<source>(\d+)/(\d+)", text, re.S):
        name, purpose = (match.group(1).split(".") + ["drawing"])[:2]
        number = (int(match.group(2)), int(match.group(3)))
        table["%s.%s" % (name, purpose)] = number
        if purpose == "drawing":
            table[name] = number
    return table


LAYERS = _read_layer_table()

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

WIDTH = {"GatPoly": 0.20, "Metal1": 0.20, "Metal2": 0.30, "Metal3": 0.30,
         "Metal4": 0.30, "Metal5": 0.30, "TopMetal1": 1.80}

# Square pads that meet the minimum metal areas (M1.d 0.09, Mn.d 0.144 um2)
MIN_PAD = {"Metal1": 0.31, "Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.39}

ORIENTATION = {"R0": pya.DTrans.R0, "R90": pya.DTrans.R90, "R180": pya.DTrans.R180,
               "R270": pya.DTrans.R270, "MX": pya.DTrans.M0, "MY": pya.DTrans.M90}


def layer(layout, name):
    """Layer index of a kit layer name such as "Metal2" or "Metal3.pin"."""
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        index = layout.layer(number, datatype)
    return index


def snap(value):
    """Round a coordinate to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_box(box):
    """Round every edge of a DBox to the 5 nm grid."""
    return pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------


@dataclass
class Device:
    """One placed PCell: its name, transformation, outline and terminal boxes."""

    name: str
    pcell: str
    params: dict
    trans: object
    box: object
    terminals: dict = field(default_factory=dict)

    def boxes(self, terminal):
        """All (layer name, DBox) of a terminal."""
        return self.terminals[terminal]

    def box_of(self, terminal, index=0):
        """The DBox of a terminal, the index-th one where it has several."""
        return self.terminals[terminal][index][1]

    def layer_of(self, terminal, index=0):
        """The layer name of a terminal box."""
        return self.terminals[terminal][index][0]

    def at(self, terminal, index=0):
        """Centre point of a terminal box."""
        return self.box_of(terminal, index).center()


@dataclass
class Block:
    """A drawn block: its cell, outline (DBox, um), pins by net and keepout boxes."""

    cell: object
    box: object = None
    pins: dict = field(default_factory=dict)
    keepout: list = field(default_factory=list)

    def add_pin(self, net, layer_name, box):
        """Draw a pin rectangle with its label and record it under the net."""
        box = snap_box(box)
        rect(self.cell, layer_name, box)
        rect(self.cell, layer_name + ".pin", box)
        label(self.cell, layer_name, net, box.center())
        self.pins.setdefault(net, []).append((layer_name, box))
        return box

    def finish(self):
        """Set the outline to the cell's bounding box and return the block."""
        self.box = self.cell.dbbox()
        return self


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------


def rect(cell, layer_name, box):
    """Draw one rectangle (DBox, um) on a named layer."""
    box = snap_box(box)
    cell.shapes(layer(cell.layout(), layer_name)).insert(box)
    return box


def label(cell, layer_name, text, point):
    """Put a text label on a metal's text purpose, which Magic reads as a port name."""
    cell.shapes(layer(cell.layout(), layer_name + ".text")).insert(
        pya.DText(text, pya.DTrans(pya.DVector(snap(point.x), snap(point.y)))))


def _point(point):
    if isinstance(point, pya.DPoint):
        return point
    return pya.DPoint(point[0], point[1])


def wire(cell, layer_name, points, width=None):
    """Draw straight horizontal or vertical segments through points; returns their DBoxes."""
    width = width or WIDTH[layer_name]
    half = width / 2
    points = [_point(point) for point in points]
    boxes = []
    for start, end in zip(points, points[1:]):
        if abs(start.x - end.x) > 1e-6 and abs(start.y - end.y) > 1e-6:
            raise ValueError("wire segment %s to %s is not straight" % (start, end))
        box = pya.DBox(min(start.x, end.x) - half, min(start.y, end.y) - half,
                       max(start.x, end.x) + half, max(start.y, end.y) + half)
        boxes.append(rect(cell, layer_name, box))
    return boxes


# ----------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------


def _shape_boxes(layout, cell, layer_name):
    """Merged shapes of a layer in a cell, as DBoxes of the cell's own frame."""
    number, datatype = LAYERS[layer_name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


def via(cell, point, bottom, top, columns=1, rows=1, bottom_pad=True):
    """Place a via_stack from one named layer to another at a point; returns {layer: DBox}.

    Metals that the stack leaves under their minimum area get a square pad;
    bottom_pad=False leaves the bottom layer bare, for a via that lands on a
    larger shape such as a gate bar.
    """
    layout = cell.layout()
    stack = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
    point = _point(point)
    trans = pya.DTrans(pya.DVector(snap(point.x), snap(point.y)))
    cell.insert(pya.DCellInstArray(stack.cell_index(), trans))
    names = ["Activ", "GatPoly"] + METALS
    result = {}
    for name in names[names.index(bottom):names.index(top) + 1]:
        for box in _shape_boxes(layout, stack, name):
            result[name] = box.transformed(trans)
        if name == bottom and not bottom_pad:
            continue
        if name in MIN_PAD and name in result and result[name].area() < MIN_PAD[name] ** 2:
            half = MIN_PAD[name] / 2
            pad = pya.DBox(point.x - half, point.y - half, point.x + half, point.y + half)
            result[name] = rect(cell, name, pad) + result[name]
    return result


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------


GATE_OFFSET = 0.16        # poly bar to active
GATE_BAR = 0.30           # poly bar height, holds one contact row
CONTACT = 0.16
CONTACT_PITCH = 0.34
POLY_OVER_CONTACT = 0.07
METAL_OVER_CONTACT = 0.05
JOIN_BAR = 0.26           # Metal1 source bar and Metal2 drain bar


def _gate_bar(cell, trans, polys, ytop, upward):
    """Poly bar over every finger at one end, with contacts and a Metal1 bar; returns the Metal1 box."""
    left = min(box.left for box in polys)
    right = max(box.right for box in polys)
    if right - left < CONTACT + 2 * POLY_OVER_CONTACT:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    sign = 1 if upward else -1
    near = ytop + sign * GATE_OFFSET
    far = near + sign * GATE_BAR
    poly = pya.DBox(left, min(near, far), right, max(near, far))
    for finger in polys:
        edge = finger.top if upward else finger.bottom
        shapes = pya.DBox(finger.left, min(edge, near), finger.right, max(edge, near))
        rect(cell, "GatPoly", shapes.transformed(trans))
    rect(cell, "GatPoly", poly.transformed(trans))
    count = max(1, int((right - left - 2 * POLY_OVER_CONTACT + CONTACT_PITCH - CONTACT) // CONTACT_PITCH))
    span = count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT)
    start = (left + right - span) / 2
    middle = (poly.bottom + poly.top) / 2
    for step in range(count):
        x = start + step * CONTACT_PITCH
        rect(cell, "Cont", pya.DBox(x, middle - CONTACT / 2, x + CONTACT, middle + CONTACT / 2).transformed(trans))
    metal = pya.DBox(start - METAL_OVER_CONTACT, middle - CONTACT / 2 - METAL_OVER_CONTACT,
                     start + span + METAL_OVER_CONTACT, middle + CONTACT / 2 + METAL_OVER_CONTACT)
    return rect(cell, "Metal1", metal.transformed(trans))


def _join(cell, trans, sources, drains, gate):
    """Tie source strips on Metal1 beyond the active and drain strips on Metal2; returns both bars."""
    bottom = min(box.bottom for box in sources + drains)
    top = max(box.top for box in sources + drains)
    left = min(box.left for box in sources + drains)
    right = max(box.right for box in sources + drains)
    if gate == "bottom":
        near, far = top + 0.18, top + 0.18 + JOIN_BAR
    else:
        near, far = bottom - 0.18, bottom - 0.18 - JOIN_BAR
    for strip in sources:
        rect(cell, "Metal1", pya.DBox(strip.left, min(strip.bottom, far), strip.right,
                                      max(strip.top, far)).transformed(trans))
    source_bar = rect(cell, "Metal1", pya.DBox(left, min(near, far), right, max(near, far)).transformed(trans))
    middle = (bottom + top) / 2
    centres = [strip.center().x for strip in drains]
    drain_bar = pya.DBox(min(left, min(centres) - 0.145), middle - JOIN_BAR / 2 - 0.015,
                         max(right, max(centres) + 0.145), middle + JOIN_BAR / 2 + 0.015)
    for strip in drains:
        x = strip.center().x
        rect(cell, "Metal1", pya.DBox(x - 0.105, middle - 0.145, x + 0.105, middle + 0.145).transformed(trans))
        rect(cell, "Via1", pya.DBox(x - 0.095, middle - 0.095, x + 0.095, middle + 0.095).transformed(trans))
    drain_bar = rect(cell, "Metal2", drain_bar.transformed(trans))
    return source_bar, drain_bar


def outline(layout, pcell, params):
    """Bounding DBox of a PCell drawn with these parameters, in its own frame."""
    params = {key: value for key, value in params.items() if key not in ("gate", "join")}
    return layout.create_cell(pcell, "SG13_dev", params).dbbox()


def place_device(cell, name, pcell, params, point=(0, 0), orientation="R0"):
    """Place one PCell with its lower left corner at point; returns a Device with terminal boxes.

    Terminals: nmos and pmos G (gate contact bars, Metal1), S and D (strips,
    Metal1, left to right; with join the first S is the Metal1 bar and the
    first D the Metal2 bar), B (Activ of an nmos, NWell of a pmos); rppd A
    and B (Metal1 ends, lower then upper, left then right); cmim BOT (Metal5)
    and TOP (TopMetal1); ptap1 and ntap1 TAP (Metal1).
    """
    layout = cell.layout()
    params = dict(params)
    gate = params.pop("gate", "top")
    join = params.pop("join", False)
    master = layout.create_cell(pcell, "SG13_dev", params)
    if master is None:
        raise ValueError("no PCell %s in SG13_dev" % pcell)
    outline = master.dbbox()
    rotation = pya.DTrans(ORIENTATION[orientation])
    turned = outline.transformed(rotation)
    point = _point(point)
    trans = pya.DTrans(ORIENTATION[orientation],
                       pya.DVector(snap(point.x - turned.left), snap(point.y - turned.bottom)))
    cell.insert(pya.DCellInstArray(master.cell_index(), trans))

    def local(layer_name):
        return _shape_boxes(layout, master, layer_name)

    def placed(layer_name, boxes):
        return [(layer_name, box.transformed(trans)) for box in boxes]

    terminals = {}
    if pcell in ("nmos", "pmos"):
        strips = local("Metal1")
        polys = local("GatPoly")
        active = max(local("Activ"), key=lambda box: box.area())
        sources, drains = strips[0::2], strips[1::2]
        gates = []
        if gate in ("top", "both"):
            gates.append(("Metal1", _gate_bar(cell, trans, polys, active.top, True)))
        if gate in ("bottom", "both"):
            gates.append(("Metal1", _gate_bar(cell, trans, polys, active.bottom, False)))
        terminals["G"] = gates
        terminals["S"] = placed("Metal1", sources)
        terminals["D"] = placed("Metal1", drains)
        if join and drains:
            source_bar, drain_bar = _join(cell, trans, sources, drains, gate)
            terminals["S"].insert(0, ("Metal1", source_bar))
            terminals["D"].insert(0, ("Metal2", drain_bar))
        terminals["B"] = placed("NWell", local("NWell")) if pcell == "pmos" else placed("Activ", [active])
    elif pcell == "rppd":
        ends = sorted(local("Metal1"), key=lambda box: (round(box.center().y), box.left))
        terminals["A"] = placed("Metal1", ends[:1])
        terminals["B"] = placed("Metal1", ends[1:2])
    elif pcell == "cmim":
        terminals["BOT"] = placed("Metal5", local("Metal5"))
        terminals["TOP"] = placed("TopMetal1", local("TopMetal1"))
    elif pcell in ("ptap1", "ntap1"):
        terminals["TAP"] = placed("Metal1", local("Metal1"))
    box = outline.transformed(trans)
    for boxes in terminals.values():
        for _, terminal in boxes:
            box = box + terminal
    return Device(name, pcell, params, trans, box, terminals)


def place(cell, table, pitch, origin=(0, 0)):
    """Place a table of (name, PCell, parameters, row, column, orientation) on a pitch (dx, dy); returns {name: Device}."""
    devices = {}
    for name, pcell, params, row, column, orientation in table:
        point = (origin[0] + column * pitch[0], origin[1] + row * pitch[1])
        devices[name] = place_device(cell, name, pcell, params, point, orientation)
    return devices


def tie(cell, kind, point, w, l):
    """Place a ptap1 or ntap1 of w by l um with its lower left corner at point; returns its Device.

    An ntap1 must be drawn 1 um wide (NBL.a).
    """
    return place_device(cell, "%s_%d" % (kind, len(list(cell.each_inst()))), kind,
                        {"w": "%gu" % w, "l": "%gu" % l}, point, "R0")
