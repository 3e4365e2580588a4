import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from devices import (BAR, GATE_GAP, SD, common_centroid, dbu, guard_ring, label, mim_unit, mosfet, rect, resistor, snap,
                     tap, via, wire)

ROOT = Path(__file__).resolve().parents[1]

# DEVICE SIZES (W um, L um, fingers)
# M1 and M1r share a 1.665 um finger at 12:5, the ratio of their currents, 0.1 % under the
# schematic's widths.
M1 = (19.98, 1, 12)             # xm1
M1R = (8.325, 1, 5)             # xm1r
M3R = (4.8, 1, 1)               # xm3r, near MC3's finger
# Sources mirrored from PB keep fingers at least as wide as the 8 um bias unit, because narrow
# fingers move their current (eight 1.6 um fingers of MISRC gave 20 % more at ff_hot_lv).
MISRC = (19.2, 8, 2)            # xmisrc
MISCAS = (19.2, 1, 4)           # xmiscas
MRSRC = (8, 8, 1)               # xmrsrc
MRCAS = (8, 1, 2)               # xmrcas
MR3SRC = (8, 8, 1)              # xmr3src
MR3CAS = (8, 1, 2)              # xmr3cas
M2 = (35, 8.6, 4)               # xm2
M3 = (35, 8.6, 4)               # xm3, M2's finger
MC3 = (50, 1, 10)               # xmc3
MD = (48, 0.5, 10)              # xmd
MDTOP = (4, 0.15, 1)            # xmdtop
MDSINK = (16, 16, 1)            # xmdsink
MN1 = (30, 0.5, 6)              # xmn1
MP1 = (32, 0.5, 4)              # xmp1
MP2 = (32, 0.5, 4)              # xmp2, MP1's finger
MB = (40, 0.5, 8)               # xmb
MBSINK = (112, 16, 7)           # xmbsink
MRDYP = (0.42, 20, 1)           # xmrdyp
MRDYN = (2, 0.5, 1)             # xmrdyn
MHOLD = (2, 0.15, 1)            # xmhold
MVG1OFF = (1, 0.5, 1)           # xmvg1off
MVG3OFF = (1, 0.5, 1)           # xmvg3off
MDOFF = (1, 0.5, 1)             # xmdoff
MP1OFF = (1, 0.5, 1)            # xmp1off
MG2OFF = (1, 0.5, 1)            # xmg2off
MHD = (0.84, 1, 1)              # xmhd
MHN = (0.42, 16, 1)             # xmhn
MHN1 = (1, 0.5, 1)              # xmhn1
MHP1 = (1, 0.5, 1)              # xmhp1
RC = 24                         # xrc, L um of a 0.35 um res_high_po

# MIM ARRAYS
MIM_SIDE = 44.56                # um, every unit plate, as xcc and xcx
CC_UNITS = 8                    # xcc, top plate on b, bottom plate on X
CX_UNITS = 20                   # xcx, top plate on VSSA, bottom plate on X
MIM_COLUMNS = 4

# FLOORPLAN (um)
RING = 0.5                      # every tap strip
CLEAR = 0.5
GAP = 2.0                       # between devices in a row
ROW_GAP = 1.0
WELL_SPACE = 0.4                # n-well edge to substrate taps
WELL_OVERLAP = 0.3              # n-well edge to its own taps
WIRE = 0.4
PITCH = 1.0                     # tracks and spines
SHIFT = 0.6                     # gate contact moved off a short gate
MIM_SPACE = 2.0
MIM_MARGIN = 1.0                # sheet beyond the outer plates
BAND = 2.0                      # met4 across each top plate and between plates
COLLECTOR = 2.0                 # plate collectors outside the sheet
X_STRIP = 2.0                   # met3 from the sheet down to the X landings

