# Perwake core layout: perwake_ps and perwake_driver from the kit's SG13_dev PCells.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_core.py   (make layout)
#   (KLayout itself, not $PYTHON_EXE's klayout module: that module does not load the kit's SG13_dev library)
#
# Writes build/layout/perwake_ps.gds, build/layout/perwake_driver.gds (never committed) and the
# pictures layout/perwake_ps.png, layout/perwake_driver.png. Hand placement: every coordinate below is
# in um, on the 5 nm grid; the helpers draw one wire, one via array or one tap each.
import os
import sys

import pya

# --- Device table: one line per device, mirroring ip/perwake_ps.sp and ip/perwake_driver.sp ------
# name: (PCell, w um, l um, ng). The power stage's pair and cascodes are drawn as 4 units each
# (ABBA BAAB columns), so their w and ng must divide by 4.
SIZES = {
    # perwake_ps
    "XM1":   ("nmosHV", 240.0, 0.45, 24),
    "XM2":   ("nmosHV", 240.0, 0.45, 24),
    "XM3":   ("nmosHV", 240.0, 0.45, 24),
    "XM4":   ("nmosHV", 240.0, 0.45, 24),
    "XRbp":  ("rppd",     2.0, 19.0, 1),
    "XRbn":  ("rppd",     2.0, 19.0, 1),
    "XMsw":  ("nmosHV",  10.0, 0.45, 2),
    "XMip":  ("pmosHV",   4.0, 0.45, 1),
    "XMin":  ("nmosHV",   2.0, 0.45, 1),
    "XMcp":  ("nmosHV",  20.0, 0.45, 2),
    "XMcn":  ("nmosHV",  20.0, 0.45, 2),
    "XCcas": ("cmim",    58.0, 58.0, 1),
    "XC1a":  ("cmim",     6.0,  6.0, 1),
    "XC1b":  ("cmim",     6.0,  6.0, 1),
    "XC2":   ("cmim",    26.0, 26.0, 1),
    # perwake_driver
    "XCin":   ("cmim",   74.0, 74.0, 1),
    "XRterm": ("rppd",   10.0,  1.6, 1),
    "XCvbd1": ("cmim",   56.6, 56.6, 1),
    "XCvbd2": ("cmim",   56.6, 56.6, 1),
    "XMn":    ("nmosHV", 125.0, 0.45, 10),
    "XMp":    ("pmosHV", 280.0, 0.40, 20),
    # R_s: nine rppd 4u x 10u in parallel, drawn as one row of matched bars (same width and
    # orientation as R_A, so the two follow the res corner together)
    **{"XRs%d" % i: ("rppd", 4.0, 10.0, 1) for i in range(9)},
    "XCt":    ("cmim",    3.5,  3.5, 1),
    # node A's shunt R_A (the balance's trim, fitted on the extraction) and node B's R_B (the gain)
    "XRa0":   ("rppd",    4.0,  8.3, 1),
    "XRa1":   ("rppd",    4.0,  8.3, 1),
    "XCa":    ("cmim",   40.0, 40.0, 1),
    "XRb0":   ("rppd",    4.0, 10.5, 1),
    "XRb1":   ("rppd",    4.0, 10.5, 1),
    "XCb":    ("cmim",   40.0, 40.0, 1),
    "XCgp":   ("cmim",   31.6, 31.6, 1),
    "XCgn":   ("cmim",   31.6, 31.6, 1),
}
# ----------------------------------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "layout")
PNG_DIR = os.path.join(ROOT, "layout")

