# ----------------------------------------------------------------------
# cm_feedback.py  common-mode loop cell of the integrators
# ----------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Block, layer, place_device, rect, snap, via, wire  # noqa: E402

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
# As in spice/cm_feedback.spice: PCell, w (um), l (um), ng.
SIZES = {
    "XDS1": ("nmos",  4.2,  8.4, 1),
    "XDS2": ("nmos",  4.2,  8.4, 1),
    "XDR1": ("nmos",  4.2,  8.4, 1),
    "XDR2": ("nmos",  4.2,  8.4, 1),
    "XLS":  ("pmos", 32.0,  4.0, 8),
    "XLR":  ("pmos", 64.0,  8.0, 8),
    "XKLS": ("pmos", 64.0,  1.0, 8),
    "XKLR": ("pmos", 64.0,  1.0, 8),
    "XCS":  ("pmos", 12.0,  4.0, 3),
    "XCR":  ("pmos", 24.0,  8.0, 3),
    "XKB":  ("pmos",  1.0,  4.5, 1),
    "XKT":  ("nmos",  1.0,  8.0, 1),
    "XKS":  ("pmos", 24.0,  1.0, 3),
    "XKR":  ("pmos", 24.0,  1.0, 3),
    "XNC1": ("nmos", 24.0,  4.0, 6),
    "XNM1": ("nmos", 48.0, 24.0, 8),
    "XNC2": ("nmos", 24.0,  4.0, 6),
    "XNM2": ("nmos", 48.0, 24.0, 8),
    "XIP":  ("pmos",  5.0,  2.0, 1),
    "XIN":  ("pmos",  5.0,  2.0, 1),
    "XSP1": ("nmos",  1.4,  2.0, 1),
    "XSP2": ("nmos",  1.4,  2.0, 1),
    "XSN1": ("nmos",  1.4,  2.0, 1),
    "XSN2": ("nmos",  1.4,  2.0, 1),
}

ZERO_RESISTOR = {"w": 2.0, "l": 213.3}      # XRZ, length along the body
# XCC1 above XCC2, each under the kit's largest MIM area
ZERO_CAPACITOR = {"w": 85.7, "l": 42.85}
CAPACITOR_GAP = 1.5

# Magic extracts a serpentine as its stripes plus 2 w + ps for each bend,
# so the stripe length is solved from the schematic's total length. An odd
# bend count puts both ends on one side.
RESISTOR_BENDS = 9
RESISTOR_SPACE = 0.36


def _um(value):
    return "%gu" % round(value, 3)


def whole(name):
    """PCell and parameters of a device drawn as in the schematic."""
    pcell, w, l, ng = SIZES[name]
    return pcell, {"w": _um(w), "l": _um(l), "ng": ng}