# TRACKS, TOP FIRST, AND SPINES, LEFT FIRST
# Loop nets (b, d, p1, c, g2) lie between quiet ones, and the rows on either side of a channel
# reach separate groups of tracks, so that their risers never cross. Only c, PD_B and p1 have one
# track for both rows of channel C3, which spares them a spine. vg1 and vg3 are kept apart,
# because vg3 carries M3's drain signal through MC3's gate capacitance.
C1_TRACKS = ["vg1", "b", "ready_b", "vg3", "g2", "NB", "d"]                     # N1 above g2, N2 below
C3_UPPER = ["d", "PD", "g2", "hmid", "b", "vg1", "ready_b", "vg3", "BHOLD"]     # from row N3
C3_SHARED = ["c", "PD_B", "p1"]
C3_LOWER = ["PC", "b", "vg1", "ready_b", "vg3", "BHOLD"]                        # from row PH
C4_TRACKS = ["PB"]
SPINES = ["b", "g2", "BHOLD", "vg1", "ready_b", "vg3", "d"]
PORTS_ON_TRACKS = ["VHOLD", "NB", "PD", "PD_B", "PB", "PC", "BHOLD"]
SPACE = {"met2": 140, "met3": 300, "met4": 300}


def size(device):
    width, length, fingers = device
    return dbu(width), dbu(length), fingers


def finger(device):
    width, _, fingers = size(device)
    return width // fingers


def gate_x(device):
    """Where a gate's riser leaves its contact bar: over a finger, never over a column."""
    x = device.gate.center().x
    if any(column is not None and abs(column.center().x - x) < dbu(0.1) for column in device.columns):
        x -= (device.columns[1].center().x - device.columns[0].center().x) // 2
    return x


def nearest(columns, x, avoid=None):
    """The x of the column nearest to x, keeping a riser's width from avoid."""
    usable = [column for column in columns if avoid is None or abs(column.center().x - avoid) >= dbu(0.6)]
    return min(usable, key=lambda column: abs(column.center().x - x)).center().x


