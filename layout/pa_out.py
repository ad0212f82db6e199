# ============================================================================
# pa_out.py    Output pair array and trim replica, drawn
# ============================================================================

from kit import Block, lanes

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
# Two rows of 16 pair cells face each other across the collector channel.
# The top row is the bottom row mirrored about the channel's centre line, so
# every cell is drawn once in the bottom row's frame. A spacer at the centre
# carries the feeds that join the two rows.
COLUMNS    = 16
PITCH      = 22.0
SPACER     = 8.0
LENGTH     = COLUMNS * PITCH + SPACER
CHANNEL    = 15.0               # channel centre line
TOP_ROW    = 2 * CHANNEL        # active row of the top row

# Replica cells, point-symmetric about the array's centre
REPLICA    = {0: (1, 5, 9, 13), 1: (2, 6, 10, 14)}

# ---------------------------------------------------------------------------
# Pair cell, bottom row frame (y = 0 at the active row, channel above)
# ---------------------------------------------------------------------------
COLUMN_X   = (6.75, 15.25)      # xqp / xkp column and xqn / xkn column
DUMMY_Y    = -7.6
LANE       = 2.3                # side lanes beside each column
EMITTER    = 0.9                # emitter line, inward of lane B
TAP        = 1.6                # xqn base tap, outward of its column
BALLAST_Y  = -22.9              # rppd body bottom edge
MIM_X      = 1.87
MIM_Y      = -30.26             # top edge 5 um below the lower base bus
MIM_SIDE   = 18.26
EP_X       = 0.5                # top plate stack, left edge of the cell
EN_X       = 21.3               # bottom plate stack, right edge of the cell
PLATE_Y    = -20.3

# collector stacks and the replica collector line
NEAR_Y     = 2.0
FAR_Y      = 20.0
REP_Y      = CHANNEL
JOG_Y      = 5.0

# base buses on Metal5 between the actives and the dummies
BASE_Y     = {"base_p": -2.2, "base_n": -6.7}
BASE_W     = 0.5
BASE_END   = (6.25, 4.85)       # bus ends past the first and last taps

# outer strip
VEE_STACK  = -32.9
REP_STACK  = -41.8
REP_B_Y    = -39.6
VEE_BAND   = (-34.3, -20.3)
REP_BAND   = (-44.3, -39.3)
TIE_Y      = -46.3

# channel, bottom row frame
NEAR_BUS   = (1.0, 11.0)         # clear of the MIM plates below
FAR_BUS    = (19.0, 29.0)


