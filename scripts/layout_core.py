#!/usr/bin/env python3
"""Kotix core layout: the driver, the main stage and C1, drawn from the kit's PCells.

Run with a Python that has the klayout module ($PYTHON_EXE; `make layout`). Writes
build/layout/kotix_core.gds and doc/kotix_core_layout.png.

The core is drawn as one half (the N side, x > 0) and its mirror image about the
axis x = 0 (the P side), so every differential net is the mirror of its twin and
runs the same length. Nets that cross the axis (VSS, VCASD, VCAS and the
neutralization pair) are drawn in the top cell. Sizes are named values below,
equal to circuit/kotix_driver.sp, circuit/kotix_main.sp and circuit/kotix_core.sp;
the LVS check of `signoff run signoff/kotix_core.toml` compares them.

Current densities are those of the process specification, section "Maximum
Current Densities" (11 years at 105 C): Metal2 to Metal5 2 mA/um, TopMetal1
15 mA/um, TopMetal2 16 mA/um, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1, 0.3 mA a
contact. The main stage carries 70 mA at its peak a side.
"""
import os
import struct
import sys
import zlib

KLAYOUT_TECH = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout'
sys.path[0:0] = [KLAYOUT_TECH + '/python',
                 KLAYOUT_TECH + '/python/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# ---------------------------------------------------------------- sizes (um)
# equal to the schematic; a change of the stage is a change here and a rerun
# Finger widths are the schematic's: the model's gate resistance grows with them.
DRV_CS = dict(w=160.0, ng=32, l=0.13)     # xcs_p/xcs_n of kotix_driver, 5 um fingers
DRV_CG = dict(w=400.0, ng=40, l=0.6)      # xcg_p1..p4: four 100 um devices of 10 um fingers
MAIN_CS = dict(w=640.0, ng=64, l=0.13)    # xcs_p/xcs_n of kotix_main, 10 um fingers
MAIN_CG_ROW = dict(w=500.0, ng=50, l=0.6)  # xcg_p01..p20: 2 mm a side, drawn as four rows
MAIN_CG_ROWS = 4                          # of 50 fingers, each five 100 um devices
RF_W, RF_L, RF_SEG = 2.0, 285.7, 6        # driver feedback rsil, 1 kohm, in six segments
CF_SIDE = 33.8                            # driver feedback cap_cmim, 1.7 pF
C1_SIDE = 22.0                            # interstage cap_cmim, 0.73 pF (c1_side)
RG_W, RG_L, RG_SEG = 0.5, 357.0, 8        # cascode gate rsil xrg and tap xrs, 5 kohm each
TIE_SIDE, TIE_N = 57.7, 4                 # cascode gate tie, four 5 pF cap_cmim a side
NEUT_SIDE = 17.3                          # neutralization cap_cmim, 0.45 pF

# ---------------------------------------------------------------- floorplan (um)
SPINE = 3.0          # VSS spine half width (Metal1, Metal5) about the axis
TOP = 147.0          # core height
RING_W = 0.78        # substrate tap ring width (ptap1 minimum)
TIE_X = 132.0        # inner edge of the tie caps' bottom plates
VSS_TOP_HALF = 4.5   # VSS on TopMetal1 and TopMetal2 along the axis, half width
VSS_TOP_Y = 100.0    # up to above the main CS

DBU = 0.001
LAYER = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0),
    'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0),
    'V3': (49, 0), 'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0),
    'TM1': (126, 0), 'TV2': (133, 0), 'TM2': (134, 0),
}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
VIAS = ['V1', 'V2', 'V3', 'V4', 'TV1', 'TV2']
# via size, array space, inset of the via field inside both metals
VIA_RULE = {'V1': (0.19, 0.29, 0.06), 'V2': (0.19, 0.29, 0.06), 'V3': (0.19, 0.29, 0.06),
            'V4': (0.19, 0.29, 0.06), 'TV1': (0.42, 0.42, 0.42), 'TV2': (0.9, 1.06, 0.5),
            'Cont': (0.16, 0.2, 0.07)}
TEXT_TYPE = 25


def um(v):
    return int(round(v * 1000))