class Wiring:
    """Metal drawn for a net on met2 to met4, checked against every other net's, and the met3 tracks."""

    def __init__(self, cell):
        self.cell, self.drawn, self.tracks = cell, [], {}

    def note(self, layer, box, net):
        if layer not in SPACE:
            return
        for other_layer, other, other_net in self.drawn:
            if other_layer == layer and other_net != net and box.enlarged(SPACE[layer], SPACE[layer]).overlaps(other):
                raise ValueError(f"{net} runs into {other_net} on {layer}: {box} and {other}")
        self.drawn.append((layer, box, net))

    def wire(self, net, layer, x1, y1, x2, y2, width=dbu(WIRE)):
        self.note(layer, wire(self.cell, layer, x1, y1, x2, y2, width), net)

    def via(self, net, x, y, bottom="met1", top="met2"):
        for layer, box in via(self.cell, x, y, bottom, top):
            self.note(layer, box, net)

    def strap(self, net, columns, y):
        xs = [column.center().x for column in columns]
        for x in xs:
            self.via(net, x, y)
        self.wire(net, "met2", min(xs), y, max(xs), y)

    def land(self, net, x, y):
        self.via(net, x, y, "met2", "met3")
        self.tracks.setdefault((net, y), []).append(x)

    def drop(self, net, x, y, track, on="met1"):
        """A met2 riser from a pin at (x, y) to the track at y = track."""
        if on == "met1":
            self.via(net, x, y)
        self.wire(net, "met2", x, y, x, track)
        self.land(net, x, track)

    def spine(self, net, x, reach=None):
        """A met4 spine at x landing on every track of net, and running on to reach."""
        ys = [y for name, y in self.tracks if name == net]
        for y in ys:
            self.via(net, x, y, "met3", "met4")
            self.tracks[net, y].append(x)
        ys += [reach] if reach is not None else []
        self.wire(net, "met4", x, min(ys), x, max(ys))

    def finish(self, labelled):
        for (net, y), xs in sorted(self.tracks.items()):
            self.wire(net, "met3", min(xs), y, max(max(xs), min(xs) + dbu(0.4)), y)
            if net in labelled:
                labelled.remove(net)
                label(self.cell, "met3", net, (min(xs) + max(xs)) // 2, y)


class Row:
    """Devices placed left to right on one diffusion baseline, gates towards the channel."""

    def __init__(self, cell, x, y, gate, rail):
        self.cell, self.x, self.y, self.gate, self.rail = cell, x, y, gate, rail
        self.dividers = []

    def add(self, kind, width, length, fingers, lvt=False, at=None, **options):
        x = self.x if at is None else at
        device = mosfet(self.cell, kind, x, self.y, width, length, fingers, self.gate, lvt, **options)
        self.x = max(self.x, device.diff.right + dbu(GAP))
        return device

    def place(self, kind, spec, lvt=False, at=None):
        return self.add(kind, *size(spec), lvt=lvt, at=at)

    def divider(self):
        self.dividers.append(self.x)
        self.x += dbu(RING) + dbu(GAP)

    def level(self, device, far=False):
        """Strap height: near the gate, or far from it."""
        quarter = 3 if (self.gate == "below") == far else 1
        return snap(device.diff.bottom + quarter * device.diff.height() // 4)

    def to_rail(self, columns):
        ring = dbu(RING)
        for column in columns:
            if self.gate == "below":
                rect(self.cell, "met1", column.left, column.bottom, column.right, self.rail + ring)
            else:
                rect(self.cell, "met1", column.left, self.rail, column.right, column.top)


def tie(cell, device, gate, column):
    """Short a dummy finger's gate onto its outer column."""
    rect(cell, "met1", column.left, min(column.bottom, gate.bottom), column.right, max(column.top, gate.top))
    rect(cell, "met1", min(column.left, gate.left), gate.bottom, max(column.right, gate.right), gate.top)


def pair(row, kind, first, second, lvt=False):
    """Two devices on one gate and source, drains in common centroid, a dummy finger at each end.

    Returns the device, its rail columns, the drain columns of each, and a met1 strap over the real gates."""
    width, length, fingers = size(first)
    width_b, length_b, fingers_b = size(second)
    assert (length, width // fingers) == (length_b, width_b // fingers_b), "a matched pair shares its finger"
    assert fingers % 2 == 0 and fingers_b % 2 == 0, "each drain column serves two fingers"
    total = fingers + fingers_b + 2
    device = row.add(kind, total * (width // fingers), length, total, lvt, split=True)
    columns = device.columns
    drains = {"A": [], "B": []}
    for column, name in zip(columns[2:-1:2], common_centroid(fingers // 2, fingers_b // 2)):
        drains[name].append(column)
    tie(row.cell, device, device.gates[0], columns[0])
    tie(row.cell, device, device.gates[-1], columns[-1])
    real = device.gates[1:-1]
    strap = rect(row.cell, "met1", real[0].left, real[0].bottom, real[-1].right, real[0].top)
    return device, [columns[0]] + columns[1::2] + [columns[-1]], drains["A"], drains["B"], strap


def capacitors(layout):
    """Cc in the lower rows and the X capacitors above it, on one met3 sheet (X). Their top plates are
    collected on met4, to b at the left and to VSSA at the right.

    Magic counts met4 over met3 inside a plate as wiring on top of the MIM, though the plate shields it,
    so each top plate is contacted through a band and not covered."""
    cell = layout.create_cell("ocb2_caps")
    side, margin, band, half = dbu(MIM_SIDE), dbu(MIM_MARGIN), dbu(BAND), dbu(WIRE) // 2
    step = side + dbu(MIM_SPACE)
    first_cx = -(-CC_UNITS // MIM_COLUMNS)
    nets = {divmod(index, MIM_COLUMNS): "b" for index in range(CC_UNITS)}
    for index in range(CX_UNITS):
        row, column = divmod(index, MIM_COLUMNS)
        nets[first_cx + row, column] = "VSSA"
    rows = first_cx - (-CX_UNITS // MIM_COLUMNS)
    width = 2 * margin + MIM_COLUMNS * step - dbu(MIM_SPACE)
    height = 2 * margin + rows * step - dbu(MIM_SPACE)
    rect(cell, "met3", 0, 0, width, height)
    plates = {(row, column): (mim_unit(cell, margin + column * step, margin + row * step, side, band)[0], net)
              for (row, column), net in nets.items()}

    # TOP PLATES
    left, right = -dbu(COLLECTOR), width + dbu(COLLECTOR)
    reach = {"b": [0], "VSSA": [height]}
    for (row, column), (plate, net) in plates.items():
        y = plate.center().y
        after = plates.get((row, column + 1))
        if after and after[1] == net:
            rect(cell, "met4", plate.right, y - band // 2, after[0].left, y + band // 2)
        if net == "b" and column == 0:
            rect(cell, "met4", left - half, y - band // 2, plate.left, y + band // 2)
            reach["b"].append(y + band // 2)
        if net == "VSSA" and not after:
            rect(cell, "met4", plate.right, y - band // 2, right + half, y + band // 2)
            reach["VSSA"].append(y - band // 2)
    for x, net in ((left, "b"), (right, "VSSA")):
        rect(cell, "met4", x - half, min(reach[net]), x + half, max(reach[net]))
    return cell, width, height


def draw(top, caps, caps_width, caps_height):
    ring, clear, gap, strap, pitch = dbu(RING), dbu(CLEAR), dbu(ROW_GAP), dbu(WIRE), dbu(PITCH)
    depth = GATE_GAP + BAR
    wiring = Wiring(top)

    def tracks(names, bottom):
        return {name: bottom + pitch // 2 + (len(names) - 1 - index) * pitch for index, name in enumerate(names)}

    # VERTICAL PLAN
    height_pl = max(finger(device) for device in (MISRC, MRSRC, MR3SRC))
    height_ph = max(finger(device) for device in (MISCAS, MRCAS, MR3CAS, MP1, MP2, MP1OFF, MHP1, MRDYP))
    rpm = 1270                  # round Rc's body
    height_n3 = max(rpm, *(finger(device) for device in (MB, MN1, MD, MDTOP, MDOFF, MG2OFF, MRDYN, MVG1OFF,
                                                         MVG3OFF, MHN1, MHD, MHN)))
    height_n2 = max(finger(MBSINK), finger(MDSINK))
    height_n1 = max(finger(device) for device in (M1, M1R, M3R, MHOLD, M2, M3, MC3))
    well_bottom = ring + dbu(WELL_SPACE)
    ntap_bottom = well_bottom + dbu(WELL_OVERLAP)
    c4 = tracks(C4_TRACKS, ntap_bottom + ring + clear)
    row_pl = ntap_bottom + ring + clear + len(C4_TRACKS) * pitch + clear + depth
    ntap_s4 = row_pl + height_pl + gap
    row_ph = ntap_s4 + ring + gap
    c3_bottom = row_ph + height_ph + depth + clear
    shared = tracks(C3_SHARED, c3_bottom + len(C3_LOWER) * pitch)
    c3_lower = {**tracks(C3_LOWER, c3_bottom), **shared}
    c3 = {**tracks(C3_UPPER, c3_bottom + (len(C3_LOWER) + len(C3_SHARED)) * pitch), **shared}
    ntap_top = c3_bottom + clear + (len(C3_LOWER) + len(C3_SHARED) + len(C3_UPPER)) * pitch
    well_top = ntap_top + ring + dbu(WELL_OVERLAP)
    ptap_s3 = well_top + dbu(WELL_SPACE)
    row_n3 = ptap_s3 + ring + clear + depth
    ptap_s2 = row_n3 + height_n3 + gap
    row_n2 = ptap_s2 + ring + gap
    c1 = tracks(C1_TRACKS, row_n2 + height_n2 + depth + clear)
    ptap_c1 = row_n2 + height_n2 + depth + 2 * clear + len(C1_TRACKS) * pitch
    row_n1 = ptap_c1 + ring + clear + depth
    ptap_s1 = row_n1 + height_n1 + gap
    vhold_y = ptap_s1 + ring + clear + pitch // 2
    x_land = vhold_y + pitch
    caps_y = x_land + pitch // 2 + dbu(X_STRIP)
    height = caps_y + caps_height + dbu(COLLECTOR) + clear + ring

    # SPINES AND CAPACITORS
    spine_x = {net: ring + clear + pitch // 2 + index * pitch for index, net in enumerate(SPINES)}
    caps_x = spine_x["b"] + dbu(COLLECTOR)
    top.insert(db.CellInstArray(caps.cell_index(), db.Trans(caps_x, caps_y)))
    x0 = ntap_bottom + ring + gap

    # ROW N1: INPUT DEVICE AND REPLICAS, HOLD SWITCH, M2/M3 AND THEIR CASCODE
    # M1, M1r and M3r lie side by side in the same orientation.
    n1 = Row(top, x0, row_n1, "below", ptap_s1)
    m1 = n1.place("n", M1, lvt=True)
    m1r = n1.place("n", M1R, lvt=True)
    m3r = n1.place("n", M3R, lvt=True)
    hold = n1.place("n", MHOLD)
    n1.divider()
    sink, sink_rails, sink_x, sink_copy, sink_gate = pair(n1, "n", M2, M3)
    mc3 = n1.place("n", MC3, lvt=True)
    n1.to_rail(sink_rails)
    s3_y = n1.level(mc3)
    wiring.strap("IIN", sink_x, n1.level(sink, far=True))
    wiring.drop("IIN", sink_x[0].center().x, n1.level(sink, far=True), x_land, on="met2")
    wiring.strap("s3", sink_copy + mc3.columns[::2], s3_y)
    label(top, "met2", "s3", (mc3.diff.left + sink.diff.right) // 2, s3_y)
    wiring.drop("g2", sink_gate.center().x, sink_gate.center().y, c1["g2"])
    wiring.strap("IOUT", mc3.columns[1::2], n1.level(mc3, far=True))
    label(top, "met2", "IOUT", mc3.column_x(1), n1.level(mc3, far=True))
    wiring.drop("vg3", gate_x(mc3), mc3.gate.center().y, c1["vg3"])
    for device, source, drain, gate in ((m1, "IIN", "b", "vg1"), (m1r, "VHOLD", "vg1", "vg1"),
                                        (m3r, "VHOLD", "vg3", "vg3")):
        far, near, middle = n1.level(device, far=True), n1.level(device), device.diff.center().x
        wiring.strap(source, device.columns[::2], far)
        wiring.drop(source, nearest(device.columns[::2], middle), far, x_land if source == "IIN" else vhold_y,
                    on="met2")
        wiring.strap(drain, device.columns[1::2], near)
        wiring.drop(drain, nearest(device.columns[1::2], middle, gate_x(device)), near, c1[drain], on="met2")
        wiring.drop(gate, gate_x(device), device.gate.center().y, c1[gate])
    wiring.drop("VHOLD", hold.column_x(0), hold.columns[0].center().y, vhold_y)
    wiring.drop("IIN", hold.column_x(1), hold.columns[1].center().y, x_land)
    wiring.drop("ready_b", gate_x(hold), hold.gate.center().y, c1["ready_b"])

    # ROW N2: GATE-BUFFER SINK, LEVEL-SHIFT SINK
    n2 = Row(top, x0, row_n2, "above", ptap_s2)
    for spec, net in ((MBSINK, "g2"), (MDSINK, "d")):
        device = n2.place("n", spec, lvt=True)
        n2.to_rail(device.columns[::2])
        y = n2.level(device)
        drains = device.columns[1::2]
        if len(drains) > 1:
            wiring.strap(net, drains, y)
            wiring.drop(net, nearest(drains, device.diff.center().x, gate_x(device)), y, c1[net], on="met2")
        else:
            wiring.drop(net, drains[0].center().x, drains[0].center().y, c1[net])
        wiring.drop("NB", gate_x(device), device.gate.center().y, c1["NB"])

    # ROW N3: BUFFER, RC, GAIN, LEVEL SHIFT AND THE SMALL NMOS
    # Rc and MB sit at the left, across channel C3 from MP2, because every femtofarad on c costs
    # margin through Rc.
    n3 = Row(top, x0, row_n3, "below", ptap_s2)
    vdda_y = ntap_top + ring // 2
    buffer = n3.place("n", MB, lvt=True)
    head_c, head_ground = resistor(top, n3.x + 2280, snap(row_n3 + height_n3 // 2), dbu(RC))
    rect(top, "met1", head_ground.right - strap, head_ground.bottom, head_ground.right, ptap_s2 + ring)
    wiring.drop("c", head_c.left + 2 * strap, head_c.center().y, c3["c"])
    n3.x = head_ground.right + 2280 + dbu(GAP)
    gain = n3.place("n", MN1, lvt=True)
    shift = n3.place("n", MD, lvt=True)
    header = n3.place("n", MDTOP)
    far = n3.level(buffer, far=True)
    wiring.strap("g2", buffer.columns[::2], far)
    wiring.land("g2", buffer.column_x(0), far)
    wiring.strap("VDDA", buffer.columns[1::2], n3.level(buffer))
    riser = nearest(buffer.columns[1::2], buffer.diff.center().x, gate_x(buffer))
    wiring.wire("VDDA", "met2", riser, n3.level(buffer), riser, vdda_y)
    wiring.via("VDDA", riser, vdda_y)
    wiring.drop("c", gate_x(buffer), buffer.gate.center().y, c3["c"])
    n3.to_rail(gain.columns[::2])
    wiring.strap("p1", gain.columns[1::2], n3.level(gain))
    wiring.drop("p1", nearest(gain.columns[1::2], gain.diff.center().x, gate_x(gain)), n3.level(gain),
                c3["p1"], on="met2")
    wiring.drop("d", gate_x(gain), gain.gate.center().y, c3["d"])
    wiring.strap("d", shift.columns[::2], n3.level(shift))
    wiring.drop("d", nearest(shift.columns[::2], shift.diff.center().x, gate_x(shift)), n3.level(shift),
                c3["d"], on="met2")
    wiring.strap("dtop", shift.columns[1::2] + header.columns[:1], n3.level(shift, far=True))
    label(top, "met2", "dtop", shift.column_x(-2), n3.level(shift, far=True))
    wiring.drop("b", gate_x(shift), shift.gate.center().y, c3["b"])

    # A gate as short as MDTOP's sits too close to its drain's riser, so its contact moves aside.
    contact = header.gate
    moved = contact.center().x - dbu(SHIFT)
    rect(top, "met1", moved - strap // 2, contact.bottom, contact.right, contact.top)
    wiring.drop("PD_B", moved, contact.center().y, c3["PD_B"])
    wiring.wire("VDDA", "met2", header.column_x(1), header.columns[1].center().y, header.column_x(1), vdda_y)
    wiring.via("VDDA", header.column_x(1), header.columns[1].center().y)
    wiring.via("VDDA", header.column_x(1), vdda_y)
    n3.divider()
    # (spec, lvt, source, drain, gate), source on the left column
    for spec, lvt, source, drain, gate in ((MDOFF, False, "VSSA", "d", "ready_b"),
                                           (MG2OFF, False, "VSSA", "g2", "ready_b"),
                                           (MRDYN, False, "VSSA", "ready_b", "vg1"),
                                           (MVG1OFF, False, "VSSA", "vg1", "PD"),
                                           (MVG3OFF, False, "VSSA", "vg3", "PD"),
                                           (MHN1, False, "BHOLD", "b", "PD"),
                                           (MHD, True, "hmid", "BHOLD", "BHOLD"),
                                           (MHN, True, "VSSA", "hmid", "hmid")):
        device = n3.place("n", spec, lvt=lvt)
        for column, net in zip(device.columns, (source, drain)):
            if net == "VSSA":
                n3.to_rail([column])
            else:
                wiring.drop(net, column.center().x, column.center().y, c3[net])
        wiring.drop(gate, gate_x(device), device.gate.center().y, c3[gate])

    # ROWS PH AND PL: MP1/MP2, THE SMALL PMOS, THE SOURCES OF M1, M1R AND M3R UNDER THEIR CASCODES
    # Each cascode is centred over a drain column of its source, so that one straight jumper joins them.
    def span(spec):
        _, length, fingers = size(spec)
        return fingers * length + (fingers + 1) * SD

    ph = Row(top, x0, row_ph, "above", ntap_s4)
    pl = Row(top, x0, row_pl, "below", ntap_s4)
    mirror, mirror_rails, mirror_diode, mirror_out, mirror_gate = pair(ph, "p", MP1, MP2)
    smalls = [(ph.place("p", MP1OFF), "VDDA", "p1", "PD_B"), (ph.place("p", MHP1), "BHOLD", "b", "PD_B")]
    for spec, cascode_spec, net, drain in ((MISRC, MISCAS, "isrc", "b"), (MRSRC, MRCAS, "rsrc", "vg1"),
                                           (MR3SRC, MR3CAS, "r3src", "vg3")):
        drain_column = size(spec)[1] + SD + SD // 2
        source = pl.place("p", spec, lvt=True, at=max(pl.x, ph.x + span(cascode_spec) // 2 - drain_column))
        cascode = ph.place("p", cascode_spec, lvt=True, at=snap(source.column_x(1) - span(cascode_spec) // 2))
        pl.to_rail(source.columns[::2])
        wiring.drop("PB", gate_x(source), source.gate.center().y, c4["PB"])
        low, high = ph.level(cascode, far=True), ph.level(cascode)
        wiring.strap(net, cascode.columns[::2], low)
        wiring.strap(net, source.columns[1::2], pl.level(source))
        jumper = source.column_x(1)
        wiring.wire(net, "met2", jumper, pl.level(source), jumper, low)
        label(top, "met2", net, jumper, low)
        wiring.strap(drain, cascode.columns[1::2], high)
        wiring.drop(drain, nearest(cascode.columns[1::2], cascode.diff.center().x, gate_x(cascode)), high,
                    c3_lower[drain], on="met2")
        wiring.drop("PC", gate_x(cascode), cascode.gate.center().y, c3_lower["PC"])
    smalls.append((ph.place("p", MRDYP), "VDDA", "ready_b", "vg1"))
    ph.to_rail(mirror_rails)
    for column in mirror_diode:
        rect(top, "met1", column.left, column.top, column.right, mirror_gate.top)
    wiring.drop("p1", mirror_gate.center().x, mirror_gate.center().y, c3_lower["p1"])
    wiring.strap("c", mirror_out, ph.level(mirror))
    wiring.drop("c", mirror_out[0].center().x, ph.level(mirror), c3_lower["c"], on="met2")
    for device, source, drain, gate in smalls:
        for column, net in zip(device.columns, (source, drain)):
            if net == "VDDA":
                ph.to_rail([column])
            else:
                wiring.drop(net, column.center().x, column.center().y, c3_lower[net])
        wiring.drop(gate, gate_x(device), device.gate.center().y, c3_lower[gate])

    # EXTENT, WELL AND TAPS
    rows = (n1, n2, n3, pl, ph)
    inner = max(max(row.x for row in rows) - dbu(GAP) + gap + ring + dbu(WELL_OVERLAP) + dbu(WELL_SPACE),
                caps_x + caps_width + dbu(COLLECTOR) + pitch)
    width = inner + ring
    guard_ring(top, "p", db.Box(0, 0, width, height), ring)
    for y in (ptap_s3, ptap_s2, ptap_c1, ptap_s1):
        tap(top, "p", db.Box(ring, y, width - ring, y + ring))
    well = rect(top, "nwell", ring + dbu(WELL_SPACE), well_bottom, width - ring - dbu(WELL_SPACE), well_top)
    nring = well.enlarged(-dbu(WELL_OVERLAP), -dbu(WELL_OVERLAP))
    guard_ring(top, "n", nring, ring)
    tap(top, "n", db.Box(nring.left + ring, ntap_s4, nring.right - ring, ntap_s4 + ring))
    for row, bottom, upper in ((n1, ptap_c1, ptap_s1), (n3, ptap_s3, ptap_s2)):
        for x in row.dividers:
            tap(top, "p", db.Box(x, bottom + ring, x + ring, upper), metal=False)
    label(top, "met1", "VSSA", width // 2, ring // 2)
    label(top, "met1", "VDDA", width // 2, vdda_y)

    # SPINES AND PLATES
    for net, x in spine_x.items():
        wiring.spine(net, x, caps_y + dbu(MIM_MARGIN) if net == "b" else None)
    ground_x = caps_x + caps_width + dbu(COLLECTOR)
    wiring.wire("VSSA", "met4", ground_x, caps_y + caps_height, ground_x, height - ring // 2)
    wiring.via("VSSA", ground_x, height - ring // 2, "met1", "met4")
    pad = rect(top, "met3", ground_x - 250, height - ring // 2 - 250, ground_x + 250, height - ring // 2 + 250)
    wiring.note("met3", pad, "VSSA")

    # X
    xs = wiring.tracks.pop(("IIN", x_land))
    strip = rect(top, "met3", min(xs) - strap, x_land - strap, max(xs) + strap, caps_y + dbu(MIM_MARGIN) // 2)
    wiring.note("met3", strip, "IIN")
    label(top, "met3", "IIN", (min(xs) + max(xs)) // 2, x_land)

    # UNUSED PORT
    # NC reaches no device here, so it is a lone labelled pad that the level above can land on.
    pad = rect(top, "met3", width - ring - clear - 2 * strap, vhold_y - strap, width - ring - clear, vhold_y + strap)
    wiring.note("met3", pad, "NC")
    label(top, "met3", "NC", pad.center().x, pad.center().y)

    wiring.finish(set(C1_TRACKS + C3_UPPER + C3_SHARED + C3_LOWER + C4_TRACKS + PORTS_ON_TRACKS))


def render(layout, path):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 200, 420)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ocb2")
    caps, caps_width, caps_height = capacitors(layout)
    draw(top, caps, caps_width, caps_height)
    gds = ROOT / "build" / "layout" / "ocb2.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    render(layout, ROOT / "doc" / "layout_ocb2.png")


if __name__ == "__main__":
    main()