class Frame:
    """Local coordinates of one row; the top row is mirrored in y."""

    def __init__(self, block, y0, flip):
        self.b = block
        self.x0 = 0.0
        self.y0 = y0
        self.flip = flip

    def at(self, x0):
        self.x0 = x0
        return self

    def x(self, x):
        return self.x0 + x

    def y(self, y):
        return self.y0 - y if self.flip else self.y0 + y

    def box(self, layer, x1, y1, x2, y2):
        self.b.box(layer, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.b.via(self.x(x), self.y(y), bottom, top, columns, rows)

    def pcell(self, name, x, y, **params):
        self.b.pcell(name, self.x(x), self.y(y), mirror=self.flip, **params)

    def npn(self, x, y):
        self.b.npn13g2(self.x(x), self.y(y), mirror=self.flip)

    def label(self, layer, text, x, y):
        self.b.label(layer, text, self.x(x), self.y(y))


def column_x(k):
    return k * PITCH + (SPACER if k >= COLUMNS // 2 else 0.0)


def draw_pa_out():
    b = Block("pa_out")
    rows = [Frame(b, 0.0, False), Frame(b, TOP_ROW, True)]

    # ---- pair cells ---------------------------------------------------------
    for r, frame in enumerate(rows):
        near = "col_p" if r == 0 else "col_n"
        for k in range(COLUMNS):
            replica = k in REPLICA[r]
            _pair(frame.at(column_x(k)), replica, near)

    # ---- row buses ------------------------------------------------------------
    for frame in rows:
        frame.at(0.0)
        for y in BASE_Y.values():
            frame.hwire("Metal5", BASE_END[0], LENGTH - BASE_END[1], y, BASE_W)
        frame.hwire("Metal3", -6.5, LENGTH, REP_B_Y, 0.6)
        frame.box("TopMetal2", 0.0, VEE_BAND[0], LENGTH, VEE_BAND[1])
        frame.box("TopMetal2", 0.0, REP_BAND[0], LENGTH, REP_BAND[1])
        b.pcell("ptap1", -1.7, frame.y(TIE_Y) - 0.5, w="%gu" % (LENGTH + 1.7), l="1u")

    # ---- collector buses and the replica collector line between them ------------
    # Metal2 keeps it far from the buses; Metal4 takes it over the spacer's base links.
    spacer = column_x(COLUMNS // 2) - SPACER
    b.hwire("Metal2", -3.5, spacer - 1.0, REP_Y, 1.0)
    b.hwire("Metal2", spacer + SPACER + 1.0, LENGTH - 20.0, REP_Y, 1.0)
    b.hwire("Metal4", spacer - 1.0, spacer + SPACER + 1.0, REP_Y, 1.0)
    for x in (spacer - 1.0, spacer + SPACER + 1.0):
        b.via(x, REP_Y, "Metal2", "Metal4")
    b.box("TopMetal2", 0.0, NEAR_BUS[0], LENGTH, NEAR_BUS[1])
    b.box("TopMetal2", 0.0, FAR_BUS[0], LENGTH, FAR_BUS[1])

    # ---- centre feeds ---------------------------------------------------------------
    _centre(b, rows)

    # ---- replica switch and rep_on inverter -----------------------------------------
    _switch(b, rows)
    return b


def _pair(f, replica, near):
    """One pa_out_pair: actives over dummies, ballasts, MIM, stubs to the buses."""
    for side, xc in zip("pn", COLUMN_X):
        out = -1 if side == "p" else 1
        lane_a = xc + out * LANE
        lane_b = xc - out * LANE
        f.npn(xc, 0.0)
        f.npn(xc, DUMMY_Y)

        # dummy emitter onto its base, the via enclosed below the base bar
        f.box("Metal2", xc - 0.3, DUMMY_Y - 1.29, xc + 0.3, DUMMY_Y - 0.5)
        f.box("Via1", xc - 0.095, DUMMY_Y - 1.235, xc + 0.095, DUMMY_Y - 1.045)
        f.box("Metal1", xc - 0.3, DUMMY_Y - 1.45, xc + 0.3, DUMMY_Y - 1.02)

        # bases
        if replica:
            _replica_bases(f, xc, lane_a)
        elif side == "p":
            f.box("Metal1", xc - 0.3, BASE_Y["base_p"] - 0.3, xc + 0.3, -1.02)
            f.via(xc, BASE_Y["base_p"], "Metal1", "Metal5")
            f.box("Metal2", xc - 0.3, DUMMY_Y, xc + 0.3, BASE_Y["base_n"])
            f.via(xc, BASE_Y["base_n"], "Metal2", "Metal5")
        else:
            tap = xc + out * TAP
            f.box("Metal1", xc, -1.26, tap + 0.15, -1.02)
            f.vwire("Metal1", tap, BASE_Y["base_n"], -1.14, 0.3)
            f.via(tap, BASE_Y["base_n"], "Metal1", "Metal5")
            f.box("Metal2", xc - 0.3, DUMMY_Y, xc + 0.3, BASE_Y["base_p"])
            f.via(xc, BASE_Y["base_p"], "Metal2", "Metal5")

        # dummy collector up lane B to the active collector
        f.box("Metal1", min(xc, lane_b), DUMMY_Y + 1.01, max(xc, lane_b), DUMMY_Y + 1.25)
        f.vwire("Metal1", lane_b, DUMMY_Y + 1.01, 1.25, 0.6)
        f.box("Metal1", min(xc, lane_b), 1.01, max(xc, lane_b), 1.25)

        # emitter to its ballast, and to its MIM plate at the cell's edge
        emitter = lane_b - out * EMITTER
        contact = BALLAST_Y + 0.78
        f.via(xc, 0.0, "Metal2", "Metal3")
        f.hwire("Metal3", xc, emitter, 0.0, 0.6)
        f.vwire("Metal3", emitter, contact, 0.0, 0.6)
        f.hwire("Metal3", emitter, lane_b, contact, 0.6)
        f.pcell("rppd", lane_b - 1.0, BALLAST_Y, w="2u", l="0.5u", b=0)
        f.via(lane_b, contact, "Metal1", "Metal3")
        plate_x = EP_X if side == "p" else EN_X
        f.hwire("Metal3", emitter, plate_x, PLATE_Y, 0.6)

        # ballast to its strap
        stack = REP_STACK if replica else VEE_STACK
        f.box("Metal1", lane_b - 0.98, stack, lane_b + 0.98, BALLAST_Y - 0.13)
        f.via(lane_b, stack, "Metal1", "TopMetal2")

        # collector: a stack into the bus above it, or a Metal3 stub across the channel
        f.box("Metal1", xc - 0.925, 1.01, xc + 0.925, NEAR_Y + 0.35)
        if not replica and (side == "p") == (near == "col_p"):
            f.via(xc, NEAR_Y, "Metal1", "TopMetal2")
        elif replica:
            # jogged onto lane B, clear of the facing cell's stub in this column
            f.via(xc, NEAR_Y, "Metal1", "Metal3")
            f.vwire("Metal3", xc, NEAR_Y, JOG_Y + 0.5, 1.0)
            f.hwire("Metal3", xc, lane_b, JOG_Y, 1.0)
            f.vwire("Metal3", lane_b, JOG_Y - 0.5, REP_Y, 1.0)
            f.via(lane_b, REP_Y, "Metal2", "Metal3")
        else:
            f.via(xc, NEAR_Y, "Metal1", "Metal3")
            f.vwire("Metal3", xc, NEAR_Y, FAR_Y, 1.0)
            f.via(xc, FAR_Y, "Metal3", "TopMetal2")

    # emitter bypass, top plate (ep) by TopMetal1 on the left, bottom plate (en) by Metal5
    f.pcell("cmim", MIM_X, MIM_Y, w="18.26u", l="18.26u")
    f.via(EP_X, PLATE_Y, "Metal3", "TopMetal1")
    f.box("TopMetal1", EP_X - 0.95, PLATE_Y - 0.95, MIM_X + 0.75, PLATE_Y + 0.95)
    f.via(EN_X, PLATE_Y, "Metal3", "Metal5")
    f.box("Metal5", MIM_X + MIM_SIDE + 0.3, PLATE_Y - 0.5, EN_X + 0.35, PLATE_Y + 0.5)


def _replica_bases(f, xc, lane_a):
    """Both replica bases down to the rep_b line in the outer strip, on Metal1."""
    f.box("Metal1", min(xc, lane_a), -1.26, max(xc, lane_a), -1.02)
    f.vwire("Metal1", lane_a, REP_B_Y, -1.14, 0.6)
    f.via(lane_a, REP_B_Y, "Metal1", "Metal3", 2, 1)
    f.box("Metal1", xc - 0.975, DUMMY_Y - 1.6, xc + 0.975, DUMMY_Y - 1.02)
    f.vwire("Metal1", xc, REP_B_Y, DUMMY_Y - 1.6, 0.6)
    f.via(xc, REP_B_Y, "Metal1", "Metal3", 2, 1)


def _centre(b, rows):
    """Spacer feeds: base links on Metal2, port labels."""
    left = column_x(COLUMNS // 2) - SPACER
    bottom, top = rows

    # The straps of the two rows are not linked here. A narrow link across the
    # spacer would drop several mV between the rows and upset the replica
    # ratio, so each row's strap carries its own label and the macro's ground
    # plane joins them.

    # base links across the channel, narrow and on Metal2 to keep them off the collector buses
    for net, x in (("base_p", left + 2.4), ("base_n", left + 6.4)):
        y = BASE_Y[net]
        b.vwire("Metal2", x, bottom.y(y), top.y(y), 0.6)
        for row in rows:
            b.via(x, row.y(y), "Metal2", "Metal5")

    # ports, at the centre of each bus
    centre = LENGTH / 2
    b.label("Metal5", "base_p", centre, BASE_Y["base_p"])
    b.label("Metal5", "base_n", centre, BASE_Y["base_n"])
    b.label("TopMetal2", "col_p", centre, sum(NEAR_BUS) / 2)
    b.label("TopMetal2", "col_n", centre, sum(FAR_BUS) / 2)
    for row in rows:
        b.label("TopMetal2", "vee", centre, row.y(sum(VEE_BAND) / 2))
        b.label("TopMetal2", "vee_rep", centre, row.y(sum(REP_BAND) / 2))


def _switch(b, rows):
    """xsw, xpd and the rep_on inverter at the left end, with the rep and rep_b joins."""
    bottom, top = rows

    b.label("Metal2", "rep", -3.0, REP_Y)

    # rep_b: replica base lines joined at the end
    b.vwire("Metal2", -6.0, bottom.y(REP_B_Y), top.y(REP_B_Y), 0.6)
    for row in rows:
        b.via(-6.0, row.y(REP_B_Y), "Metal2", "Metal3")

    # gnd: both substrate ties
    b.vwire("Metal1", -1.2, bottom.y(TIE_Y), top.y(TIE_Y), 0.8)
    b.label("Metal1", "gnd", LENGTH / 2, TIE_Y)

    # xsw, 40 fingers of 10 um, body on vb_out
    x, y = -32.0, 12.0
    b.box("NWell", x - 2.0, y - 4.4, -9.8, y + 11.6)
    b.pcell("ntap1", x - 1.0, y - 3.8, w="21u", l="1u")
    sw = b.mos("pmos", x, y, 400.0, 0.13, 40,
               ["vb_out" if i % 2 == 0 else "rep_b" for i in range(41)],
               lanes(10.0, ["vb_out", "rep_b"]), ["rep_g"] * 40)
    vb_y = sum(sw.lanes["vb_out"]) / 2
    b.hwire("Metal2", x - 3.0, x, vb_y, 0.8)
    b.vwire("Metal2", x - 3.0, y - 3.3, vb_y, 0.8)
    b.hwire("Metal2", x - 3.0, x + 4.0, y - 3.3, 0.6)
    for tap_x in (x - 0.5, x + 1.5, x + 3.5):
        b.via(tap_x, y - 3.3, "Metal1", "Metal2")
    b.label("Metal2", "vb_out", x - 3.0, y)
    rep_b_y = sum(sw.lanes["rep_b"]) / 2
    b.hwire("Metal2", sw.right, -6.0, rep_b_y, 0.8)

    # rep_g: gate strap out past the device
    gate_x = -10.0
    b.hwire("Metal1", sw.gates[-1], gate_x, sw.gate_y, 0.28)
    b.via(gate_x, sw.gate_y, "Metal1", "Metal2")

    # xpd, replica bases to ground while rep_on is low
    pd = b.mos("nmos", -22.0, 26.0, 2.0, 0.13, 1, ["rep_b", "gnd"], [("rep_b", 0.8, 1.2)],
               ["rep_g"], bottom=True)
    b.vwire("Metal2", pd.strips[0], rep_b_y, 27.0, 0.3)
    b.vwire("Metal1", pd.gate_centre(0), sw.gate_y, pd.gate_y, 0.26)

    # rep_on inverter
    n = b.mos("nmos", -18.0, 26.0, 1.0, 0.13, 1, ["gnd", "rep_g"], [("rep_g", 0.3, 0.7)], ["rep_on"])
    b.box("NWell", -19.5, 30.2, -15.5, 36.0)
    p = b.mos("pmos", -18.0, 31.0, 2.0, 0.13, 1, ["vdd", "rep_g"], [("rep_g", 0.8, 1.2)],
              ["rep_on"], bottom=True)
    b.pcell("ntap1", -18.5, 34.3, w="2u", l="1u")
    b.box("Metal1", p.strips[0] - 0.08, 33.0, p.strips[0] + 0.08, 34.4)
    b.label("Metal1", "vdd", -17.5, 34.8)
    b.vwire("Metal1", n.gate_centre(0), n.gate_y, p.gate_y, 0.26)
    b.via(n.gate_centre(0), 29.0, "Metal1", "Metal3")
    b.hwire("Metal3", -25.0, n.gate_centre(0), 29.0, 0.6)
    b.label("Metal3", "rep_on", -25.0, 29.0)

    out_x = -16.8
    b.hwire("Metal2", n.right, out_x, 26.5, 0.4)
    b.hwire("Metal2", p.right, out_x, 32.0, 0.4)
    b.vwire("Metal2", out_x, 24.0, 32.0, 0.4)
    b.hwire("Metal2", out_x, gate_x, 24.0, 0.4)
    b.vwire("Metal2", gate_x, sw.gate_y, 24.0, 0.4)

    # ground for xpd and xin, tied to the array's substrate strap
    b.pcell("ptap1", -20.6, 26.0, w="1u", l="1u")
    b.hwire("Metal1", pd.strips[1], n.strips[0], 26.5, 0.3)
    b.vwire("Metal1", -20.1, 24.8, 26.5, 0.3)
    b.hwire("Metal1", -20.1, -1.2, 24.8, 0.3)
