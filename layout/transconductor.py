# ----------------------------------------------------------------------
# transconductor.py  transconductors T1, T2 and T3 of the core
# ----------------------------------------------------------------------
"""Transconductors T1, T2 and T3 of the core, drawn on drawing.py."""

import math

import pya

from drawing import Block, outline, place, place_device, rect, snap, via, wire

# ----------------------------------------------------------------------
# Sizes (spice/gm_average.spice, gm_output.spice, integrator_*.spice)
# ----------------------------------------------------------------------

#              w      l     ng
AVERAGE = {
    "XMA":  (1.5,   1.5,  1),     # XMA1, XMA2
    "XMD":  (7.5,   3.0,  1),     # XMD1, XMD2
    "XMS":  (1.0,   2.0,  1),
    "XMC":  (4.0,   2.0,  1),
    "XSA":  (40.0,  1.0,  10),    # XSA, XSB
    "XST":  (2.0,   2.0,  1),
    "XSS":  (8.0,   2.0,  1),
}
RESISTOR = (2.0, 770.0)           # XRS rppd w, l
OUTPUT_LENGTH = (1.5, 3.0)        # gm_output lenn, lenp
FINGER = 8.0                      # widest PMOS finger

# loss cancellation of integrator_l2
LOSS = {"w": 0.44, "l": 1.5, "segments": 5, "wp": 0.325, "lp": 3.0}