def half(name):
    """One of two halves of half width, for common centroid."""
    pcell, w, l, ng = SIZES[name]
    return pcell, {"w": _um(w / 2), "l": _um(l), "ng": ng // 2 if ng % 2 == 0 else ng}


def quarter(name):
    """One of four quarters of quarter width, for a two-dimensional common centroid."""
    pcell, w, l, ng = SIZES[name]
    return pcell, {"w": _um(w / 4), "l": _um(l), "ng": ng // 4 if ng % 4 == 0 else ng}


def finger(name):
    """One finger of a multi-finger device, drawn on its own."""
    pcell, w, l, ng = SIZES[name]
    return pcell, {"w": _um(w / ng), "l": _um(l), "ng": 1}


def short_finger(name):
    """An end dummy of one finger's width at 2 um length, for very long devices."""
    pcell, w, l, ng = SIZES[name]
    return pcell, {"w": _um(w / ng), "l": _um(min(l, 2.0)), "ng": 1}


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Rows from top to bottom: P1A sense load and P1B reference load in single
# fingers, P2 gain-stage copies and injectors beside P3 cascodes, N1A to
# N1D mirror quarters (a checkerboard), N2 differential-difference quad,
# N3 bias, sinks and mirror cascodes. Dummies are DUMMY.<row>.<n>.
LOAD_ROWS = {"P1A": "SSSSSSSS", "P1B": "RRRRRRRR"}


def _load_rows():
    """Load fingers XLS.1 to XLS.8 and XLR.1 to XLR.8 in LOAD_ROWS order, a dummy at each end."""
    table, count = [], {"XLS": 0, "XLR": 0}
    for row, pattern in LOAD_ROWS.items():
        dummy = {"S": "XLS", "R": "XLR"}[pattern[0]]
        table.append(("DUMMY.%s.0" % row, *finger(dummy), row, 0, "R0"))
        for column, side in enumerate(pattern, start=1):
            device = {"S": "XLS", "R": "XLR"}[side]
            count[device] += 1
            table.append(("%s.%d" % (device, count[device]), *finger(device), row, column, "R0"))
        table.append(("DUMMY.%s.1" % row, *finger(dummy), row, len(pattern) + 1, "R0"))
    return table


PLACEMENT = _load_rows() + [
    ("DUMMY.P2.0", *finger("XCS"), "P2", 0, "R0"),
    ("XCS",        *whole("XCS"), "P2", 1, "R0"),
    ("XCR",        *whole("XCR"), "P2", 2, "R0"),
    ("DUMMY.P2.1", *finger("XCR"), "P2", 3, "R0"),
    ("DUMMY.P2.2", *whole("XIP"), "P2", 4, "R0"),
    ("XIP",        *whole("XIP"), "P2", 5, "R0"),
    ("XIN",        *whole("XIN"), "P2", 6, "R0"),
    ("DUMMY.P2.3", *whole("XIN"), "P2", 7, "R0"),

    ("DUMMY.P3.0", *finger("XKS"),  "P3", 0, "R0"),
    ("XKLS",       *whole("XKLS"),  "P3", 1, "R0"),
    ("XKS",        *whole("XKS"),   "P3", 2, "R0"),
    ("XKR",        *whole("XKR"),   "P3", 3, "R0"),
    ("XKLR",       *whole("XKLR"),  "P3", 4, "R0"),
    ("DUMMY.P3.1", *finger("XKR"),  "P3", 5, "R0"),
    ("XKB",        *whole("XKB"),   "P3", 6, "R0"),

    ("DUMMY.N1A.0", *short_finger("XNM1"), "N1A", 0, "R0"),
    ("XNM1.1",      *quarter("XNM1"),      "N1A", 1, "R0"),
    ("XNM2.1",      *quarter("XNM2"),      "N1A", 2, "R0"),
    ("DUMMY.N1A.1", *short_finger("XNM2"), "N1A", 3, "R0"),

    ("DUMMY.N1B.0", *short_finger("XNM2"), "N1B", 0, "R0"),
    ("XNM2.2",      *quarter("XNM2"),      "N1B", 1, "R0"),
    ("XNM1.2",      *quarter("XNM1"),      "N1B", 2, "R0"),
    ("DUMMY.N1B.1", *short_finger("XNM1"), "N1B", 3, "R0"),

    ("DUMMY.N1C.0", *short_finger("XNM1"), "N1C", 0, "R0"),
    ("XNM1.3",      *quarter("XNM1"),      "N1C", 1, "R0"),
    ("XNM2.3",      *quarter("XNM2"),      "N1C", 2, "R0"),
    ("DUMMY.N1C.1", *short_finger("XNM2"), "N1C", 3, "R0"),

    ("DUMMY.N1D.0", *short_finger("XNM2"), "N1D", 0, "R0"),
    ("XNM2.4",      *quarter("XNM2"),      "N1D", 1, "R0"),
    ("XNM1.4",      *quarter("XNM1"),      "N1D", 2, "R0"),
    ("DUMMY.N1D.1", *short_finger("XNM1"), "N1D", 3, "R0"),

    ("DUMMY.N2.0", *half("XDS1"), "N2", 0, "R0"),
    ("XDS1.A",     *half("XDS1"), "N2", 1, "R0"),
    ("XDR1.A",     *half("XDR1"), "N2", 2, "R0"),
    ("XDS2.A",     *half("XDS2"), "N2", 3, "R0"),
    ("XDR2.A",     *half("XDR2"), "N2", 4, "R0"),
    ("XDR2.B",     *half("XDR2"), "N2", 5, "R0"),
    ("XDS2.B",     *half("XDS2"), "N2", 6, "R0"),
    ("XDR1.B",     *half("XDR1"), "N2", 7, "R0"),
    ("XDS1.B",     *half("XDS1"), "N2", 8, "R0"),
    ("DUMMY.N2.1", *half("XDS1"), "N2", 9, "R0"),

    ("XKT",        *whole("XKT"),  "N3", 0, "R0"),
    ("DUMMY.N3.0", *whole("XSP2"), "N3", 1, "R0"),
    ("XSP2",       *whole("XSP2"), "N3", 2, "R0"),
    ("XSP1",       *whole("XSP1"), "N3", 3, "R0"),
    ("XSN1",       *whole("XSN1"), "N3", 4, "R0"),
    ("XSN2",       *whole("XSN2"), "N3", 5, "R0"),
    ("DUMMY.N3.1", *whole("XSN2"), "N3", 6, "R0"),
    ("DUMMY.N3.2", *half("XNC1"),  "N3", 7, "R0"),
    ("XNC1.A",     *half("XNC1"),  "N3", 8, "R0"),
    ("XNC2.A",     *half("XNC2"),  "N3", 9, "R0"),
    ("XNC2.B",     *half("XNC2"),  "N3", 10, "R0"),
    ("XNC1.B",     *half("XNC1"),  "N3", 11, "R0"),
    ("DUMMY.N3.3", *half("XNC1"),  "N3", 12, "R0"),
]

# Row: gate side, space between devices (um).
ROWS = {
    "P1A": ("bottom", 0.1),
    "P1B": ("top",    0.1),
    "P2":  ("top",    0.1),
    "P3":  ("bottom", 0.4),
    "N1A": ("top",    0.6),
    "N1B": ("top",    0.6),
    "N1C": ("top",    0.6),
    "N1D": ("top",    0.6),
    "N2":  ("top",    0.6),
    "N3":  ("top",    0.6),
}

# Channels and their Metal2 tracks, bottom to top. NODEP and NODEN never
# run side by side, which keeps the coupling across the node pair low.
CHANNELS = {
    "C1": ["REFERENCE", "REFERENCE_LOAD", "SENSE_LOAD", "SENSE"],
    "C2": ["REFERENCE", "SENSE", "REFERENCE_LOAD", "SENSE_LOAD"],
    "C3": ["CASCODE", "REFERENCE_TOP", "NODEN", "GAIN", "NODEP", "SENSE_TOP", "CASCODE_BIAS"],
    "C4": ["MIRROR_LOW", "MIRROR"],
    "C5": [],                 # holds the mirror's substrate tie, no tracks
    "C6": ["MIRROR_LOW", "MIRROR"],
    "C7": ["REFERENCE", "NODEN", "VREF", "NODEP", "SENSE"],
    "C8": ["NBIAS", "CASCODE", "VREF", "GAIN", "NODEP", "CASCODE_BIAS", "NODEN",
           "MIRROR", "MIRROR_LOW"],
}

# Rows in one tuple share a band, left to right.
STACK = ["N3", "C8", "N2", "C7", "N1D", "C6", "N1C", "C5", "N1B", "C4", "N1A", "C3",
         ("P2", "P3"), "C2", "P1B", "C1", "P1A"]
BAND_GAP = 3.0            # holds an NWell tie

# Channels that hold a ptap strip across the rows, from the left tie to
# the mirror's tie. Each mirror quarter is two 24 um fingers, so the middle
# of a mirror row lies about 54 um from both side ties; a strip between
# N1C and N1B keeps every point of N+ active in the four mirror rows within
# 16 um of a tie (LU.b allows 20 um).
TIE_CHANNELS = {"C5": "VSS"}
TIE_WIDTH = 1.0           # ptap1 active across the channel
TIE_EDGE = 0.6            # gate or source bar to the tie's pSD
TIE_END_GAP = 0.4         # pSD to the side ties' pSD (pSD.b 0.31)

# Extra space after a device for a tie inside its row, which keeps every
# active point of a long row within 20 um of a tie.
ROW_BREAKS = {"XCS": BAND_GAP, "XCR": BAND_GAP, "XKR": BAND_GAP}

# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------
# Stubs: net, channel, device, terminal, x offset from the gate centre.
# Each stub is a Metal3 drop from the terminal's bar to the net's track.
# The sense load row drops only to the upper pair of C1 tracks and the
# reference load row only to the lower pair, so no two drops cross.
LOAD_STUBS = [(net + suffix, "C1", name, terminal, offset)
              for name, _, _, row, _, _ in PLACEMENT if name[:4] in ("XLS.", "XLR.")
              for net in ["SENSE" if name.startswith("XLS") else "REFERENCE"]
              for suffix, terminal, offset in (("", "G", -0.8), ("_LOAD", "D", 0.8))]

QUAD_STUBS = [(net, "C7", "%s.%s" % (device, part), terminal, offset)
              for device, gate_net, drain_net in (("XDS1", "NODEP", "SENSE"), ("XDS2", "NODEN", "SENSE"),
                                                  ("XDR1", "VREF", "REFERENCE"), ("XDR2", "VREF", "REFERENCE"))
              for part in "AB"
              for net, terminal, offset in ((gate_net, "G", -0.8), (drain_net, "D", 0.8))]

STUBS = LOAD_STUBS + QUAD_STUBS + [
    ("SENSE",         "C2", "XCS",    "G", 0.0),
    ("REFERENCE",     "C2", "XCR",    "G", 0.0),
    ("SENSE_TOP",     "C3", "XCS",    "D", 0.8),
    ("REFERENCE_TOP", "C3", "XCR",    "D", 0.8),
    ("GAIN",          "C3", "XIP",    "G", -0.4),
    ("NODEP",         "C3", "XIP",    "D", 0.4),
    ("GAIN",          "C3", "XIN",    "G", -0.4),
    ("NODEN",         "C3", "XIN",    "D", 0.4),

    ("SENSE_TOP",     "C3", "XKS",    "S", -0.8),
    ("REFERENCE_TOP", "C3", "XKR",    "S", -0.8),
    ("CASCODE_BIAS",  "C3", "XKS",    "G", 0.0),
    ("GAIN",          "C3", "XKS",    "D", 0.8),
    ("CASCODE",       "C3", "XKR",    "D", 0.8),
    ("CASCODE_BIAS",  "C3", "XKB",    "G", 0.0),
    ("CASCODE_BIAS",  "C3", "XKLR",   "G", 0.0),
    ("SENSE",         "C2", "XKLS",   "D", 0.8),
    ("REFERENCE",     "C2", "XKLR",   "D", 0.8),
    ("SENSE_LOAD",    "C2", "XKLS",   "S", -0.8),
    ("REFERENCE_LOAD", "C2", "XKLR",  "S", -0.8),

    ("MIRROR",        "C4", "XNM1.1", "D", 1.0),
    ("MIRROR_LOW",    "C4", "XNM2.1", "D", 1.0),
    ("MIRROR_LOW",    "C4", "XNM2.2", "D", -1.0),
    ("MIRROR",        "C4", "XNM1.2", "D", -1.0),
    ("MIRROR",        "C6", "XNM1.3", "D", 1.0),
    ("MIRROR_LOW",    "C6", "XNM2.3", "D", 1.0),
    ("MIRROR_LOW",    "C6", "XNM2.4", "D", -1.0),
    ("MIRROR",        "C6", "XNM1.4", "D", -1.0),

    ("VREF",          "C8", "XKT",    "G", 0.0),
    ("CASCODE_BIAS",  "C8", "XKT",    "D", 0.0),
    ("NBIAS",         "C8", "XSP1",   "G", -0.5),
    ("NODEP",         "C8", "XSP1",   "D", 0.5),
    ("NODEN",         "C8", "XSN1",   "D", 0.5),
    ("CASCODE",       "C8", "XNC1.A", "G", -0.5),
    ("MIRROR",        "C8", "XNC1.A", "S", 0.5),
    ("MIRROR",        "C8", "XNC1.B", "S", 0.5),
    ("GAIN",          "C8", "XNC2.A", "D", 0.5),
    ("MIRROR_LOW",    "C8", "XNC2.A", "S", -0.5),
    ("GAIN",          "C8", "XNC2.B", "D", 0.5),
    ("MIRROR_LOW",    "C8", "XNC2.B", "S", -0.5),
]

# Too narrow for a drain bar clear of the gate bar, so the stubs land on the strips.
UNJOINED = {"XKT"}

# Drain tied to gate on Metal1.
DIODES = [
    "XKB", "XNM1.1", "XNM1.2", "XNM1.3", "XNM1.4", "XNC1.A", "XNC1.B"]

# Gate bars joined on Metal1, first to last.
GATE_JOINS = [("XKLS", "XKR"), ("XNM1.1", "XNM2.1"), ("XNM2.2", "XNM1.2"), ("XNM1.3", "XNM2.3"),
              ("XNM2.4", "XNM1.4"), ("XNC1.A", "XNC1.B"), ("XSP2", "XSN2")]

# Source bars joined on Metal1 and run to the taps: row, supply, first, last,
# tap on the left, tap on the right. The band tap stands between P2 and P3.
SOURCE_LINES = [
    ("P1B", "VDD", "DUMMY.P1B.0", "DUMMY.P1B.1", "left", "right"),
    ("P2",  "VDD", "DUMMY.P2.0",  "DUMMY.P2.3",  "left", "band"),
    ("P3",  "VDD", "DUMMY.P3.0",  "DUMMY.P3.0",  "band", None),
    ("P3",  "VDD", "DUMMY.P3.1",  "DUMMY.P3.1",  None,   "right"),
    ("P3",  "VDD", "XKB",         "XKB",         None,   "right"),
    ("N1A", "VSS", "DUMMY.N1A.0", "DUMMY.N1A.1", "left", "mirror"),
    ("N1B", "VSS", "DUMMY.N1B.0", "DUMMY.N1B.1", "left", "mirror"),
    ("N1C", "VSS", "DUMMY.N1C.0", "DUMMY.N1C.1", "left", "mirror"),
    ("N1D", "VSS", "DUMMY.N1D.0", "DUMMY.N1D.1", "left", "mirror"),
    ("N2",  "VSS", "DUMMY.N2.0",  "DUMMY.N2.1",  "left", "right"),
]

# Rows whose sources drop straight onto a rail, less the devices listed.
RAIL_SOURCES = {"P1A": "VDD", "N3": "VSS"}
RAIL_SOURCE_SKIP = {"XSP1", "XSN1", "XNC1.A", "XNC1.B", "XNC2.A", "XNC2.B"}

# Drain of the lower sink to the source of the upper one, on Metal3.
SINK_LINKS = [("XSP2", 0.5, "XSP1", -0.5), ("XSN2", -0.5, "XSN1", 0.5)]

# Metal3 spines right of the rows, left to right. Pin spines run on to the
# edge that holds their pin, so they sit two pitches apart.
SPINES = ["NODEP", "SENSE", "NODEN", "REFERENCE", "VREF", "GAIN", "NBIAS",
          "CASCODE", "CASCODE_BIAS", "MIRROR", "MIRROR_LOW", "SENSE_LOAD", "REFERENCE_LOAD"]
PINS = {"NODEP": "top", "NODEN": "top", "VREF": "bottom", "NBIAS": "bottom"}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------
RAIL = 1.2                # rail height, Metal1 and Metal2
BAR = 0.44                # active edge to the far side of a gate or source bar
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
CHANNEL_EDGE = 0.6        # bar to the nearest track centre
TAP_GAP = 1.0             # tap strip to the first device
REGION_GAP = 3.0          # resistor to the left tap strips
SPINE_PITCH = 0.8
PIN = 1.0
PSD_OVER_TIE = 0.03       # ptap1's pSD beyond its active, each side


def _outline(layout, pcell, params):
    """Outline width of a PCell, and the bottom and height of its active over the outline."""
    master = layout.create_cell(pcell, "SG13_dev", params)
    outline = master.dbbox()
    active = pya.Region(master.begin_shapes_rec(layer(layout, "Activ"))).bbox().to_dtype(layout.dbu)
    return outline.width(), active.bottom - outline.bottom, active.height()


def _strips_to_gate(cell, strips, gate):
    """Run strips on Metal1 into the gate bar."""
    for strip in strips:
        rect(cell, "Metal1", pya.DBox(strip.left, min(strip.bottom, gate.bottom),
                                      strip.right, max(strip.top, gate.top)))
    left = min([gate.left] + [strip.left for strip in strips])
    right = max([gate.right] + [strip.right for strip in strips])
    rect(cell, "Metal1", pya.DBox(left, gate.bottom, right, gate.top))


def _strips(device, terminal):
    """Metal1 strips of a joined terminal, without its bar."""
    return [box for layer_name, box in device.boxes(terminal)[1:] if layer_name == "Metal1"]


def _drop(cell, layer_name, start, y, pad=False):
    """Metal3 drop from a terminal at start to the Metal2 track at height y."""
    via(cell, start, layer_name, "Metal3", bottom_pad=pad)
    via(cell, (start[0], y), "Metal2", "Metal3", bottom_pad=False)
    wire(cell, "Metal3", [start, (start[0], y)])


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------


def draw_cm_feedback(layout):
    """Draw the cm_feedback cell and return its Block (pins VDD VSS NODEP NODEN VREF NBIAS)."""
    cell = layout.create_cell("cm_feedback")
    block = Block(cell)
    rows_of = {entry[0]: entry[3] for entry in PLACEMENT}

    # Rows and channels, bottom up
    measured = {entry[0]: _outline(layout, entry[1], entry[2]) for entry in PLACEMENT}
    heights = {row: max(measured[name][2] for name, row_name in rows_of.items() if row_name == row)
               for row in ROWS}
    actives, tracks, ties = {}, {}, {}
    y = RAIL + 0.4
    for part in STACK:
        if isinstance(part, tuple):
            for row in part:
                actives[row] = y + BAR
            y += 2 * BAR + max(heights[row] for row in part)
        elif part in ROWS:
            actives[part] = y + BAR
            y = actives[part] + heights[part] + BAR
        elif part in TIE_CHANNELS:
            ties[part] = snap(y + TIE_EDGE)
            y = ties[part] + TIE_WIDTH + 2 * PSD_OVER_TIE + TIE_EDGE
        else:
            y += CHANNEL_EDGE
            for index, net in enumerate(CHANNELS[part]):
                tracks[(part, net)] = snap(y + index * TRACK_PITCH)
            y += max(len(CHANNELS[part]) - 1, 0) * TRACK_PITCH + CHANNEL_EDGE

    # Resistor and capacitor heights
    stripe = snap((ZERO_RESISTOR["l"] - RESISTOR_BENDS * (2 * ZERO_RESISTOR["w"] + RESISTOR_SPACE))
                  / (RESISTOR_BENDS + 1))
    resistor_params = {"w": _um(ZERO_RESISTOR["w"]), "l": _um(stripe), "b": RESISTOR_BENDS,
                       "ps": _um(RESISTOR_SPACE)}
    resistor_box = layout.create_cell("rppd", "SG13_dev", resistor_params).dbbox()
    plate = ZERO_CAPACITOR["l"] + 1.2
    plate_width = ZERO_CAPACITOR["w"] + 1.2
    plates = 2 * plate + CAPACITOR_GAP
    height = snap(max(y + 0.6, RAIL + 1.0 + plates + 0.8, RAIL + 0.5 + resistor_box.height() + 3.8) + RAIL)

    # Transistor rows, left to right
    tap_left = snap(1.0 + resistor_box.width() + REGION_GAP)
    device_left = tap_left + 1.0 + TAP_GAP
    devices = {}
    row_right = {}
    breaks = {}
    band_of = {row: part for part in STACK if isinstance(part, tuple) for row in part}
    for row, (gate, gap) in ROWS.items():
        x = device_left
        band = band_of.get(row, (row,))
        if band.index(row) > 0:
            x = row_right[band[band.index(row) - 1]] + BAND_GAP
        for name, pcell, params, _, _, orientation in sorted(
                (entry for entry in PLACEMENT if entry[3] == row), key=lambda entry: entry[4]):
            width, offset, _ = measured[name]
            devices[name] = place_device(cell, name, pcell,
                                         dict(params, gate=gate, join=name not in UNJOINED),
                                         (snap(x), snap(actives[row] - offset)), orientation)
            x += width + gap
            if name in ROW_BREAKS:
                breaks[name] = (row, x + (ROW_BREAKS[name] - 1.0 - gap) / 2)
                x += ROW_BREAKS[name]
        row_right[row] = x - gap
    tap_right = snap(max(row_right.values()) + TAP_GAP)
    spine_left = max(tap_right + 2.5, tap_left + 0.5 + plate_width + 1.5)
    spine_x = {net: snap(spine_left + index * SPINE_PITCH) for index, net in enumerate(SPINES)}
    width = snap(max(spine_x.values()) + 1.5 + PIN)

    # Rails, with pins at both ends
    rails = {"VSS": pya.DBox(0, 0, width, RAIL), "VDD": pya.DBox(0, height - RAIL, width, height)}
    for net, rail in rails.items():
        rect(cell, "Metal1", rail)
        rect(cell, "Metal2", rail)
        x = 1.0
        while x < width - 1.0:
            via(cell, (x, rail.center().y), "Metal1", "Metal2", 2, 2)
            x += 4.0
        for left in (0, width - PIN - 0.2):
            pin = pya.DBox(left, rail.bottom, left + PIN + 0.2, rail.top)
            via(cell, pin.center(), "Metal2", "Metal3", 2, 2)
            block.add_pin(net, "Metal3", pin)

    # Substrate and well ties
    nwell_bottom = snap(actives["P3"] - 1.2)
    place_device(cell, "TAP.VSS", "ptap1", {"w": "1u", "l": _um(width - 1.0)}, (0.5, 0.1), "R90")
    place_device(cell, "TAP.VDD", "ntap1", {"w": "1u", "l": _um(tap_right + 1.0 - tap_left)},
                 (tap_left, height - RAIL - 0.5), "R90")
    side_taps = {}
    for side, x in (("left", tap_left), ("right", tap_right)):
        low, high = RAIL + 0.4, nwell_bottom - 0.8
        side_taps[("VSS", side)] = place_device(
            cell, "TAP.VSS." + side, "ptap1", {"w": "1u", "l": _um(high - low)}, (x, low), "R0")
        low, high = nwell_bottom + 0.6, height - RAIL - 2.6
        side_taps[("VDD", side)] = place_device(
            cell, "TAP.VDD." + side, "ntap1", {"w": "1u", "l": _um(high - low)}, (x, low), "R0")
    for (net, side), tap in side_taps.items():
        metal = tap.box_of("TAP")
        end = metal.bottom if net == "VSS" else metal.top
        wire(cell, "Metal1", [(metal.center().x, end), (metal.center().x, rails[net].center().y)], 0.6)
    low = actives["P2"] - 0.9
    side_taps[("VDD", "band")] = place_device(
        cell, "TAP.VDD.band", "ntap1", {"w": "1u", "l": _um(max(heights["P2"], heights["P3"]) + 1.9)},
        (row_right["P2"] + (BAND_GAP - 1.0) / 2, low), "R0")
    for name, (row, x) in breaks.items():
        place_device(cell, "TAP.VDD." + name, "ntap1", {"w": "1u", "l": _um(heights[row] + 1.9)},
                     (snap(x), actives[row] - 0.9), "R0")

    # A mirror shorter than the widest row gets a tie strip of its own at
    # its right end.
    low = actives["N1D"] - 0.9
    high = actives["N1A"] + heights["N1A"] + 0.9
    if row_right["N1A"] + TAP_GAP + 3.0 < tap_right:
        side_taps[("VSS", "mirror")] = place_device(
            cell, "TAP.VSS.mirror", "ptap1", {"w": "1u", "l": _um(high - low)},
            (snap(row_right["N1A"] + TAP_GAP), low), "R0")
    else:
        side_taps[("VSS", "mirror")] = side_taps[("VSS", "right")]
    rect(cell, "NWell", pya.DBox(tap_left - 0.5, nwell_bottom, tap_right + 1.5, height - 0.22))

    # Ties across the rows, their Metal1 run on into the side ties
    for channel, net in TIE_CHANNELS.items():
        left, right = side_taps[(net, "left")], side_taps[(net, "mirror")]
        x0 = left.box.right + TIE_END_GAP
        x1 = right.box.left - TIE_END_GAP
        tie = place_device(cell, "TAP.%s.%s" % (net, channel), "ptap1",
                           {"w": _um(x1 - x0 - 2 * PSD_OVER_TIE), "l": _um(TIE_WIDTH)}, (snap(x0), ties[channel]), "R0")
        metal = tie.box_of("TAP")
        rect(cell, "Metal1", pya.DBox(left.box_of("TAP").center().x, metal.bottom,
                                      right.box_of("TAP").center().x, metal.top))

    # Dummies, diodes and gate joins
    for name, device in devices.items():
        if name.startswith("DUMMY"):
            _strips_to_gate(cell, _strips(device, "S") + _strips(device, "D"), device.box_of("G"))
        elif name in DIODES:
            _strips_to_gate(cell, _strips(device, "D"), device.box_of("G"))
    for first, last in GATE_JOINS:
        left, right = devices[first].box_of("G"), devices[last].box_of("G")
        rect(cell, "Metal1", pya.DBox(left.left, left.bottom, right.right, left.top))

    # Source lines and rail drops
    for row, net, first, last, left_tap, right_tap in SOURCE_LINES:
        left, right = devices[first].box_of("S"), devices[last].box_of("S")
        x0, x1 = left.left, right.right
        if left_tap:
            x0 = side_taps[(net, left_tap)].box_of("TAP").center().x
        if right_tap:
            x1 = side_taps[(net, right_tap)].box_of("TAP").center().x
        rect(cell, "Metal1", pya.DBox(x0, left.bottom, x1, left.top))
    for name, device in devices.items():
        net = RAIL_SOURCES.get(rows_of[name])
        if net is None or name in RAIL_SOURCE_SKIP:
            continue
        source = device.box_of("S")
        x = source.center().x
        y = rails[net].center().y
        rect(cell, "Metal1", pya.DBox(x - 0.15, min(source.bottom, y), x + 0.15, max(source.top, y)))

    # Stubs
    track_ends = {}
    for net, channel, name, terminal, offset in STUBS:
        device = devices[name]
        layer_name, box = device.layer_of(terminal), device.box_of(terminal)
        x = snap(device.box_of("G").center().x + offset)
        strip = name in UNJOINED and terminal != "G"
        if strip:
            x = snap(box.center().x)
        _drop(cell, layer_name, (x, box.center().y), tracks[(channel, net)], pad=strip)
        track_ends.setdefault((channel, net), []).append(x)

    # Sink stacks
    for lower, lower_offset, upper, upper_offset in SINK_LINKS:
        drain = devices[lower].box_of("D").center().y
        source = devices[upper].box_of("S").center().y
        x0 = snap(devices[lower].box_of("G").center().x + lower_offset)
        x1 = snap(devices[upper].box_of("G").center().x + upper_offset)
        via(cell, (x0, drain), "Metal2", "Metal3", bottom_pad=False)
        via(cell, (x1, source), "Metal1", "Metal3", bottom_pad=False)
        wire(cell, "Metal3", [(x0, drain), (x0, source), (x1, source)])

    # Spines and the edge pins
    for net, x in spine_x.items():
        ys = []
        for channel in CHANNELS:
            if (channel, net) in tracks:
                y = tracks[(channel, net)]
                ys.append(y)
                track_ends.setdefault((channel, net), []).append(x)
                via(cell, (x, y), "Metal2", "Metal3", bottom_pad=False)
        if net in PINS:
            bottom = height - PIN if PINS[net] == "top" else 0.0
            pin = block.add_pin(net, "Metal3", pya.DBox(x - PIN / 2, bottom, x + PIN / 2, bottom + PIN))
            ys.append(pin.center().y)
        wire(cell, "Metal3", [(x, min(ys)), (x, max(ys))])

    # Capacitor over the rows, its plate tabs and the resistor beside it
    cap_left = tap_left + 0.5
    cap_bottom = snap(height - RAIL - 0.8 - plate)
    capacitor = place_device(cell, "XCC1", "cmim", {
        "w": _um(ZERO_CAPACITOR["w"]), "l": _um(ZERO_CAPACITOR["l"])}, (cap_left, cap_bottom), "R0")
    bottom_plate = capacitor.box_of("BOT")
    top_plate = capacitor.box_of("TOP")

    # Both ends of the resistor sit at its top, 2 um under the top plate's edge.
    resistor = place_device(cell, "XRZ", "rppd", resistor_params,
                            (1.0, snap(top_plate.top - 2.0 - resistor_box.height())), "MX")
    ends = sorted((resistor.box_of(end) for end in ("A", "B")), key=lambda box: box.left)
    gain_end, zero_end = ends[0].center(), ends[1].center()

    # GAIN: left end down to the C3 track
    _drop(cell, "Metal1", (gain_end.x, gain_end.y), tracks[("C3", "GAIN")])
    track_ends[("C3", "GAIN")].append(gain_end.x)

    # ZERO: top plate tab left to a stack beside the plate, then to the right end
    stack = (snap(bottom_plate.left - 1.6), snap(zero_end.y))
    wire(cell, "TopMetal1", [stack, (top_plate.left + 1.0, stack[1])], 2.0)
    via(cell, stack, "Metal3", "TopMetal1")
    via(cell, zero_end, "Metal1", "Metal3", bottom_pad=False)
    wire(cell, "Metal3", [(zero_end.x, zero_end.y), stack])

    # Lower capacitor: bottom plates merged across the gap, top plate
    # tabbed to a second stack on the ZERO line
    lower = place_device(cell, "XCC2", "cmim", {
        "w": _um(ZERO_CAPACITOR["w"]), "l": _um(ZERO_CAPACITOR["l"])},
        (cap_left, snap(cap_bottom - CAPACITOR_GAP - plate)), "R0")
    lower_bottom = lower.box_of("BOT")
    lower_top = lower.box_of("TOP")
    rect(cell, "Metal5", pya.DBox(bottom_plate.left, lower_bottom.top - 0.5, bottom_plate.right,
                                  bottom_plate.bottom + 0.5))
    lower_stack = (stack[0], snap(lower_top.center().y))
    wire(cell, "TopMetal1", [lower_stack, (lower_top.left + 1.0, lower_stack[1])], 2.0)
    via(cell, lower_stack, "Metal3", "TopMetal1")
    wire(cell, "Metal3", [lower_stack, stack])

    # VDD: bottom plate tab up to the rail
    tab = snap(bottom_plate.center().x)
    rail = rails["VDD"]
    rect(cell, "Metal5", pya.DBox(tab - 1.0, bottom_plate.top - 1.0, tab + 1.0, rail.top - 0.1))
    via(cell, (tab, rail.center().y), "Metal2", "Metal5", 2, 2)

    # Tracks
    for (channel, net), xs in track_ends.items():
        y = tracks[(channel, net)]
        wire(cell, "Metal2", [(min(xs) - 0.1, y), (max(xs) + 0.1, y)], TRACK_WIDTH)

    block.finish()
    block.keepout.append(pya.DBox(stack[0] - 1.0, lower_bottom.bottom, bottom_plate.right, height))
    return block