LAYERS = {  # name: (GDS layer, datatype)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}   # via above each metal
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Cell:
    """One top cell: boxes on layers, PCell instances, port labels."""

    def __init__(self, ly, name):
        self.ly = ly
        self.top = ly.create_cell(name)
        self.li = {k: ly.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.li[layer]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        return (snap(x0), snap(y0), snap(x1), snap(y1))

    def pcell(self, pcname, params, x, y, rot=0):
        c = self.ly.create_cell(pcname, "SG13_dev", params)
        if c is None:
            sys.exit("draw_core: PCell %s not found (is KLAYOUT_PATH the kit's klayout folder?)" % pcname)
        ci = self.ly.convert_cell_to_static(c.cell_index())
        t = pya.DCplxTrans(1.0, rot, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(ci, t))
        return self.ly.cell(ci), t

    def shapes_of(self, cell, t, layer):
        """Boxes of one layer of a placed PCell, in top-cell um, sorted by x then y."""
        out = []
        it = cell.begin_shapes_rec(self.ly.layer(*LAYERS[layer]))
        while not it.at_end():
            if not it.shape().is_text():
                b = it.shape().dbbox().transformed(t * it.dtrans())
                out.append((b.left, b.bottom, b.right, b.top))
            it.next()
        return sorted(out)

    def label(self, layer, name, x0, y0, x1, y1):
        """A port: its metal, a pin shape and the text, in the top cell."""
        self.box(layer, x0, y0, x1, y1)
        pin = self.ly.layer(LAYERS[layer][0], 2)
        self.top.shapes(pin).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        self.top.shapes(pin).insert(pya.DText(name, pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))

    # --- vias ---------------------------------------------------------------------------------
    def cuts(self, layer, x0, y0, x1, y1, size, space, enc):
        """An array of cuts centred in a box, each at least enc inside it."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * enc - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 2 * enc - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
        sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def via(self, lo, hi, x0, y0, x1, y1):
        """Metal boxes lo..hi over one region and full via arrays between them (TopVia1 on Metal5).
        The region must be at least 1.64 um each way when hi is TopMetal1 (TM1.a)."""
        a, b = METALS.index(lo), METALS.index(hi)
        for m in METALS[a:b + 1]:
            self.box(m, x0, y0, x1, y1)
        for m in METALS[a:b]:
            if VIAS[m] == "TV1":      # 0.42 cuts, 0.42 apart, 0.42 inside TopMetal1 (TV1.a, b, d)
                self.cuts("TV1", x0, y0, x1, y1, 0.42, 0.42, 0.42)
            else:                     # 0.19 cuts, 0.29 apart (also legal in large arrays), 0.06 inside
                self.cuts(VIAS[m], x0, y0, x1, y1, 0.19, 0.29, 0.06)

    # --- taps ---------------------------------------------------------------------------------
    def ptap(self, x0, y0, x1, y1):
        """Substrate tie (VSS): the kit's ptap1, any size from 1 um each way."""
        self.pcell("ptap1", {"w": "%gu" % snap(x1 - x0), "l": "%gu" % snap(y1 - y0)}, x0, y0)

    def ntap(self, x0, y0, x1, y1):
        """NWell tie: the kit's ntap1, at least 1 um wide (NBL.a)."""
        self.pcell("ntap1", {"w": "%gu" % snap(x1 - x0), "l": "%gu" % snap(y1 - y0)}, x0, y0)


class Mos:
    """A placed nmosHV / pmosHV with its source/drain strips and gates in top-cell um.
    Strip k runs vertically; even strips are the outer ones."""

    def __init__(self, c, name, x, y, w=None, ng=None, anchor="left"):
        """Activ's lower left corner at (x, y); anchor "right" or "centre" puts its lower right
        corner or the middle of its lower edge there."""
        pcname, w0, l, ng0 = SIZES[name]
        self.c, self.name = c, name
        self.w = w if w is not None else w0
        self.ng = ng if ng is not None else ng0
        self.l = l
        wf = self.w / self.ng
        if wf < 0.3 and abs(wf * 100 - round(wf * 100)) > 1e-6:
            sys.exit("draw_core: %s fingers of %g um break the kit's PCell" % (name, wf))
        params = {"w": "%gu" % self.w, "l": "%gu" % l, "ng": self.ng}
        if anchor != "left":            # measure the Activ width on a scratch copy, then drop it
            tmp = c.ly.create_cell(pcname, "SG13_dev", params)
            b = tmp.dbbox_per_layer(c.ly.layer(*LAYERS["Activ"]))
            x = x - (b.right if anchor == "right" else snap(b.right / 2))
            c.ly.delete_cell(tmp.cell_index())
        cell, t = c.pcell(pcname, params, x, y)
        self.strips = [b for b in c.shapes_of(cell, t, "M1")]
        self.gates = c.shapes_of(cell, t, "GatPoly")
        act = c.shapes_of(cell, t, "Activ")
        self.x0 = min(b[0] for b in act)
        self.x1 = max(b[2] for b in act)
        self.y0 = min(b[1] for b in act)
        self.y1 = max(b[3] for b in act)
        bb = cell.dbbox().transformed(t)
        self.bbox = (bb.left, bb.bottom, bb.right, bb.top)
        assert len(self.strips) == self.ng + 1, (name, len(self.strips))

    def xc(self, k):
        b = self.strips[k]
        return (b[0] + b[2]) / 2

    def strip(self, k, m_to, ya, yb):
        """Strip k up to metal m_to: widened Metal1 (0.26), a via column, then the metal finger
        from ya to yb (it may run past the strip, to a bar)."""
        x = self.xc(k)
        c = self.c
        c.box("M1", x - 0.13, self.y0, x + 0.13, self.y1)
        lvl = METALS.index(m_to)
        for m in METALS[1:lvl + 1]:
            below = METALS[METALS.index(m) - 1]
            # vias in the strip's own height, one column; metal below it as a finger over the strip
            c.cuts(VIAS[below], x - 0.13, self.y0 + 0.03, x + 0.13, self.y1 - 0.03, 0.19, 0.22, 0.035)
            if m != m_to:
                c.box(m, x - 0.13, self.y0, x + 0.13, self.y1)
        c.box(m_to, x - 0.13, min(ya, self.y0), x + 0.13, max(yb, self.y1))

    def gate_bar(self, side):
        """Poly bar over the gate ends on side 's' (below) or 'n' (above), a contact on each gate,
        and a Metal1 bar over the contacts (0.26 high). Returns the Metal1 bar."""
        c = self.c
        gx0 = min(g[0] for g in self.gates)
        gx1 = max(g[2] for g in self.gates)
        if side == "s":
            py0, py1 = self.y0 - 0.60, self.y0 - 0.12       # 0.12 from Activ (Gat.d 0.07)
            cy0 = self.y0 - 0.44                               # contact 0.28 from Activ (Cnt.e 0.14)
        else:
            py0, py1 = self.y1 + 0.12, self.y1 + 0.60
            cy0 = self.y1 + 0.28
        c.box("GatPoly", gx0, py0, gx1, py1)
        for g in self.gates:
            gc = (g[0] + g[2]) / 2
            c.box("Cont", gc - 0.08, cy0, gc + 0.08, cy0 + 0.16)
        return c.box("M1", gx0, cy0 - 0.05, gx1, cy0 + 0.21)

    def tgo(self, margin=0.4):
        """ThickGateOx over the device and its gate bars."""
        self.c.box("TGO", self.x0 - margin, self.y0 - 0.6 - margin, self.x1 + margin, self.y1 + 0.6 + margin)


def rppd(c, name, x, y):
    """A placed rppd ('b' 0: one straight bar), its two Metal1 terminals in top-cell um (bottom, top)."""
    pcname, w, l, _ = SIZES[name]
    cell, t = c.pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": 0}, x, y)
    m1 = c.shapes_of(cell, t, "M1")
    m1 = sorted(m1, key=lambda b: b[1])
    return m1[0], m1[-1]


def cmim(c, name, x, y):
    """A placed cap_cmim with its MIM at (x, y); returns the MIM box (top plate over it on
    TopMetal1, bottom plate Metal5 0.6 um larger each side)."""
    pcname, w, l, _ = SIZES[name]
    if w * l > 5625:
        sys.exit("draw_core: %s is %g um2, over the 5625 um2 of one MIM (MIM.g)" % (name, w * l))
    c.pcell("cmim", {"w": "%gu" % w, "l": "%gu" % l}, x, y)
    return (x, y, x + w, y + l)


def save(c, name):
    os.makedirs(GDS_DIR, exist_ok=True)
    gds = os.path.join(GDS_DIR, name + ".gds")
    c.ly.write(gds)
    view = pya.LayoutView()
    view.load_layout(gds, False)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(PNG_DIR, name + ".png"), 700, 700)
    print("draw_core: wrote", gds)


# ====================================================================================================
# perwake_ps: GP GN DP DN RFOUT VBP VCAS CLAMP VDD VSS VSSPA RFGND
# Three grounds: VSS is the substrate (guard ring, middle bar, the dummies, the local inverter's
# source); VSSPA the pair's and the clamps' sources and XCcas's bottom plate; RFGND XC2's bottom
# plate. Only VSS touches a ptap: Magic's extraction joins every net that taps the substrate.
# ====================================================================================================
def draw_ps(ly):
    c = Cell(ly, "perwake_ps")
    # Pair and cascodes as 4 units each, in columns ABBA BAAB (A = P side XM1 under XM3, B = N side
    # XM2 under XM4): common centroid, and the row maps onto itself under the mirror about its centre
    # with P and N exchanged, so the two halves see the same neighbours.
    pattern = "ABBABAAB"
    for n in ("XM2", "XM3", "XM4"):
        assert SIZES[n][1:] == SIZES["XM1"][1:], "the pair and the cascodes share one unit size"
    _, w, l, ng = SIZES["XM1"]
    assert ng % 4 == 0, "XM1..XM4: ng must divide by 4 (four units each)"
    wu, ngu = w / 4, ng // 4
    wf = wu / ngu                       # finger width, also the dummies'
    gap = 1.2                           # Activ to Activ between columns
    yc = wf + 3.4                       # cascode row: its sources meet the pair's drains on a Metal2 bar
    y_sp = (wf + 0.5, wf + 1.3)         # Metal3 rails joining the four units of each side: SP, SN
    y_sn = (wf + 2.1, wf + 2.9)
    top = yc + wf                       # top of the cascode Activ

    # dummies (ng 2, all terminals at VSS) and columns, left to right
    xring_l = 0.0                       # left guard bar: x 0..1
    xd = xring_l + 1.0 + 2.4
    dummies, cols = [], []
    dl_cs = Mos(c, "XM1", xd, 0.0, w=2 * wf, ng=2)
    dl_cc = Mos(c, "XM1", xd, yc, w=2 * wf, ng=2)
    dummies.append((dl_cs, dl_cc))
    x = dl_cs.x1 + gap
    for i, p in enumerate(pattern):
        cs = Mos(c, "XM1" if p == "A" else "XM2", x, 0.0, w=wu, ng=ngu)
        cc = Mos(c, "XM3" if p == "A" else "XM4", x, yc, w=wu, ng=ngu)
        cols.append((p, cs, cc))
        x = cs.x1 + gap
    dr_cs = Mos(c, "XM1", x, 0.0, w=2 * wf, ng=2)
    dr_cc = Mos(c, "XM1", x, yc, w=2 * wf, ng=2)
    dummies.append((dr_cs, dr_cc))
    xring_r = dr_cs.x1 + 2.4            # right guard bar: xring_r..xring_r + 1
    xm = (xring_l + xring_r + 1.0) / 2  # the mirror axis
    assert abs((xm - xring_l) - (dr_cs.x1 + 2.4 + 1.0 - xm)) < 1e-6

    # rows of rails (y) under and over the array
    y_vss = (-2.8, -1.0)                # the pair's sources: VSSPA rail (Metal2 to TopMetal1), and at
                                        # each end under the dummies a Metal2 piece of VSS
    y_gp = (-5.0, -3.6)                 # Metal3 gate rails
    y_gn = (-7.0, -5.6)
    y_dp = (top + 1.0, top + 3.0)       # Metal3 drain rails, 2 um wide (2 x 7 mA, 3 V swing)
    y_dn = (top + 3.6, top + 5.6)
    y_ringtop = top + 6.6

    # columns: pair sources down to the VSSPA rail, pair drains and cascode sources on one bar,
    # cascode drains up to their rail; gates: pair below (strap to its rail), cascodes above (VCAS bar)
    vcas_bars = []
    for p, cs, cc in cols:
        for k in range(ngu + 1):
            if k % 2 == 0:
                cs.strip(k, "M2", y_vss[0] + 0.2, cs.y1)
                cc.strip(k, "M2", wf + 0.4, cc.y1)
            else:
                cs.strip(k, "M2", cs.y0, wf + 3.0)
                ytop = (y_dp if p == "A" else y_dn)[1]
                cc.strip(k, "M2", cc.y0, ytop)
        c.box("M2", cs.xc(0) - 0.13, wf + 0.4, cs.xc(ngu) + 0.13, wf + 3.0)
        ys = y_sp if p == "A" else y_sn
        c.via("M2", "M3", cs.xc(0) - 0.13, ys[0], cs.xc(ngu) + 0.13, ys[1])
        yr = y_dp if p == "A" else y_dn
        c.via("M2", "M3", cc.xc(1) - 0.13, yr[0], cc.xc(ngu - 1) + 0.13, yr[1])
        gb = cs.gate_bar("s")
        xg = (cs.x0 + cs.x1) / 2
        yg = y_gp if p == "A" else y_gn
        c.box("M1", xg - 0.5, yg[0], xg + 0.5, gb[3])
        c.via("M1", "M3", xg - 0.5, yg[0], xg + 0.5, yg[1])
        vcas_bars.append(cc.gate_bar("n"))
    xa = [cs.x0 for p, cs, cc in cols]
    xb = [cs.x1 for p, cs, cc in cols]
    c.box("M3", xa[0], y_sp[0], xb[-1], y_sp[1])
    c.box("M3", xa[0], y_sn[0], xb[-1], y_sn[1])
    # VCAS: one Metal1 bar over all cascode gate bars, out to the left between the dummy and the ring
    vb = vcas_bars[0]
    c.box("M1", dl_cc.x0 - 1.6, vb[1], vcas_bars[-1][2], vb[3])
    c.via("M1", "M2", dl_cc.x0 - 1.6, vb[1] - 0.4, dl_cc.x0 - 0.4, vb[3] + 0.4)
    # dummies: all strips on Metal2 down to their VSS pieces, gate bars out to the guard ring
    for dcs, dcc in dummies:
        for k in range(3):
            dcs.strip(k, "M2", y_vss[0] + 0.2, dcs.y1)
            dcc.strip(k, "M2", dcs.y1, dcc.y1)
        for d in (dcs, dcc):
            g = d.gate_bar("s")
            if d.x0 < xm:
                c.box("M1", xring_l + 0.5, g[1], g[2], g[3])
            else:
                c.box("M1", g[0], g[1], xring_r + 0.5, g[3])
    c.box("TGO", dl_cs.x0 - 0.6, -1.2, dr_cs.x1 + 0.6, top + 1.2)
    xr1 = xring_r + 1.0                 # the cell's ring spans x 0..xr1

    def mx(x):                          # mirror of x about the axis
        return 2 * xm - x

    # the array's rails: gate rails out to the resistor straps, drain rails up to the port straps
    c.box("M3", 2.2, y_gp[0], max(x1 for (p, _, _), x1 in zip(cols, xb) if p == "A"), y_gp[1])
    c.box("M3", min(x0 for (p, _, _), x0 in zip(cols, xa) if p == "B"), y_gn[0], mx(2.2), y_gn[1])
    c.box("M3", xa[0], y_dp[0], max(x1 for (p, _, _), x1 in zip(cols, xb) if p == "A"), y_dp[1])
    c.box("M3", min(x0 for (p, _, _), x0 in zip(cols, xa) if p == "B"), y_dn[0], xb[-1], y_dn[1])

    # --- guard ring (VSS) round the array and the bias row, and a middle bar between them ---------
    y_rb = (-28.0, -27.0)               # bottom bar
    y_rt = (y_ringtop, y_ringtop + 1.0)
    c.ptap(0.0, y_rb[0], xr1, y_rb[1])
    c.ptap(0.0, y_rt[0], xr1, y_rt[1])
    c.ptap(0.0, y_rb[1], 1.0, y_rt[0])
    c.ptap(xring_r, y_rb[1], xr1, y_rt[0])
    for b in ((0.08, y_rb[0] + 0.08, xr1 - 0.08, y_rb[1] - 0.08), (0.08, y_rt[0] + 0.08, xr1 - 0.08, y_rt[1] - 0.08),
              (0.08, y_rb[0] + 0.08, 0.92, y_rt[1] - 0.08), (xring_r + 0.08, y_rb[0] + 0.08, xr1 - 0.08, y_rt[1] - 0.08)):
        c.box("M1", *b)
    y_mid = (-9.0, -8.0)                # middle bar: every N+ Activ within 20 um of a tie (LU.b)
    c.ptap(5.4, y_mid[0], mx(5.4), y_mid[1])
    c.box("M1", 5.48, y_mid[0] + 0.08, mx(5.48), y_mid[1] - 0.08)
    # VSS: the dummies' Metal2 pieces onto the side bars; a Metal2 strip along the middle bar out to
    # both side bars; a Metal2 strip along the bottom bar for the local inverter's source
    xdv = dl_cs.xc(2) + 0.13            # right end of the left dummies' piece (the right one mirrored)
    c.box("M2", 0.1, y_vss[0], xdv, y_vss[1])
    c.box("M2", mx(xdv), y_vss[0], mx(0.1), y_vss[1])
    c.via("M1", "M2", 0.1, y_vss[0], 0.9, y_vss[1])
    c.via("M1", "M2", mx(0.9), y_vss[0], mx(0.1), y_vss[1])
    c.box("M2", 0.1, y_mid[0] + 0.1, mx(0.1), y_mid[1] - 0.1)
    c.via("M1", "M2", 0.1, y_mid[0] + 0.1, 0.9, y_mid[1] - 0.1)
    c.via("M1", "M2", mx(0.9), y_mid[0] + 0.1, mx(0.1), y_mid[1] - 0.1)
    c.via("M1", "M2", 5.5, y_mid[0] + 0.1, mx(5.5), y_mid[1] - 0.1)
    c.via("M1", "M2", 0.1, y_rb[0] + 0.1, xr1 - 0.1, y_rb[1] - 0.1)
    # VSSPA, touching no tap: the pair's source rail from the first column's outer strip to the last
    # one's, 1.24 um clear of the dummies' pieces, stacked Metal2 to TopMetal1 over its whole length
    # (14 mA gathered along 51 um: each half carries 7 mA to the trunk); the trunk, Metal5 and
    # TopMetal1 6 um wide on the axis, from the rail down over the bias row and the bottom bar to the
    # port under the ring and on into XCcas's bottom plate
    xsa = cols[0][1].xc(0) - 0.13       # left end of the VSSPA rail (the right end mirrored)
    c.via("M2", "TM1", xsa, y_vss[0], mx(xsa), y_vss[1])
    y_pa = (-31.0, -29.0)               # the VSSPA port on the trunk, under the ring's bottom bar
    c.via("M5", "TM1", xm - 3.0, y_pa[0], xm + 3.0, y_vss[0])
    c.label("TM1", "VSSPA", xm - 3.0, y_pa[0], xm + 3.0, y_pa[1])

    # --- bias row: gate resistors, clamps (mirrored), switch and inverter (on the axis) ------------
    y_gph = (-10.8, -9.8)               # Metal3: each clamp's drain to its gate strap
    y_clamp = (-12.4, -11.4)            # Metal4 bus: CLAMP
    y_vbs = (-26.06, -25.06)            # Metal4 bus: VBS (the resistors' far ends and the switch)
    yr0 = -6.0 - 19.28                  # resistor origin: its top contact at y -6 under the gate rail
    ycl = -23.4                         # clamp Activ bottom (10 um fingers up to -13.4)
    clamps = []
    for side in ("L", "R"):
        rname, mname = ("XRbp", "XMcp") if side == "L" else ("XRbn", "XMcn")
        rw = SIZES[rname][1]
        rx = 2.2 if side == "L" else mx(2.2) - rw
        bot, topt = rppd(c, rname, rx, yr0)
        # top contact to the gate strap (Metal3), bottom contact to the VBS bus (Metal4)
        c.via("M1", "M3", rx, topt[1] - 0.2, rx + rw, topt[3] + 0.2)
        c.via("M1", "M4", rx, bot[1] - 0.2, rx + rw, bot[3] + 0.2)
        c.box("M3", rx, y_gph[0], rx + rw, y_gp[1] if side == "L" else y_gn[1])
        m = Mos(c, mname, 6.0 if side == "L" else mx(6.0), ycl, anchor="right" if side == "R" else "left")
        clamps.append(m)
        # drain (middle strip) up on Metal3 to the strap; sources up to Metal5 in their own height,
        # onto the clamps' VSSPA bus; gate bar below, its CLAMP strap up beside the device on the axis
        # side to the CLAMP bus
        m.strip(1, "M3", m.y0, y_gph[1])
        for k in (0, 2):
            m.strip(k, "M5", m.y0, m.y1)
        c.box("M3", min(rx, m.xc(1)), y_gph[0], max(rx + rw, m.xc(1)), y_gph[1])
        g = m.gate_bar("s")
        xs = m.x1 + 0.6 if side == "L" else m.x0 - 1.6
        c.box("M1", min(g[0], xs), g[1], max(g[2], xs + 1.0), g[3])
        c.box("M1", xs, g[1], xs + 1.0, y_clamp[0])
        c.via("M1", "M4", xs, y_clamp[0], xs + 1.0, y_clamp[1])
        m.tgo()
    c.box("M4", 6.0, y_clamp[0], mx(6.0), y_clamp[1])
    # the clamps' VSSPA bus: Metal5 across the bias row over both clamps' sources, through the trunk
    y_cls = (-19.4, -17.4)
    c.box("M5", clamps[0].xc(0) - 0.13, y_cls[0], clamps[1].xc(2) + 0.13, y_cls[1])
    c.box("M4", 2.2, y_vbs[0], mx(2.2), y_vbs[1])

    # switch XMsw on the axis: VBS on its middle strip down to the VBS bus, VBP on its outer strips
    # down on Metal3 under the ring to the port; gate (CLAMPB) bar above
    ysw = -23.4
    sw = Mos(c, "XMsw", xm, ysw, anchor="centre")
    y_out = (-30.0, -29.2)              # Metal3 pads of VBP and VDD under the ring's bottom bar
    sw.strip(1, "M2", y_vbs[0], sw.y1)
    c.via("M2", "M4", sw.xc(1) - 0.3, y_vbs[0], sw.xc(1) + 0.3, y_vbs[1])
    for k in (0, 2):
        sw.strip(k, "M3", y_out[0], sw.y1)
    c.label("M3", "VBP", sw.xc(0) - 0.13, y_out[0], sw.xc(2) + 0.13, y_out[1])
    g = sw.gate_bar("n")
    c.box("M1", g[0], g[1], xm + 2.1, g[3])
    c.via("M1", "M2", xm + 1.3, g[1] - 0.3, xm + 2.1, g[3] + 0.3)
    # local inverter CLAMP -> CLAMPB: XMin, then XMip in its NWell with an ntap1 to VDD
    mn = Mos(c, "XMin", xm + 2.6, ysw)
    mp = Mos(c, "XMip", xm + 5.6, ysw)
    mn.strip(0, "M2", y_rb[0] + 0.1, mn.y1)
    mn.strip(1, "M2", mn.y0, g[3] + 0.3)
    mp.strip(0, "M2", mp.y0, g[3] + 0.3)
    c.box("M2", xm + 1.3, g[3] - 0.3, mp.xc(0) + 0.13, g[3] + 0.3)
    mp.strip(1, "M3", y_out[0], mp.y1)
    c.label("M3", "VDD", mp.xc(1) - 0.5, y_out[0], mp.xc(1) + 0.5, y_out[1])
    xt = mp.x1 + 1.0                    # ntap1's nBuLay 0.76 from the PMOS's P+ Activ (NBL.f 0.5)
    c.ntap(xt, mp.y0, xt + 1.0, mp.y1)
    c.box("M1", mp.xc(1), mp.y0 + 1.0, xt + 0.9, mp.y0 + 2.0)
    c.box("NWell", mp.x0 - 0.62, mp.y0 - 0.62, xt + 1.24, mp.y1 + 0.62)
    gn_, gp_ = mn.gate_bar("n"), mp.gate_bar("n")
    c.box("M1", gn_[0], gn_[1], xm + 4.6, gn_[3])
    c.box("M1", xm + 4.2, gp_[1], gp_[2], gp_[3])
    c.box("M1", xm + 4.2, gn_[1], xm + 4.6, y_clamp[0])
    c.via("M1", "M4", xm + 3.9, y_clamp[0], xm + 4.9, y_clamp[1])
    c.box("TGO", sw.x0 - 0.5, ysw - 1.0, mp.x1 + 0.5, sw.y1 + 1.0)
    c.label("M4", "CLAMP", xm - 1.0, y_clamp[0], xm + 1.0, y_clamp[1])

    # --- caps under the ring: XCcas (VCAS, top plate) left, XC2 (RFOUT, top plate) right ----------
    y_cap = -33.0                       # MIM top edges; the bottom plates (Metal5) reach 0.6 past
    wcas, wc2 = SIZES["XCcas"][1], SIZES["XC2"][1]
    cmim(c, "XCcas", xm - 4.0 - wcas, y_cap - SIZES["XCcas"][2])
    cmim(c, "XC2", xm + 10.0, y_cap - SIZES["XC2"][2])
    # XCcas's bottom plate (VSSPA): the trunk's Metal5 on down over the plate's top right corner,
    # so the cascodes' gate current returns to the pair's sources; the trunk's TopMetal1 stops 2 um
    # above XCcas's MIM, 1.95 um above its top plate (TM1.b 1.64)
    c.box("M5", xm - 5.0, y_cap - 2.0, xm + 3.0, y_pa[0])
    c.label("M2", "VSS", xm - 12.0, y_rb[0] + 0.1, xm - 10.0, y_rb[1] - 0.1)
    yc2 = y_cap - SIZES["XC2"][2] / 2
    c.label("TM1", "RFOUT", xm + 10.0 + wc2 / 2 - 1.0, yc2 - 1.0, xm + 10.0 + wc2 / 2 + 1.0, yc2 + 1.0)
    # XC2's bottom plate (RFGND, the secondary's cold end): a Metal5 tab out of the plate's right
    # edge at RFOUT's height, the port; it touches nothing else
    xc2r = xm + 10.0 + wc2 + 0.6        # the plate's right edge
    c.box("M5", xc2r - 0.4, yc2 - 1.0, xc2r + 2.0, yc2 + 1.0)
    c.label("M5", "RFGND", xc2r, yc2 - 1.0, xc2r + 2.0, yc2 + 1.0)
    # VCAS: from the bar's via out over the left ring bar, down outside the ring to XCcas's top plate
    c.box("M2", -3.0, vb[1] - 0.4, dl_cc.x0 - 0.4, vb[3] + 0.4)
    c.box("M2", -3.0, y_cap + 3.4, -1.8, vb[3] + 0.4)
    c.via("M2", "TM1", -3.4, y_cap + 1.4, -1.2, y_cap + 3.6)
    c.box("TM1", -3.4, y_cap - 0.6, -1.2, y_cap + 3.6)
    c.label("M2", "VCAS", -3.0, 0.0, -1.8, 2.0)

    # --- gate ports on the resistor straps ---------------------------------------------------------
    c.label("M3", "GP", 2.2, -8.0, 2.2 + SIZES["XRbp"][1], -7.0)
    c.label("M3", "GN", mx(2.2) - SIZES["XRbn"][1], -8.0, mx(2.2), -7.0)

    # --- drains: straps up to the top edge (ports), C1 halves between them ---------------------------
    y_c1 = y_rt[1] + 3.0                # MIM bottom edges of XC1a, XC1b
    wc1 = SIZES["XC1a"][1]
    y_top = y_c1 + wc1 + 3.0
    xdp, xdn = xa[0], xb[-1] - 2.0      # strap x (2 um wide, mirror images)
    c.box("M4", xdp, y_dp[0], xdp + 2.0, y_top)
    c.via("M3", "M4", xdp, y_dp[0], xdp + 2.0, y_dp[1])
    c.box("M4", xdn, y_dn[0], xdn + 2.0, y_top)
    c.via("M3", "M4", xdn, y_dn[0], xdn + 2.0, y_dn[1])
    c.label("M4", "DP", xdp, y_top - 2.0, xdp + 2.0, y_top)
    c.label("M4", "DN", xdn, y_top - 2.0, xdn + 2.0, y_top)
    # XC1a: top plate DP (left), bottom plate DN; XC1b its mirror: top plate DN, bottom plate DP
    cmim(c, "XC1a", xm - 2.0 - wc1, y_c1)
    cmim(c, "XC1b", xm + 2.0, y_c1)
    c.box("M4", xm - 1.4 - wc1, y_c1 + 1.0, xdn + 2.0, y_c1 + 2.4)          # DN under XC1a
    c.via("M4", "M5", xm - 1.4 - wc1, y_c1 + 1.0, xm - 2.6, y_c1 + 2.4)
    c.box("M4", xdp, y_c1 + 4.4, xm + 1.4 + wc1, y_c1 + 5.8)                # DP under XC1b
    c.via("M4", "M5", xm + 2.6, y_c1 + 4.4, xm + 1.4 + wc1, y_c1 + 5.8)
    c.via("M4", "TM1", xdp - 0.1, y_c1 + 2.6, xdp + 2.1, y_c1 + 4.8)        # DP to XC1a's top
    c.box("TM1", xdp - 0.1, y_c1 + 2.8, xm - 2.0 - wc1 + 0.95, y_c1 + 4.6)
    c.via("M4", "TM1", xdn - 0.1, y_c1 + 2.4, xdn + 2.1, y_c1 + 4.8)        # DN to XC1b's top
    c.box("TM1", xm + 2.0 + wc1 - 0.95, y_c1 + 2.8, xdn + 2.1, y_c1 + 4.6)
    return c, locals()


# ====================================================================================================
# perwake_driver: RFIN LA LB GP GN VBD VDD VSS
# ====================================================================================================
def draw_driver(ly):
    c = Cell(ly, "perwake_driver")
    # PMOS (left, in its NWell) and NMOS (right) side by side, drains up: LA and LB leave on two Metal3
    # rails of equal length, mirror images about the axis between the devices, and rise to the DC
    # blocks XCgp and XCgn (mirror images); C_t sits on the axis between them, the shunts R_A / XCa
    # and R_B / XCb outside them (mirror images too).
    mp = Mos(c, "XMp", 0.0, 0.0)
    wp = mp.x1
    xn = wp + 0.62 + 3.0                # NMOS Activ 3 um from the PMOS's NWell
    mn = Mos(c, "XMn", xn, 0.0)
    xm = (wp + xn) / 2                  # the axis
    y_rail = (15.4, 17.4)               # Metal3 rails LA (left), LB (right), 2 um wide
    y_src = (-2.4, -1.0)                # Metal2: PMOS sources (S) left, NMOS sources (VSS) right
    c.box("M3", 0.0, y_rail[0], xm - 1.2, y_rail[1])
    c.box("M3", xm + 1.2, y_rail[0], 2 * xm, y_rail[1])
    c.label("M3", "LA", 0.0, y_rail[0], 2.0, y_rail[1])
    c.label("M3", "LB", 2 * xm - 2.0, y_rail[0], 2 * xm, y_rail[1])

    # PMOS: drains (odd strips) up on Metal2 over its gate bar to LA; sources on Metal1 only, down to
    # a Metal1 bar under the device and through it to the S rail (Metal2 source fingers beside the
    # drain fingers put 42 fF between LA and S, most of it side-wall: C_A's budget is tens of fF);
    # gate bar above, to LB through a Metal4 hop (the PMOS gate is node B)
    for k in range(mp.ng + 1):
        if k % 2:
            mp.strip(k, "M2", mp.y0, y_rail[1])
        else:
            c.box("M1", mp.xc(k) - 0.13, y_src[1], mp.xc(k) + 0.13, mp.y1)
    c.via("M2", "M3", mp.xc(1) - 0.13, y_rail[0], mp.xc(mp.ng - 1) + 0.13, y_rail[1])
    c.box("M1", mp.xc(0) - 0.13, -1.9, mp.xc(mp.ng) + 0.13, mp.y0 - 0.3)
    g = mp.gate_bar("n")
    c.box("M1", g[0], g[1], wp + 1.6, g[3])
    c.via("M1", "M4", wp + 0.6, g[1] - 0.37, wp + 1.6, g[3] + 0.37)
    c.box("M4", wp + 0.6, g[1] - 0.37, xn + 1.0, g[3] + 0.37)
    c.box("M4", xn, g[1] - 0.37, xn + 1.0, y_rail[1])
    c.via("M3", "M4", xn, y_rail[0], xn + 1.0, y_rail[1])
    # NWell tie (VDD) left of the PMOS, its NWell and thick oxide; the tie goes down on Metal3 over
    # the S rail and R_s to the VDD rail
    c.ntap(-2.0, mp.y0, -1.0, mp.y1)
    c.box("NWell", -2.24, mp.y0 - 0.62, mp.x1 + 0.62, mp.y1 + 0.62)
    mp.tgo()
    c.via("M1", "M3", -1.92, mp.y0 + 0.3, -1.08, mp.y1 - 0.3)

    # NMOS: drains up to LB, sources down to the VSS rail over a ptap bar; gate bar below (G), out to
    # the left on Metal3 down to the input cap
    for k in range(mn.ng + 1):
        if k % 2:
            mn.strip(k, "M2", mn.y0, y_rail[1])
        else:
            mn.strip(k, "M2", y_src[0], mn.y1)
    c.via("M2", "M3", mn.xc(1) - 0.13, y_rail[0], mn.xc(mn.ng - 1) + 0.13, y_rail[1])
    c.ptap(xn - 0.5, -2.6, mn.x1 + 2.0, -1.6)
    c.ptap(mn.x1 + 1.0, -1.6, mn.x1 + 2.0, mn.y1)
    c.box("M1", xn - 0.42, -2.52, mn.x1 + 1.92, -1.68)
    c.box("M1", mn.x1 + 1.08, -2.52, mn.x1 + 1.92, mn.y1 - 0.08)
    c.via("M1", "M2", xn - 0.42, -2.52, mn.x1 + 1.92, -1.68)
    c.box("M2", mn.xc(0) - 0.13, -2.52, mn.xc(mn.ng) + 0.13, y_src[1])
    c.label("M2", "VSS", mn.x1 + 0.2, -2.52, mn.x1 + 1.9, -1.68)
    g = mn.gate_bar("s")
    xg = xn - 2.4                       # G: a Metal3 drop between the devices
    c.box("M1", xg, g[1], g[2], g[3])
    c.via("M1", "M3", xg, g[1] - 0.37, xg + 1.0, g[3] + 0.37)
    mn.tgo()

    # PMOS degeneration R_s: XRs0..XRs8, one row of nine 4u x 10u bars 1 um apart (44 um), top
    # contacts on one Metal1 bar under the S rail (Metal2), bottom contacts on one Metal1 bar over the
    # VDD rail (Metal2). The row ends at x 15, left of G's drop and XCin; it runs out to the left,
    # below R_A and XCa. Every bar has the same neighbours' pitch; the two end bars see free space.
    rsw, rsl = SIZES["XRs0"][1], SIZES["XRs0"][2]
    rs_pitch = rsw + 1.0
    rs_x1 = 15.0                        # right end of the row
    rs_x0 = rs_x1 - 9 * rsw - 8 * 1.0   # -29
    rs_y = -2.4 - rsl - 0.43            # top contacts' Metal1 up to y -2.4, the S rail's lower edge
    for i in range(9):
        bot, top = rppd(c, "XRs%d" % i, rs_x0 + i * rs_pitch, rs_y)
    y_vdd = (rs_y - 1.77, rs_y - 0.57)  # Metal2 VDD rail, 1.2 um, under the bottom contacts
    c.box("M1", rs_x0 + 0.02, top[1], mp.xc(mp.ng) + 0.13, y_src[1])     # S: joins the PMOS's bar
    c.via("M1", "M2", rs_x0 + 0.02, y_src[0], mp.xc(mp.ng) + 0.13, y_src[1])
    c.box("M1", rs_x0 + 0.02, y_vdd[0], rs_x1 - 0.02, bot[3])
    c.via("M1", "M2", rs_x0 + 0.02, y_vdd[0], rs_x1 - 0.02, y_vdd[1])
    # the NWell tie's Metal3 drop onto the VDD rail
    c.box("M3", -1.92, y_vdd[0], -1.08, mp.y0 + 0.3)
    c.via("M2", "M3", -1.92, y_vdd[0], -1.08, y_vdd[1])

    # DC blocks XCgp (top plate LA) and XCgn (top plate LB), mirror images over the rails; risers
    # Metal3 -> TopMetal1 at equal places on each rail
    wg = SIZES["XCgp"][1]
    y_cg = y_rail[1] + 3.0
    xcgp = xm - 5.0 - wg
    cmim(c, "XCgp", xcgp, y_cg)
    cmim(c, "XCgn", xm + 5.0, y_cg)
    for x0 in (xm - 12.0, xm + 9.8):
        c.via("M3", "TM1", x0, y_rail[0], x0 + 2.2, y_rail[1])
        c.box("TM1", x0, y_rail[0], x0 + 2.2, y_cg + 1.0)
    c.label("M5", "GP", xcgp - 0.6, y_cg + wg - 2.0, xcgp + 1.4, y_cg + wg + 0.6)
    c.label("M5", "GN", xm + 5.0 + wg - 1.4, y_cg + wg - 2.0, xm + 5.6 + wg, y_cg + wg + 0.6)
    # tank C_t on the axis: top plate LA joined to XCgp's top plate, bottom plate LB down to the LB
    # rail through the PMOS gate hop's Metal4 riser
    wt = SIZES["XCt"][1]
    cmim(c, "XCt", xm - wt / 2, y_cg)
    c.box("TM1", xm - 5.6, y_cg + 0.7, xm - wt / 2 + 1.3, y_cg + 2.8)
    c.via("M4", "M5", xm - 1.2, y_cg - 0.4, xm + 1.2, y_cg + 0.6)
    c.box("M4", xm + 0.5, y_rail[0], xn + 1.0, y_cg + 0.6)       # onto the LB hop's riser
    c.box("M4", xm - 1.2, y_cg - 0.4, xn + 1.0, y_cg + 0.6)

    # The nodes' shunts, mirror images about the axis: R_A (XRa0, XRa1; node A) left of the PMOS under
    # XCgp with XCa left of XCgp, R_B (XRb0, XRb1; node B) right of the NMOS under XCgn with XCb right
    # of XCgn. Bars of the R_s bars' width and orientation, two 1 um apart; on the left the inner one
    # 2 um from the PMOS's NWell tie, on the right at its mirror place (9.3 um from the NMOS's ptap,
    # the NMOS being the narrower device). Top contacts (LA / LB): TopMetal1
    # straight up onto XCgp's / XCgn's top plate; bottom contacts (RAX / RBX): TopMetal1 out onto
    # XCa's / XCb's top plate. The top contacts' via stack ends 1.9 under the DC block's Metal5, so the
    # bars hang down from there: R_A (8.3u) ends 2.2 um higher than R_B (10.5u), and XCa with it.
    wa = SIZES["XCa"][1]
    assert SIZES["XCb"][1:3] == SIZES["XCa"][1:3], "XCa and XCb: one size"
    xra = (-8.0 - 1.0 - rsw, -8.0)      # left side's bars; the right side's are their mirror images
    xca = xcgp - 0.6 - 1.2 - 0.6 - wa   # XCa's MIM: its Metal5 plate 1.2 left of XCgp's

    def shunt(rnames, cname, side):
        """One shunt group; side -1 draws it as placed (left), +1 as its mirror image (right).
        Returns its cap's MIM box."""
        def mx_(x):
            return x if side < 0 else 2 * xm - x
        rw, rl = SIZES[rnames[0]][1], SIZES[rnames[0]][2]
        assert rw == rsw and SIZES[rnames[1]][1:3] == (rw, rl), "shunt bars share R_s's width"
        yr = y_cg - 0.6 - 1.9 - 1.7 - rl - 0.13
        for name, x in zip(rnames, xra):
            bot, top = rppd(c, name, min(mx_(x), mx_(x + rw)), yr)
            for ya, yb in ((top[1], top[1] + 1.7), (bot[3] - 1.7, bot[3])):
                c.box("M1", mx_(x + 0.02), ya, mx_(x + rw - 0.02), yb)
                c.via("M1", "M5", mx_(x + 0.02), ya, mx_(x + rw - 0.02), yb)
        ytop, ybot = top[1], bot[3] - 1.7
        xa0, xa1 = mx_(xra[0] + 0.02), mx_(xra[1] + rw - 0.02)
        c.via("M5", "TM1", xa0, ytop, xa1, ytop + 1.7)
        c.box("TM1", xa0, ytop, xa1, y_cg + 2.5)
        c.via("M5", "TM1", xa0, ybot, xa1, ybot + 1.7)
        ycap = ybot - 0.9               # the strap runs inside its top plate's lower edge
        x0 = min(mx_(xca), mx_(xca + wa))
        cmim(c, cname, x0, ycap)
        c.box("TM1", mx_(xca + wa - 3.0), ybot, xa1, ybot + 1.7)
        return (x0, ycap, x0 + wa, ycap + wa)

    ca = shunt(("XRa0", "XRa1"), "XCa", -1)
    cb = shunt(("XRb0", "XRb1"), "XCb", +1)
    yca = ca[1]
    # VDD to XCb's bottom plate: a Metal5 strap over the top of the cell, 1.4 above XCgp's and XCgn's
    # plates (GP, GN), from XCa's plate (VDD, below) to XCb's; each plate rises to it in a 2 um tab at
    # its outer edge, so the strap is symmetric about the axis.
    y_vs = (y_cg + wg + 0.6 + 1.4, y_cg + wg + 0.6 + 3.4)
    c.box("M5", ca[0] - 0.6, ca[3], ca[0] + 1.4, y_vs[1])
    c.box("M5", cb[2] - 1.4, cb[3], cb[2] + 0.6, y_vs[1])
    c.box("M5", ca[0] - 0.6, y_vs[0], cb[2] + 0.6, y_vs[1])
    xv5 = rs_x0 - 5.0                   # Metal5 VDD column from the rail's left end up to XCa's plate
    c.box("M2", xv5, y_vdd[0], rs_x0 + 0.02, y_vdd[1])
    c.via("M2", "M5", xv5, y_vdd[0], xv5 + 2.0, y_vdd[1])
    c.box("M5", xv5, y_vdd[0], xv5 + 2.0, yca)
    c.label("M2", "VDD", xv5 + 2.4, y_vdd[0], xv5 + 4.4, y_vdd[1])

    # input: XCin (top plate G) under the NMOS, XRterm G -> VBD beside G's drop
    win = SIZES["XCin"][1]
    y_in = -12.0                        # XCin's MIM top edge
    cmim(c, "XCin", xg - 1.0, y_in - win)
    c.box("M3", xg, y_in + 2.0, xg + 1.0, g[3] + 0.37)
    c.via("M3", "TM1", xg - 0.6, y_in + 1.4, xg + 1.6, y_in + 3.6)
    c.box("TM1", xg - 0.6, y_in - 0.6, xg + 1.6, y_in + 3.6)
    c.label("M5", "RFIN", xg - 1.6, y_in - win - 0.6, xg + 0.4, y_in - win + 1.4)
    rtw2 = SIZES["XRterm"][1]
    xrt = xg + 3.8
    bot, top = rppd(c, "XRterm", xrt, -7.0)
    c.box("M1", xrt, top[1], xrt + rtw2, top[3] + 0.4)
    c.via("M1", "M3", xrt, top[1], xrt + rtw2, top[3] + 0.4)
    c.box("M3", xg, top[1], xrt + rtw2, top[3] + 0.4)
    c.box("M1", xrt, bot[1] - 1.4, xrt + rtw2, bot[3])
    c.via("M1", "TM1", xrt, bot[1] - 1.4, xrt + rtw2, bot[3])
    # VBD decoupling: XCvbd1, XCvbd2 (top plates VBD) under XCin; VBD on TopMetal1 right of XCin
    wv = SIZES["XCvbd1"][1]
    y_v = y_in - win - 4.0              # their MIM top edges
    xv2 = xg + win + 4.0 - wv
    xv1 = xv2 - 3.0 - wv
    cmim(c, "XCvbd1", xv1, y_v - wv)
    cmim(c, "XCvbd2", xv2, y_v - wv)
    xvb = xg - 1.0 + win + 2.6           # TopMetal1 VBD column, 2 um right of XCin's top plate
    c.box("TM1", xrt, bot[1] - 1.4, xvb + 2.0, bot[3])
    c.box("TM1", xvb, y_v - 1.0, xvb + 2.0, bot[3])
    c.box("TM1", xv1 + wv - 2.0, y_v - 3.0, xv2 + 2.0, y_v - 1.0)
    c.label("TM1", "VBD", xvb, y_v + 4.0, xvb + 2.0, y_v + 6.0)
    # their bottom plates (VSS): joined, and up on Metal5 to the NMOS's ptap bar
    c.box("M5", xv1 + wv, y_v - wv + 10.0, xv2, y_v - wv + 12.0)
    xs5 = xvb + 4.0
    c.box("M5", xv2 + wv - 2.0, y_v - 2.0, xs5 + 2.0, y_v - 0.2)
    c.box("M5", xs5, y_v - 2.0, xs5 + 2.0, -1.6)
    c.box("M5", mn.x1 + 1.08, -2.52, xs5 + 2.0, -1.6)
    c.via("M2", "M5", mn.x1 + 1.08, -2.52, mn.x1 + 1.92, -1.68)
    return c, locals()


def main():
    cells = os.environ.get("CELLS", "perwake_ps perwake_driver").split()
    for name in cells:
        ly = pya.Layout()
        ly.dbu = 0.001
        c = {"perwake_ps": draw_ps, "perwake_driver": draw_driver}[name](ly)[0]
        save(c, name)


if __name__ == "__main__":
    main()
