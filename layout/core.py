# Drawn blocks of the readout channel
import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
LABEL_TYPE = 25
METALS = ["Metal1", "Metal2", "Metal3"]
CUTS = ["Via1", "Via2"]
CUT = 0.19
CONTACT = 0.16

# Pads meet each metal's minimum area
PADS = {"Metal1": 0.31, "Metal2": 0.4, "Metal3": 0.4}
WIDTH = 0.28

# Trim DAC plan
CENTRING_UNITS = 2
COLUMNS = 3
REFERENCE_UNITS = 27
PITCH_X = 9.0
PITCH_Y = 1.95
TRACKS = {"bias_p": 1.2, "outp": 2.2, "cell4": 3.2, "cell3": 4.2, "cell2": 5.2, "cell1": 6.2, "cell0": 7.2}
BUSES = ["cell0", "cell1", "cell2", "cell3", "cell4", "outp", "bias_p"]
UNIT = {"w": "1u", "l": "8u", "ng": 1}


def load_kit():
    """Register the kit's PCell library, SG13_dev."""
    python = os.path.join(KIT, "python")
    sys.path += [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401


def layer(cell, name, datatype=None):
    number, drawing = LAYERS[name]
    return cell.layout().layer(number, drawing if datatype is None else datatype)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, points, width=WIDTH):
    """Straight segments, each ending half its width past its points."""
    half = width / 2
    points = [(round(x, 3), round(y, 3)) for x, y in points]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, f"slanted wire from ({x1}, {y1}) to ({x2}, {y2})"
        box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pad(cell, name, x, y, size=None):
    half = (size or PADS[name]) / 2
    box(cell, name, x - half, y - half, x + half, y + half)


def via(cell, x, y, bottom="Metal1", top="Metal2"):
    """A stack of cuts from one metal to another, each metal on its own pad."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        pad(cell, CUTS[level], x, y, CUT)
    for level in range(first, last + 1):
        pad(cell, METALS[level], x, y)


def label(cell, name, text, x, y):
    """A net label on a metal, where Magic and netgen look for it."""
    cell.shapes(layer(cell, name, LABEL_TYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


class Device:
    """A placed kit PCell, with its diffusion, gates and source and drain strips in the parent's frame."""

    def __init__(self, cell, kind, x, y, **params):
        layout = cell.layout()
        master = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        if master is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        # Give the place as a vector, since DTrans(int, int) reads a rotation code
        cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(db.DVector(x, y))))
        shift = db.DVector(x, y)

        def boxes(name):
            found = set()
            iterator = master.begin_shapes_rec(layer(cell, name))
            while not iterator.at_end():
                found.add(iterator.shape().dbbox().transformed(iterator.dtrans()).moved(shift))
                iterator.next()
            return sorted(found, key=lambda b: (b.left, b.bottom))

        self.activ = max(boxes("Activ"), key=lambda b: b.area())
        self.gates = [b for b in boxes("GatPoly") if b.height() > self.activ.height()]
        self.strips = [b for b in boxes("Metal1") if abs(b.height() - self.activ.height()) < 1e-3]
        self.top, self.bottom = self.activ.top, self.activ.bottom

    def centre(self, strip):
        return self.strips[strip].center().x


def gate_bar(cell, devices, contacts=None):
    """Join the gates above the diffusion with poly, contact them and cover the contacts with a Metal1 line.

    The line clears the source and drain strips by the Metal1 space, so it may run over them.
    Returns the line's centre height.
    """
    top = max(device.top for device in devices)
    gates = [gate for device in devices for gate in device.gates]
    left, right = min(g.left for g in gates), max(g.right for g in gates)
    box(cell, "GatPoly", left, top + 0.1, right, top + 0.5)
    middle = top + 0.335
    for x in contacts or [(g.left + g.right) / 2 for g in gates]:
        pad(cell, "Cont", x, middle, CONTACT)
    return middle


def gate_line(cell, x1, x2, middle):
    box(cell, "Metal1", x1, middle - 0.155, x2, middle + 0.155)