#       cell                 node pair     outputs (instance, wn, wp, drain of XMP/XSP, of XMN/XSN)
TRANSCONDUCTORS = {
    "T1": ("transconductor_t1", ("N1P", "N1N"), [("XRS",  1.335, 6.55,  "N1P",   "N1N"),
                                                 ("XT12", 1.125, 5.50,  "N2N",   "N2P")], False),
    "T2": ("transconductor_t2", ("N2P", "N2N"), [("XT21", 1.945, 9.45,  "N1P",   "N1N"),
                                                 ("XT23", 1.945, 9.45,  "N3N",   "N3P")], True),
    "T3": ("transconductor_t3", ("N3P", "N3N"), [("XT32", 1.125, 5.50,  "N2P",   "N2N"),
                                                 ("XRL",  1.353, 6.65,  "N3P",   "N3N"),
                                                 ("XOA",  1.479, 7.61,  "IOUTN", "IOUTP"),
                                                 ("XOB",  1.479, 7.61,  "IOUTN", "IOUTP")], False),
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

RAIL = 1.2                # supply rail height
TRACK = 0.7               # Metal2 track pitch
LEFT = 2.5                # first device column
SLOT = 2.5                # pin to pin, leaves 1.5 um between pins
BEND = 2 * RESISTOR[0] + 0.18     # centre line of one PCell bend


def _um(value):
    return "%gu" % round(value, 4)


def _half(width):
    """Half a width on the 5 nm grid, for the two halves of a common-centroid pair."""
    return round(round(width / 2 / 0.005) * 0.005, 3)


def _mos(width, length, fingers=1, **options):
    return dict({"w": _um(width), "l": _um(length), "ng": fingers}, **options)


def _fingers(width):
    return int(math.ceil(width / FINGER - 1e-6))


def _unique(items):
    return list(dict.fromkeys(items))


def _serpentine(height):
    """Bends and stripe length of XRS that fit a height, with the centre line at its l."""
    width, length = RESISTOR
    stripe = height - 5.0
    bends = int((length + BEND) // (stripe + BEND))
    bends += 1 - bends % 2
    stripe = round(round((length - bends * BEND) / (bends + 1) / 0.005) * 0.005, 3)
    return bends, stripe


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------


def draw_transconductor(layout, name, height=None):
    """Draw transconductor T1, T2 or T3 as its own cell and return its Block.

    height (um) stretches the cell to match a neighbour: the extra space goes
    between the servo pair and the PMOS row, and XRS folds into fewer and
    longer stripes, so the cell gets narrower. A height below the natural one
    is ignored.
    """
    cell_name, (inp, inn), outputs, loss = TRANSCONDUCTORS[name]
    cell = layout.create_cell(cell_name)
    block = Block(cell)

    # nets of the Metal2 bands
    output_nets = _unique(net for output in outputs for net in output[3:])
    loss_nets = [inn, inp] if loss else []
    nmos_drains = _unique(["SUM", "AVG", "TAIL"] + output_nets + loss_nets)
    pmos_drains = _unique(["SUM", "AVG"] + output_nets + loss_nets)
    gate_nets = [inp, inn]

    # common-centroid NMOS row, ABBA halves
    width, length = AVERAGE["XMA"][:2]
    pairs = [("XAVG.XMA1", width, length, inp, "SUM"), ("XAVG.XMA2", width, length, inn, "SUM")]
    for instance, wn, wp, outp, outn in outputs:
        pairs += [(instance + ".XMP", wn, OUTPUT_LENGTH[0], inp, outp),
                  (instance + ".XMN", wn, OUTPUT_LENGTH[0], inn, outn)]
    halves = [(device + ".A", _half(width), length, gate, drain) for device, width, length, gate, drain in pairs]
    halves += [(device + ".B", _half(width), length, gate, drain)
               for device, width, length, gate, drain in reversed(pairs)]

    # interdigitated PMOS row, every pair centred on the diode
    copies = [(instance + ".XSP", instance + ".XSN", wp, OUTPUT_LENGTH[1], outp, outn)
              for instance, wn, wp, outp, outn in outputs]
    if loss:
        copies.append(("XLSP", "XLSN", LOSS["wp"], LOSS["lp"], inn, inp))
    first, second = [], []
    for index, (name_p, name_n, width, length, outp, outn) in enumerate(copies):
        left, right = (name_p, width, length, outp), (name_n, width, length, outn)
        if index % 2:
            left, right = right, left
        first.append(left)
        second.insert(0, right)
    width, length = AVERAGE["XMD"][:2]
    sources = [("XAVG.XMD1", width, length, "SUM")] + first + second + [("XAVG.XMD2", width, length, "SUM")]

    # heights
    nmos_tallest = max([AVERAGE["XST"][0], AVERAGE["XMS"][0]] + [half[1] for half in halves]
                       + ([LOSS["w"]] if loss else []))
    pmos_tallest = max([AVERAGE["XSS"][0], AVERAGE["XMC"][0]] + [source[1] / _fingers(source[1]) for source in sources])
    nmos_band = [RAIL + 0.6 + index * TRACK for index in range(len(nmos_drains))]
    nmos_bottom = nmos_band[-1] + 0.7
    gate_band = [nmos_bottom + nmos_tallest + 0.44 + 0.6 + index * TRACK for index in range(len(gate_nets))]
    servo_finger = AVERAGE["XSA"][0] / AVERAGE["XSA"][2]
    servo_bottom = gate_band[-1] + 1.0
    pmos_bottom = servo_bottom + servo_finger + 2.0
    pmos_band = [pmos_bottom + pmos_tallest + 0.6 + index * TRACK for index in range(len(pmos_drains))]
    vdd_bottom = pmos_band[-1] + 0.6
    top = vdd_bottom + RAIL + 0.14
    if height and height > top:
        stretch = snap(height - top)
        pmos_bottom += stretch
        pmos_band = [y + stretch for y in pmos_band]
        vdd_bottom += stretch
        top = snap(height)

    tracks = {"nmos": dict(zip(nmos_drains, nmos_band)), "gate": dict(zip(gate_nets, gate_band)),
              "pmos": dict(zip(pmos_drains, pmos_band))}
    reach = {band: {} for band in tracks}
    risers = {}

    def land(band, net, x):
        reach[band].setdefault(net, []).append(x)

    def riser(net, y, bottom_layer):
        risers.setdefault(net, []).append((y, bottom_layer))

    # pitches from the widest PCell of each row
    def widest(pcell, sizes):
        return max(outline(layout, pcell, _mos(width, length, _fingers(width))).width() for width, length in sizes)

    nmos_pitch = 0.4 + widest("nmos", [half[1:3] for half in halves] + [(LOSS["w"], LOSS["l"])])
    bias_pitch = 0.5 + widest("nmos", [AVERAGE["XST"][:2], AVERAGE["XMS"][:2]])
    pmos_pitch = 0.3 + widest("pmos", [source[1:3] for source in sources]
                              + [AVERAGE["XMC"][:2], AVERAGE["XSS"][:2]])

    # x of the PMOS row and of the servo pair, so that XSB sits over the diode's centre
    servo_width = outline(layout, "nmos", _mos(*AVERAGE["XSA"])).width()
    pmos_left = LEFT + 0.1
    group_centre = pmos_left + (3 + (len(sources) - 1) / 2) * pmos_pitch + (pmos_pitch - 0.3) / 2
    servo_left = group_centre - 1.5 * servo_width - 1.0
    if servo_left < LEFT:
        pmos_left += LEFT - servo_left
        servo_left = LEFT

    # ------------------------------------------------------------------
    # NMOS rows
    # ------------------------------------------------------------------

    bias_table = [
        ("XAVG.XST", "nmos", _mos(*AVERAGE["XST"]), 0, 0, "R0"),
        ("XAVG.XMS", "nmos", _mos(*AVERAGE["XMS"]), 0, 1, "R0"),
    ]
    bias = place(cell, bias_table, (bias_pitch, 0), (LEFT, nmos_bottom - 0.18))

    array_left = LEFT + 2 * bias_pitch + 0.6
    array_table = []
    column = 0
    if loss:
        for index in range(LOSS["segments"]):
            array_table.append(("XLP%d" % (index + 1), "nmos", _mos(LOSS["w"], LOSS["l"]), 0, column, "MY"))
            column += 1
        column += 1
    for device, width, length, gate, drain in halves:
        array_table.append((device, "nmos", _mos(width, length), 0, column, "R0"))
        column += 1
    if loss:
        column += 1
        for index in reversed(range(LOSS["segments"])):
            array_table.append(("XLN%d" % (index + 1), "nmos", _mos(LOSS["w"], LOSS["l"]), 0, column, "R0"))
            column += 1
    array = place(cell, array_table, (nmos_pitch, 0), (array_left, nmos_bottom - 0.18))
    nmos = dict(bias, **array)

    def to_vss(device):
        strip = device.box_of("S")
        rect(cell, "Metal1", pya.DBox(strip.left, RAIL / 2, strip.right, strip.bottom))

    def down_to(device, net, terminal="D"):
        strip = device.box_of(terminal)
        y = tracks["nmos"][net]
        x = strip.center().x
        rect(cell, "Metal1", pya.DBox(strip.left, y, strip.right, strip.bottom))
        via(cell, (x, y), "Metal1", "Metal2")
        land("nmos", net, x)

    def up_to(device, net):
        gate = device.box_of("G")
        y = tracks["gate"][net]
        x = gate.center().x
        wire(cell, "Metal1", [(x, gate.center().y), (x, y)], 0.26)
        via(cell, (x, y), "Metal1", "Metal2")
        land("gate", net, x)

    for device, width, length, gate, drain in halves:
        to_vss(nmos[device])
        down_to(nmos[device], drain)
        up_to(nmos[device], gate)

    # bias sinks XST and XMS, gates joined on Metal1
    for device, drain in (("XAVG.XST", "TAIL"), ("XAVG.XMS", "AVG")):
        to_vss(nmos[device])
        down_to(nmos[device], drain)
    tall, short = nmos["XAVG.XST"].box_of("G"), nmos["XAVG.XMS"].box_of("G")
    wire(cell, "Metal1", [(tall.left + 0.13, tall.center().y), (short.center().x, tall.center().y),
                          (short.center().x, short.center().y)], 0.26)
    nbias_range = (tall.left + 0.2, tall.right - 0.2)
    nbias_y = tall.center().y

    # loss cancellation chains, five segments in series
    if loss:
        for prefix, gate, drain in (("XLP", inp, inn), ("XLN", inn, inp)):
            chain = [nmos["%s%d" % (prefix, index + 1)] for index in range(LOSS["segments"])]
            for upper, lower in zip(chain, chain[1:]):
                source, drain_strip = upper.box_of("S"), lower.box_of("D")
                rect(cell, "Metal1", pya.DBox(min(source.left, drain_strip.left), source.bottom,
                                              max(source.right, drain_strip.right), source.top))
            down_to(chain[0], drain)
            to_vss(chain[-1])
            bars = [device.box_of("G") for device in chain]
            y = bars[0].center().y
            wire(cell, "Metal1", [(min(bar.left for bar in bars) + 0.13, y),
                                  (max(bar.right for bar in bars) - 0.13, y)], 0.26)
            up_to(chain[2], gate)

    # servo pair, side by side, sources joined
    servo_table = [
        ("XAVG.XSA", "nmos", _mos(*AVERAGE["XSA"], join=True), 0, 0, "R0"),
        ("XAVG.XSB", "nmos", _mos(*AVERAGE["XSA"], join=True), 0, 1, "MY"),
    ]
    servo = place(cell, servo_table, (servo_width + 1.0, 0), (servo_left, servo_bottom - 0.18))
    servo_a, servo_b = servo["XAVG.XSA"], servo["XAVG.XSB"]
    tail_a, tail_b = servo_a.box_of("S"), servo_b.box_of("S")
    rect(cell, "Metal1", pya.DBox(tail_a.left, tail_a.bottom, tail_b.right, tail_a.top))
    x_sum, x_avg = servo_a.box_of("D").center().x, servo_b.box_of("D").center().x
    x_tail = (tail_a.right + tail_b.left) / 2
    riser("SUM", servo_a.box_of("D").center().y, "Metal2")
    riser("SUM", servo_a.box_of("G").center().y, "Metal1")
    riser("AVG", servo_b.box_of("D").center().y, "Metal2")
    riser("TAIL", tail_a.center().y, "Metal1")
    vref_gate = servo_b.box_of("G")

    # ------------------------------------------------------------------
    # PMOS row
    # ------------------------------------------------------------------

    pmos_table = [
        ("XAVG.XMC", "pmos", _mos(*AVERAGE["XMC"], gate="bottom"), 0, 0, "R0"),
        ("XAVG.XSS", "pmos", _mos(*AVERAGE["XSS"], gate="bottom"), 0, 1, "R0"),
        ("DUMMY.L", "pmos", _mos(*AVERAGE["XMD"], gate="bottom"), 0, 2, "R0"),
    ]
    for column, (device, width, length, drain) in enumerate(sources):
        pmos_table.append((device, "pmos", _mos(width, length, _fingers(width), gate="bottom"), 0, column + 3, "R0"))
    pmos_table.append(("DUMMY.R", "pmos", _mos(*AVERAGE["XMD"], gate="bottom"), 0, len(sources) + 3, "R0"))
    pmos = place(cell, pmos_table, (pmos_pitch, 0), (pmos_left, pmos_bottom - 0.31))
    rail_inside = vdd_bottom + RAIL / 2

    def to_vdd(device, terminal):
        for _, strip in device.boxes(terminal):
            rect(cell, "Metal1", pya.DBox(strip.left, strip.top, strip.right, rail_inside))

    def up_to_band(device, net):
        strip = device.box_of("D")
        y = tracks["pmos"][net]
        x = strip.center().x
        rect(cell, "Metal1", pya.DBox(strip.left, strip.top, strip.right, y))
        via(cell, (x, y), "Metal1", "Metal2")
        land("pmos", net, x)

    for device, drain in [("XAVG.XMC", "SUM"), ("XAVG.XSS", "AVG")] + [(source[0], source[3]) for source in sources]:
        to_vdd(pmos[device], "S")
        up_to_band(pmos[device], drain)

    # dummies tied to VDD, gate included
    for device in ("DUMMY.L", "DUMMY.R"):
        dummy = pmos[device]
        to_vdd(dummy, "S")
        to_vdd(dummy, "D")
        strips = [box for _, box in dummy.boxes("S") + dummy.boxes("D")]
        gate = dummy.box_of("G")
        rect(cell, "Metal1", pya.DBox(min(strip.left for strip in strips), gate.bottom,
                                      max(strip.right for strip in strips), strips[0].bottom))

    # gate lines, AVG across the row and PBIAS over XMC and XSS
    bars = [pmos[source[0]].box_of("G") for source in sources]
    avg_y = bars[0].center().y
    wire(cell, "Metal1", [(bars[0].left + 0.13, avg_y), (bars[-1].right - 0.13, avg_y)], 0.26)
    riser("AVG", avg_y, "Metal1")
    bars = [pmos["XAVG.XMC"].box_of("G"), pmos["XAVG.XSS"].box_of("G")]
    wire(cell, "Metal1", [(bars[0].left + 0.13, avg_y), (bars[-1].right - 0.13, avg_y)], 0.26)
    pbias_range = (bars[1].left + 0.2, bars[1].right - 0.2)

    pmos_right = pmos["DUMMY.R"].box.right

    # ------------------------------------------------------------------
    # Ties and wells
    # ------------------------------------------------------------------

    nmos_right = max(device.box.right for device in list(nmos.values()) + list(servo.values()))
    servo_top = servo_bottom + servo_finger
    tie_height = servo_top - 1.35
    for x in (0.5, nmos_right + 1.0):
        place_device(cell, "PTAP", "ptap1", {"w": "1u", "l": _um(tie_height)}, (x - 0.03, 1.35 - 0.03))
        rect(cell, "Metal1", pya.DBox(x + 0.08, RAIL / 2, x + 0.92, 1.6))
        rect(cell, "pSD", pya.DBox(x - 0.03, 1.0, x + 1.03, 1.4))

    column_height = round(vdd_bottom - 0.15 - pmos_bottom, 3)
    well_left, well_right = 1.0, pmos_right + 1.6
    for x in (well_left + 0.3, pmos_right + 0.3):
        place_device(cell, "NTAP", "ntap1", {"w": "1u", "l": _um(column_height)}, (x - 0.24, pmos_bottom - 0.24))
        rect(cell, "Metal1", pya.DBox(x + 0.08, vdd_bottom - 0.4, x + 0.92, rail_inside))

    # ------------------------------------------------------------------
    # XRS serpentine
    # ------------------------------------------------------------------

    resistor_left = max(nmos_right + 3.5, well_right + 2.0)
    bends, stripe = _serpentine(vdd_bottom - 0.8 - nmos_bottom)
    resistor = place_device(cell, "XAVG.XRS", "rppd",
                            {"w": _um(RESISTOR[0]), "l": _um(stripe), "b": bends},
                            (resistor_left, nmos_bottom))
    for terminal, net in (("A", "SUM"), ("B", "AVG")):
        end = resistor.box_of(terminal)
        x, y = end.center().x, tracks["nmos"][net]
        wire(cell, "Metal1", [(x, end.center().y), (x, y)], 0.3)
        via(cell, (x, y), "Metal1", "Metal2")
        land("nmos", net, x)
    width = resistor.box.right + 1.0

    # rails, ties under them, and the NWell
    rect(cell, "Metal1", pya.DBox(0, 0, width, RAIL))
    rect(cell, "Metal1", pya.DBox(0, vdd_bottom, width, vdd_bottom + RAIL))
    place_device(cell, "PTAP", "ptap1", {"w": _um(width - 1.0), "l": "1u"}, (0.47, 0.07))
    place_device(cell, "NTAP", "ntap1", {"w": "1u", "l": _um(well_right - well_left - 0.48)},
                 (well_left, vdd_bottom - 0.14), "R90")
    rect(cell, "NWell", pya.DBox(well_left, pmos_bottom - 0.31, well_right, top))

    # ------------------------------------------------------------------
    # Metal3 risers and pins
    # ------------------------------------------------------------------

    fixed = {"SUM": x_sum, "AVG": x_avg, "TAIL": x_tail}
    slots = {}

    def free(x):
        return (all(abs(x - other) >= SLOT for other in slots.values())
                and all(abs(x - other) >= 1.0 for other in fixed.values()))

    def take(net, low, high):
        x = low
        while x <= high and not free(x):
            x = round(x + 0.05, 3)
        if x > high:
            raise ValueError("no pin slot for %s in %s" % (net, cell_name))
        slots[net] = snap(x)

    take("NBIAS", *nbias_range)
    take("PBIAS", *pbias_range)
    take("VREF", vref_gate.left + 0.3, vref_gate.right - 0.3)
    # Signal pins start beyond PBIAS to keep clear of the node capacitor
    # straps, which drop beside the block's inner edge.
    for net in _unique(gate_nets + output_nets):
        take(net, max(LEFT + 0.5, slots["PBIAS"] + SLOT), min(nmos_right, pmos_right) - 0.5)

    riser("NBIAS", nbias_y, "Metal1")
    riser("PBIAS", avg_y, "Metal1")
    riser("VREF", vref_gate.center().y, "Metal1")
    columns = dict(fixed, **slots)
    for band in tracks:
        for net, y in tracks[band].items():
            if net in columns:
                land(band, net, columns[net])
                riser(net, y, "Metal2")

    # Metal2 tracks
    for band in tracks:
        for net, xs in reach[band].items():
            y = tracks[band][net]
            wire(cell, "Metal2", [(min(xs) - 0.1, y), (max(xs) + 0.1, y)], 0.3)

    bottom_pins = {"NBIAS", "VREF"}
    for net, points in risers.items():
        x = columns[net]
        ys = [y for y, _ in points]
        if net in slots:
            ys.append(0.5 if net in bottom_pins else top - 0.5)
        for y, layer_name in points:
            via(cell, (x, y), layer_name, "Metal3", bottom_pad=False)
        wire(cell, "Metal3", [(x, min(ys)), (x, max(ys))], 0.3)
        if net in slots:
            y = 0 if net in bottom_pins else top - 1.0
            block.add_pin(net, "Metal3", pya.DBox(x - 0.5, y, x + 0.5, y + 1.0))

    # supplies at both rail ends
    for x in (0.5, width - 0.5):
        for net, y in (("VSS", RAIL / 2), ("VDD", vdd_bottom + RAIL / 2)):
            via(cell, (x, y), "Metal1", "Metal3", 2, 2)
            block.add_pin(net, "Metal3", pya.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))

    block.box = pya.DBox(0, 0, width, top)
    return block
