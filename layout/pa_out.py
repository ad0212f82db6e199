# ============================================================================
# pa_out.py    Output pair array and trim replica, drawn
# ============================================================================

from kit import Block, lanes

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
# One pair cell a column, at the least pitch the deck allows. It checks nBuLay
# spacing (NBL.b, NBL.c) only on drawn or NWell-derived nBuLay, which the fixed
# npn13G2 has neither of, so Act.b (0.21 um between the cells' Activ) sets the
# pitch and the cells' pSD outlines overlap by 0.19 um.
COLUMNS    = 28
PITCH      = 6.51
REPLICA    = (1, 5, 9, 13, 18, 22, 26)
LEFT       = -3.35                      # cell outline of column 0
RIGHT      = (COLUMNS - 1) * PITCH + 3.35
LENGTH     = RIGHT - LEFT

# ---------------------------------------------------------------------------
# Column, y = 0 on the centre line between the collector buses
# ---------------------------------------------------------------------------
# The top half (xkp over xqp, col_p) is drawn in the frame below. The bottom
# half (xqn over xkn, col_n) is its point reflection about the column's
# centre, so each base lane serves one net down the whole column. The actives
# stand just clear of the ballast, and each collector bus covers its dummy row
# and the collector half of its active row.
#
# The dummy is mirrored, so the two collector bars face each other across the
# cells' common edge. A Metal1 strap joins them and one stack rises from its
# middle, 2.6 um from either emitter. With a stack on each bar, the dummy's
# Metal2 pad stood 0.26 um from its emitter, which is the other side's base,
# and the extraction gave each collector 1.6 fF more to the other base.
ROW        = 2.7                        # xqp outline, just clear of the ballast
ACTIVE_Y   = ROW + 3.33                 # emitters of xqp and xqn
DUMMY_Y    = ACTIVE_Y + 2 * 3.78        # emitters of xkp and xkn, collector down
TOP        = DUMMY_Y + 3.33             # xkp outline, the array's top edge
SETBACK    = 2.5                        # bus edge to strap
GAP        = 2 * (4.78 + SETBACK)       # between the collector buses
BUS_W      = TOP - GAP / 2
BAR        = 1.13                       # emitter to collector bar
BASE_BAR   = 1.14                       # emitter to base bar
RISER_Y    = (ACTIVE_Y + DUMMY_Y) / 2   # collector stack, between the devices
STACK_PITCH = 0.41                      # vias of a stack level, along the link
LINK_W     = 0.2                        # Metal1 between the collector bars
LANE       = 2.2                        # base lanes, either side of the column
LANE_W     = 0.2
LANE_METAL = "Metal2"
JOIN_W     = 0.4
STEPS      = [("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")]

# ---------------------------------------------------------------------------
# Middle band
# ---------------------------------------------------------------------------
# TopMetal1 straps run between the collector buses, vee split in two on the
# outside and vee_rep between, so the 4.6 um of vee against 1.64 um of vee_rep
# keeps the replica strap 2.8 times the output's resistance. The straps stand
# back from the buses because each um takes about 1.3 fF of bus fringe off
# each collector. The base buses lie in the two strap spaces, each on the
# side of its own net's collector bus, and rep_b and rep run under the vee
# straps.
VEE        = (2.48, 4.78)               # and its reflection
VEE_REP    = (-0.82, 0.82)
BASE_Y     = {"base_p": 1.65, "base_n": -1.65}
BASE_W     = 1.0
REP_B_Y    = 3.15                       # Metal5, under the upper vee strap
REP_B_W    = 0.5
REP_Y      = -3.0                       # Metal3, under the lower vee strap
REP_W      = 0.6
BALLAST_X  = 0.78                       # rppd, turned so its contacts run along y
TIE_X      = 1.06                       # its strap contact
PATCH      = (0.45, 1.65)               # Metal1 over the strap contact
STACK_X    = 1.05
STRAP_Y    = 4.0                        # output ballast stacks, in the vee straps

