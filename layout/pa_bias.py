# ============================================================================
# pa_bias.py    IREF mirror and HBT references, drawn
# ============================================================================

from kit import LAYERS, Block, db, lanes

# Mirror drains, one strip for two fingers: 9 for XMN1 (A), 11 for XMN2 (B).
# No two A strips touch, and the two centroids lie 0.1 strip apart.
MIRROR_DRAINS = "ABABABBABABBABBABABA"

CASCODE_Y = 6.0
PMOS_ROWS = [27.0, 34.0, 41.0]
NPN_Y     = 10.0
NPN_X     = [114.0 + 8.0 * k for k in range(7)]
DRIVER_X  = 190.0

# ---------------------------------------------------------------------------
# Reference emitter paths
# ---------------------------------------------------------------------------
# Extraction is capacitance only, so the vias in series with each ballast must
# match the output array's by construction. An output pair reaches its vee
# strap through 5.1 ohm of vias (9 Via1, then 12 a level and two TopVia1),
# which each of its units at half the pair's current sees as 10.2 ohm. A
# reference unit gets 10.1 ohm and XQD 5.1 ohm, as a driver unit drawn on
# the same stacks would. The ballasts' ground ends stay on Metal1.
VIA_OHMS  = 9.0                         # Via1 and Via2, the kit's ITF
UNIT      = {"ballast": 2.0, "emitter": (4, 2), "stack": 2, "drop": 0.8}
DRIVER    = {"ballast": 4.0, "emitter": (3, 2), "stack": 5, "drop": 1.6}
BALLAST_Y = 0.78                        # rppd contact on the emitter side


def draw_pa_bias():
    b = Block("pa_bias")

    # ---- substrate tie ----------------------------------------------------
    b.pcell("ptap1", -1.0, -2.5, w="200u", l="1u")
    tie_y = -2.0

    # ---- IREF mirror, interdigitated --------------------------------------
    drains = {"A": "nref1", "B": "nref2"}
    strips = ["gnd", "gnd"]
    for d in MIRROR_DRAINS:
        strips += [drains[d], "gnd"]
    strips.append("gnd")
    gates = ["gnd"] + ["iref"] * 40 + ["gnd"]
    mirror = b.mos("nmos", 0.0, 0.0, 84.0, 2.0, 42, strips,
                   lanes(2.0, ["gnd", "nref1", "nref2"]), gates, tie="gnd")

    gnd_y = sum(mirror.lanes["gnd"]) / 2
    b.hwire("Metal2", -1.0, 0.0, gnd_y)
    b.vwire("Metal2", -1.0, gnd_y, tie_y)
    b.via(-1.0, tie_y, "Metal1", "Metal2")

    # ---- cascodes -----------------------------------------------------------
    c1 = b.mos("nmos", 10.0, CASCODE_Y, 288.0, 0.5, 18,
               ["nref1" if i % 2 == 0 else "iref" for i in range(19)],
               lanes(16.0, ["nref1", "iref"]), ["iref"] * 18)
    c2 = b.mos("nmos", 30.0, CASCODE_Y, 352.0, 0.5, 22,
               ["nref2" if i % 2 == 0 else "vbp" for i in range(23)],
               lanes(16.0, ["nref2", "vbp"]), ["iref"] * 22)
    b.hwire("Metal1", c1.gate_centre(17), c2.gate_centre(0), c1.gate_y, 0.26)

    for x in (12.0, 20.0):
        _jumper(b, x, mirror.lanes["nref1"], c1.lanes["nref1"])
    for x in (32.0, 40.0):
        _jumper(b, x, mirror.lanes["nref2"], c2.lanes["nref2"])

    # iref: mirror gates, cascode gates, XMN1C drain
    b.vwire("Metal3", 24.0, mirror.gate_y, c1.gate_y)
    b.via(24.0, mirror.gate_y, "Metal1", "Metal3")
    b.via(24.0, _mid(c1.lanes["iref"]), "Metal2", "Metal3")
    b.via(24.0, c1.gate_y, "Metal1", "Metal3")
    b.label("Metal3", "iref", 24.0, CASCODE_Y + 8.0)

    # cascode row ties
    for x in (7.5, 27.5, 52.0):
        b.pcell("ptap1", x - 0.5, CASCODE_Y, w="1u", l="16u")
        b.vwire("Metal3", x, gnd_y, CASCODE_Y + 8.0)
        b.via(x, gnd_y, "Metal2", "Metal3")
        b.via(x, CASCODE_Y + 8.0, "Metal1", "Metal3")

    # ---- PMOS references ----------------------------------------------------
    b.box("NWell", -2.0, 24.0, 147.0, 48.0)
    for y in (24.5, 46.5):
        b.pcell("ntap1", -1.0, y, w="146u", l="1u")
        b.hwire("Metal2", -1.5, 10.0, y + 0.5)
        for x in (0.0, 5.0, 10.0):
            b.via(x, y + 0.5, "Metal1", "Metal2")
    b.vwire("Metal2", -1.5, 25.0, 47.0)
    b.label("Metal2", "vdd", -1.5, 36.0)

    rows = []
    for y in PMOS_ROWS[:2]:
        row = [b.mos("pmos", x, y, 320.0, 0.5, 80,
                     ["vdd" if i % 2 == 0 else "vb_drv" for i in range(81)],
                     lanes(4.0, ["vdd", "vb_drv"]), ["vbp"] * 80)
               for x in (0.0, 75.0)]
        for net in ("vdd", "vb_drv"):
            b.box("Metal2", row[0].right - 0.1, row[0].lanes[net][0],
                  row[1].left + 0.1, row[0].lanes[net][1])
        b.hwire("Metal1", row[0].gate_centre(79), row[1].gate_centre(0), row[0].gate_y, 0.26)
        b.hwire("Metal2", -1.5, 0.0, _mid(row[0].lanes["vdd"]))
        rows.append(row)
    diode = b.mos("pmos", 20.0, PMOS_ROWS[2], 128.0, 0.5, 32,
                  ["vdd" if i % 2 == 0 else "vbp" for i in range(33)],
                  lanes(4.0, ["vdd", "vbp"]), ["vbp"] * 32)
    b.hwire("Metal2", -1.5, 20.0, _mid(diode.lanes["vdd"]))

    # vbp: XMN2C drain, diode, every PMOS gate
    top_vbp = diode.gate_y
    b.vwire("Metal3", 45.0, _mid(c2.lanes["vbp"]), top_vbp)
    b.via(45.0, _mid(c2.lanes["vbp"]), "Metal2", "Metal3")
    for row in rows:
        b.via(45.0, row[0].gate_y, "Metal1", "Metal3")
    b.via(45.0, _mid(diode.lanes["vbp"]), "Metal2", "Metal3")
    b.via(45.0, diode.gate_y, "Metal1", "Metal3")
    b.label("Metal3", "vbp", 45.0, 25.0)

    # vb_drv between the rows
    b.vwire("Metal3", 60.0, _mid(rows[0][0].lanes["vb_drv"]), _mid(rows[1][0].lanes["vb_drv"]))
    for row in rows:
        b.via(60.0, _mid(row[0].lanes["vb_drv"]), "Metal2", "Metal3")

    # ---- HBT references -------------------------------------------------------
    top_bus, base_bus = NPN_Y + 6.0, NPN_Y - 5.0
    for x in NPN_X:
        _npn_with_ballast(b, x, top_bus, base_bus, UNIT, tie_y)
    b.hwire("Metal1", 109.0, NPN_X[-1], top_bus, 0.6)
    b.hwire("Metal1", 109.0, NPN_X[-1], base_bus, 0.6)
    b.vwire("Metal1", 109.0, base_bus, top_bus, 0.6)
    b.label("Metal1", "vb_out", 109.0, NPN_Y)

    # driver reference, diode-connected on its own loop
    _npn_with_ballast(b, DRIVER_X, top_bus, base_bus, DRIVER, tie_y)
    b.hwire("Metal1", DRIVER_X, DRIVER_X + 5.0, top_bus, 0.6)
    b.hwire("Metal1", DRIVER_X, DRIVER_X + 5.0, base_bus, 0.6)
    b.vwire("Metal1", DRIVER_X + 5.0, base_bus, top_bus, 0.6)
    vd_y = _mid(rows[0][0].lanes["vb_drv"])
    b.hwire("Metal2", rows[0][1].right, DRIVER_X + 5.0, vd_y, 0.8)
    b.vwire("Metal3", DRIVER_X + 5.0, top_bus, vd_y)
    b.via(DRIVER_X + 5.0, vd_y, "Metal2", "Metal3")
    b.via(DRIVER_X + 5.0, top_bus, "Metal1", "Metal3")
    b.label("Metal3", "vb_drv", DRIVER_X + 5.0, 20.0)

    b.label("Metal1", "gnd", 50.0, tie_y)
    _report(b)
    return b


