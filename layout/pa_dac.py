# ============================================================================
# pa_dac.py    5-bit current-steering trim DAC, drawn
# ============================================================================

from kit import Block, lanes

# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------
# Every unit is 64u/0.5u in 16 fingers. The 15 by 9 core holds 134 units and
# one dummy, inside a ring of dummies. Each group but the 71-unit fill is
# point-symmetric about the core's centre, so all bits share one centroid.
NETS       = ["src_f", "src_h", "src0", "src1", "src2", "src3", "src4"]
UNITS      = {"src_f": 71, "src_h": 1, "src0": 2, "src1": 4, "src2": 8, "src3": 16, "src4": 32}
CORE_COLS  = 15
CORE_ROWS  = 9
CELL_PITCH = 15.5
ROW_PITCH  = 11.5
TRACK_Y    = 5.2           # first channel track above a row
TRACK_STEP = 0.6
TAP_Y      = 9.5           # NWell tie above a row
TRUNK_X    = (CORE_COLS + 2) * CELL_PITCH + 1.0

# ---------------------------------------------------------------------------
# Switches, gate lines, inverters and dump load
# ---------------------------------------------------------------------------
SWITCH_X   = 276.0
OUT_BUS_X  = 351.0
DUMP_COL_X = 353.0
DUMP_BUS_X = 388.0
SWITCH_Y   = -14.0
SWITCH_ROW = 8.0
SIGNALS    = ["gnd", "trim_on", "trim_b", "code0", "code0_b", "code1", "code1_b",
              "code2", "code2_b", "code3", "code3_b", "code4", "code4_b"]
SIGNAL_X   = 390.0
INVERTER_X = 405.0
INVERTER_Y = -24.0
INVERTER_STEP = 14.0
VDD_BUS_Y  = -6.0
GND_BUS_Y  = -100.0
NPN_X      = [356.0 + 8.0 * k for k in range(4)]
NPN_Y      = -72.0

# switch row: source net, output-switch gate, dump-switch gate, fingers of each
SWITCHES = [
    ("src_f", "gnd",     None,      142),
    ("src_h", "trim_on", "trim_b",  2),
    ("src0",  "code0_b", "code0",   4),
    ("src1",  "code1_b", "code1",   8),
    ("src2",  "code2_b", "code2",   16),
    ("src3",  "code3_b", "code3",   32),
    ("src4",  "code4_b", "code4",   64),
]
INVERTERS = [("trim_on", "trim_b")] + [("code%d" % k, "code%d_b" % k) for k in range(5)]


