import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from devices import BAR, GATE_GAP, SD, dbu, guard_ring, label, mosfet, rect, snap, tap, via, wire

ROOT = Path(__file__).resolve().parents[1]

# DEVICE SIZES (W um, L um, fingers)
UNIT = (64, 20, 4)              # xmin0-3 and xmout, 16 um fingers within a tap's reach
CASCODE = (40, 2, 4)            # xmic0-3 and xmoc
CANCEL = (4.30, 16, 1)          # xmcana*, xmcanb* and xmcand*
CANCEL_SERIES = 5               # devices in each cancel string
CANCEL_STRINGS = 3
CANCEL_CASCODE = (4, 1, 1)      # xmcanc
CASCODE_DIODE = (1, 4, 1)       # xmpcd
CASCODE_SINK = (4, 16, 1)       # xmpcsink
NCAS_SOURCE = (8, 8, 1)         # xmncsrc
NCAS_CASCODE = (8, 1, 1)        # xmnccas
NCAS_DIODE = (0.42, 10, 1)      # xmncd
SWITCH = (1, 0.15, 1)           # xmsum and xmdump
PULL = (1, 0.5, 1)              # xmgoff, xmpcoff and xmncoff

# FLOORPLAN (um)
RING = 0.5                      # every tap strip
CLEAR = 0.5                     # tap or wire to a gate bar
ROW_GAP = 1.0
COLUMN_GAP = 2.0                # between 4:1 units
STRING_GAP = 0.8                # between cancel strings, end to end
WELL_SPACE = 0.4                # n-well edge to substrate taps
WELL_OVERLAP = 0.3              # n-well edge to its own taps
WIRE = 0.4                      # straps and risers
COLUMNS = ["dummy", "ina0", "ina1", "outa", "ina2", "ina3", "dummy"]  # by drain net, A A B A A


def size(device):
    width, length, fingers = device
    assert fingers == 1 or device in (UNIT, CASCODE), "only the 4:1 units and their cascodes have fingers"
    return dbu(width), dbu(length), fingers


def span(device):
    _, length, fingers = size(device)
    return fingers * length + (fingers + 1) * SD


def tie(cell, device, rail_x):
    """Short a dummy: every column onto its gate strip, and the strip out to a rail."""
    gate = device.gate
    for column in device.columns:
        rect(cell, "met1", column.left, min(column.bottom, gate.bottom), column.right, max(column.top, gate.top))
    edges = [rail_x] + [x for column in device.columns for x in (column.left, column.right)]
    rect(cell, "met1", min(edges), gate.bottom, max(edges), gate.top)


def nearest(columns, x, farthest=False):
    """The x of the column nearest to x (or farthest from it)."""
    order = sorted(columns, key=lambda column: abs(column.center().x - x), reverse=farthest)
    return order[0].center().x