class Drawer:
    """Shapes into one cell, in um."""

    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.idx = {k: layout.layer(*v) for k, v in LAYER.items()}

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((x1, x2))
        ya, yb = sorted((y1, y2))
        self.cell.shapes(self.idx[layer]).insert(pya.Box(um(xa), um(ya), um(xb), um(yb)))

    def vias(self, via, x1, y1, x2, y2):
        """Vias on the cell's own grid for that via, wherever they fit in the box less the
        inset: fields that overlap then share their vias."""
        size, space, inset = VIA_RULE[via]
        pitch = size + space
        xa, xb = sorted((x1, x2))
        ya, yb = sorted((y1, y2))
        xa, xb, ya, yb = xa + inset, xb - inset, ya + inset, yb - inset
        i0, i1 = int(-(-xa // pitch)), int((xb - size) // pitch)
        j0, j1 = int(-(-ya // pitch)), int((yb - size) // pitch)
        if i1 < i0 or j1 < j0:
            raise ValueError(f'no room for {via} in ({x1},{y1};{x2},{y2})')
        for i in range(i0, i1 + 1):
            for k in range(j0, j1 + 1):
                x, y = i * pitch, k * pitch
                self.box(via, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, lo, hi):
        """Metal on every level from lo to hi over the box, with via fields between."""
        a, b = METALS.index(lo), METALS.index(hi)
        for k in range(a, b + 1):
            self.box(METALS[k], x1, y1, x2, y2)
        for k in range(a, b):
            self.vias(VIAS[k], x1, y1, x2, y2)

    def via_column(self, via, xc, y1, y2):
        """One column of vias on a strip centred at xc (strips too narrow for the field inset)."""
        size, _, _ = VIA_RULE[via]
        space = 0.22 if via != 'Cont' else 0.18
        y = y1 + 0.06
        while y + size <= y2 - 0.06 + 1e-9:
            self.box(via, xc - size / 2, y, xc + size / 2, y + size)
            y += size + space

    def label(self, metal, text, x, y):
        li = self.ly.layer(LAYER[metal][0], TEXT_TYPE)
        self.cell.shapes(li).insert(pya.Text(text, pya.Trans(um(x), um(y))))


class Kit:
    """The kit's PCells, made one at a time and kept by their parameters."""

    def __init__(self, layout):
        self.ly = layout
        self.cache = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            c = self.ly.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})
            if c is None:
                raise RuntimeError(f'the kit drew no {name} {params}')
            self.cache[key] = c
        return self.cache[key]


def place(d, cell, x, y, rot=0):
    d.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, False, um(x), um(y))))


