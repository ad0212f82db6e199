# ============================================================================
# kit.py    SG13G2 PCells, vias, wires and labels
# ============================================================================

import os
import sys

KIT      = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT  = os.path.join(KIT, "libs.tech", "klayout")
FIXED    = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
sys.path[0:0] = [os.path.join(KLAYOUT, "python"),
                 os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "NWell":   (31, 0),
    "Via3":    (49, 0),
    "Metal4":  (50, 0),
    "Via4":    (66, 0),
    "Metal5":  (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
THIN   = METALS[:5]

# ---------------------------------------------------------------------------
# Drawn MOS rules
# ---------------------------------------------------------------------------
STRIP    = 0.30      # S/D contact row of the PCell
STRIP_M1 = 0.16      # its Metal1
GATE_GAP = 0.04      # contact row to gate
ENDCAP   = 0.18      # gate past Activ
POLY_BAR = 0.36      # poly strap height, from the gate ends
CONT     = 0.16
WIRE     = 0.30      # default wire width, Metal2 to Metal4


class Mos:
    """One MOS PCell with its straps: Metal2 lanes on the strips, gate straps on Metal1."""

    def __init__(self, x, y, width, length, fingers):
        self.x = x
        self.y = y
        self.finger = width / fingers
        self.length = length
        self.fingers = fingers
        self.pitch = STRIP + 2 * GATE_GAP + length
        self.strips = [x + STRIP / 2 + i * self.pitch for i in range(fingers + 1)]
        self.gates = [x + STRIP + GATE_GAP + i * self.pitch for i in range(fingers)]
        self.left = x
        self.right = x + fingers * self.pitch + STRIP
        self.bottom = y
        self.top = y + self.finger
        self.lanes = {}
        self.straps = []

    def gate_centre(self, i):
        return self.gates[i] + self.length / 2


class Block:
    """A top cell under construction."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.fixed = None
        self.variants = {}

    # ---- shapes ----------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        x1, y1, x2, y2 = (_grid(v) for v in (x1, y1, x2, y2))
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*TEXT[layer])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # ---- cells -----------------------------------------------------------
    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
        return self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.place(self.variants[key], x, y, rotation, mirror)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """Via stack from one metal (or GatPoly) to a higher metal."""
        x, y = _grid(x), _grid(y)
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows)
        # the stack's inner pads alone are under the minimum metal area
        if bottom in METALS and top in METALS:
            for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
                if metal in THIN:
                    self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def npn13g2(self, x, y, mirror=False):
        """The kit's fixed npn13G2 (6.70 by 7.11 um), emitter on Metal2 at (x, y).

        mirror flips it about its emitter's horizontal axis, collector below.
        """
        if self.fixed is None:
            source = db.Layout()
            source.read(FIXED)
            self.fixed = self.layout.create_cell("npn13G2")
            self.fixed.copy_tree(source.cell("npn13G2"))
        self.place(self.fixed, x, y, mirror=mirror)
        side = -1 if mirror else 1
        return {"emitter": (x, y), "base_y": y - side * 1.14, "collector_y": y + side * 1.13,
                "left": x - 3.35, "right": x + 3.35,
                "bottom": min(y - side * 3.33, y + side * 3.78),
                "top": max(y - side * 3.33, y + side * 3.78)}

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)

    # ---- MOS with straps ---------------------------------------------------
    def mos(self, kind, x, y, width, length, fingers, strips, lanes, gates=None, tie=None,
            bottom=False):
        """Place a MOS PCell and strap it.

        strips: net of each S/D strip (fingers + 1).  lanes: (net, y1, y2) of a
        Metal2 lane over the device, relative to its bottom; each strip is
        tied to the lane of its net.  gates: net of each finger; fingers of the
        gate net get a top strap (bottom strap if bottom); dummy fingers,
        whose gate is tie, get a bottom strap that also takes the strips on
        both sides of each run.
        """
        m = Mos(x, y, width, length, fingers)
        self.pcell(kind, x, y, w=_um(width), l=_um(length), ng=fingers)
        for net, low, high in lanes:
            ly1, ly2 = y + low, y + high
            m.lanes[net] = (ly1, ly2)
            self.box("Metal2", m.left, ly1, m.right, ly2)
            for sx, snet in zip(m.strips, strips):
                if snet == net:
                    self.via(sx, (ly1 + ly2) / 2, "Metal1", "Metal2")
        gates = gates or [None] * fingers
        for first, last, net in _runs(gates):
            if net != tie:
                m.gate_y = self._gate_strap(m, first, last, top=not bottom)
            else:
                self._gate_strap(m, first, last, top=False)
                left, right = m.strips[first], m.strips[last + 1]
                for sx in m.strips[first:last + 2]:
                    self.box("Metal1", sx - STRIP_M1 / 2, m.bottom - ENDCAP - POLY_BAR + 0.04,
                             sx + STRIP_M1 / 2, m.bottom)
                self.box("Metal1", left - STRIP_M1 / 2, m.bottom - ENDCAP - POLY_BAR + 0.04,
                         right + STRIP_M1 / 2, m.bottom - ENDCAP - 0.04)
        return m

    def _gate_strap(self, m, first, last, top):
        if top:
            p1, p2 = m.top + ENDCAP, m.top + ENDCAP + POLY_BAR
        else:
            p1, p2 = m.bottom - ENDCAP - POLY_BAR, m.bottom - ENDCAP
        x1, x2 = m.gates[first], m.gates[last] + m.length
        self.box("GatPoly", min(x1, m.gate_centre(first) - 0.15), p1,
                 max(x2, m.gate_centre(last) + 0.15), p2)
        yc = (p1 + p2) / 2
        for i in range(first, last + 1):
            xc = m.gate_centre(i)
            self.box("Cont", xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
        self.box("Metal1", min(x1, m.gate_centre(first) - 0.13), p1 + 0.04,
                 max(x2, m.gate_centre(last) + 0.13), p2 - 0.04)
        m.straps.append((x1, p1 + 0.04, x2, p2 - 0.04, top))
        return yc


def _grid(value):
    return round(value / 0.005) * 0.005


def _um(value):
    return "%gu" % round(value, 4)


def _runs(items):
    runs, start = [], 0
    for i in range(1, len(items) + 1):
        if i == len(items) or items[i] != items[start]:
            runs.append((start, i - 1, items[start]))
            start = i
    return runs


def lanes(height, nets, width=None):
    """Equal Metal2 lanes across a finger of the given height, bottom first."""
    pitch = height / len(nets)
    bar = width or min(pitch - 0.3, 0.8)
    return [(net, _grid(i * pitch + (pitch - bar) / 2), _grid(i * pitch + (pitch + bar) / 2))
            for i, net in enumerate(nets)]
