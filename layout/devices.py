import klayout.db as db

GRID = 5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "polyres": (66, 13),
    "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES IN DBU
CUT = 170                    # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360             # 0.19 um spacing, ct.2
SD = 600                     # diffusion beyond each gate
ENDCAP = 130
GATE_GAP = 300               # diffusion edge to gate bar
BAR = 330                    # gate bar: licon and 0.08 um of poly each side
LICON_END = 200              # first diffusion licon from the diffusion's end
IMPLANT = 125
LVT_MARGIN = 180
TAP_LICON_END = 120

# VIAS: cut layer, cut, pad below, pad above, metal above
VIAS = {"met1": ("via", 150, 320, 320, "met2"), "met2": ("via2", 200, 370, 330, "met3"),
        "met3": ("via3", 200, 380, 330, "met4")}


def dbu(um):
    """Micrometres to database units on the 5 nm grid."""
    return GRID * round(um * 1000 / GRID)


def snap(value):
    return GRID * (value // GRID)


def put(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def rect(cell, layer, x1, y1, x2, y2):
    return put(cell, layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire between two points."""
    half = width // 2
    if y1 == y2:
        return rect(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + width - half)
    assert x1 == x2, "wires run straight"
    return rect(cell, layer, x1 - half, min(y1, y2) - half, x1 + width - half, max(y1, y2) + half)


def label(cell, metal, text, x, y):
    cell.shapes(cell.layout().layer(*LABELS[metal])).insert(db.Text(text, db.Trans(x, y)))


def cuts(cell, layer, area, size, pitch):
    """Square cuts at pitch, centred in area; at least one. Returns the box round them."""
    counts = [max(1, (extent - size) // pitch + 1) for extent in (area.width(), area.height())]
    x0 = snap(area.left + (area.width() - (counts[0] - 1) * pitch - size) // 2)
    y0 = snap(area.bottom + (area.height() - (counts[1] - 1) * pitch - size) // 2)
    placed = [rect(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
              for i in range(counts[0]) for j in range(counts[1])]
    whole = db.Box()
    for box in placed:
        whole += box
    return whole


def via(cell, x, y, bottom="met1", top="met2"):
    """A via stack centred on (x, y), with pads on every metal it passes. Returns the pads as (metal, box)."""
    layer, pads = bottom, []
    while layer != top:
        cut, size, lower, upper, above = VIAS[layer]
        rect(cell, cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        pads.append((layer, rect(cell, layer, x - lower // 2, y - lower // 2, x + lower // 2, y + lower // 2)))
        pads.append((above, rect(cell, above, x - upper // 2, y - upper // 2, x + upper // 2, y + upper // 2)))
        layer = above
    return pads


# TRANSISTORS


class Mosfet:
    """What a drawn transistor offers to wiring: its diffusion, S/D columns and gate contacts, all met1."""

    def __init__(self, diff, columns, gates):
        self.diff, self.columns, self.gates = diff, columns, gates
        self.gate = gates[0]

    def column_x(self, index):
        return self.columns[index].center().x


def mosfet(cell, kind, x, y, w, l, fingers=1, gate="below", lvt=False, split=False, stack=False):
    """A transistor with vertical fingers, its diffusion's lower left corner at (x, y); sizes in dbu.

    Columns alternate source and drain from the left. w is the sum over parallel fingers, or each
    finger's width in a stack, which has contacts only at its ends, so that its fingers are devices in
    series. split gives each finger a gate contact of its own."""
    height = w if stack else w // fingers
    assert height * (1 if stack else fingers) == w and height % GRID == 0, f"finger width of {w}/{fingers} dbu is off the grid"
    length = fingers * l + (fingers + 1) * SD
    diff = rect(cell, "diff", x, y, x + length, y + height)
    put(cell, "nsdm" if kind == "n" else "psdm", diff.enlarged(IMPLANT, IMPLANT))
    if lvt:
        put(cell, "lvtn", diff.enlarged(LVT_MARGIN, LVT_MARGIN))

    # S/D COLUMNS
    columns = []
    for index in range(fingers + 1):
        left = x + index * (l + SD)
        if stack and 0 < index < fingers:
            columns.append(None)
            continue
        if height >= 2 * LICON_END + CUT:
            bottom, top = y + LICON_END, y + height - LICON_END
        else:
            bottom = snap(y + (height - CUT) // 2)
            top = bottom + CUT
        column = db.Box(left + (SD - CUT) // 2, bottom, left + (SD + CUT) // 2, top)
        licons = cuts(cell, "licon", column, CUT, LICON_PITCH)
        li = put(cell, "li", licons.enlarged(0, 80))
        mcons = cuts(cell, "mcon", li, CUT, MCON_PITCH)
        columns.append(put(cell, "met1", mcons.enlarged(60, 60)))

    # GATES
    if gate == "below":
        bar_bottom = y - GATE_GAP - BAR
    else:
        bar_bottom = y + height + GATE_GAP
    spans = []
    for index in range(fingers):
        left = x + SD + index * (l + SD)
        poly_bottom = bar_bottom if gate == "below" else y - ENDCAP
        poly_top = y + height + ENDCAP if gate == "below" else bar_bottom + BAR
        rect(cell, "poly", left, poly_bottom, left + l, poly_top)
        spans.append((left, left + l))
    if not split:
        spans = [(spans[0][0], spans[-1][1])]
    gates = []
    for left, right in spans:
        widen = max(0, snap((BAR - (right - left) + GRID) // 2))
        bar = rect(cell, "poly", left - widen, bar_bottom, right + widen, bar_bottom + BAR)
        gates.append(gate_contacts(cell, bar))
    return Mosfet(diff, columns, gates)


def gate_contacts(cell, bar):
    """Poly licons along a gate bar, each with npc round it, then li, mcon and met1."""
    licons = cuts(cell, "licon", bar.enlarged(-80, -80), CUT, LICON_PITCH)
    put(cell, "npc", licons.enlarged(100, 100))
    li = put(cell, "li", licons.enlarged(80, 80))
    mcons = cuts(cell, "mcon", li, CUT, MCON_PITCH)
    return put(cell, "met1", mcons.enlarged(60, 60))


def common_centroid(first, second):
    """A symmetric order of first 'A' and second 'B', interleaved as evenly as the counts allow."""
    assert first % 2 == 0 or second % 2 == 0, "two odd counts have no symmetric order"
    wanted = {"A": first // 2, "B": second // 2}
    half = []
    for _ in range(sum(wanted.values())):
        lag = {name: (half.count(name) + 0.5) / count for name, count in wanted.items() if half.count(name) < count}
        half.append(min(lag, key=lag.get))
    return half + ["A"] * (first % 2) + ["B"] * (second % 2) + half[::-1]


# TAPS


def tap(cell, kind, box, metal=True):
    """A tap strip on box: 'n' for an n-well tap, 'p' for a substrate tap. Returns the met1, or the li."""
    put(cell, "tap", box)
    put(cell, "nsdm" if kind == "n" else "psdm", box.enlarged(IMPLANT, IMPLANT))
    along_x = box.width() >= box.height()
    inner = box.enlarged(-TAP_LICON_END, 0) if along_x else box.enlarged(0, -TAP_LICON_END)
    cuts(cell, "licon", inner, CUT, LICON_PITCH)
    li = put(cell, "li", box)
    if not metal:
        return li
    inner = li.enlarged(-60, 0) if along_x else li.enlarged(0, -60)
    cuts(cell, "mcon", inner, CUT, MCON_PITCH)
    return put(cell, "met1", box)


def guard_ring(cell, kind, outer, width):
    """Four tap strips inside outer, with met1 on each. Returns the inner edge of the ring."""
    inner = outer.enlarged(-width, -width)
    tap(cell, kind, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    tap(cell, kind, db.Box(outer.left, inner.top, outer.right, outer.top))
    tap(cell, kind, db.Box(outer.left, inner.bottom, inner.left, inner.top))
    tap(cell, kind, db.Box(inner.right, inner.bottom, outer.right, inner.top))
    return inner


# MIM CAPACITOR


def mim_unit(cell, x, y, size, band=None):
    """A cap_mim_m3_1 plate of size x size dbu at (x, y). Returns (top plate met4, bottom plate met3).

    band contacts the top plate through a met4 strip of that height across its middle, rather than
    through met4 over the whole plate."""
    capm = rect(cell, "capm", x, y, x + size, y + size)
    bottom = put(cell, "met3", capm.enlarged(500, 500))
    inner = capm.enlarged(-200, -200)
    if band is not None:
        middle = capm.center().y
        inner = db.Box(inner.left, middle - band // 2, inner.right, middle + band - band // 2)
    top = put(cell, "met4", inner)
    cuts(cell, "via3", inner.enlarged(-300, -300), 200, 600)
    return top, bottom


# POLY RESISTOR


def resistor(cell, x, y, length):
    """A res_high_po of 0.35 um, its body from x to x + length along y. Returns the (left, right) met1 heads.

    The heads are those of the kit's 0.35 um cell: a 2 um licon bar in a 2.16 um poly head."""
    body = rect(cell, "polyres", x, y - 175, x + length, y + 175)
    rect(cell, "poly", x - 2080, y - 175, x + length + 2080, y + 175)
    rect(cell, "psdm", x - 2190, y - 285, x + length + 2190, y + 285)
    rect(cell, "npc", x - 2175, y - 270, x + length + 2175, y + 270)
    rect(cell, "rpm", x - 2280, y - 635, x + length + 2280, y + 635)
    heads = []
    for start, step in ((body.left, -1), (body.right, 1)):
        rect(cell, "licon", start, y - 95, start + step * 2000, y + 95)
        li = rect(cell, "li", start - step * 80, y - 175, start + step * 2080, y + 175)
        cuts(cell, "mcon", li.enlarged(-60, 0), CUT, MCON_PITCH)
        heads.append(rect(cell, "met1", start - step * 55, y - 125, start + step * 2050, y + 125))
    return heads