def via_at(d, via, xc, yc):
    size = VIA_RULE[via][0]
    d.box(via, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def ring(d, kit, x1, y1, x2, y2):
    """A ptap1 ring whose outer edge is the box: the VSS tap around a group of devices."""
    w = RING_W
    place(d, kit.cell('ptap1', w=f'{x2 - x1:.2f}u', l=f'{w}u'), x1, y1)
    place(d, kit.cell('ptap1', w=f'{x2 - x1:.2f}u', l=f'{w}u'), x1, y2 - w)
    place(d, kit.cell('ptap1', w=f'{w}u', l=f'{y2 - y1 - 2 * w:.2f}u'), x1, y1 + w)
    place(d, kit.cell('ptap1', w=f'{w}u', l=f'{y2 - y1 - 2 * w:.2f}u'), x2 - w, y1 + w)
    # Metal1 over the whole ring, so that its four pieces are one net
    d.box('M1', x1 + 0.14, y1 + 0.14, x2 - 0.14, y1 + w - 0.14)
    d.box('M1', x1 + 0.14, y2 - w + 0.14, x2 - 0.14, y2 - 0.14)
    d.box('M1', x1 + 0.14, y1 + 0.14, x1 + w - 0.14, y2 - 0.14)
    d.box('M1', x2 - w + 0.14, y1 + 0.14, x2 - 0.14, y2 - 0.14)


class Row:
    """A multi-finger nMOS of the kit with its strips, buses, gate bars and dummies.

    Strips alternate source, drain, source, ...: ng is even, so both ends are
    sources. The source bus covers the lower half of the fingers and the drain
    bus the upper half, each fed by a via column on its own strips, so a strip
    carries at most the current of half its fingers' length. A cascode row's
    strips are Metal1 alone and its buses Metal2: its drain and source strips
    face each other on one metal, since the drain-to-source coupling of taller
    strips (0.7 pF a side on three metals, 0.4 pF on two) loads the output and
    feeds it to the mid node. A CS row, whose drain is the mid node and source
    VSS, stacks Metal1 to Metal3 for current and has its buses on Metal4. A one-finger dummy sits at each end,
    its gate and strips tied together on Metal1: a CS row ties them to its source
    bus (VSS), a cascode row to the tap ring beside it.
    """

    def __init__(self, d, kit, p, x0, y0, gate_bottom=True, gate_top=False, ring_x=None):
        self.hv = p['l'] >= 0.45
        self.ng = p['ng']
        self.wf = p['w'] / p['ng']
        self.pitch = 0.98 if self.hv else 0.51
        self.x0, self.y0 = x0, y0
        self.width = 0.3 + self.ng * self.pitch
        self.x1 = x0 + self.width
        self.y1 = y0 + self.wf
        name = 'nmosHV' if self.hv else 'nmos'
        cell = kit.cell(name, w=f'{p["w"]:g}u', l=f'{p["l"]:g}u', ng=str(self.ng))
        place(d, cell, x0, y0)
        # strips 0.3 um wide on the 0.98 um pitch, 0.29 um on the 0.51 um pitch
        self.sw = sw = 0.30 if self.hv else 0.29
        self.strip_metals = ['M1'] if self.hv else ['M1', 'M2', 'M3']
        self.bus = 'M2' if self.hv else 'M4'
        top_via = VIAS[METALS.index(self.bus) - 1]
        ymid = y0 + self.wf / 2
        self.src_y = (y0 + 0.1, ymid - 0.5)
        self.drn_y = (ymid + 0.5, self.y1 - 0.1)
        for k in range(self.ng + 1):
            xc = x0 + 0.15 + k * self.pitch
            for m in self.strip_metals:
                d.box(m, xc - sw / 2, y0, xc + sw / 2, self.y1)
            for v in VIAS[:len(self.strip_metals) - 1]:
                d.via_column(v, xc, y0, self.y1)
            ya, yb = self.src_y if k % 2 == 0 else self.drn_y
            d.via_column(top_via, xc, ya, yb)
        d.box(self.bus, x0, self.src_y[0], self.x1, self.src_y[1])
        d.box(self.bus, x0, self.drn_y[0], self.x1, self.drn_y[1])
        # gate bars: poly bar joining the finger ends, a contact row, Metal1 and Metal2
        gx0 = x0 + 0.34
        gx1 = x0 + 0.34 + (self.ng - 1) * self.pitch + p['l']
        self.gate_x = (gx0, gx1)
        self.bars = []
        for on, sign in ((gate_bottom, -1), (gate_top, 1)):
            if not on:
                continue
            base = y0 if sign < 0 else self.y1
            d.box('GatPoly', gx0, base + sign * 0.18, gx1, base + sign * 0.56)
            yc = base + sign * 0.37
            x = gx0 + 0.08
            while x + 0.16 <= gx1 - 0.08:
                d.box('Cont', x, yc - 0.08, x + 0.16, yc + 0.08)
                x += 0.36
            yb = tuple(sorted((base + sign * 0.24, base + sign * 0.50)))
            d.box('M1', gx0, yb[0], gx1, yb[1])
            d.box('M2', gx0, yb[0], gx1, yb[1])
            x = gx0 + 0.06
            while x + 0.19 <= gx1 - 0.06:
                d.box('V1', x, yc - 0.095, x + 0.19, yc + 0.095)
                x += 0.41
            self.bars.append(yb)
        # dummies
        dcell = kit.cell(name, w=f'{self.wf:g}u', l=f'{p["l"]:g}u', ng='1')
        dw = 0.3 + self.pitch
        self.dummies = []
        for dx in (x0 - 0.5 - dw, self.x1 + 0.5):
            place(d, dcell, dx, y0)
            gc = dx + 0.34 + p['l'] / 2
            d.box('GatPoly', gc - 0.16, y0 - 0.56, gc + 0.16, y0 - 0.18)
            d.box('Cont', gc - 0.08, y0 - 0.45, gc + 0.08, y0 - 0.29)
            d.box('M1', dx, y0 - 0.50, dx + dw, y0 - 0.24)
            for k in (0, 1):
                xc = dx + 0.15 + k * self.pitch
                d.box('M1', xc - sw / 2, y0 - 0.3, xc + sw / 2, self.y1)
            self.dummies.append((dx, dx + dw))
        if ring_x is None:
            # CS row: dummy strips up to the source bus, which covers them
            for (dx, _) in self.dummies:
                for k in (0, 1):
                    xc = dx + 0.15 + k * self.pitch
                    for m in self.strip_metals[1:]:
                        d.box(m, xc - sw / 2, y0, xc + sw / 2, self.src_y[1])
                    for v in VIAS[:len(self.strip_metals)]:
                        d.via_column(v, xc, self.src_y[0], self.src_y[1])
            d.box(self.bus, self.dummies[0][0], self.src_y[0], self.dummies[1][1], self.src_y[1])
        else:
            d.box('M1', ring_x[0], y0 - 0.50, self.dummies[0][1], y0 - 0.24)
            d.box('M1', self.dummies[1][0], y0 - 0.50, ring_x[1], y0 - 0.24)


def rsil_chain(d, kit, w, l, nseg, x0, y0, pitch, ends_up=False):
    """An rsil as nseg equal vertical segments in series, side by side from x0.

    Segments run up from y0 and are joined by Metal1 at alternate ends. nseg is
    even, so both free ends are on one side: the bottom, or the top with ends_up.
    Returns the Metal1 pads of the first and the last segment's free ends.
    """
    if nseg % 2:
        raise ValueError('rsil_chain needs an even number of segments')
    ls = round(l / nseg / 0.005) * 0.005   # on the 5 nm grid
    seg = kit.cell('rsil', w=f'{w:g}u', l=f'{ls:g}u')
    pads = []
    for i in range(nseg):
        ox, oy = x0 + i * pitch, y0
        place(d, seg, ox, oy)
        bottom = (ox + 0.02, oy - 0.33, ox + w - 0.02, oy - 0.07)
        top = (ox + 0.02, oy + ls + 0.07, ox + w - 0.02, oy + ls + 0.33)
        pads.append((top, bottom) if ends_up else (bottom, top))
    for i in range(nseg - 1):
        e = 1 if i % 2 == 0 else 0
        a, b = pads[i][e], pads[i + 1][e]
        d.box('M1', min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
    return pads[0][0], pads[-1][0]


def cap(d, kit, side, x, y):
    """A cap_cmim with its MIM at (x, y): Metal5 bottom plate 0.6 um beyond, TopMetal1 top."""
    place(d, kit.cell('cmim', w=f'{side:g}u', l=f'{side:g}u'), x, y)
    return (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)


def pad_via(d, pad, metals):
    """Vias from a resistor's Metal1 pad up through the given metals, one each."""
    x1, y1, x2, y2 = pad
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    for k in range(len(metals) - 1):
        via_at(d, VIAS[METALS.index(metals[k])], xc, yc)
        if k + 1 < len(metals) - 1:
            d.box(metals[k + 1], x1, y1, x2, y2)


def draw_half(d, kit):
    """The N side (x > 0). Returns port label places and the points that the top cell joins."""
    j = {'labels': []}

    def label(metal, net, x, y):
        j['labels'].append((metal, net, x, y))

    # ---------------- VSS spine: Metal1 and Metal5 from the axis, full height
    d.box('M1', 0, 0, SPINE + 0.5, TOP)
    d.box('M5', 0, 0, SPINE, TOP)
    # the two joined by stacks away from the axis, where no crossing runs
    for (ya, yb) in ((4.0, 6.0), (33.0, 53.0), (89.0, 93.5), (128.0, 144.0)):
        d.stack(1.0, ya, SPINE, yb, 'M1', 'M5')
    # The stages' DC, up to 2 x 35 mA on average at P1dB, leaves on TopMetal1 and
    # TopMetal2 down the axis to the VSS port at the lower edge: 9 um of each
    # carries 135 and 144 mA.
    d.box('TM1', 0, 0, VSS_TOP_HALF, VSS_TOP_Y)
    d.box('TM2', 0, 0, VSS_TOP_HALF, VSS_TOP_Y)
    d.vias('TV1', 0, 0, SPINE, VSS_TOP_Y)
    d.vias('TV2', 0, 0, VSS_TOP_HALF, VSS_TOP_Y)

    # ---------------- driver: CS row below its cascode row, tap ring around both
    cs = Row(d, kit, DRV_CS, 6.5, 4.0, gate_bottom=True)
    cg = Row(d, kit, DRV_CG, 6.5, 12.5, gate_bottom=True, gate_top=True, ring_x=(3.2, 50.3))
    ring(d, kit, 3.0, 1.0, 50.5, 24.8)
    # CS source bus (VSS), 8 mA a side: Metal4-5 and TopMetal1 on to the spine (1.9 um:
    # 7.6 mA on Metal4-5, 28 mA on TopMetal1)
    d.stack(0, cs.src_y[0], cs.x1, cs.src_y[1], 'M4', 'TM1')
    # mid node: CS drain bus (Metal4) up to the cascode's source bus (Metal2) on Metal4-5
    d.stack(cs.x0, cs.drn_y[0], cs.x1, cg.src_y[1], 'M4', 'M5')
    d.stack(cg.x0, cg.src_y[0], cg.x1, cg.src_y[1], 'M2', 'M5')
    # drain (drvn): Metal2-5 over the cascode's upper half, Metal4-5 up into C1's bottom plate
    d.stack(cg.x0, cg.drn_y[0], cg.x1, cg.drn_y[1], 'M2', 'M5')
    d.stack(cg.x0, cg.drn_y[0], cg.x1, 32.5, 'M4', 'M5')
    # VCASD: both gate bars of the cascode joined on Metal2 at its inner end
    d.box('M2', 4.6, cg.bars[0][0], 5.1, cg.bars[1][1])
    d.box('M2', 4.6, cg.bars[0][0], cg.gate_x[0] + 0.3, cg.bars[0][1])
    d.box('M2', 4.6, cg.bars[1][0], cg.gate_x[0] + 0.3, cg.bars[1][1])
    j['vcasd_y'] = (cg.src_y[0] + cg.src_y[1]) / 2
    # inn: the CS gate bar out to a stack beyond the ring, TopMetal2 at the lower edge
    d.box('M2', cs.gate_x[0], cs.bars[0][0], 55.5, cs.bars[0][1])
    d.stack(51.5, 0.0, 55.5, 4.5, 'M2', 'TM2')
    label('TM2', 'in', 53.5, 0.5)

    # ---------------- feedback: rsil in six vertical segments, its cap beyond
    end_a, end_b = rsil_chain(d, kit, RF_W, RF_L, RF_SEG, 58.0, 7.0, pitch=RF_W + 1.5)
    # first segment's free end to the drain: a stack, then Metal5 up and across at y 26-30
    ax1, ay1, ax2, ay2 = end_a
    d.box('M1', ax1, ay1 - 1.5, ax2, ay2)
    d.stack(ax1, ay1 - 1.5, ax2, ay2, 'M1', 'M5')
    d.box('M5', ax1, ay1 - 1.5, ax2, 30.0)
    d.box('M5', cg.x0, 26.0, ax2, 30.0)
    # last segment's free end to the cap's top plate (fb) on TopMetal1
    bx1, by1, bx2, by2 = end_b
    d.box('M1', bx1, by1 - 2.2, bx2, by2)
    d.stack(bx1, by1 - 2.2, bx2, by2, 'M1', 'TM1')
    cf_x, cf_y = 82.0, 5.0
    cfb = cap(d, kit, CF_SIDE, cf_x, cf_y)
    d.box('TM1', bx1, by1 - 2.2, cf_x + 2.0, by2)
    # the cap's bottom plate (inn): a Metal5 tab below it, fed on Metal4 from the inn stack
    d.box('M5', cfb[0], 0.6, cfb[2], cfb[1] + 0.1)
    d.box('M4', 51.5, 0.6, cfb[2], 2.4)
    d.vias('V4', cfb[0], 0.6, cfb[2], 2.4)

    # ---------------- C1 above the driver: bottom plate drvn, top plate mainn
    cap(d, kit, C1_SIDE, 6.6, 32.0)
    # drvn to the lower edge on TopMetal2, between VSS and the inn port
    d.stack(8.0, 26.0, 14.0, 30.0, 'M5', 'TM2')
    d.box('TM2', 8.0, 0.0, 14.0, 30.0)
    label('TM2', 'drv', 11.0, 0.5)

    # ---------------- main stage: the CS beside four cascode rows, tap ring around all
    mcs = Row(d, kit, MAIN_CS, 6.5, 89.0, gate_bottom=True, gate_top=True)
    cg_x0 = 46.0
    rows = [Row(d, kit, MAIN_CG_ROW, cg_x0, 68.0 + 14.0 * k, gate_bottom=True, gate_top=True,
                ring_x=(42.5, 99.5)) for k in range(MAIN_CG_ROWS)]
    ring(d, kit, 3.0, 64.0, 130.0, 122.28)
    # tap strips across the ring between the CS and the cascodes and beyond the cascodes:
    # the CS's far end is within 20 um of a tap (LU.b), and the rows' dummies tie to them
    tap_xs = (42.0, 99.3)
    for xs in tap_xs:
        place(d, kit.cell('ptap1', w=f'{RING_W}u', l=f'{122.28 - 64.0 - 2 * RING_W:.2f}u'), xs, 64.0 + RING_W)
        d.box('M1', xs + 0.14, 64.14, xs + RING_W - 0.14, 122.14)
    # and one across the cascode rows, in the gap between the second and the third row's
    # gate bars: every part of the four rows is then within 14 um of a tap (LU.b), where
    # the ring and the strips beside the rows alone leave the middle of the two inner
    # rows up to 27 um from one
    ys = (rows[1].y1 + rows[2].y0 - RING_W) / 2
    xa, xb = tap_xs[0] + RING_W, tap_xs[1]
    place(d, kit.cell('ptap1', w=f'{xb - xa:.2f}u', l=f'{RING_W}u'), xa, ys)
    d.box('M1', xa - 0.64, ys + 0.14, xb + 0.64, ys + RING_W - 0.14)
    # CS source bus to the axis on Metal4-5 and TopMetal1 (4.4 um: 17.6 mA on Metal4-5, 66 mA
    # on TopMetal1)
    d.stack(0, mcs.src_y[0], mcs.x1, mcs.src_y[1], 'M4', 'TM1')
    # mid node: a Metal3-5 bar between the CS and the cascodes, 4.2 um wide (25 mA each way),
    # fed by the CS drain bus and feeding each row's source bus
    mx0, mx1 = 41.2, 45.4
    d.stack(mcs.x0, mcs.drn_y[0], mx1, mcs.drn_y[1], 'M4', 'M5')
    d.stack(mx0, rows[0].src_y[0], mx1, rows[-1].src_y[1], 'M3', 'M5')
    # outn: Metal2-5, TopMetal1 and TopMetal2 over each row's upper half, joined by a
    # TopMetal1-2 spine 28 um wide (under the 30 um that would need slits) that runs
    # up to the top edge: 28 um of TopMetal1 carries 420 mA
    ox0, ox1 = cg_x0, rows[0].x1
    for r in rows:
        d.stack(mx0, r.src_y[0], r.x1, r.src_y[1], 'M2', 'M5')
        d.stack(r.x0, r.drn_y[0], r.x1, r.drn_y[1], 'M2', 'TM2')
    d.box('TM1', ox0, rows[0].drn_y[0], ox0 + 28.0, TOP)
    d.box('TM2', ox0, rows[0].drn_y[0], ox0 + 28.0, TOP)
    d.vias('TV2', ox0 + 22.0, rows[-1].drn_y[1], ox0 + 28.0, TOP)
    label('TM2', 'out', ox0 + 14.0, TOP - 0.5)
    # mainn: C1's top plate on TopMetal1, along to the tie caps, a stack down to Metal2
    d.box('TM1', 6.56, 50.0, 28.64, 62.0)
    d.box('TM1', 6.56, 58.0, TIE_X + 1.0, 62.0)
    d.stack(20.0, 58.0, 26.0, 62.0, 'M2', 'TM1')
    # the CS gate: Metal2 up to its lower gate bar, both bars joined at its inner end
    d.box('M2', 20.0, 62.0, 21.0, mcs.bars[0][1])
    d.box('M2', 4.2, mcs.bars[0][0], 4.7, mcs.bars[1][1])
    d.box('M2', 4.2, mcs.bars[0][0], mcs.gate_x[0] + 0.3, mcs.bars[0][1])
    d.box('M2', 4.2, mcs.bars[1][0], mcs.gate_x[0] + 0.3, mcs.bars[1][1])
    # cgg_n: every cascode gate bar joined on Metal2 beyond the rows' outer dummies, stacked
    # to Metal5 and across to the tie caps' bottom plates
    gx = 98.0
    d.box('M2', gx, rows[0].bars[0][0] - 2.5, gx + 1.0, rows[-1].bars[1][1] + 0.0)
    for r in rows:
        for bar in r.bars:
            d.box('M2', r.gate_x[1] - 0.3, bar[0], gx + 1.0, bar[1])
    d.stack(gx, 85.0, 101.0, 105.0, 'M2', 'M5')
    d.box('M5', gx, 85.0, TIE_X, 105.0)              # under 30 um: no slit needed
    # cascode gate resistors beside the rows: rg (cgg_n to VCAS), ends down, and
    # rs (cgg_n to cgs_n), ends up
    rg_a, rg_b = rsil_chain(d, kit, RG_W, RG_L, RG_SEG, 103.0, 70.0, pitch=RG_W + 1.0)
    rs_a, rs_b = rsil_chain(d, kit, RG_W, RG_L, RG_SEG, 116.0, 70.0, pitch=RG_W + 1.0, ends_up=True)
    # rg's first segment to cgg_n on Metal2
    pad_via(d, rg_a, ['M1', 'M2'])
    d.box('M2', gx, rg_a[1], rg_a[2], rg_a[3])
    # rg's last segment to VCAS: Metal2 down to y 56, across to the axis
    pad_via(d, rg_b, ['M1', 'M2'])
    d.box('M2', rg_b[0], 56.0, rg_b[2], rg_b[3])
    d.box('M2', 0.0, 56.0, rg_b[2], 56.5)
    j['vcas_y'] = 56.25
    # rs's first segment to cgg_n on Metal2 above the rows
    pad_via(d, rs_a, ['M1', 'M2'])
    d.box('M2', gx, rs_a[1], rs_a[2], rs_a[3])
    d.box('M2', gx, rows[-1].bars[1][0], gx + 1.0, rs_a[3])
    # rs's last segment to cgs_n: Metal2 up to the top edge
    pad_via(d, rs_b, ['M1', 'M2'])
    d.box('M2', rs_b[0], rs_b[1], rs_b[2], TOP)
    label('M2', 'cgs', (rs_b[0] + rs_b[2]) / 2, TOP - 0.5)

    # ---------------- tie caps: a 2 x 2 block beyond the main stage
    # top plates (TopMetal1) on mainn, bottom plates (Metal5) on cgg_n
    tg = 2.0
    tx, ty = TIE_X + 0.6, 122.0 - 2 * TIE_SIDE - tg
    for ix in range(2):
        for iy in range(2):
            cap(d, kit, TIE_SIDE, tx + ix * (TIE_SIDE + tg), ty + iy * (TIE_SIDE + tg))
    tx2 = tx + 2 * TIE_SIDE + tg
    ty2 = ty + 2 * TIE_SIDE + tg
    d.box('M5', tx - 0.6, ty - 0.6, tx2 + 0.6, ty2 + 0.6)
    d.box('TM1', tx - 0.04, ty - 0.04, tx2 + 0.04, ty2 + 0.04)
    label('TM1', 'main', tx2 - 1.0, (ty + ty2) / 2)

    # ---------------- neutralization cap above the cascodes: top plate outn
    nb = cap(d, kit, NEUT_SIDE, ox0 + 4.0, 126.8)
    # its bottom plate's tab, where the top cell takes it across the axis
    d.box('M5', nb[0], 124.2, nb[0] + 2.0, nb[1])
    j['neut_tab'] = (nb[0], 124.2, nb[0] + 2.0, 126.2)
    # landing pad on this side's top gate bar for the crossing from the other side
    top_bar = rows[-1].bars[1]
    d.box('M2', ox0 + 1.0, top_bar[0], ox0 + 3.0, top_bar[1] + 0.7)
    j['gate_pad'] = (ox0 + 1.0, top_bar[1] + 0.1, ox0 + 3.0, top_bar[1] + 0.7)
    j['top_bar'] = top_bar
    j['cross_x'] = ox0 + 2.0
    return j


PORTS = ['inp', 'inn', 'drvp', 'drvn', 'mainp', 'mainn', 'outp', 'outn',
         'vcasd', 'vcas', 'cgs_p', 'cgs_n', 'vss']


def build(gds_path, png_path=None):
    ly = pya.Layout()
    ly.dbu = DBU
    kit = Kit(ly)
    top = ly.create_cell('kotix_core')
    half = ly.create_cell('kotix_core_half')
    j = draw_half(Drawer(ly, half), kit)
    # the N side as drawn, the P side its mirror about the axis
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(0, False, 0, 0)))
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(2, True, 0, 0)))
    d = Drawer(ly, top)

    # VCASD: Metal2 across the axis between the two cascode gate runs, down the axis to the lower edge
    yv = j['vcasd_y']
    d.box('M2', -5.1, yv - 0.25, 5.1, yv + 0.25)
    d.box('M2', -0.25, 0.0, 0.25, yv + 0.25)
    # VCAS: Metal3 down the axis from the Metal2 crossing to the lower edge
    ya = j['vcas_y']
    d.box('M3', -0.25, 0.0, 0.25, ya + 0.25)
    via_at(d, 'V2', 0.0, ya)

    # neutralization crossings below the tabs: the N cap's bottom plate to the P cascode
    # gate on Metal2, the P cap's to the N cascode gate on Metal3
    tx1, ty1, tx2, ty2 = j['neut_tab']
    yc0, yc1 = 122.9, 123.4
    cx = j['cross_x']
    d.stack(tx1, ty1, tx2, ty2, 'M2', 'M5')                       # N tab down to Metal2
    d.box('M2', tx1, yc0, tx2, ty1 + 0.5)
    d.box('M2', -cx - 0.25, yc0, tx2, yc1)
    d.box('M2', -cx - 0.25, j['top_bar'][0], -cx + 0.25, yc1)
    d.stack(-tx2, ty1, -tx1, ty2, 'M3', 'M5')                     # P tab down to Metal3
    d.box('M3', -tx2, yc0, -tx1, ty1 + 0.5)
    d.box('M3', -tx2, yc0, cx + 0.25, yc1)
    px1, py1, px2, py2 = j['gate_pad']
    d.box('M3', cx - 0.25, py1, cx + 0.25, yc1)
    via_at(d, 'V2', cx, (py1 + py2) / 2)

    # labels, in the schematic's port order
    side = {'in': ('inp', 'inn'), 'drv': ('drvp', 'drvn'), 'main': ('mainp', 'mainn'),
            'out': ('outp', 'outn'), 'cgs': ('cgs_p', 'cgs_n')}
    places = {}
    for metal, net, x, y in j['labels']:
        places[side[net][0]] = (metal, -x, y)
        places[side[net][1]] = (metal, x, y)
    places['vcasd'] = ('M2', 0.0, 0.5)
    places['vcas'] = ('M3', 0.0, 0.5)
    places['vss'] = ('TM2', 0.0, 0.5)
    for port in PORTS:
        metal, x, y = places[port]
        d.label(metal, port, x, y)
    ly.write(gds_path)
    if png_path:
        snapshot(gds_path, png_path)


def snapshot(gds_path, png_path):
    """A small PNG of the drawn core."""
    view = pya.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(gds_path, True)
    view.load_layer_props(KLAYOUT_TECH + '/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 1000, 340)
    # say in the file what made it: a PNG text chunk after the header chunk
    with open(png_path, 'rb') as handle:
        data = handle.read()
    text = b'Comment\0Kotix core layout, generated by scripts/layout_core.py (make layout); do not edit'
    chunk = struct.pack('>I', len(text)) + b'tEXt' + text
    chunk += struct.pack('>I', zlib.crc32(b'tEXt' + text) & 0xffffffff)
    end_of_header = 8 + 4 + 4 + 13 + 4
    with open(png_path, 'wb') as handle:
        handle.write(data[:end_of_header] + chunk + data[end_of_header:])


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/kotix_core.gds'
    png = sys.argv[2] if len(sys.argv) > 2 else None
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    build(out, png)