def tap(cell, kind, x1, y1, x2, y2):
    """A substrate (ptap1) or n-well (ntap1) tie, with Metal1 over all of it."""
    Device(cell, kind, x1, y1, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    box(cell, "Metal1", x1, y1, x2, y2)


def guard_ring(cell, kind, x1, y1, x2, y2, width=1.0):
    """A ring of ties around a box; the sides stop short of the corners, where the Metal1 ring joins them."""
    gap = 0.3
    tap(cell, kind, x1 - width, y1 - width, x2 + width, y1)
    tap(cell, kind, x1 - width, y2, x2 + width, y2 + width)
    tap(cell, kind, x1 - width, y1 + gap, x1, y2 - gap)
    tap(cell, kind, x2, y1 + gap, x2 + width, y2 - gap)
    for side in [(x1 - width, y1 - width, x1, y2 + width), (x2, y1 - width, x2 + width, y2 + width)]:
        box(cell, "Metal1", *side)


def centroid_plan(columns, centring):
    """Sites of the unit array, each with its net: cellk for bit k, outp for a centring unit, or dummy.

    Every group is point-symmetric about the centre site, which holds bit 0. Pairs are handed out
    from the centre outwards to the group that has the smallest share of its pairs so far, so that
    each group spreads over the whole array.
    """
    assert centring % 2 == 0, "centring units must come in mirrored pairs"
    rows = math.ceil((31 + centring) / columns)
    rows += 1 - rows % 2
    middle = (columns // 2, rows // 2)
    sites = {(column, row): "dummy" for column in range(columns) for row in range(rows)}

    def mirror(site):
        return (2 * middle[0] - site[0], 2 * middle[1] - site[1])

    sites[middle] = "cell0"
    pairs = {"cell1": 1, "cell2": 2, "cell3": 4, "cell4": 8, "outp": centring // 2}

    # Hand out the pairs
    upper = [site for site in sites if (site[1], site[0]) > (middle[1], middle[0])]
    upper.sort(key=lambda s: (math.hypot((s[0] - middle[0]) * PITCH_X, (s[1] - middle[1]) * PITCH_Y), s))
    given = dict.fromkeys(pairs, 0)
    for site in upper:
        waiting = [group for group in pairs if given[group] < pairs[group]]
        if not waiting:
            break
        group = min(waiting, key=lambda g: (given[g] + 0.5) / pairs[g])
        sites[site] = sites[mirror(site)] = group
        given[group] += 1

    # Check each group's count and centroid
    for group, count in [(f"cell{bit}", 2 ** bit) for bit in range(5)] + [("outp", centring)]:
        placed = [site for site, net in sites.items() if net == group]
        assert len(placed) == count, f"{group} has {len(placed)} units"
        assert sum(s[0] - middle[0] for s in placed) == 0 and sum(s[1] - middle[1] for s in placed) == 0
    return sites, rows


def draw_unit(cell, x, y, net):
    """One 1u/8u unit with its gate line and drain stub; a dummy has both tied to vdd."""
    unit = Device(cell, "pmos", x, y, **UNIT)
    middle = gate_bar(cell, [unit], [x + 0.7 + 2 * i for i in range(4)])

    # Run every drain stub under all the tracks, so that each unit has the same metal over its gate
    box(cell, "Metal1", x + TRACKS["bias_p"] - 0.155, y + 0.345, unit.strips[1].right, y + 0.655)
    if net == "dummy":
        # Tie gate, source and drain to vdd, so that LVS drops the dummy
        # Start the tie 0.22 um above the drain stub, the space beside its wide Metal1 (M1.e)
        box(cell, "Metal1", unit.strips[0].left, unit.top - 0.125, unit.strips[1].right, middle + 0.155)
        return
    gate_line(cell, x + 0.45, x + 8.27, middle)
    via(cell, x + TRACKS["bias_p"], middle)
    via(cell, x + TRACKS["bias_p" if net == "reference" else net], y + 0.5)


def draw_inverter(cell, x, y, widths=("1u", "0.5u")):
    """An inverter with its PMOS at y and its NMOS above; returns the input and output via places."""
    pmos = Device(cell, "pmos", x, y, w=widths[0], l="0.13u", ng=1)
    nmos = Device(cell, "nmos", x, pmos.top + 0.7, w=widths[1], l="0.13u", ng=1)
    middle = pmos.top + 0.35
    gate = pmos.gates[0]

    # Join the gates and take the input out to the right
    box(cell, "GatPoly", gate.left, pmos.top, gate.right, nmos.bottom)
    box(cell, "GatPoly", gate.left, middle - 0.15, x + 1.65, middle + 0.15)
    pad(cell, "Cont", x + 1.41, middle, CONTACT)
    via(cell, x + 1.41, middle)

    # Join the drains and take the output out to the left
    drain = pmos.strips[0]
    box(cell, "Metal1", drain.left, pmos.top, drain.right, nmos.bottom)
    box(cell, "Metal1", x - 0.295, middle - 0.155, drain.right, middle + 0.155)
    via(cell, x - 0.14, middle)
    return pmos, nmos, (x + 1.41, middle), (x - 0.14, middle)


def draw_trimdac(layout):
    """The trim DAC: the unit array in its guard ring, the switches and inverters, and the bias."""
    cell = layout.create_cell("trimdac")

    # Plan the array
    plan, rows = centroid_plan(COLUMNS, CENTRING_UNITS)
    reference_rows = math.ceil(REFERENCE_UNITS / COLUMNS)
    print(f"trimdac: {COLUMNS} by {rows} unit array, {CENTRING_UNITS} centring units, {reference_rows} reference rows")
    for row in reversed(range(rows)):
        print("  " + " ".join(f"{plan[(column, row)]:>6}" for column in range(COLUMNS)))

    # Stack the DAC and reference rows between dummy rows
    # The n-well tap row between them keeps every unit within the 20 um of LU.a from a well tie.
    kinds = ["dummy"] + [f"dac{row}" for row in range(rows)] + ["dummy", "tap", "dummy"]
    kinds += ["reference"] * reference_rows + ["dummy"]
    columns = COLUMNS + 2
    width = (columns - 1) * PITCH_X + 8.68
    height = (len(kinds) - 1) * PITCH_Y + 1.5

    # Draw the units
    for slot, kind in enumerate(kinds):
        y = slot * PITCH_Y
        if kind == "tap":
            tap(cell, "ntap1", -0.5, y + 0.2, width + 0.5, y + 1.2)
            box(cell, "Metal1", -0.8, y + 0.2, width + 0.8, y + 1.2)
            continue
        for column in range(columns):
            x = column * PITCH_X
            net = "dummy"
            if 0 < column <= COLUMNS and kind != "dummy":
                net = "reference" if kind == "reference" else plan[(column - 1, int(kind[3:]))]
            draw_unit(cell, x, y, net)

    # Ring the array
    ring = (-0.8, -0.8, width + 0.8, height + 0.6)
    guard_ring(cell, "ntap1", *ring)
    box(cell, "NWell", ring[0] - 1.24, ring[1] - 1.24, ring[2] + 1.24, ring[3] + 1.24)
    for column in range(columns):
        x = column * PITCH_X
        box(cell, "Metal1", x + 0.07, ring[1] - 0.5, x + 0.23, ring[3] + 0.5)
    label(cell, "Metal1", "vdd", ring[0] - 0.5, 0.0)

    # Run the column tracks up to the buses
    bus_y = {net: ring[3] + 1.6 + 0.8 * level for level, net in enumerate(BUSES)}
    for column in range(1, COLUMNS + 1):
        for net, offset in TRACKS.items():
            x = column * PITCH_X + offset
            wire(cell, "Metal2", [(x, PITCH_Y), (x, bus_y[net])])
            via(cell, x, bus_y[net], "Metal2", "Metal3")
    left, right = ring[0] - 1.0, ring[2] + 1.0
    for net, y in bus_y.items():
        wire(cell, "Metal3", [(left, y), (right, y)], 0.4)

    # Place the output lines and the switch row
    switch_y = bus_y["bias_p"] + 3.0
    outp_y, outn_y = switch_y - 1.3, switch_y - 2.1
    wire(cell, "Metal3", [(left, outp_y), (right, outp_y)], 0.4)
    wire(cell, "Metal3", [(left, outn_y), (right, outn_y)], 0.4)
    label(cell, "Metal3", "outp", left + 0.3, outp_y)
    label(cell, "Metal3", "outn", left + 0.3, outn_y)
    via(cell, 0.5, bus_y["outp"], "Metal2", "Metal3")
    wire(cell, "Metal2", [(0.5, bus_y["outp"]), (0.5, outp_y)])
    via(cell, 0.5, outp_y, "Metal2", "Metal3")

    # Draw a slice for each bit with its two switches, inverter and riser
    inverter_y = switch_y + 3.0
    for bit in range(5):
        x = bit * PITCH_X
        switch_p = Device(cell, "pmos", x + 1.0, switch_y, w="0.5u", l="0.5u", ng=1)
        switch_n = Device(cell, "pmos", x + 2.55, switch_y, w="0.5u", l="0.5u", ng=1)
        pmos, nmos, inverter_in, inverter_out = draw_inverter(cell, x + 1.73, inverter_y)

        # Merge the switches' implants, which would leave a notch between them
        box(cell, "pSD", switch_p.activ.left - 0.18, switch_y - 0.3, switch_n.activ.right + 0.18, switch_p.top + 0.3)

        # Contact the switch gates and wire them to the inverter
        for device, end in [(switch_p, inverter_out), (switch_n, inverter_in)]:
            gate = device.gates[0].center().x
            middle = gate_bar(cell, [device], [gate])
            via(cell, gate, middle)
            wire(cell, "Metal2", [(gate, middle), end])
        label(cell, "Metal2", f"t{bit}", inverter_in[0], switch_y + 2.0)

        # Join the sources and bring up the bit's current
        source_y = switch_y + 0.25
        box(cell, "Metal1", switch_p.strips[1].left, switch_y, switch_n.strips[0].right, switch_p.top)
        joint = (switch_p.strips[1].right + switch_n.strips[0].left) / 2
        via(cell, joint, source_y)
        riser = x + 8.1
        via(cell, riser, bus_y[f"cell{bit}"], "Metal2", "Metal3")
        wire(cell, "Metal2", [(riser, bus_y[f"cell{bit}"]), (riser, source_y), (joint, source_y)])

        # Drop the drains to the output lines
        for device, strip, line in [(switch_p, 0, outp_y), (switch_n, 1, outn_y)]:
            drain = device.centre(strip)
            box(cell, "Metal1", device.strips[strip].left, switch_y - 0.7, device.strips[strip].right, switch_y)
            via(cell, drain, switch_y - 0.55)
            wire(cell, "Metal2", [(drain, switch_y - 0.55), (drain, line)])
            via(cell, drain, line, "Metal2", "Metal3")

        # Tie the inverter's sources to the rails
        box(cell, "Metal1", pmos.strips[1].left, switch_y + 2.5, pmos.strips[1].right, pmos.bottom)
        box(cell, "Metal1", nmos.strips[1].left, nmos.top, nmos.strips[1].right, nmos.top + 0.5)

    # Tie the switch well to vdd
    tap(cell, "ntap1", left, switch_y + 1.6, right, switch_y + 2.6)
    box(cell, "NWell", left - 0.24, switch_y - 0.5, right + 0.24, pmos.top + 0.31)
    box(cell, "Metal1", left, ring[3], left + 1.0, switch_y + 2.6)

    # Draw the reference and its copy between two substrate rails
    rail_low = nmos.top + 0.4
    tap(cell, "ptap1", left, rail_low, right, rail_low + 1.0)
    label(cell, "Metal1", "vss", left + 0.5, rail_low + 0.5)
    bias_copy = Device(cell, "nmos", 1.0, rail_low + 1.45, w="4u", l="8u", ng=4)
    bias_n = Device(cell, "nmos", 1.0, bias_copy.top + 0.67, w="5u", l="8u", ng=5)
    rail_high = bias_n.top + 0.45
    tap(cell, "ptap1", left, rail_high, right, rail_high + 1.0)
    box(cell, "Metal1", right - 1.0, rail_low, right, rail_high + 1.0)

    # Share one gate line between them and tie the reference's drains to it
    mid_line = gate_bar(cell, [bias_copy])
    box(cell, "GatPoly", bias_n.gates[0].left, bias_copy.top + 0.1, bias_n.gates[-1].right, bias_copy.top + 0.5)
    gate_line(cell, bias_n.gates[0].left, bias_n.strips[-1].right, mid_line)
    for strip in bias_n.strips[1::2]:
        box(cell, "Metal1", strip.left, mid_line, strip.right, bias_n.bottom)

    # Tie the sources to the rails
    for strip in bias_copy.strips[0::2]:
        box(cell, "Metal1", strip.left, rail_low + 0.5, strip.right, bias_copy.bottom)
    for strip in bias_n.strips[0::2]:
        box(cell, "Metal1", strip.left, bias_n.top, strip.right, rail_high + 0.5)

    # Draw the cascode and the stacked diode above the rail
    row_y = rail_high + 1.45
    bias_cascode = Device(cell, "nmos", bias_copy.centre(1) - 0.15, row_y + 1.0, w="8u", l="1u", ng=2)
    bias_top = Device(cell, "nmos", bias_cascode.activ.right + 1.0, row_y, w="10u", l="1u", ng=2)
    middle = gate_bar(cell, [bias_cascode, bias_top])
    gate_line(cell, bias_cascode.strips[0].left, bias_top.strips[-1].right, middle)
    box(cell, "Metal1", bias_top.strips[1].left, bias_top.top, bias_top.strips[1].right, middle)
    label(cell, "Metal1", "ibias", bias_top.centre(1), middle)

    # Join copy_mid: the copy's drains to the cascode's sources
    low = bias_cascode.bottom + 0.5
    copy_y = bias_copy.bottom + 0.5
    for strip in (1, 3):
        via(cell, bias_copy.centre(strip), copy_y)
    wire(cell, "Metal2", [(bias_copy.centre(3), copy_y), (bias_copy.centre(1), copy_y), (bias_copy.centre(1), low)])
    for strip in (0, 2):
        via(cell, bias_cascode.centre(strip), low)
    wire(cell, "Metal2", [(bias_cascode.centre(0), low), (bias_cascode.centre(2), low)])

    # Join bias_mid: the reference's gate line to the diode's sources
    for strip in (0, 2):
        via(cell, bias_top.centre(strip), low)
    wire(cell, "Metal2", [(bias_top.centre(0), low), (bias_top.centre(2), low)])
    via(cell, bias_top.centre(0), mid_line)
    wire(cell, "Metal2", [(bias_top.centre(0), mid_line), (bias_top.centre(0), low)])

    # Bring bias_p up to the cascode's drain
    drain_y = bias_cascode.top - 1.0
    riser = right - 0.6
    via(cell, riser, bus_y["bias_p"], "Metal2", "Metal3")
    wire(cell, "Metal2", [(riser, bus_y["bias_p"]), (riser, drain_y)])
    via(cell, riser, drain_y, "Metal2", "Metal3")
    via(cell, bias_cascode.centre(1), drain_y, "Metal1", "Metal3")
    wire(cell, "Metal3", [(bias_cascode.centre(1), drain_y), (riser, drain_y)], 0.4)
    return cell


# Discriminator plan
# Every net that joins rows runs on its own Metal3 lane left of the rows. The summing nodes
# flank the vdd lane, with a bias lane of about the same overlap on their other sides, so that
# they see the same load and little of each other.
LANES = ["tail_hysteresis", "third", "second", "mirror", "tail_second", "tail_threshold",
         "tail_input", "ihyst", "sum_a", "vdd", "sum_b", "ibias"]
LANE_PITCH = 0.8
COLUMN_X = 11.2
ROWS_X = 15.5
PAIR_TRACKS = {"a": 0.8, "source": 2.0, "b": 3.2}
# A gate line over a row ends 0.49 um above the diffusion and is 0.31 um wide, so the next rail
# clears it by the 0.22 um that Metal1 needs beside a line wider than 0.3 um (M1.e).
ROW_GAP = 0.71
HYSTERESIS_UNITS = ["htht", "hthh"]


class Lanes:
    """Metal3 lanes, each running between the Metal2 lines that reach it."""

    def __init__(self, cell, x):
        self.cell = cell
        self.x = {net: x + i * LANE_PITCH for i, net in enumerate(LANES)}
        self.ends = {net: [] for net in LANES}

    def reach(self, net, x, y):
        wire(self.cell, "Metal2", [(x, y), (self.x[net], y)])
        via(self.cell, self.x[net], y, "Metal2", "Metal3")
        self.ends[net].append(y)

    def take(self, row, net):
        for height, places in row.pins[net].items():
            self.reach(net, max(places), height)

    def draw(self):
        for net, ends in self.ends.items():
            wire(self.cell, "Metal3", [(self.x[net], min(ends)), (self.x[net], max(ends))])


class Row:
    """One PCell of fingers, wired net by net.

    Gates of a net in `below` are joined under the diffusion, the others above it. Supply strips
    run down to the rail, and every other strip gets a Metal2 track at its net's height. A gate
    run that encloses a strip of its own net is tied to it (a diode).
    """

    def __init__(self, cell, kind, x, y, finger, length, gates, strips, tracks, below=(), rail=None):
        self.cell = cell
        self.pins = {}
        device = self.device = Device(cell, kind, x, y, w=f"{finger * len(gates):g}u", l=f"{length:g}u",
                                      ng=len(gates))
        supply = "vss" if kind == "nmos" else "vdd"

        # Join each run of gates
        start = 0
        for end in range(1, len(gates) + 1):
            if end == len(gates) or gates[end] != gates[start]:
                inner = list(zip(device.strips[start + 1:end], strips[start + 1:end]))
                self.join(gates[start], device.gates[start:end], inner, gates[start] in below, gates[start] in tracks)
                start = end

        # Take the strips out
        for strip, net in zip(device.strips, strips):
            if net == supply:
                box(cell, "Metal1", strip.left, rail, strip.right, device.bottom)
            elif net in tracks:
                self.pin(net, strip.center().x, y + tracks[net])
                via(cell, strip.center().x, y + tracks[net])

    def pin(self, net, x, y):
        self.pins.setdefault(net, {}).setdefault(round(y, 3), []).append(x)

    def join(self, net, gates, inner, below, tracked):
        cell, device = self.cell, self.device
        edge, sign = (device.bottom, -1) if below else (device.top, 1)
        left, right = gates[0].left, gates[-1].right
        box(cell, "GatPoly", left, edge + 0.1 * sign, right, edge + 0.5 * sign)
        middle = edge + 0.335 * sign
        for gate in gates:
            pad(cell, "Cont", gate.center().x, middle, CONTACT)
        gate_line(cell, left, right, middle)
        tied = [strip for strip, strip_net in inner if strip_net == net]
        for strip in tied:
            box(cell, "Metal1", strip.left, edge, strip.right, middle)
        if not (tied and tracked):
            self.pin(net, (left + right) / 2, middle)
            via(cell, (left + right) / 2, middle)

    def run(self, net, x):
        """Run each Metal2 line of a net from its pins to x."""
        for height, places in self.pins[net].items():
            wire(self.cell, "Metal2", [(min(places + [x]), height), (max(places + [x]), height)])


def dummy(cell, kind, x, y, finger, length, rail):
    """A shorted finger with gate, source and drain on the rail, so that LVS drops it."""
    device = Device(cell, kind, x, y, w=f"{finger:g}u", l=f"{length:g}u", ng=1)
    middle = gate_bar(cell, [device])
    box(cell, "Metal1", device.strips[0].left, device.top - 0.15, device.strips[1].right, middle + 0.155)
    box(cell, "Metal1", device.strips[0].left, rail, device.strips[0].right, device.bottom)
    return device


def resistor(cell, x, y, length, turned=False, width=2.0):
    """An rppd segment with its body from (x, y), along y or turned along x; returns its two heads."""
    master = cell.layout().create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"})
    if turned:
        place = db.DTrans(db.DTrans.R270, db.DVector(x, y + width))
    else:
        place = db.DTrans(db.DVector(x, y))
    cell.insert(db.DCellInstArray(master.cell_index(), place))
    heads = []
    iterator = master.begin_shapes_rec(layer(cell, "Metal1"))
    while not iterator.at_end():
        heads.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(place))
        iterator.next()
    return sorted(heads, key=lambda b: (b.left, b.bottom))


def resistor_pair(cell, x, y, length, turned):
    """Two resistors of two segments each, in the order dummy A B B A dummy.

    The far heads join A to A on Metal2 and B to B on Metal1. Returns the near heads of A's
    start, B's end, B's start and A's end, and the dummies' outlines, which are covered in Metal1.
    """
    segments = []
    for k in range(6):
        step = 3.0 * k
        segments.append(resistor(cell, x, y + step, length, True) if turned else resistor(cell, x + step, y, length))
    cover(cell, "Metal1", segments[2][1] + segments[3][1])
    far = [(segments[k][1].center().x, segments[k][1].center().y) for k in (1, 4)]
    for x, y in far:
        via(cell, x, y)
    wire(cell, "Metal2", far)
    dummies = [segments[k][0] + segments[k][1] for k in (0, 5)]
    for outline in dummies:
        cover(cell, "Metal1", outline)
    return [segments[k][0] for k in (1, 2, 3, 4)], dummies


def resistor_chain(cell, x, y, length, count, width):
    """Segments along y, 1 um apart, joined in series by Metal1 at alternate ends; returns the two free heads."""
    segments = [resistor(cell, x + (width + 1.0) * k, y, length, width=width) for k in range(count)]
    for k in range(count - 1):
        end = 1 - k % 2
        cover(cell, "Metal1", segments[k][end] + segments[k + 1][end])
    return segments[0][0], segments[-1][count % 2]


def cover(cell, name, outline):
    box(cell, name, outline.left, outline.bottom, outline.right, outline.top)


def bridge(cell, x1, y1, x2, y2):
    """Join two substrate taps across a gap in Metal1 and pSD; a narrower pSD gap breaks pSD.b."""
    box(cell, "Metal1", x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def rail(cell, y, right):
    """A substrate rail from the tap column to right."""
    tap(cell, "ptap1", COLUMN_X + 1.3, y, right, y + 1.0)
    bridge(cell, COLUMN_X + 1.0, y, COLUMN_X + 1.3, y + 1.0)
    return y + 1.0


def pair_row(cell, y, nets, lanes, rail_right=ROWS_X + 14.0):
    """A matched pair of four 4u/1u fingers each, in the order A A B B B B A A between dummies, on a rail at y.

    nets maps a, b (drains), gate_a, gate_b and source to their nets.
    """
    gates = [nets["gate_" + side] for side in "aabbbbaa"]
    strips = [nets[key] for key in ["source", "a", "source", "b", "source", "b", "source", "a", "source"]]
    top = rail(cell, y, rail_right)
    row_y = top + 0.8
    tracks = {nets[key]: PAIR_TRACKS[key] for key in ("source", "a", "b")}
    row = Row(cell, "nmos", ROWS_X, row_y, 4.0, 1.0, gates, strips, tracks, below=[nets["gate_b"]], rail=top)
    dummy(cell, "nmos", ROWS_X - 1.98, row_y, 4.0, 1.0, top)
    dummy(cell, "nmos", row.device.activ.right + 0.3, row_y, 4.0, 1.0, top)
    for key in ("source", "a", "b", "gate_a", "gate_b"):
        if nets[key] in lanes.x:
            lanes.take(row, nets[key])
    return row


def mirror_row(cell, y, finger, length, units, rail_top, dummies=False, tracks=None):
    """Units of two fingers that share a drain, all gates on one net and sources on vss."""
    gates, strips = [], ["vss"]
    for gate, drain in units:
        gates += [gate, gate]
        strips += [drain, "vss"]
    row = Row(cell, "nmos", ROWS_X, y, finger, length, gates, strips, tracks or {}, rail=rail_top)
    if dummies:
        dummy(cell, "nmos", ROWS_X - 0.3 - (length + 0.68), y, finger, length, rail_top)
        dummy(cell, "nmos", row.device.activ.right + 0.3, y, finger, length, rail_top)
    return row


def draw_discriminator(layout):
    """The discriminator: pairs, mirrors and logic in rows, resistors in common-centroid blocks."""
    cell = layout.create_cell("discriminator")
    lanes = Lanes(cell, 0.8)

    # Draw the PMOS mirror and third stage, the mirror's two devices in the order A B B A
    well_top = 6.3
    pmos = Row(cell, "pmos", 13.0, well_top - 4.0, 4.0, 0.5, ["second"] * 4 + ["mirror"] * 8,
               ["vdd", "third", "vdd", "third", "vdd", "mirror", "vdd", "second", "vdd", "second", "vdd", "mirror",
                "vdd"],
               {"third": 1.4, "second": 2.2, "mirror": 3.0}, rail=1.8)
    for net in ("mirror", "second", "third"):
        lanes.take(pmos, net)
    levels = {"third": well_top - 2.6, "active_n": well_top - 3.3}
    logic_x = pmos.device.activ.right + 1.92

    # Tie the n-well to vdd
    tap(cell, "ntap1", 12.6, 0.8, logic_x + 20.5, 1.8)
    via(cell, 12.9, 1.3)
    lanes.reach("vdd", 12.9, 1.3)

    # Draw the inverters
    middle = well_top + 0.35
    logic_rail = 9.8
    pins = {}
    for name, x, widths in [("a", logic_x, ("2u", "1u")), ("o", logic_x + 3.0, ("2u", "1u"))]:
        p, n, pins[name + "_in"], pins[name + "_out"] = draw_inverter(cell, x, well_top - float(widths[0][:-1]), widths)
        box(cell, "Metal1", p.strips[1].left, 1.8, p.strips[1].right, p.bottom)
        box(cell, "Metal1", n.strips[1].left, n.top, n.strips[1].right, logic_rail)
    label(cell, "Metal2", "out", *pins["o_out"])

    # Draw the keeper
    keeper_x = logic_x + 9.0
    keeper_p = Device(cell, "pmos", keeper_x, well_top - 0.3, w="0.15u", l="10u", ng=1)
    Device(cell, "nmos", keeper_x, well_top + 0.7, w="0.15u", l="10u", ng=1)
    box(cell, "GatPoly", keeper_x + 2.0, well_top, keeper_x + 2.5, well_top + 0.7)
    pad(cell, "Cont", keeper_x + 2.25, middle, CONTACT)
    via(cell, keeper_x + 2.25, middle, "Metal1", "Metal3")
    pins["keeper_in"] = (keeper_x + 2.25, middle)
    drain = keeper_x + 0.15
    box(cell, "Metal1", drain - 0.08, well_top - 0.28, drain + 0.08, well_top + 0.98)
    via(cell, drain, middle, "Metal1", "Metal3")
    pins["keeper_out"] = (drain, middle)
    source = keeper_p.activ.right - 0.15
    box(cell, "Metal1", source - 0.08, 1.8, source + 0.08, well_top - 0.02)
    box(cell, "Metal1", source - 0.08, well_top + 0.72, source + 0.08, logic_rail)
    box(cell, "NWell", 12.3, 0.4, keeper_p.activ.right + 0.4, well_top + 0.31)

    # Drop the logic pins to their levels
    for net, names in [("third", ["a_in", "keeper_out"]), ("active_n", ["a_out", "o_in", "keeper_in"])]:
        places = [pins[name][0] for name in names]
        for x in places:
            via(cell, x, middle, "Metal2", "Metal3")
            wire(cell, "Metal3", [(x, middle), (x, levels[net])])
            via(cell, x, levels[net], "Metal2", "Metal3")
        wire(cell, "Metal2", [(min(places), levels[net]), (max(places), levels[net])])
    wire(cell, "Metal2", [(pmos.device.centre(1), levels["third"]), (pins["a_in"][0], levels["third"])])

    # Stack the sinks and the second stage
    top = rail(cell, logic_rail, keeper_p.activ.right + 1.0)
    units = [("ibias", "third")] * 2 + [("ibias", "ibias")] + [("ibias", "third")] * 2
    sink = mirror_row(cell, top + 0.5, 4.0, 2.0, units, top, tracks={"third": 2.0})
    lanes.take(sink, "third")
    lanes.take(sink, "ibias")
    top = rail(cell, sink.device.top + ROW_GAP, ROWS_X + 39.0)
    second_tail = mirror_row(cell, top + 0.5, 4.0, 2.0, [("ibias", "tail_second")] * 8, top,
                             tracks={"tail_second": 2.0})
    lanes.take(second_tail, "tail_second")
    lanes.take(second_tail, "ibias")
    second_pair = pair_row(cell, second_tail.device.top + ROW_GAP, {"source": "tail_second", "a": "mirror",
                                                                "b": "second", "gate_a": "sum_a", "gate_b": "sum_b"},
                           lanes)

    # Interleave the input and threshold tails
    y = second_pair.device.top + ROW_GAP
    for order in ("BAAB", "ABBA"):
        drains = {"A": "tail_input", "B": "tail_threshold"}
        top = rail(cell, y, ROWS_X + 24.0)
        tail = mirror_row(cell, top + 0.5, 4.0, 2.0, [("ibias", drains[unit]) for unit in order], top, dummies=True,
                          tracks={"tail_input": 1.3, "tail_threshold": 2.7})
        for net in ("tail_input", "tail_threshold", "ibias"):
            lanes.take(tail, net)
        y = tail.device.top + ROW_GAP

    # Draw the three pairs
    trim_x = ROWS_X + 15.5
    threshold = pair_row(cell, y, {"source": "tail_threshold", "a": "sum_b", "b": "sum_a", "gate_a": "trimp",
                                   "gate_b": "trimn"}, lanes, rail_right=trim_x + 17.0)
    threshold_rail = threshold.device.bottom - 0.8
    inputs = pair_row(cell, threshold.device.top + ROW_GAP, {"source": "tail_input", "a": "sum_a", "b": "sum_b",
                                                         "gate_a": "inp", "gate_b": "inn"}, lanes)
    for net in ("inp", "inn"):
        inputs.run(net, 0.5)
        label(cell, "Metal2", net, 0.5, list(inputs.pins[net])[0])
    hysteresis = pair_row(cell, inputs.device.top + ROW_GAP,
                          {"source": "tail_hysteresis", "a": "sum_a", "b": "sum_b",
                           "gate_a": "sum_b", "gate_b": "sum_a"}, lanes)

    # Place the trim resistors with the scale resistor beside them
    block_y = threshold.device.top + 1.5
    heads, dummies = resistor_pair(cell, trim_x, block_y, 13.8, turned=False)
    thp, trimn, thn, trimp = heads
    scale_p, scale_n = resistor_chain(cell, trim_x + 18.0, block_y, 14.675, 4, 1.0)
    label(cell, "Metal1", "thp", thp.center().x, thp.center().y)
    label(cell, "Metal1", "thn", thn.center().x, thn.center().y)
    for outline in dummies:
        box(cell, "Metal1", outline.left, threshold_rail - 0.5, outline.right, outline.bottom)

    # Drop the resistor heads to the threshold gate lines
    for net, ends in [("trimp", [trimp, scale_p]), ("trimn", [trimn, scale_n])]:
        line = list(threshold.pins[net])[0]
        for head in ends:
            x = head.center().x
            via(cell, x, head.center().y, "Metal1", "Metal3")
            wire(cell, "Metal3", [(x, head.center().y), (x, line)])
            via(cell, x, line, "Metal2", "Metal3")
        threshold.run(net, x)
        label(cell, "Metal2", net, x, line)

    # Mirror ihyst into the hysteresis tail above the resistors
    y = max(hysteresis.device.top + ROW_GAP, block_y + 14.675 + 2.5)
    for pattern in HYSTERESIS_UNITS:
        top = rail(cell, y, ROWS_X + 36.0)
        units = [("ihyst", "ihyst" if unit == "h" else "tail_hysteresis") for unit in pattern]
        row = mirror_row(cell, top + 0.5, 1.0, 4.0, units, top, tracks={"tail_hysteresis": 0.5})
        lanes.take(row, "tail_hysteresis")
        lanes.take(row, "ihyst")
        y = row.device.top + ROW_GAP

    # Lay the loads along the top
    load_y = y + 1.5
    heads, dummies = resistor_pair(cell, ROWS_X, load_y, 30.8, turned=True)
    for head, net in zip(heads, ["vdd", "sum_b", "vdd", "sum_a"]):
        x, y = head.center().x, head.center().y
        via(cell, x, y)
        lanes.reach(net, x, y)
    for outline in dummies:
        box(cell, "Metal1", COLUMN_X + 0.5, outline.bottom, outline.left, outline.top)
    lanes.draw()

    # Ring the cell
    size = cell.dbbox()
    left, bottom, right, top = ring = (-0.2, -0.2, size.right + 1.0, size.top + 1.0)
    guard_ring(cell, "ptap1", *ring)

    # Merge the ring's pSD over the corner gaps
    for side in [(left - 1.0, bottom - 1.0, right + 1.0, bottom), (left - 1.0, top, right + 1.0, top + 1.0),
                 (left - 1.0, bottom, left, top), (right, bottom, right + 1.0, top)]:
        bridge(cell, *side)

    # Run the tap column up to the ring
    tap(cell, "ptap1", COLUMN_X, logic_rail, COLUMN_X + 1.0, top - 0.3)
    bridge(cell, COLUMN_X, top - 0.3, COLUMN_X + 1.0, top)
    label(cell, "Metal1", "vss", left - 0.5, bottom + 5.0)
    for net in ("vdd", "ibias", "ihyst"):
        label(cell, "Metal3", net, lanes.x[net], max(lanes.ends[net]))
    return cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: core.py OUTPUT_FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    load_kit()
    for draw in [draw_trimdac, draw_discriminator]:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = draw(layout)
        path = os.path.join(folder, f"{cell.name}.gds")
        layout.write(path)
        size = cell.dbbox()
        print(f"{cell.name}: {size.width():.2f} by {size.height():.2f} um, {size.area():.0f} um2, written to {path}")


if __name__ == "__main__":
    main()