def _npn_with_ballast(b, x, top_bus, base_bus, path, tie_y):
    """Diode-connected npn13G2 over its rppd ballast; collector and base run to the buses."""
    width = path["ballast"]
    npn = b.npn13g2(x, NPN_Y)
    b.box("Metal1", x - 0.925, npn["collector_y"] - 0.12, x + 0.925, top_bus)
    b.box("Metal1", x - 0.975, npn["base_y"] + 0.12, x + 0.975, base_bus)
    b.pcell("rppd", x - width / 2, 0.0, w="%gu" % width, l="0.5u", b=0)
    b.vwire("Metal3", x, BALLAST_Y, NPN_Y, path["drop"])
    b.via(x, NPN_Y, "Metal2", "Metal3", *path["emitter"])
    b.via(x, BALLAST_Y, "Metal1", "Metal3", path["stack"])
    b.box("Metal1", x - width / 2 + 0.02, -0.43, x + width / 2 - 0.02, tie_y)


def _report(b):
    """Print the vias in series with each reference ballast, counted on the drawn cuts."""
    units = [("XQR%d" % (i + 1), x, UNIT) for i, x in enumerate(NPN_X)]
    units.append(("XQD", DRIVER_X, DRIVER))
    for name, x, path in units:
        half = path["ballast"] / 2
        emitter = _cuts(b, "Via2", x - half, NPN_Y - 0.5, x + half, NPN_Y + 0.5)
        stack = [_cuts(b, via, x - half, BALLAST_Y - 0.15, x + half, BALLAST_Y + 0.15)
                 for via in ("Via1", "Via2")]
        ohms = sum(VIA_OHMS / count for count in [emitter] + stack)
        print("pa_bias: %-5s emitter %d Via2, ballast %d Via1 and %d Via2, %.1f ohm in series "
              "with the %g um rppd" % (name, emitter, stack[0], stack[1], ohms, path["ballast"]))


def _cuts(b, via, x1, y1, x2, y2):
    index = b.layout.find_layer(*LAYERS[via])
    window = db.Region(db.DBox(x1, y1, x2, y2).to_itype(b.layout.dbu))
    return db.Region(b.top.begin_shapes_rec(index)).merged().inside(window).count()


def _jumper(b, x, lane_from, lane_to):
    b.vwire("Metal3", x, _mid(lane_from), _mid(lane_to))
    b.via(x, _mid(lane_from), "Metal2", "Metal3")
    b.via(x, _mid(lane_to), "Metal2", "Metal3")


def _mid(span):
    return (span[0] + span[1]) / 2