def draw(top):
    ring, clear, gap, strap = dbu(RING), dbu(CLEAR), dbu(ROW_GAP), dbu(WIRE)
    gate_depth = GATE_GAP + BAR
    unit_w, unit_l, unit_f = size(UNIT)
    casc_w, casc_l, casc_f = size(CASCODE)
    unit_span, casc_span = span(UNIT), span(CASCODE)
    pitch = snap(max(unit_span, casc_span) + dbu(COLUMN_GAP))
    row_n_height = max(size(device)[0] for device in (CANCEL_CASCODE, CASCODE_SINK, NCAS_DIODE, PULL))
    row_s_height = max(size(device)[0] for device in (PULL, CASCODE_DIODE, SWITCH, NCAS_CASCODE, NCAS_SOURCE))

    # VERTICAL PLAN
    cancel_w, cancel_l, _ = size(CANCEL)
    string_y = ring + clear
    lu_tap = string_y + cancel_w + gate_depth + clear
    row_n = lu_tap + ring + clear + gate_depth
    separator = row_n + row_n_height + gap + gap
    well_bottom = separator + ring + dbu(WELL_SPACE)
    ntap_bottom = well_bottom + dbu(WELL_OVERLAP)
    row_s = ntap_bottom + ring + gap
    cs_tap = row_s + row_s_height + gate_depth + clear
    row_c = cs_tap + ring + clear + gate_depth
    source_bar = row_c + casc_w // casc_f + clear
    uc_tap = source_bar + strap + clear
    row_u = uc_tap + ring + clear + gate_depth
    ntap_top = row_u + unit_w // unit_f + gap
    well_top = ntap_top + ring + dbu(WELL_OVERLAP)
    height = well_top + dbu(WELL_SPACE) + ring

    # 4:1 UNITS AND CASCODES
    well_left = ring + dbu(WELL_SPACE)
    ntap_left = well_left + dbu(WELL_OVERLAP)
    x0 = ntap_left + ring + gap
    units, cascodes = [], []
    for index in range(len(COLUMNS)):
        base = x0 + index * pitch
        units.append(mosfet(top, "p", base + snap((pitch - unit_span) // 2), row_u, unit_w, unit_l, unit_f, lvt=True))
        cascodes.append(mosfet(top, "p", base + snap((pitch - casc_span) // 2), row_c, casc_w, casc_l, casc_f, lvt=True))
    output = cascodes[COLUMNS.index("outa")]
    steer_x = nearest(output.columns[1::2], output.diff.center().x)

    # ROW OF SMALL PMOS
    boundary = x0 + pitch
    pull_w, pull_l, _ = size(PULL)
    goff = mosfet(top, "p", boundary - SD - pull_l - SD // 2, row_s, pull_w, pull_l, gate="above")
    pcoff = mosfet(top, "p", goff.diff.right + gap, row_s, pull_w, pull_l, gate="above")
    diode_w, diode_l, _ = size(CASCODE_DIODE)
    pcd = mosfet(top, "p", pcoff.diff.right + gap, row_s, diode_w, diode_l, gate="above", lvt=True)
    switch_w, switch_l, _ = size(SWITCH)
    pair = mosfet(top, "p", steer_x - SD - switch_l - SD // 2, row_s, 2 * switch_w, switch_l, 2, "above", split=True)

    # ROW OF SMALL NMOS
    canc_w, canc_l, _ = size(CANCEL_CASCODE)
    canc = mosfet(top, "n", steer_x - SD - canc_l - SD // 2, row_n, canc_w, canc_l, lvt=True)
    sink_w, sink_l, _ = size(CASCODE_SINK)
    pcsink = mosfet(top, "n", canc.diff.left - gap - span(CASCODE_SINK), row_n, sink_w, sink_l, lvt=True)
    ncd_w, ncd_l, _ = size(NCAS_DIODE)
    ncd = mosfet(top, "n", canc.diff.right + gap, row_n, ncd_w, ncd_l, lvt=True)
    ncoff = mosfet(top, "n", ncd.diff.right + gap, row_n, pull_w, pull_l)
    bridge_x = snap((ncd.column_x(1) + ncoff.column_x(0)) // 2)
    nccas_w, nccas_l, _ = size(NCAS_CASCODE)
    nccas = mosfet(top, "p", bridge_x - SD // 2, row_s, nccas_w, nccas_l, gate="above", lvt=True)
    ncsrc_w, ncsrc_l, _ = size(NCAS_SOURCE)
    ncsrc = mosfet(top, "p", nccas.diff.right + gap, row_s, ncsrc_w, ncsrc_l, gate="above", lvt=True)
    assert pcd.diff.right + gap < pair.diff.left and pair.diff.right + gap < nccas.diff.left, "row S overlaps"
    assert pcsink.diff.left > ring + gap, "the cascode-gate sink runs past the ring"
    pad_x = ncsrc.diff.right + 2 * gap

    # CANCEL STRINGS
    # One row of strings end to end, centred under the steering column, with a dummy string at each end.
    string_span = CANCEL_SERIES * cancel_l + (CANCEL_SERIES + 1) * SD
    string_pitch = string_span + dbu(STRING_GAP)
    count = CANCEL_STRINGS + 2
    strings_x = max(ring + gap, snap(steer_x - (count * string_pitch - dbu(STRING_GAP)) // 2))
    strings = []
    for index in range(count):
        x = strings_x + index * string_pitch
        if index in (0, count - 1):
            strings.append(mosfet(top, "n", x, string_y, CANCEL_SERIES * cancel_w, cancel_l, CANCEL_SERIES, "above", lvt=True))
        else:
            strings.append(mosfet(top, "n", x, string_y, cancel_w, cancel_l, CANCEL_SERIES, "above", lvt=True, stack=True))
    dummy_strings, active = strings[::count - 1], strings[1:-1]

    # WELL AND TAPS
    # The block is as wide as its widest row.
    pmos_right = max(x0 + len(COLUMNS) * pitch, pad_x + strap + gap)
    nmos_right = max(device.diff.right for device in (strings[-1], pcsink, canc, ncd, ncoff)) + gap
    width = max(pmos_right + ring + dbu(WELL_OVERLAP) + dbu(WELL_SPACE), nmos_right) + ring
    ntap_right = width - ntap_left
    guard_ring(top, "p", db.Box(0, 0, width, height), ring)
    tap(top, "p", db.Box(ring, lu_tap, width - ring, lu_tap + ring), metal=False)
    tap(top, "p", db.Box(ring, separator, width - ring, separator + ring))
    rect(top, "nwell", well_left, well_bottom, width - well_left, well_top)
    guard_ring(top, "n", db.Box(ntap_left, ntap_bottom, ntap_right, ntap_top + ring), ring)
    for y in (cs_tap, uc_tap):
        tap(top, "n", db.Box(ntap_left + ring, y, ntap_right - ring, y + ring), metal=False)

    # Strips between the columns keep every unit within the latch-up reach of a tap, however tall it is drawn.
    for index in range(1, len(COLUMNS)):
        x = x0 + index * pitch
        for bottom, top_y in ((cs_tap + ring, uc_tap), (uc_tap + ring, ntap_top)):
            tap(top, "n", db.Box(x - ring // 2, bottom, x + ring // 2, top_y), metal=False)
    label(top, "met1", "VSSA", width // 2, ring // 2)
    label(top, "met1", "VDDA", width // 2, ntap_top + ring // 2)

    # DUMMIES
    for index, rail in ((0, ntap_left + ring // 2), (-1, ntap_right - ring // 2)):
        tie(top, units[index], rail)
        tie(top, cascodes[index], rail)
    for string in dummy_strings:
        tie(top, string, string.column_x(0))
        for column in string.columns:
            rect(top, "met1", column.left, 0, column.right, column.bottom)

    # UNIT AND CASCODE WIRING
    unit_mid = row_u + unit_w // unit_f // 2
    casc_mid = row_c + casc_w // casc_f // 2
    bar_y = source_bar + strap // 2
    iin_y = units[1].gate.center().y
    pcas_y = cascodes[1].gate.center().y
    for index, name in enumerate(COLUMNS):
        if name == "dummy":
            continue
        unit, cascode = units[index], cascodes[index]
        for column in unit.columns[::2]:
            rect(top, "met1", column.left, column.bottom, column.right, ntap_top + ring // 2)
        drains = unit.columns[1::2]
        for column in drains:
            via(top, column.center().x, unit_mid)
        wire(top, "met2", drains[0].center().x, unit_mid, drains[-1].center().x, unit_mid, strap)
        riser = nearest(drains, unit.diff.center().x)
        wire(top, "met2", riser, unit_mid, riser, bar_y, strap)
        via(top, riser, bar_y)

        sources = cascode.columns[::2]
        for column in sources:
            rect(top, "met1", column.left, column.bottom, column.right, source_bar + strap)
        rect(top, "met1", min(sources[0].left, riser - strap // 2), source_bar,
             max(sources[-1].right, riser + strap // 2), source_bar + strap)
        label(top, "met1", name, riser, bar_y)
        drains = cascode.columns[1::2]
        for column in drains:
            via(top, column.center().x, casc_mid)
        wire(top, "met2", drains[0].center().x, casc_mid, drains[-1].center().x, casc_mid, strap)
        if name != "outa":
            iin_x = nearest(drains, riser, farthest=True)
            wire(top, "met2", iin_x, casc_mid, iin_x, iin_y, strap)
            via(top, iin_x, iin_y)

    # STRING ENDS AND GATES
    string_mid = active[0].columns[-1].center().y
    for string in active:
        ground = string.columns[0]
        rect(top, "met1", ground.left, 0, ground.right, ground.top)
        via(top, string.column_x(-1), string_mid)
    nb_strap = rect(top, "met1", active[0].gate.left, active[0].gate.bottom, active[-1].gate.right, active[0].gate.top)
    label(top, "met1", "NB", nb_strap.center().x, nb_strap.center().y)

    # SUBSTRATE AND WELL RAILS
    for device in (goff, pcoff, pcd):
        column = device.columns[0]
        rect(top, "met1", column.left, ntap_bottom, column.right, column.top)
    column = ncsrc.columns[1]
    rect(top, "met1", column.left, ntap_bottom, column.right, column.top)
    for column in (pcsink.columns[0], ncd.columns[0], ncoff.columns[1]):
        rect(top, "met1", column.left, column.bottom, column.right, separator + ring)

    # IIN
    iin = units[1].gate
    rect(top, "met1", boundary - strap // 2, iin.bottom, units[-2].gate.right, iin.top)
    label(top, "met1", "IIN", iin.center().x, iin_y)
    goff_drain = goff.columns[1].center()
    wire(top, "met2", boundary, iin_y, boundary, goff_drain.y, strap)
    via(top, boundary, iin_y)
    via(top, boundary, goff_drain.y)

    # POWER-DOWN PULL-UPS
    rect(top, "met1", goff.gate.left, goff.gate.bottom, pcoff.gate.right, goff.gate.top)
    label(top, "met1", "PD_B", goff.gate.center().x, goff.gate.center().y)

    # PCAS
    pcas = cascodes[1].gate
    pcoff_drain = pcoff.columns[1].center()
    rect(top, "met1", pcoff_drain.x - strap // 2, pcas.bottom, cascodes[-2].gate.right, pcas.top)
    label(top, "met1", "pcas", pcas.center().x, pcas_y)
    via(top, pcoff_drain.x, pcoff_drain.y)
    wire(top, "met2", pcoff_drain.x, pcoff_drain.y, pcoff_drain.x, pcas_y, strap)
    via(top, pcoff_drain.x, pcas_y)
    drain = pcd.columns[1]
    rect(top, "met1", drain.left, drain.bottom, drain.right, pcd.gate.top)
    rect(top, "met1", pcd.gate.left, pcd.gate.bottom, drain.right, pcd.gate.top)
    diode_y = pcd.gate.center().y
    via(top, drain.center().x, diode_y)
    wire(top, "met2", drain.center().x, diode_y, drain.center().x, pcas_y, strap)
    via(top, drain.center().x, pcas_y)
    sink_drain = pcsink.columns[1].center()
    wire(top, "met2", sink_drain.x, pcas_y, sink_drain.x, sink_drain.y, strap)
    via(top, sink_drain.x, pcas_y)
    via(top, sink_drain.x, sink_drain.y)

    # NB TO THE CASCODE-GATE SINK
    nb_x = pcsink.gate.center().x
    assert nb_strap.left + strap < nb_x < nb_strap.right - strap, "the cascode-gate sink lies beyond the strings' gates"
    wire(top, "met2", nb_x, nb_strap.center().y, nb_x, pcsink.gate.center().y, strap)
    via(top, nb_x, nb_strap.center().y)
    via(top, nb_x, pcsink.gate.center().y)

    # STEERING
    canc_drain = canc.columns[1].center()
    wire(top, "met2", steer_x, casc_mid, steer_x, canc_drain.y, strap)
    via(top, steer_x, pair.columns[1].center().y)
    via(top, steer_x, canc_drain.y)
    label(top, "met2", "steer", steer_x, (pair.gate.top + pcas_y) // 2)
    for column, name in ((pair.columns[0], "SUM"), (pair.columns[2], "DUMP")):
        rect(top, "met1", column.left, row_s - gap + clear, column.right, column.top)
        label(top, "met1", name, column.center().x, row_s - gap + clear + 150)
    for gate, name in zip(pair.gates, ("SIGS_B", "SIGS")):
        label(top, "met1", name, gate.center().x, gate.center().y)

    # CANA
    source = canc.columns[0].center()
    ends = [string.column_x(-1) for string in active] + [source.x]
    via(top, source.x, source.y)
    wire(top, "met2", source.x, source.y, source.x, string_mid, strap)
    wire(top, "met2", min(ends), string_mid, max(ends), string_mid, strap)
    label(top, "met2", "cana", source.x, string_mid)

    # NCAS
    bridge = row_n + max(ncd_w, pull_w) + clear
    rect(top, "met1", ncd.columns[1].left, bridge, ncoff.columns[0].right, bridge + strap)
    for column in (ncd.columns[1], ncoff.columns[0]):
        rect(top, "met1", column.left, column.bottom, column.right, bridge + strap)
    rect(top, "met1", canc.gate.left, canc.gate.bottom, ncd.columns[1].right, canc.gate.top)
    rect(top, "met1", ncd.columns[1].left, canc.gate.bottom, ncd.columns[1].right, ncd.columns[1].top)
    label(top, "met1", "ncas", bridge_x, bridge + strap // 2)
    nccas_drain = nccas.columns[0].center()
    via(top, bridge_x, nccas_drain.y)
    wire(top, "met2", bridge_x, nccas_drain.y, bridge_x, bridge + strap // 2, strap)
    via(top, bridge_x, bridge + strap // 2)
    label(top, "met1", "PD", ncoff.gate.center().x, ncoff.gate.center().y)

    # NCAS SOURCE
    low = row_s - gap + clear
    left, right = nccas.columns[1], ncsrc.columns[0]
    for column in (left, right):
        rect(top, "met1", column.left, low, column.right, column.top)
    rect(top, "met1", left.left, low, right.right, low + strap)
    label(top, "met1", "ncsrc", (left.center().x + right.center().x) // 2, low + strap // 2)
    label(top, "met1", "PC", nccas.gate.center().x, nccas.gate.center().y)
    label(top, "met1", "PB", ncsrc.gate.center().x, ncsrc.gate.center().y)

    # UNUSED PORT
    # NC reaches no device here, so it is a lone labelled pad that the level above can land on.
    rect(top, "met1", pad_x, low, pad_x + strap, low + strap)
    label(top, "met1", "NC", pad_x + strap // 2, low + strap // 2)


def render(layout, path):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().bbox()
    width = 1200
    view.save_image(str(path), width, max(240, round(width * box.height() / box.width()) + 40))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mirror4")
    draw(top)
    gds = ROOT / "build" / "layout" / "mirror4.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    render(layout, ROOT / "doc" / "layout_mirror4.png")


if __name__ == "__main__":
    main()
