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
# (ABBA BAAB columns), so their ng must divide by 4.
SIZES = {
    # perwake_ps
    "XM1":   ("nmosHV", 320.0, 0.6, 32),
    "XM2":   ("nmosHV", 320.0, 0.6, 32),
    "XM3":   ("nmosHV", 400.0, 0.6, 40),
    "XM4":   ("nmosHV", 400.0, 0.6, 40),
    "XCcp":  ("cmim",    14.1, 14.1, 1),
    "XCcn":  ("cmim",    14.1, 14.1, 1),
    "XRcp":  ("rppd",     1.0, 38.0, 1),
    "XRcn":  ("rppd",     1.0, 38.0, 1),
    "XRbp":  ("rppd",     2.0, 19.0, 1),
    "XRbn":  ("rppd",     2.0, 19.0, 1),
    "XMsw":  ("nmosHV",  14.0, 0.6, 2),
    "XMip":  ("pmosHV",   4.0, 0.5, 1),
    "XMin":  ("nmosHV",   2.0, 0.6, 1),
    "XMcp":  ("nmosHV",  27.0, 0.6, 2),
    "XMcn":  ("nmosHV",  27.0, 0.6, 2),
    "XC1a":  ("cmim",     5.5,  5.5, 1),
    "XC1b":  ("cmim",     5.5,  5.5, 1),
    "XC2":   ("cmim",    26.0, 26.0, 1),
    # perwake_driver
    "XCin":   ("cmim",   74.0, 74.0, 1),
    "XRterm": ("rppd",   10.0,  1.6, 1),
    "XCvbd1": ("cmim",   56.6, 56.6, 1),
    "XCvbd2": ("cmim",   56.6, 56.6, 1),
    "XMn":    ("nmosHV", 272.0, 0.6, 16),
    "XMp":    ("pmosHV", 200.0, 0.5, 20),
    # R_s: nine rppd 4u x 10u in parallel, drawn as one row of matched bars (same width and
    # orientation as R_A, so the two follow the res corner together)
    **{"XRs%d" % i: ("rppd", 4.0, 10.0, 1) for i in range(9)},
    "XCt":    ("cmim",    3.5,  3.5, 1),
    # node A's shunt R_A (the balance's trim, fitted on the extraction: a new length only moves
    # shapes, the bars' lower ends and XCa, and past 17.8 um the DC blocks and C_t up with them)
    "XRa0":   ("rppd",    4.0, 13.2, 1),
    "XRa1":   ("rppd",    4.0, 13.2, 1),
    "XCa":    ("cmim",   40.0, 40.0, 1),
    "XRb0":   ("rppd",    4.0, 10.0, 1),
    "XRb1":   ("rppd",    4.0, 10.0, 1),
    "XCb":    ("cmim",   40.0, 40.0, 1),
    "XCgp":   ("cmim",   41.6, 41.6, 1),
    "XCgn":   ("cmim",   41.6, 41.6, 1),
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


def activ_width(c, pcname, w, l, ng):
    """Activ width of a MOS PCell, measured on a scratch copy."""
    tmp = c.ly.create_cell(pcname, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
    b = tmp.dbbox_per_layer(c.ly.layer(*LAYERS["Activ"]))
    c.ly.delete_cell(tmp.cell_index())
    return snap(b.right - b.left)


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
# perwake_ps: GP GN DP DN RFOUT VBP CLAMP VDD VSS VSSPA RFGND
# Three grounds: VSS is the substrate (guard ring, middle bar, the tie between the rows, the dummies,
# the local inverter's source); VSSPA the pair's and the clamps' sources and the cascode gate caps'
# bottom plates; RFGND XC2's bottom plate. Only VSS touches a ptap: Magic's extraction joins every net
# that taps the substrate.
# ====================================================================================================
def draw_ps(ly):
    c = Cell(ly, "perwake_ps")
    # Pair and cascodes as 4 units each, in columns ABBA BAAB (A = P side XM1 under XM3, B = N side
    # XM2 under XM4): common centroid, and the row maps onto itself under the mirror about its centre
    # with P and N exchanged, so the two halves see the same neighbours. The two rows' units differ in
    # width; each row's units sit centred on one column pitch, set by the wider unit.
    pattern = "ABBABAAB"
    assert SIZES["XM2"][1:] == SIZES["XM1"][1:] and SIZES["XM4"][1:] == SIZES["XM3"][1:], \
        "the P and N halves share their sizes"
    rows = {}
    for role, n in (("cs", "XM1"), ("cc", "XM3")):
        pc, w, l, ng = SIZES[n]
        assert ng % 4 == 0, "%s: ng must divide by 4 (four units)" % n
        wu, ngu = w / 4, ng // 4
        rows[role] = {"name": n, "wu": wu, "ngu": ngu, "wf": wu / ngu,
                      "W": activ_width(c, pc, wu, l, ngu), "Wd": activ_width(c, pc, 2 * wu / ngu, l, 2)}
    rcs, rcc = rows["cs"], rows["cc"]
    ngp, ngc = rcs["ngu"], rcc["ngu"]
    gap = 1.2                           # Activ to Activ between the wider row's columns
    pitch = max(rcs["W"], rcc["W"]) + gap
    hcs, hcc = rcs["wf"], rcc["wf"]     # row heights (finger widths)
    yc = hcs + 3.4                      # cascode row: its sources meet the pair's drains on a Metal2 bar
    top = yc + hcc                      # top of the cascode Activ
    # Metal3 rails joining the four units of each side, SP and SN: narrow and far apart (they carry
    # only the units' differences; at 0.8 um wide and 0.8 um apart they added 4 fF across SP-SN)
    y_sp = (hcs + 0.5, hcs + 0.9)
    y_sn = (hcs + 2.5, hcs + 2.9)
    y_tie = (hcs + 1.2, hcs + 2.2)      # VSS tie between the rows: every N+ Activ within 20 um (LU.b)

    # columns and dummies (ng 2, all terminals at VSS), each row's dummy as far from its end unit as
    # that row's units are from each other; the leftmost dummy 2.4 um inside the guard bar (x 0..1)
    x_c0 = snap(3.4 + max(r["Wd"] + pitch - r["W"] / 2 for r in rows.values()))   # first column's centre
    cols = []
    for i, p in enumerate(pattern):
        xcen = x_c0 + i * pitch
        cs = Mos(c, "XM1" if p == "A" else "XM2", snap(xcen - rcs["W"] / 2), 0.0, w=rcs["wu"], ng=ngp)
        cc = Mos(c, "XM3" if p == "A" else "XM4", snap(xcen - rcc["W"] / 2), yc, w=rcc["wu"], ng=ngc)
        cols.append((p, cs, cc))
    dummies = []
    for x_end in (x_c0 - pitch, x_c0 + len(pattern) * pitch):    # the dummies' column centres
        d = []
        for r, y in ((rcs, 0.0), (rcc, yc)):
            dx = r["W"] / 2 + (pitch - r["W"]) - pitch / 2      # unit edge to the dummy's inner edge
            x0 = x_end + pitch / 2 - dx - r["Wd"] if x_end < x_c0 else x_end - pitch / 2 + dx
            d.append(Mos(c, r["name"], snap(x0), y, w=2 * r["wf"], ng=2))
        dummies.append(tuple(d))
    (dl_cs, dl_cc), (dr_cs, dr_cc) = dummies
    xring_l = 0.0                       # left guard bar: x 0..1
    xring_r = max(dr_cs.x1, dr_cc.x1) + 2.4
    xm = (xring_l + xring_r + 1.0) / 2  # the mirror axis
    assert abs(min(dl_cs.x0, dl_cc.x0) - 3.4) < 1e-6 and abs(x_c0 + 3.5 * pitch - xm) < 1e-6

    def mx(x):                          # mirror of x about the axis
        return 2 * xm - x

    # rows of rails (y) under and over the array
    y_vss = (-2.8, -1.0)                # the pair's sources: VSSPA rail (Metal2 to TopMetal1), and at
                                        # each end under the dummies a Metal2 piece of VSS
    # Metal3 gate rails between two VSS shields (the upper one also keeps GP off the VSSPA rail)
    y_sgu = (-3.65, -3.25)
    y_gp = (-5.5, -4.1)
    y_gn = (-7.5, -6.1)
    y_sgl = (-8.5, -7.95)
    # Metal3 cascode gate rails under the drain rails, so that every drain finger crosses both and no
    # drain strap crosses one; a VSS shield under and over the pair of them, so that each rail has the
    # other on one side and a shield on the other (and neither lies beside a drain rail)
    y_shl = (top + 1.45, top + 1.85)
    y_cgp = (top + 2.3, top + 3.3)
    y_cgn = (top + 3.9, top + 4.9)
    y_shu = (top + 5.35, top + 5.75)
    # Metal3 drain rails, 2 um wide (2 x 7 mA, 3 V swing), 2 um apart (at 0.6 um they added 3 fF
    # across DP-DN); DP 0.7 um over the shield, so that it sees as much VSS as DN sees of the ring
    y_dp = (top + 6.45, top + 8.45)
    y_dn = (top + 10.45, top + 12.45)
    y_ringtop = y_dn[1] + 1.0

    # columns: pair sources down to the VSSPA rail, pair drains and cascode sources on one bar,
    # cascode drains up to their rail (a via on each drain finger, so the gate risers pass between);
    # gates: pair below (strap to its rail), cascodes above (a riser to their own side's rail)
    risers = {"A": [], "B": []}
    # the riser's source strip: the one nearest the middle, left of it on the P side, right on the N
    # side (mirror images)
    k_ra = ((ngc // 2 - 1) // 2) * 2
    for p, cs, cc in cols:
        for k in range(ngp + 1):
            if k % 2 == 0:
                cs.strip(k, "M2", y_vss[0] + 0.2, cs.y1)
            else:
                cs.strip(k, "M2", cs.y0, hcs + 3.0)
        yr = y_dp if p == "A" else y_dn
        for k in range(ngc + 1):
            if k % 2 == 0:
                cc.strip(k, "M2", hcs + 0.4, cc.y1)
            else:
                cc.strip(k, "M2", cc.y0, yr[1])
                c.via("M2", "M3", cc.xc(k) - 0.13, yr[0], cc.xc(k) + 0.13, yr[1])
        xb0 = min(cs.xc(0), cc.xc(0)) - 0.13
        xb1 = max(cs.xc(ngp), cc.xc(ngc)) + 0.13
        c.box("M2", xb0, hcs + 0.4, xb1, hcs + 3.0)
        ys = y_sp if p == "A" else y_sn
        c.via("M2", "M3", xb0, ys[0], xb1, ys[1])
        gb = cs.gate_bar("s")
        xg = (cs.x0 + cs.x1) / 2
        yg = y_gp if p == "A" else y_gn
        c.box("M1", xg - 0.5, yg[0], xg + 0.5, gb[3])
        c.via("M1", "M3", xg - 0.5, yg[0], xg + 0.5, yg[1])
        # cascode gate bar; its riser: a Metal1 pad over the bar, Metal2 up across both gate rails
        # (every riser the same, P or N), a via onto its own
        gb = cc.gate_bar("n")
        xr = cc.xc(k_ra if p == "A" else ngc - k_ra)
        yrl = y_cgp if p == "A" else y_cgn
        c.box("M1", xr - 0.3, gb[1], xr + 0.3, cc.y1 + 1.05)
        c.via("M1", "M2", xr - 0.3, cc.y1 + 0.45, xr + 0.3, cc.y1 + 1.05)
        c.box("M2", xr - 0.3, cc.y1 + 0.45, xr + 0.3, y_cgn[1])
        c.via("M2", "M3", xr - 0.3, yrl[0], xr + 0.3, yrl[1])
        risers[p].append(xr)
    xa = [cc.x0 for p, cs, cc in cols]
    xb = [cc.x1 for p, cs, cc in cols]
    ia = [i for i, p in enumerate(pattern) if p == "A"]
    ib = [i for i, p in enumerate(pattern) if p == "B"]
    c.box("M3", xa[0], y_sp[0], xb[-1], y_sp[1])
    c.box("M3", xa[0], y_sn[0], xb[-1], y_sn[1])

    # dummies: the pair row's strips on Metal2 down to their VSS pieces, the cascode row's onto the
    # tie between the rows; gate bars out to the guard ring
    for dcs, dcc in dummies:
        for k in range(3):
            dcs.strip(k, "M2", y_vss[0] + 0.2, dcs.y1)
            dcc.strip(k, "M2", y_tie[0] + 0.1, dcc.y1)
            c.via("M1", "M2", dcc.xc(k) - 0.13, y_tie[0] + 0.1, dcc.xc(k) + 0.13, y_tie[1] - 0.1)
        for d in (dcs, dcc):
            g = d.gate_bar("s")
            if d.x0 < xm:
                c.box("M1", xring_l + 0.5, g[1], g[2], g[3])
            else:
                c.box("M1", g[0], g[1], xring_r + 0.5, g[3])
    x_tgo = min(dl_cs.x0, dl_cc.x0) - 0.6
    c.box("TGO", x_tgo, -1.2, mx(x_tgo), top + 1.2)
    c.ptap(x_tgo + 0.6, y_tie[0], mx(x_tgo + 0.6), y_tie[1])
    xr1 = xring_r + 1.0                 # the cell's ring spans x 0..xr1
    c.box("M1", 0.08, y_tie[0] + 0.08, xr1 - 0.08, y_tie[1] - 0.08)

    # the array's rails: gate rails out to the resistor straps, drain rails up to the port straps,
    # cascode gate rails out over the side bars to their feeds (mirror images)
    c.box("M3", 2.2, y_gp[0], xb[ia[-1]], y_gp[1])
    c.box("M3", xa[ib[0]], y_gn[0], mx(2.2), y_gn[1])
    c.box("M3", xa[ia[0]], y_dp[0], xb[ia[-1]], y_dp[1])
    c.box("M3", xa[ib[0]], y_dn[0], xb[ib[-1]], y_dn[1])
    c.box("M3", -0.5, y_cgp[0], max(risers["A"]) + 0.3, y_cgp[1])
    c.box("M3", min(risers["B"]) - 0.3, y_cgn[0], mx(-0.5), y_cgn[1])
    # the shields (VSS): Metal3 from side bar to side bar, a via stack onto each bar's Metal1; the
    # lower gate shield between the gate resistors' straps, on the middle bar's Metal2
    for ysh in (y_shl, y_shu, y_sgu):
        c.box("M3", 0.1, ysh[0], mx(0.1), ysh[1])
        c.via("M1", "M3", 0.1, ysh[0], 0.9, ysh[1])
        c.via("M1", "M3", mx(0.9), ysh[0], mx(0.1), ysh[1])
    c.box("M3", 2.2 + SIZES["XRbp"][1] + 0.4, y_sgl[0], mx(2.2 + SIZES["XRbn"][1] + 0.4), y_sgl[1])

    # --- guard ring (VSS) round the array and the bias row, and a middle bar between them ---------
    # bias row heights: the clamps' Activ tops 1 um under the CLAMP bus (Metal4), which must clear
    # their sources' Metal4 fingers; the VBS bus and the bottom bar under the clamps' gate bars
    y_gph = (-10.8, -9.8)               # Metal3: each clamp's drain to its gate strap
    y_clamp = (-12.4, -11.4)            # Metal4 bus: CLAMP
    ycl = y_clamp[0] - 1.0 - SIZES["XMcp"][1] / SIZES["XMcp"][3]     # clamp Activ bottom
    y_vbs = (ycl - 2.66, ycl - 1.66)    # Metal4 bus: VBS (the resistors' far ends and the switch)
    y_rb = (ycl - 4.6, ycl - 3.6)       # bottom bar
    y_rt = (y_ringtop, y_ringtop + 1.0)
    c.ptap(0.0, y_rb[0], xr1, y_rb[1])
    c.ptap(0.0, y_rt[0], xr1, y_rt[1])
    # side bars 0.6 um short of the top and bottom bars: abutting ptap1s put their end contacts under
    # Cnt.b (0.18) apart for some lengths, 0.3 um leaves pSD under pSD.b (0.31); the Metal1 boxes
    # that follow join the four
    c.ptap(0.0, y_rb[1] + 0.6, 1.0, y_rt[0] - 0.6)
    c.ptap(xring_r, y_rb[1] + 0.6, xr1, y_rt[0] - 0.6)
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
    c.via("M2", "M3", 5.5, y_sgl[0], mx(5.5), y_mid[1] - 0.1)
    c.via("M1", "M2", 0.1, y_rb[0] + 0.1, xr1 - 0.1, y_rb[1] - 0.1)
    # VSSPA, touching no tap: the pair's source rail from the first column's outer strip to the last
    # one's, clear of the dummies' pieces, stacked Metal2 to TopMetal1 over its whole length (each
    # half carries its side's current to the trunk); the trunk, Metal5 and TopMetal1 6 um wide on the axis, from the
    # rail down over the bias row and the bottom bar to the port under the ring
    xsa = cols[0][1].xc(0) - 0.13       # left end of the VSSPA rail (the right end mirrored)
    c.via("M2", "TM1", xsa, y_vss[0], mx(xsa), y_vss[1])
    y_pa = (y_rb[0] - 3.0, y_rb[0] - 1.0)   # the VSSPA port on the trunk, under the ring's bottom bar
    c.via("M5", "TM1", xm - 3.0, y_pa[0], xm + 3.0, y_vss[0])
    c.label("TM1", "VSSPA", xm - 3.0, y_pa[0], xm + 3.0, y_pa[1])
    y_vb = (y_pa[0] - 1.5, y_pa[0] - 0.5)   # Metal2 VDD bus under the port, to both cascode gate feeds

    # --- cascode gate feeds, mirror images outside the side bars: CGP (left) and CGN (right) -------
    # Each rail leaves the ring onto a Metal3 pad as tall as both rails; on the pad the feed resistor's
    # top contact (its bar hangs down beside the ring, its bottom contact on Metal2 down to the VDD
    # bus) and a via stack to TopMetal1, which runs down onto the gate cap's top plate. The cap's
    # bottom plate (VSSPA) takes a Metal5 strap from the VSSPA rail's end, out over the side bar.
    rx = -3.4                           # left resistor bar's x (2.2 um outside the side bar's ptap)
    x_st = (-7.2, -5.0)                 # left via stack; the cap's MIM right edge under its right edge
    y_ex = (y_cgp[0] + y_cgn[1]) / 2
    y_st = (y_ex - 1.1, y_ex + 1.1)
    stacks = []
    for rname, cname, side in (("XRcp", "XCcp", -1), ("XRcn", "XCcn", 1)):
        def f(x):
            return x if side < 0 else mx(x)
        rw, rl = SIZES[rname][1], SIZES[rname][2]
        wc = SIZES[cname][1]
        c.box("M3", f(x_st[0]), y_cgp[0], f(-0.5), y_cgn[1])
        xl = f(rx) if side < 0 else f(rx + rw)     # the bar's left edge
        bot, topt = rppd(c, rname, xl, y_ex - (rl + 0.28))
        c.via("M1", "M3", xl, topt[1] - 0.2, xl + rw, topt[3] + 0.2)
        c.via("M1", "M2", xl, bot[1] - 0.2, xl + rw, bot[3] + 0.2)
        c.box("M2", xl, y_vb[0], xl + rw, bot[3] + 0.2)
        stacks.append((f(x_st[0]), y_st[0], f(x_st[1]), y_st[1]))
        y_mt = y_st[0] - 1.4            # MIM top edge: its plate 0.8 under the stack's Metal5
        cmim(c, cname, f(x_st[1] - wc) if side < 0 else f(x_st[1]), y_mt - SIZES[cname][2])
        c.box("TM1", f(x_st[0]), y_mt - 1.5, f(x_st[1]), y_st[1])
        y_pb = y_mt - SIZES[cname][2] - 0.6   # bottom plate's lower edge
        c.box("M5", f(x_st[1] - 2.0), y_vss[0], f(x_st[1]), y_pb + 1.0)
        c.box("M5", f(x_st[1] - 2.0), y_vss[0], f(xsa), y_vss[1])
    # the via stacks from the rails' pads to TopMetal1 (cascode gates to their caps' top plates)
    c.via("M3", "TM1", *stacks[0])
    c.via("M3", "TM1", *stacks[1])
    c.box("M2", rx, y_vb[0], mx(rx), y_vb[1])

    # --- bias row: gate resistors, clamps (mirrored), switch and inverter (on the axis) ------------
    yr0 = -6.0 - (SIZES["XRbp"][2] + 0.28)   # resistor origin: its top contact at y -6 under the gate rail
    clamps = []
    for side in ("L", "R"):
        rname, mname = ("XRbp", "XMcp") if side == "L" else ("XRbn", "XMcn")
        rw = SIZES[rname][1]
        rxb = 2.2 if side == "L" else mx(2.2) - rw
        bot, topt = rppd(c, rname, rxb, yr0)
        # top contact to the gate strap (Metal3), bottom contact down to the VBS bus (Metal4)
        c.via("M1", "M3", rxb, topt[1] - 0.2, rxb + rw, topt[3] + 0.2)
        c.via("M1", "M4", rxb, bot[1] - 0.2, rxb + rw, bot[3] + 0.2)
        c.box("M4", rxb, y_vbs[0], rxb + rw, bot[3] + 0.2)
        c.box("M3", rxb, y_gph[0], rxb + rw, y_gp[1] if side == "L" else y_gn[1])
        m = Mos(c, mname, 6.0 if side == "L" else mx(6.0), ycl, anchor="right" if side == "R" else "left")
        clamps.append(m)
        # drain (middle strip) up on Metal3 to the strap; sources up to Metal5 in their own height,
        # onto the clamps' VSSPA bus; gate bar below, its CLAMP strap up beside the device on the axis
        # side to the CLAMP bus
        m.strip(1, "M3", m.y0, y_gph[1])
        for k in (0, 2):
            m.strip(k, "M5", m.y0, m.y1)
        c.box("M3", min(rxb, m.xc(1)), y_gph[0], max(rxb + rw, m.xc(1)), y_gph[1])
        g = m.gate_bar("s")
        xs = m.x1 + 0.6 if side == "L" else m.x0 - 1.6
        c.box("M1", min(g[0], xs), g[1], max(g[2], xs + 1.0), g[3])
        c.box("M1", xs, g[1], xs + 1.0, y_clamp[0])
        c.via("M1", "M4", xs, y_clamp[0], xs + 1.0, y_clamp[1])
        m.tgo()
    c.box("M4", 6.0, y_clamp[0], mx(6.0), y_clamp[1])
    # the clamps' VSSPA bus: Metal5 across the bias row over both clamps' sources, through the trunk
    y_cls = (ycl + 4.0, ycl + 6.0)
    c.box("M5", clamps[0].xc(0) - 0.13, y_cls[0], clamps[1].xc(2) + 0.13, y_cls[1])
    c.box("M4", 2.2, y_vbs[0], mx(2.2), y_vbs[1])

    # switch XMsw on the axis: VBS on its middle strip down to the VBS bus, VBP on its outer strips
    # down on Metal3 under the ring to the port; gate (CLAMPB) bar above
    ysw = ycl
    sw = Mos(c, "XMsw", xm, ysw, anchor="centre")
    y_out = (y_rb[0] - 2.0, y_rb[0] - 1.2)   # Metal3 pads of VBP and VDD under the ring's bottom bar
    sw.strip(1, "M2", y_vbs[0], sw.y1)
    c.via("M2", "M4", sw.xc(1) - 0.3, y_vbs[0], sw.xc(1) + 0.3, y_vbs[1])
    for k in (0, 2):
        sw.strip(k, "M3", y_out[0], sw.y1)
    c.label("M3", "VBP", sw.xc(0) - 0.13, y_out[0], sw.xc(2) + 0.13, y_out[1])
    g = sw.gate_bar("n")
    xsv = sw.x1 + 0.35                  # CLAMPB's via between the switch and the inverter
    c.box("M1", g[0], g[1], xsv + 0.8, g[3])
    c.via("M1", "M2", xsv, g[1] - 0.3, xsv + 0.8, g[3] + 0.3)
    # local inverter CLAMP -> CLAMPB: XMin, then XMip in its NWell with an ntap1 to VDD; VDD from
    # XMip's source down on Metal3 to the port and the VDD bus
    mn = Mos(c, "XMin", xsv + 1.3, ysw)
    mp = Mos(c, "XMip", mn.x1 + 1.9, ysw)
    mn.strip(0, "M2", y_rb[0] + 0.1, mn.y1)
    mn.strip(1, "M2", mn.y0, g[3] + 0.3)
    mp.strip(0, "M2", mp.y0, g[3] + 0.3)
    c.box("M2", xsv, g[3] - 0.3, mp.xc(0) + 0.13, g[3] + 0.3)
    mp.strip(1, "M3", y_vb[0], mp.y1)
    c.via("M2", "M3", mp.xc(1) - 0.3, y_vb[0], mp.xc(1) + 0.3, y_vb[1])
    c.label("M3", "VDD", mp.xc(1) - 0.5, y_out[0], mp.xc(1) + 0.5, y_out[1])
    xt = mp.x1 + 1.0                    # ntap1's nBuLay 0.76 from the PMOS's P+ Activ (NBL.f 0.5)
    c.ntap(xt, mp.y0, xt + 1.0, mp.y1)
    c.box("M1", mp.xc(1), mp.y0 + 1.0, xt + 0.9, mp.y0 + 2.0)
    c.box("NWell", mp.x0 - 0.62, mp.y0 - 0.62, xt + 1.24, mp.y1 + 0.62)
    gn_, gp_ = mn.gate_bar("n"), mp.gate_bar("n")
    xv = mn.x1 + 0.35                   # the inverter's CLAMP strap (Metal1) up to the CLAMP bus
    c.box("M1", gn_[0], gn_[1], xv + 0.4, gn_[3])
    c.box("M1", xv, gp_[1], gp_[2], gp_[3])
    c.box("M1", xv, gn_[1], xv + 0.4, y_clamp[0])
    c.via("M1", "M4", xv - 0.3, y_clamp[0], xv + 0.7, y_clamp[1])
    c.box("TGO", sw.x0 - 0.5, ysw - 1.0, mp.x1 + 0.5, sw.y1 + 1.0)
    c.label("M4", "CLAMP", xm - 1.0, y_clamp[0], xm + 1.0, y_clamp[1])

    # --- XC2 (RFOUT, top plate) under the ring, right of the axis ----------------------------------
    y_cap = y_vb[0] - 1.6               # MIM top edge; the bottom plate (Metal5) reaches 0.6 past
    wc2 = SIZES["XC2"][1]
    cmim(c, "XC2", xm + 10.0, y_cap - SIZES["XC2"][2])
    c.label("M2", "VSS", xm - 12.0, y_rb[0] + 0.1, xm - 10.0, y_rb[1] - 0.1)
    yc2 = y_cap - SIZES["XC2"][2] / 2
    c.label("TM1", "RFOUT", xm + 10.0 + wc2 / 2 - 1.0, yc2 - 1.0, xm + 10.0 + wc2 / 2 + 1.0, yc2 + 1.0)
    # XC2's bottom plate (RFGND, the secondary's cold end): a Metal5 tab out of the plate's right
    # edge at RFOUT's height, the port; it touches nothing else
    xc2r = xm + 10.0 + wc2 + 0.6        # the plate's right edge
    c.box("M5", xc2r - 0.4, yc2 - 1.0, xc2r + 2.0, yc2 + 1.0)
    c.label("M5", "RFGND", xc2r, yc2 - 1.0, xc2r + 2.0, yc2 + 1.0)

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
    c.via("M4", "TM1", xdp - 0.1, y_c1 + 2.4, xdp + 2.1, y_c1 + 4.8)        # DP to XC1a's top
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
    # blocks XCgp and XCgn (mirror images); C_t sits on the axis between them, node A's shunt R_A / XCa
    # outside XCgp (node B has none).
    mp = Mos(c, "XMp", 0.0, 0.0)
    wp = mp.x1
    xn = wp + 0.62 + 3.0                # NMOS Activ 3 um from the PMOS's NWell
    mn = Mos(c, "XMn", xn, 0.0)
    xm = (wp + xn) / 2                  # the axis
    # Metal3 rails LA (left), LB (right), 2 um wide, 1.4 um over the taller device (its sources' Metal2
    # ends there) and over the PMOS gate hop's via pad
    y_rail = (max(mp.y1, mn.y1) + 1.4, max(mp.y1, mn.y1) + 3.4)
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
    # MIM bottom edges 3 um over the rails, or higher where R_A (hung from under XCgp, below) would
    # otherwise reach the S bar: then both blocks rise together
    wg = SIZES["XCgp"][1]
    y_cg = max(y_rail[1] + 3.0, y_src[1] + 0.4 + 1.83 + 4.33 + SIZES["XRa0"][2])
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

    # Node A's shunt, left of the PMOS under XCgp: R_A (XRa0, XRa1), bars of the R_s bars' width and
    # orientation, two 1 um apart, the inner one 2 um from the PMOS's NWell tie; XCa left of XCgp.
    # Top contacts (LA): TopMetal1 straight up onto XCgp's top plate; bottom contacts (RAX): TopMetal1
    # out onto XCa's top plate. The top contacts' via stack ends 1.9 under the DC block's Metal5, so
    # the bars hang down from there: a new R_A length moves only the bars' lower ends, the RAX strap
    # and XCa.
    wa = SIZES["XCa"][1]
    xra = (-8.0 - 1.0 - rsw, -8.0)      # the bars' left edges
    xca = xcgp - 0.6 - 1.2 - 0.6 - wa   # XCa's MIM: its Metal5 plate 1.2 left of XCgp's
    rw, rl = SIZES["XRa0"][1], SIZES["XRa0"][2]
    assert rw == rsw and SIZES["XRa1"][1:3] == (rw, rl), "R_A's bars share R_s's width"
    yr = y_cg - 0.6 - 1.9 - 1.7 - rl - 0.13
    for name, x in zip(("XRa0", "XRa1"), xra):
        bot, top = rppd(c, name, x, yr)
        for ya, yb in ((top[1], top[1] + 1.7), (bot[3] - 1.7, bot[3])):
            c.box("M1", x + 0.02, ya, x + rw - 0.02, yb)
            c.via("M1", "M5", x + 0.02, ya, x + rw - 0.02, yb)
    ytop, ybot = top[1], bot[3] - 1.7
    xa0, xa1 = xra[0] + 0.02, xra[1] + rw - 0.02
    c.via("M5", "TM1", xa0, ytop, xa1, ytop + 1.7)
    c.box("TM1", xa0, ytop, xa1, y_cg + 2.5)
    c.via("M5", "TM1", xa0, ybot, xa1, ybot + 1.7)
    yca = ybot - 0.9                    # the strap runs inside its top plate's lower edge
    cmim(c, "XCa", xca, yca)
    c.box("TM1", xca + wa - 3.0, ybot, xa1, ybot + 1.7)
    # VDD to XCa's bottom plate: a Metal5 column from the VDD rail's left end
    xv5 = rs_x0 - 5.0                   # Metal5 VDD column from the rail's left end up to XCa's plate
    c.box("M2", xv5, y_vdd[0], rs_x0 + 0.02, y_vdd[1])
    c.via("M2", "M5", xv5, y_vdd[0], xv5 + 2.0, y_vdd[1])
    c.box("M5", xv5, y_vdd[0], xv5 + 2.0, yca)
    c.label("M2", "VDD", xv5 + 2.4, y_vdd[0], xv5 + 4.4, y_vdd[1])

    # Node B's shunt, the mirror image of node A's about the axis: R_B (XRb0, XRb1) right of the NMOS
    # under XCgn, XCb right of XCgn. Its bars hang from under XCgn's Metal5 as R_A's do from XCgp's,
    # so a shorter R_B ends higher, and XCb with it. VDD reaches XCb's bottom plate by a Metal5 strap
    # over the top of the cell, 1.4 um above the DC blocks' plates (GP, GN), from XCa's plate (VDD)
    # to XCb's; each plate rises to it in a 2 um tab at its outer edge.
    def mx(x):
        return 2 * xm - x
    wb = SIZES["XCb"][1]
    rlb = SIZES["XRb0"][2]
    assert SIZES["XRb0"][1] == rsw and SIZES["XRb1"][1:3] == (rsw, rlb), "R_B's bars share R_s's width"
    assert wb == wa, "XCa and XCb: one size"
    yrb = y_cg - 0.6 - 1.9 - 1.7 - rlb - 0.13
    xrb = [mx(x + rw) for x in xra]     # the mirrored bars' left edges
    for name, x in zip(("XRb0", "XRb1"), xrb):
        bot, top = rppd(c, name, x, yrb)
        for ya, yb in ((top[1], top[1] + 1.7), (bot[3] - 1.7, bot[3])):
            c.box("M1", x + 0.02, ya, x + rw - 0.02, yb)
            c.via("M1", "M5", x + 0.02, ya, x + rw - 0.02, yb)
    ytopb, ybotb = top[1], bot[3] - 1.7
    xb0, xb1 = min(xrb) + 0.02, max(xrb) + rw - 0.02
    c.via("M5", "TM1", xb0, ytopb, xb1, ytopb + 1.7)
    c.box("TM1", xb0, ytopb, xb1, y_cg + 2.5)
    c.via("M5", "TM1", xb0, ybotb, xb1, ybotb + 1.7)
    ycb = ybotb - 0.9
    xcb = mx(xca + wa)
    cmim(c, "XCb", xcb, ycb)
    c.box("TM1", xb0, ybotb, mx(xca + wa - 3.0), ybotb + 1.7)
    y_vs = (y_cg + wg + 0.6 + 1.4, y_cg + wg + 0.6 + 3.4)
    c.box("M5", xca - 0.6, yca + wa, xca + 1.4, y_vs[1])
    c.box("M5", xcb + wb - 1.4, ycb + wb, xcb + wb + 0.6, y_vs[1])
    c.box("M5", xca - 0.6, y_vs[0], xcb + wb + 0.6, y_vs[1])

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