# ---------------------------------------------------------------------------
# Ends
# ---------------------------------------------------------------------------
TIE_W      = 1.0
TIE_GAP    = 0.4                        # pSD space to the end cells
TIE_H      = 2 * (DUMMY_Y + 2.5)
REP_B_X    = LEFT - 4.6
SW_DX      = -3.0                       # switch and inverter, left of the array
SW_DY      = -20.0

SHEET      = {"Metal4": 0.088, "TopMetal1": 0.018}


class Half:
    """One half column: the top half as drawn, the bottom half reflected."""

    def __init__(self, block, x0, flip, sign):
        self.b = block
        self.x0 = x0
        self.flip = flip
        self.sign = sign

    def x(self, x):
        return self.x0 + self.flip * self.sign * x

    def y(self, y):
        return self.sign * y

    def box(self, layer, x1, y1, x2, y2):
        self.b.box(layer, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def via(self, x, y, bottom, top, columns=1):
        self.b.via(self.x(x), self.y(y), bottom, top, columns)

    def npn(self, y, mirror=False):
        self.b.npn13g2(self.x0, self.y(y), mirror=(self.sign < 0) != mirror)

    def stack(self, y, top):
        """Via stack from Metal1 at y up to top, two vias a level.

        One via a level is about 39 ohm a stack, 1.9 ohm a side over 21
        stacks in series with the collectors, which cost 2 dB of flatness and
        3 points of PAE at slow_hot. Two in a column along the link give
        about 21 ohm. Three gave 16 ohm but 3 fF more on each collector,
        past the 200 fF that the output network absorbs."""
        rows = [y - STACK_PITCH / 2, y + STACK_PITCH / 2]
        self.box("Metal1", -0.15, rows[0] - 0.15, 0.15, rows[-1] + 0.15)
        for via, metal in STEPS:
            for row in rows:
                self.box(via, -0.095, row - 0.095, 0.095, row + 0.095)
            if metal == "Metal5":
                self.box(metal, -0.31, rows[0] - 0.2, 0.31, rows[-1] + 0.2)
            else:
                self.box(metal, -0.15, rows[0] - 0.25, 0.15, rows[-1] + 0.25)
            if metal == top:
                return
        self.box("TopVia1", -0.21, y - 0.21, 0.21, y + 0.21)
        self.box("TopMetal1", -0.95, y - 0.95, 0.95, y + 0.95)
        self.box("TopVia2", -0.45, y - 0.45, 0.45, y + 0.45)
        self.box("TopMetal2", -1.0, y - 1.0, 1.0, y + 1.0)


def column_x(k):
    return k * PITCH


def column_flip(k):
    """Odd columns are mirrored, so neighbouring lanes carry the same base."""
    return 1 if k % 2 == 0 else -1


def ballast_side(k):
    """Side of the ballast's strap contact: beside base_n's lane in one pair of
    columns, beside base_p's in the next, so the two bases see the same."""
    return column_flip(k) * (1 if (k // 2) % 2 == 0 else -1)


def draw_pa_out():
    b = Block("pa_out")

    # ---- pair cells -----------------------------------------------------------
    for k in range(COLUMNS):
        _column(b, column_x(k), column_flip(k), ballast_side(k), k in REPLICA)

    # ---- buses and straps ------------------------------------------------------
    b.box("TopMetal2", LEFT, GAP / 2, RIGHT, TOP)
    b.box("TopMetal2", LEFT, -TOP, RIGHT, -GAP / 2)
    b.box("TopMetal1", LEFT, VEE[0], RIGHT, VEE[1])
    b.box("TopMetal1", LEFT, -VEE[1], RIGHT, -VEE[0])
    b.box("TopMetal1", LEFT, VEE_REP[0], RIGHT, VEE_REP[1])
    for y in BASE_Y.values():
        b.box("Metal4", LEFT, y - BASE_W / 2, RIGHT, y + BASE_W / 2)
    b.box("Metal5", REP_B_X - 0.3, REP_B_Y - REP_B_W / 2, RIGHT, REP_B_Y + REP_B_W / 2)
    b.box("Metal3", LEFT, REP_Y - REP_W / 2, RIGHT, REP_Y + REP_W / 2)

    # ---- ports, at the centre of each bus ----------------------------------------
    centre = (LEFT + RIGHT) / 2
    b.label("TopMetal2", "col_p", centre, TOP - BUS_W / 2)
    b.label("TopMetal2", "col_n", centre, -TOP + BUS_W / 2)
    b.label("Metal4", "base_p", centre, BASE_Y["base_p"])
    b.label("Metal4", "base_n", centre, BASE_Y["base_n"])
    b.label("TopMetal1", "vee", centre, sum(VEE) / 2)
    b.label("TopMetal1", "vee", centre, -sum(VEE) / 2)
    b.label("TopMetal1", "vee_rep", centre, 0.0)
    b.label("Metal3", "rep", centre, REP_Y)
    b.label("Metal5", "rep_b", centre, REP_B_Y)

    # ---- ends -----------------------------------------------------------------------
    _ends(b)
    _switch(b)
    _report(b)
    return b


def _column(b, x0, flip, side, replica):
    """One pa_out_pair: both halves, the emitter join, ballast, lanes and taps."""
    for sign in (1, -1):
        _half(Half(b, x0, flip, sign), replica)
    lane_n = x0 + flip * LANE
    lane_p = x0 - flip * LANE

    # emitter join and base lanes, the whole column
    b.box("Metal2", x0 - JOIN_W / 2, -ACTIVE_Y, x0 + JOIN_W / 2, ACTIVE_Y)

    # Each dummy's lane carries the other base under the collector bus. An
    # output column runs its own base's lane on beside it up to the collector
    # stack, which gives each collector some coupling to its own base to
    # offset the other's. Running it on to the dummy's collector bar gave
    # 1.0 fF more of that but 0.6 fF more of collector capacitance, which the
    # collector stacks' via pairs left no room for.
    own = ACTIVE_Y - BASE_BAR if replica else RISER_Y
    b.box(LANE_METAL, lane_n - LANE_W / 2, -own, lane_n + LANE_W / 2, DUMMY_Y + BASE_BAR)
    b.box(LANE_METAL, lane_p - LANE_W / 2, -(DUMMY_Y + BASE_BAR), lane_p + LANE_W / 2, own)

    # ballast: e contact under the join, the other to the straps
    b.pcell("rppd", x0 + (BALLAST_X if side > 0 else BALLAST_X - TIE_X), -2.0, rotation=90,
            w="4u", l="0.5u", b=0)
    for k in range(9):
        b.via(x0, 0.41 * (k - 4), "Metal1", "Metal2")
    patch = sorted(x0 + side * x for x in PATCH)
    stack_x = x0 + side * STACK_X

    # Each via is 9 ohm (the kit's ITF), so output and replica ballasts reach
    # their straps through equal counts: 12 vias a level and two TopVia1,
    # as one 3 by 4 array into vee_rep or two 3 by 2 arrays into vee.
    if replica:
        b.box("Metal1", patch[0], -1.98, patch[1], 1.98)
        _ballast_stack(b, stack_x, 0.0, 4, 2)
        reach = RISER_Y + 0.25
        b.box("Metal3", x0 - 0.15, -reach, x0 + 0.15, reach)
        for x in (lane_n, lane_p):
            b.via(x, REP_B_Y, LANE_METAL, "Metal5")
    else:
        b.box("Metal1", patch[0], -STRAP_Y - 0.4, patch[1], STRAP_Y + 0.4)
        for y in (STRAP_Y, -STRAP_Y):
            _ballast_stack(b, stack_x, y, 2, 1)
        b.via(lane_n, BASE_Y["base_n"], LANE_METAL, "Metal4", 1, 2)
        b.via(lane_p, BASE_Y["base_p"], LANE_METAL, "Metal4", 1, 2)


def _ballast_stack(b, x, y, rows, top_vias):
    """Via array from the ballast's Metal1 to a TopMetal1 strap, three vias wide."""
    columns = [x - 0.41, x, x + 0.41]
    levels = [y + 0.41 * (i - (rows - 1) / 2) for i in range(rows)]
    for via in ("Via1", "Via2", "Via3", "Via4"):
        for vx in columns:
            for vy in levels:
                b.box(via, vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)
    half_x = 0.41 + 0.145
    half_y = 0.41 * (rows - 1) / 2 + 0.145
    for metal in ("Metal2", "Metal3", "Metal4"):
        b.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)
    tops = [x] if top_vias == 1 else [x - 0.42, x + 0.42]
    pad_x = max(half_x, tops[-1] - x + 0.31)
    pad_y = max(half_y, 0.31)
    b.box("Metal5", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
    for tx in tops:
        b.box("TopVia1", tx - 0.21, y - 0.21, tx + 0.21, y + 0.21)


def _half(h, replica):
    """Active and dummy of one side, with their collector strap, stack and base taps."""
    h.npn(ACTIVE_Y)
    h.npn(DUMMY_Y, mirror=True)

    # dummy emitter onto its base, the via enclosed above the base bar
    h.box("Metal2", -0.3, DUMMY_Y + 0.5, 0.3, DUMMY_Y + 1.29)
    h.box("Via1", -0.095, DUMMY_Y + 1.045, 0.095, DUMMY_Y + 1.235)
    h.box("Metal1", -0.3, DUMMY_Y + 1.02, 0.3, DUMMY_Y + 1.45)

    # base bars out to the lanes: the active's inward, the dummy's outward
    h.box("Metal1", -LANE - 0.4, ACTIVE_Y - 1.26, -0.9, ACTIVE_Y - 1.02)
    h.via(-LANE, ACTIVE_Y - BASE_BAR, "Metal1", LANE_METAL, 2)
    h.box("Metal1", 0.9, DUMMY_Y + 1.02, LANE + 0.4, DUMMY_Y + 1.26)
    h.via(LANE, DUMMY_Y + BASE_BAR, "Metal1", LANE_METAL, 2)

    # collector bars joined, up into the bus or onto the replica's own line
    h.box("Metal1", -LINK_W / 2, ACTIVE_Y + BAR, LINK_W / 2, DUMMY_Y - BAR)
    h.stack(RISER_Y, "Metal3" if replica else "TopMetal2")


def _ends(b):
    """Substrate ties at both ends, and the rep_b drop at the left."""
    for x in (LEFT - TIE_GAP - TIE_W, RIGHT + TIE_GAP):
        b.pcell("ptap1", x, -TIE_H / 2, w="%gu" % TIE_W, l="%gu" % TIE_H)
    b.label("Metal1", "gnd", LEFT - TIE_GAP - TIE_W / 2, 0.0)

    b.via(REP_B_X, REP_B_Y, "Metal2", "Metal5")


def _switch(b):
    """xsw, xpd and the rep_on inverter at the left end."""
    dx, dy = SW_DX, SW_DY

    # xsw, 40 fingers of 10 um, body on vb_out
    x, y = -32.0 + dx, 12.0 + dy
    b.box("NWell", x - 2.0, y - 4.4, -9.8 + dx, y + 11.6)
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

    # rep_b: the lane out to the drop onto the array's Metal5 line
    rep_b_y = sum(sw.lanes["rep_b"]) / 2
    b.hwire("Metal2", sw.right, REP_B_X, rep_b_y, 0.8)
    b.vwire("Metal2", REP_B_X, rep_b_y, REP_B_Y, 0.8)

    # rep_g: gate strap out past the device
    gate_x = -10.0 + dx
    b.hwire("Metal1", sw.gates[-1], gate_x, sw.gate_y, 0.28)
    b.via(gate_x, sw.gate_y, "Metal1", "Metal2")

    # xpd, replica bases to ground while rep_on is low
    pd = b.mos("nmos", -22.0 + dx, 26.0 + dy, 2.0, 0.13, 1, ["rep_b", "gnd"], [("rep_b", 0.8, 1.2)],
               ["rep_g"], bottom=True)
    b.vwire("Metal2", pd.strips[0], rep_b_y, 27.0 + dy, 0.3)
    b.vwire("Metal1", pd.gate_centre(0), sw.gate_y, pd.gate_y, 0.26)

    # rep_on inverter
    n = b.mos("nmos", -18.0 + dx, 26.0 + dy, 1.0, 0.13, 1, ["gnd", "rep_g"], [("rep_g", 0.3, 0.7)],
              ["rep_on"])
    b.box("NWell", -19.5 + dx, 30.2 + dy, -15.5 + dx, 36.0 + dy)
    p = b.mos("pmos", -18.0 + dx, 31.0 + dy, 2.0, 0.13, 1, ["vdd", "rep_g"], [("rep_g", 0.8, 1.2)],
              ["rep_on"], bottom=True)
    b.pcell("ntap1", -18.5 + dx, 34.3 + dy, w="2u", l="1u")
    b.box("Metal1", p.strips[0] - 0.08, 33.0 + dy, p.strips[0] + 0.08, 34.4 + dy)
    b.label("Metal1", "vdd", -17.5 + dx, 34.8 + dy)
    b.vwire("Metal1", n.gate_centre(0), n.gate_y, p.gate_y, 0.26)
    b.via(n.gate_centre(0), 29.0 + dy, "Metal1", "Metal3")
    b.hwire("Metal3", -25.0 + dx, n.gate_centre(0), 29.0 + dy, 0.6)
    b.label("Metal3", "rep_on", -25.0 + dx, 29.0 + dy)

    out_x = -16.8 + dx
    b.hwire("Metal2", n.right, out_x, 26.5 + dy, 0.4)
    b.hwire("Metal2", p.right, out_x, 32.0 + dy, 0.4)
    b.vwire("Metal2", out_x, 24.0 + dy, 32.0 + dy, 0.4)
    b.hwire("Metal2", out_x, gate_x, 24.0 + dy, 0.4)
    b.vwire("Metal2", gate_x, sw.gate_y, 24.0 + dy, 0.4)

    # ground for xpd and xin, run to the array's left tie
    b.pcell("ptap1", -20.6 + dx, 26.0 + dy, w="1u", l="1u")
    b.hwire("Metal1", pd.strips[1], n.strips[0], 26.5 + dy, 0.3)
    b.vwire("Metal1", -20.1 + dx, 24.8 + dy, 26.5 + dy, 0.3)
    b.hwire("Metal1", -20.1 + dx, LEFT - TIE_GAP - TIE_W / 2, 24.8 + dy, 0.3)


def _report(b):
    """Print the geometry that the bus and strap estimates use."""
    replica = [column_x(k) for k in REPLICA]
    output = [column_x(k) for k in range(COLUMNS) if k not in REPLICA]
    centre_r = sum(replica) / len(replica)
    centre_o = sum(output) / len(output)
    vee_w = 2 * (VEE[1] - VEE[0])
    rep_w = VEE_REP[1] - VEE_REP[0]
    block = b.top.dbbox()
    rows = [
        ("column pitch", "%.2f um" % PITCH),
        ("array", "%.1f by %.1f um (block %.1f by %.1f um)"
         % (LENGTH, 2 * TOP, block.width(), block.height())),
        ("collector buses", "TopMetal2, %.1f um long, %.2f um wide, %.2f um apart, %.2f um centre to centre"
         % (LENGTH, BUS_W, GAP, GAP + BUS_W)),
        ("collector feed", "%.2f um, centre line to top edge" % TOP),
        ("base buses", "Metal4, %.1f um long, %.1f um wide, %.2f um centre to centre, %.1f ohm end to end"
         % (LENGTH, BASE_W, BASE_Y["base_p"] - BASE_Y["base_n"], SHEET["Metal4"] * LENGTH / BASE_W)),
        ("vee strap", "TopMetal1, 2 x %.2f um wide, %.1f um long, %.0f mohm end to end"
         % (vee_w / 2, LENGTH, 1e3 * SHEET["TopMetal1"] * LENGTH / vee_w)),
        ("vee_rep strap", "TopMetal1, %.2f um wide, %.1f um long, %.0f mohm end to end, %.2f times vee"
         % (rep_w, LENGTH, 1e3 * SHEET["TopMetal1"] * LENGTH / rep_w, vee_w / rep_w)),
        ("centroids", "output %.2f um, replica %.2f um, %.3f pitch apart"
         % (centre_o, centre_r, abs(centre_o - centre_r) / PITCH)),
    ]
    for name, text in rows:
        print("pa_out: %-16s %s" % (name, text))