def unit_map():
    """Net of each core unit, keyed by (column, row); None is a dummy."""
    centre = (CORE_COLS // 2, CORE_ROWS // 2)
    half = [(c, r) for r in range(CORE_ROWS) for c in range(CORE_COLS)
            if (r, c) < (centre[1], centre[0])]
    pairs = {net: UNITS[net] // 2 for net in NETS if net != "src_h"}
    total = sum(pairs.values())
    given = dict.fromkeys(pairs, 0)
    placed = {centre: "src_h"}
    for step, (c, r) in enumerate(half[:total]):
        net = max(pairs, key=lambda n: pairs[n] * (step + 1) / total - given[n])
        given[net] += 1
        placed[(c, r)] = placed[(CORE_COLS - 1 - c, CORE_ROWS - 1 - r)] = net
    # the fill's odd unit faces the core's one dummy
    c, r = half[total]
    placed[(c, r)] = "src_f"
    placed[(CORE_COLS - 1 - c, CORE_ROWS - 1 - r)] = None
    return placed


def draw_pa_dac():
    b = Block("pa_dac")
    units = unit_map()
    cols, rows = CORE_COLS + 2, CORE_ROWS + 2
    right = cols * CELL_PITCH

    # ---- unit array -------------------------------------------------------
    b.box("NWell", -1.0, -1.0, right, rows * ROW_PITCH - 0.5)
    for r in range(rows):
        y = r * ROW_PITCH
        for c in range(cols):
            x = c * CELL_PITCH
            net = units.get((c - 1, r - 1)) if 0 < c < cols - 1 and 0 < r < rows - 1 else None
            if net is None:
                b.mos("pmos", x, y, 64.0, 0.5, 16, ["vdd"] * 17, [("vdd", 0.6, 1.4)],
                      ["vdd"] * 16, tie="vdd")
                continue
            cell = b.mos("pmos", x, y, 64.0, 0.5, 16,
                         ["vdd" if i % 2 == 0 else net for i in range(17)],
                         [("vdd", 0.6, 1.4), (net, 2.6, 3.4)], ["vbp"] * 16)
            jumper_x = x + 7.0
            track_y = y + TRACK_Y + TRACK_STEP * NETS.index(net)
            b.vwire("Metal3", jumper_x, y + 3.0, track_y)
            b.via(jumper_x, y + 3.0, "Metal2", "Metal3")
            b.via(jumper_x, track_y, "Metal2", "Metal3")

        # supply lane, NWell tie and its strap
        b.hwire("Metal2", -4.0, right - CELL_PITCH + 14.38, y + 1.0, 0.8)
        b.pcell("ntap1", -1.0, y + TAP_Y, w="%gu" % (right - 1.0), l="1u")
        b.hwire("Metal2", -4.0, 10.0, y + TAP_Y + 0.5, 0.6)
        for x in (0.0, 5.0, 10.0):
            b.via(x, y + TAP_Y + 0.5, "Metal1", "Metal2")

        if 0 < r < rows - 1:
            gate_y = y + 4.36
            b.hwire("Metal1", -2.0, right - CELL_PITCH, gate_y, 0.28)
            b.via(-2.0, gate_y, "Metal1", "Metal3")
            for k, net in enumerate(NETS):
                b.hwire("Metal2", 0.0, TRUNK_X + k, y + TRACK_Y + TRACK_STEP * k)

    b.vwire("Metal2", -4.0, VDD_BUS_Y, (rows - 1) * ROW_PITCH + TAP_Y + 0.5)
    b.vwire("Metal3", -2.0, ROW_PITCH + 4.36, (rows - 2) * ROW_PITCH + 4.36)
    b.label("Metal3", "vbp", -2.0, ROW_PITCH * 3)
    b.label("Metal2", "vdd", -4.0, ROW_PITCH * 3)

    # ---- trunks ----------------------------------------------------------
    top_track = (rows - 2) * ROW_PITCH + TRACK_Y
    for k, net in enumerate(NETS):
        x = TRUNK_X + k
        src_y = SWITCH_Y - SWITCH_ROW * k + 1.0
        b.vwire("Metal3", x, src_y, top_track + TRACK_STEP * k, 0.5)
        for r in range(1, rows - 1):
            b.via(x, r * ROW_PITCH + TRACK_Y + TRACK_STEP * k, "Metal2", "Metal3")
        b.via(x, src_y, "Metal2", "Metal3")

    # ---- steering switches ---------------------------------------------------
    low = SWITCH_Y - SWITCH_ROW * (len(SWITCHES) - 1)
    b.box("NWell", SWITCH_X - 1.5, low - 1.0, DUMP_BUS_X - 0.5, SWITCH_Y + 7.0)
    for k, (net, out_gate, dump_gate, fingers) in enumerate(SWITCHES):
        y = SWITCH_Y - SWITCH_ROW * k
        width = 4.0 * fingers
        out = b.mos("pmos", SWITCH_X, y, width, 0.13, fingers,
                    [net if i % 2 == 0 else "vb_out" for i in range(fingers + 1)],
                    [(net, 0.6, 1.4), ("vb_out", 2.6, 3.4)], [out_gate] * fingers)
        b.hwire("Metal2", TRUNK_X + k, SWITCH_X, y + 1.0)
        b.hwire("Metal2", out.right, OUT_BUS_X, y + 3.0, 0.8)
        b.via(OUT_BUS_X, y + 3.0, "Metal2", "Metal3")
        _gate_line(b, out, out.right + 0.6, out_gate)

        if dump_gate is not None:
            dump = b.mos("pmos", DUMP_COL_X, y, width, 0.13, fingers,
                         [net if i % 2 == 0 else "dump" for i in range(fingers + 1)],
                         [(net, 0.6, 1.4), ("dump", 2.6, 3.4)], [dump_gate] * fingers,
                         bottom=True)
            b.hwire("Metal2", out.right, DUMP_COL_X, y + 1.0)
            b.hwire("Metal2", dump.right, DUMP_BUS_X, y + 3.0, 0.8)
            b.via(DUMP_BUS_X, y + 3.0, "Metal2", "Metal3")
            _gate_line(b, dump, dump.right + 0.6, dump_gate)

        # NWell tie between rows
        b.pcell("ntap1", SWITCH_X - 1.0, y + 5.0, w="%gu" % (DUMP_BUS_X - SWITCH_X - 1.0), l="1u")
        b.via(SWITCH_X - 0.5, y + 5.5, "Metal1", "Metal3")
    b.vwire("Metal3", SWITCH_X - 0.5, low + 5.5, VDD_BUS_Y)
    b.via(SWITCH_X - 0.5, VDD_BUS_Y, "Metal3", "Metal4")

    b.vwire("Metal3", OUT_BUS_X, low + 3.0, SWITCH_Y + 3.0, 0.5)
    b.label("Metal3", "vb_out", OUT_BUS_X, SWITCH_Y + 3.0)

    # ---- gate lines --------------------------------------------------------
    for j, name in enumerate(SIGNALS):
        b.vwire("Metal3", SIGNAL_X + j, GND_BUS_Y if name == "gnd" else _lowest(name),
                _highest(name))
    b.via(SIGNAL_X, GND_BUS_Y, "Metal3", "Metal4")
    for j, name in enumerate(SIGNALS):
        if name in ("trim_on", "code0", "code1", "code2", "code3", "code4"):
            b.label("Metal3", name, SIGNAL_X + j, _highest(name))

    # ---- switch drivers ---------------------------------------------------------
    for i, (name_in, name_out) in enumerate(INVERTERS):
        _inverter(b, INVERTER_X, INVERTER_Y - INVERTER_STEP * i, name_in, name_out)
    last = INVERTER_Y - INVERTER_STEP * (len(INVERTERS) - 1)
    b.vwire("Metal3", INVERTER_X + 4.0, GND_BUS_Y, INVERTER_Y - 2.0)
    b.via(INVERTER_X + 4.0, GND_BUS_Y, "Metal3", "Metal4")
    b.vwire("Metal3", INVERTER_X + 5.0, last + 10.0, VDD_BUS_Y)
    b.via(INVERTER_X + 5.0, VDD_BUS_Y, "Metal3", "Metal4")

    # ---- dump load ----------------------------------------------------------------
    top_bus, base_bus = NPN_Y + 6.0, NPN_Y - 5.0
    tie_y = NPN_Y - 12.0
    b.pcell("ptap1", NPN_X[0] - 6.0, tie_y - 0.5, w="34u", l="1u")
    for x in NPN_X:
        npn = b.npn13g2(x, NPN_Y)
        b.box("Metal1", x - 0.925, npn["collector_y"] - 0.12, x + 0.925, top_bus)
        b.box("Metal1", x - 0.975, npn["base_y"] + 0.12, x + 0.975, base_bus)
        b.pcell("rppd", x - 1.0, NPN_Y - 10.0, w="2u", l="0.5u", b=0)
        b.vwire("Metal3", x, NPN_Y - 9.22, NPN_Y)
        b.via(x, NPN_Y, "Metal2", "Metal3")
        b.via(x, NPN_Y - 9.22, "Metal1", "Metal3")
        b.box("Metal1", x - 0.98, NPN_Y - 10.43, x + 0.98, tie_y)
    b.hwire("Metal1", NPN_X[0] - 4.0, DUMP_BUS_X, top_bus, 0.6)
    b.hwire("Metal1", NPN_X[0] - 4.0, NPN_X[-1], base_bus, 0.6)
    b.vwire("Metal1", NPN_X[0] - 4.0, base_bus, top_bus, 0.6)
    b.vwire("Metal3", DUMP_BUS_X, top_bus, SWITCH_Y + 3.0, 0.5)
    b.via(DUMP_BUS_X, top_bus, "Metal1", "Metal3")
    b.via(NPN_X[0] - 5.0, tie_y, "Metal1", "Metal4")
    b.vwire("Metal4", NPN_X[0] - 5.0, tie_y, GND_BUS_Y)

    # ---- supply buses ---------------------------------------------------------------
    b.hwire("Metal4", -4.0, INVERTER_X + 5.0, VDD_BUS_Y, 1.0)
    b.via(-4.0, VDD_BUS_Y, "Metal2", "Metal4")
    b.hwire("Metal4", NPN_X[0] - 5.0, INVERTER_X + 4.0, GND_BUS_Y, 1.0)
    b.label("Metal4", "gnd", SIGNAL_X - 2.0, GND_BUS_Y)
    return b


def _gate_line(b, m, x, name):
    """Gate strap out to its gate line on Metal4."""
    b.hwire("Metal1", m.gates[-1], x, m.gate_y, 0.28)
    b.via(x, m.gate_y, "Metal1", "Metal4")
    line = SIGNAL_X + SIGNALS.index(name)
    b.hwire("Metal4", x, line, m.gate_y)
    b.via(line, m.gate_y, "Metal3", "Metal4")


def _switch_gate_ys(name):
    ys = []
    for k, (_, out_gate, dump_gate, _) in enumerate(SWITCHES):
        y = SWITCH_Y - SWITCH_ROW * k
        if out_gate == name:
            ys.append(y + 4.36)
        if dump_gate == name:
            ys.append(y - 0.36)
    return ys


def _inverter_ys(name):
    ys = []
    for i, (name_in, name_out) in enumerate(INVERTERS):
        y = INVERTER_Y - INVERTER_STEP * i
        if name == name_in:
            ys.append(y + 3.5)
        if name == name_out:
            ys.append(y + 1.0)
    return ys


def _lowest(name):
    return min(_switch_gate_ys(name) + _inverter_ys(name))


def _highest(name):
    return max(_switch_gate_ys(name) + _inverter_ys(name))


def _inverter(b, x, y, name_in, name_out):
    """NMOS under PMOS, gates joined on Metal1, drains by a Metal3 jumper."""
    b.pcell("ptap1", x - 0.5, y - 2.5, w="2u", l="1u")
    n = b.mos("nmos", x, y, 2.0, 0.13, 1, ["gnd", name_out], [(name_out, 0.8, 1.2)], [name_in])
    b.box("Metal1", n.strips[0] - 0.08, y - 1.9, n.strips[0] + 0.08, y)
    b.hwire("Metal1", x - 0.3, x + 4.0, y - 2.0, 0.5)
    b.via(x + 4.0, y - 2.0, "Metal1", "Metal3")

    b.box("NWell", x - 1.0, y + 4.3, x + 3.0, y + 11.0)
    p = b.mos("pmos", x, y + 5.0, 4.0, 0.13, 1, ["vdd", name_out], [(name_out, 1.8, 2.2)],
              [name_in], bottom=True)
    b.pcell("ntap1", x - 0.5, y + 9.5, w="2u", l="1u")
    b.box("Metal1", p.strips[0] - 0.08, y + 9.0, p.strips[0] + 0.08, y + 9.9)
    b.hwire("Metal1", x - 0.3, x + 5.0, y + 10.0, 0.5)
    b.via(x + 5.0, y + 10.0, "Metal1", "Metal3")

    gate_x = n.gate_centre(0)
    b.box("Metal1", gate_x - 0.13, n.gate_y - 0.14, gate_x + 0.13, p.gate_y + 0.14)
    drain_x = n.strips[1]
    b.vwire("Metal3", drain_x, y + 1.0, y + 7.0)
    b.via(drain_x, y + 1.0, "Metal2", "Metal3")
    b.via(drain_x, y + 7.0, "Metal2", "Metal3")

    b.hwire("Metal1", SIGNAL_X + SIGNALS.index(name_in), gate_x, y + 3.5, 0.26)
    b.via(SIGNAL_X + SIGNALS.index(name_in), y + 3.5, "Metal1", "Metal3")
    b.hwire("Metal2", SIGNAL_X + SIGNALS.index(name_out), x, y + 1.0)
    b.via(SIGNAL_X + SIGNALS.index(name_out), y + 1.0, "Metal2", "Metal3")
