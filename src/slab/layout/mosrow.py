"""Transistor strips: two device rows (NMOS below, PMOS above) routed in four channels.

A cell is a list of slices; a slice is (NMOS segments, PMOS segments), placed side by side. A
segment is one Activ with source/drain strips and the gates between them (devices that share a
node share a strip), as in cells/comparator/comparator_layout.py. Every terminal drops a Metal2
line from its Via1 pad to its net's Metal3 track in the adjacent channel:

    ntap strips (one per NWell group)
    C3  PMOS gates, ntap ties, ports
    PMOS row (NWell groups by bulk net; ThickGateOx over hv runs)
    C2  PMOS sources/drains
    C1  NMOS sources/drains
    NMOS row (ThickGateOx over hv runs)
    C0  NMOS gates, ptap ties
    ptap strip

Tracks are packed by the left-edge rule (a net's track spans only its terminals); a net present in
several channels is joined by Metal4 columns (Via3 at each of its tracks). A port is a Metal4 column
from the net's C3 track up to the strip's top edge, where the caller continues the route. Pins are
Metal3 pin shapes with a label on the net's track.

All numbers come from slab.layout.rules (kit rules) or are named design choices below.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from slab.errors import SlabError
from slab.layout import rules as R
from slab.layout.draw import Drawer


@dataclass
class Seg:
    name: str
    wf: float                    # finger width (um)
    l: float                     # gate length (um)
    strips: list                 # source/drain nets, left to right
    gates: list                  # gate nets (one between each pair of strips)
    pmos: bool = False
    hv: bool = True
    bulk: str = "VSS"
    x: float = 0.0               # set by placement

    def width(self):
        return (len(self.strips) - 1) * (SD_W + 2 * SD_GAP + self.l) + SD_W


# Derived from the kit rules
SD_W = R.snap(R.CNT_A + 2 * R.CNT_C)            # source/drain strip width (contact + Cnt.c)
SD_GAP = R.snap(R.CNT_F - R.CNT_C)              # strip edge to gate (contact keeps Cnt.f)
CNT_PITCH = R.CNT_A + R.CNT_B
PAD1 = R.snap(max(R.VN_A + 2 * R.V1_C1, R.M1_D ** 0.5))   # Metal1 landing pad for Via1
WIRE = R.snap(R.VN_A + 2 * R.VN_C1)             # Metal2/3/4 wire: encloses a via by Vn.c1
PITCH = R.snap(WIRE + R.MN_B)                   # track / column pitch
PADN = R.snap(max(WIRE, R.MN_D ** 0.5))         # min-area pad on Metal2..4
GATE_PAD_W = R.snap(R.CNT_A + 2 * R.CNT_D)      # poly under a gate contact
# Design choices (um)
GATE_CNT_GAP = 0.25     # Activ edge to gate contact (>= Cnt.e; keeps the pad off the strips' Metal1)
SEG_GAP = 1.0           # between segments of a row (room for a tie drop at its middle)
ROW_MARGIN = 0.7        # ThickGateOx beyond a row's Activ (>= TGO.c, covers the gate contacts)
OX_GAP = R.snap(ROW_MARGIN + R.TGO_B + 0.3)     # hv to lv segment: ThickGateOx edge + TGO.b + slack
WELL_GAP = R.snap(1.8 + 2 * R.NW_C1 + SEG_GAP)  # NWell groups of different nets: NW.b1 (1.8) + enclosures + tie drop
CH_MARGIN = 0.6         # pad edge to the nearest track
TAP_H = 0.44            # tie strip Activ height
MIN_TRACK = 0.6         # shortest Metal3 track piece (min area with margin)
JOIN_EVERY = 25.0       # a long net gets a Metal4 join column per this much span
PTAP_EVERY = 4          # a ptap drop before every n-th NMOS segment


class _NoDraw:
    def box(self, *a):
        pass

    def via(self, *a):
        pass


class Strip:
    def __init__(self, ly: db.Layout, cell: db.Cell, slices, pins=(), ports=(), x0=0.0):
        """slices: [(nmos segs, pmos segs)]; pins: nets labelled as pins; ports: [(net, x wanted)]."""
        self.ly, self.cell, self.d = ly, cell, Drawer(ly, cell)
        self.slices, self.pins, self.ports, self.x0 = slices, list(pins), list(ports), x0
        self.terms = []          # (net, channel, x, y, kind): kind dev / ptap / ntap / port
        self.cols = []           # (net, x, ch_lo, ch_hi)   ch 4 = top edge
        self.port_x = []         # x of each port column, in the order of `ports`

    # -------------------------------------------------------------- placement
    @staticmethod
    def _gap(a, b):
        if a is None:
            return 0.0
        if b.pmos and a.bulk != b.bulk:
            return WELL_GAP
        if a.hv != b.hv:
            return OX_GAP
        return SEG_GAP

    def place(self):
        ncur = pcur = self.x0
        nprev = pprev = None
        self.nrow, self.prow = [], []
        for nsegs, psegs in self.slices:
            sx = max(ncur + (SEG_GAP if nprev else 0), pcur + (SEG_GAP if pprev else 0))
            for s in nsegs:
                s.x = R.snap(max(ncur + self._gap(nprev, s), sx))
                ncur, nprev = s.x + s.width(), s
                self.nrow.append(s)
            for s in psegs:
                s.x = R.snap(max(pcur + self._gap(pprev, s), sx))
                pcur, pprev = s.x + s.width(), s
                self.prow.append(s)
        self.x_lo = self.x0 - SEG_GAP
        self.x_hi = max(ncur, pcur) + SEG_GAP

    # -------------------------------------------------------------- devices
    def via_pad(self, x, y, d=None):
        d = d or self.d
        h = PAD1 / 2
        d.box(R.METAL1, x - h, y - h, x + h, y + h)
        d.via(R.VIA1, x, y, R.VN_A)

    def segment(self, s: Seg, ya, draw=True):
        """Draw a segment with its Activ bottom at ya (draw=False: only record its terminals)."""
        d = self.d if draw else _NoDraw()
        x0, yb = s.x, ya + s.wf
        d.box(R.ACTIV, x0, ya, x0 + s.width(), yb)
        sd_ch, g_ch = (2, 3) if s.pmos else (1, 0)
        pitch = SD_W + 2 * SD_GAP + s.l
        n_cnt = int((s.wf - 2 * R.CNT_C + R.CNT_B) / CNT_PITCH + 1e-9)
        if n_cnt < 1:
            raise SlabError(f"segment {s.name}: finger width {s.wf} um holds no contact")
        c0 = ya + R.snap((s.wf - (n_cnt * CNT_PITCH - R.CNT_B)) / 2 - R.GRID / 2)
        for i, net in enumerate(s.strips):
            xs = x0 + i * pitch
            for k in range(n_cnt):
                y = c0 + k * CNT_PITCH
                d.box(R.CONT, xs + R.CNT_C, y, xs + R.CNT_C + R.CNT_A, y + R.CNT_A)
            d.box(R.METAL1, xs + R.CNT_C, ya, xs + R.CNT_C + R.CNT_A, yb)
            yp = ya - PAD1 / 2 if s.pmos else yb + PAD1 / 2
            self.via_pad(xs + SD_W / 2, yp, d)
            self.terms.append((net, sd_ch, xs + SD_W / 2, yp, "dev"))
        pw = max(s.l, GATE_PAD_W)
        for i, net in enumerate(s.gates):
            gx1 = x0 + i * pitch + SD_W + SD_GAP
            gc = gx1 + s.l / 2
            neck = R.GAT_D if pw > s.l else 0.0     # a wider pad keeps Gat.d from the strips
            if s.pmos:
                cy = yb + GATE_CNT_GAP + R.CNT_A / 2
                d.box(R.GATPOLY, gx1, ya - R.GAT_C, gx1 + s.l, yb + neck)
                d.box(R.GATPOLY, gc - pw / 2, yb + neck, gc + pw / 2, cy + R.CNT_A / 2 + R.CNT_D)
            else:
                cy = ya - GATE_CNT_GAP - R.CNT_A / 2
                d.box(R.GATPOLY, gx1, yb + R.GAT_C, gx1 + s.l, ya - neck)
                d.box(R.GATPOLY, gc - pw / 2, ya - neck, gc + pw / 2, cy - R.CNT_A / 2 - R.CNT_D)
            cx = R.snap(gc - R.CNT_A / 2 - R.GRID / 2)
            d.box(R.CONT, cx, cy - R.CNT_A / 2, cx + R.CNT_A, cy + R.CNT_A / 2)
            self.via_pad(cx + R.CNT_A / 2, cy, d)
            self.terms.append((net, g_ch, cx + R.CNT_A / 2, cy, "dev"))
        return (x0, ya, x0 + s.width(), yb)

    def runs(self, row, key):
        """Maximal runs of consecutive segments with equal key(seg)."""
        out = []
        for s in row:
            if out and key(out[-1][-1]) == key(s):
                out[-1].append(s)
            else:
                out.append([s])
        return out

    def tap(self, x1, x2, y, ptap):
        d = self.d
        d.box(R.ACTIV, x1, y, x2, y + TAP_H)
        d.box(R.METAL1, x1, y, x2, y + TAP_H)
        if ptap:
            d.box(R.PSD, x1 - R.PSD_C1, y - R.PSD_C1, x2 + R.PSD_C1, y + TAP_H + R.PSD_C1)
        n = int((x2 - x1 - 2 * R.CNT_C + R.CNT_B) / CNT_PITCH + 1e-9)
        ox = x1 + R.snap((x2 - x1 - (n * CNT_PITCH - R.CNT_B)) / 2 - R.GRID / 2)
        cy = y + R.snap((TAP_H - R.CNT_A) / 2 - R.GRID / 2)
        for k in range(n):
            d.box(R.CONT, ox + k * CNT_PITCH, cy, ox + k * CNT_PITCH + R.CNT_A, cy + R.CNT_A)
        return y + TAP_H / 2

    # -------------------------------------------------------------- routing
    def _alloc_col(self, net, x_want, lo, hi, x_min, x_max):
        """A Metal4 column near x_want, PITCH clear of every other column whose channel range
        overlaps [lo, hi] (channel 4 = the strip's top edge)."""
        for k in range(4000):
            for x in (x_want + k * PITCH / 2, x_want - k * PITCH / 2):
                x = R.snap(x)
                if not (x_min <= x <= x_max):
                    continue
                if all(abs(x - cx) >= PITCH or h2 < lo or l2 > hi for _, cx, l2, h2 in self.cols):
                    self.cols.append((net, x, lo, hi))
                    return x
        raise SlabError(f"no Metal4 column for net {net} near x={x_want:.2f}")

    def build(self):
        self.place()
        d = self.d
        h = WIRE / 2
        nboxes = [self.segment(s, -s.wf) for s in self.nrow]
        for i, s in enumerate(self.nrow):
            if i % PTAP_EVERY == 0:
                self.terms.append(("VSS", 0, s.x - SEG_GAP / 2, None, "ptap"))
        n_fixed = len(self.terms)
        for s in self.prow:                      # terminals only: the row's height is not known yet
            self.segment(s, 0.0, draw=False)
        groups = self.runs(self.prow, lambda s: s.bulk)
        for g in groups:
            self.terms.append((g[0].bulk, 3, g[0].x - SEG_GAP / 2, None, "ntap"))
        chans, xs = {}, {}
        for net, ch, x, _, _ in self.terms:
            chans.setdefault(net, set()).add(ch)
            xs.setdefault(net, []).append(x)
        lo_x, hi_x = self.x_lo + PITCH, self.x_hi - PITCH
        for net, want in self.ports:
            chans.setdefault(net, set()).add(3)
            self.port_x.append(self._alloc_col(net, want, 3, 4, lo_x, hi_x))
        joins = {}
        for net, chs in sorted(chans.items()):
            if len(chs) < 2:
                continue
            pts = sorted(xs.get(net, [])) or [x for (n, _), x in zip(self.ports, self.port_x) if n == net]
            span = pts[-1] - pts[0]
            n = int(span / JOIN_EVERY) + 1
            joins[net] = [self._alloc_col(net, pts[0] + span * (k + 0.5) / n, min(chs), max(chs), lo_x, hi_x)
                          for k in range(n)]
        ivs = {c: {} for c in range(4)}
        for net, ch, x, _, _ in self.terms:
            ivs[ch].setdefault(net, []).append(x)
        for net, xl in joins.items():
            for c in chans[net]:
                ivs[c].setdefault(net, []).extend(xl)
        for (net, _), x in zip(self.ports, self.port_x):
            ivs[3].setdefault(net, []).append(x)
        track_of, ntracks = {}, {}
        for ch in range(4):
            items = []
            for net, pts in ivs[ch].items():
                a, b = min(pts) - h, max(pts) + h
                items.append((a, max(b, a + MIN_TRACK), net))
            items.sort()
            ends, track_of[ch] = [], {}
            for a, b, net in items:
                for k, e in enumerate(ends):
                    if a >= e + R.MN_B:
                        ends[k] = b
                        break
                else:
                    k = len(ends)
                    ends.append(b)
                track_of[ch][net] = (k, a, b)
            ntracks[ch] = len(ends)
        # channel heights, bottom to top
        ty = {}
        ga = [y for n, ch, x, y, kd in self.terms if ch == 0 and kd == "dev"]
        c0_top = (min(ga) if ga else -1.0) - PAD1 / 2 - CH_MARGIN - h
        for net, (k, a, b) in track_of[0].items():
            ty[(0, net)] = R.snap(c0_top - k * PITCH)
        c0_bot = c0_top - max(ntracks[0] - 1, 0) * PITCH - h
        c1 = PAD1 + CH_MARGIN + h
        for net, (k, a, b) in track_of[1].items():
            ty[(1, net)] = R.snap(c1 + k * PITCH)
        c2 = c1 + max(ntracks[1], 1) * PITCH
        for net, (k, a, b) in track_of[2].items():
            ty[(2, net)] = R.snap(c2 + k * PITCH)
        yp = R.snap(c2 + max(ntracks[2] - 1, 0) * PITCH + h + CH_MARGIN + PAD1)
        self.terms = [t for t in self.terms[:n_fixed]] + [t for t in self.terms[n_fixed:] if t[4] != "dev"]
        pboxes = [self.segment(s, yp) for s in self.prow]
        gp = [y for n, ch, x, y, kd in self.terms if ch == 3 and kd == "dev"]
        c3 = (max(gp) if gp else yp) + PAD1 / 2 + CH_MARGIN + h
        for net, (k, a, b) in track_of[3].items():
            ty[(3, net)] = R.snap(c3 + k * PITCH)
        ntap_y = R.snap(c3 + max(ntracks[3] - 1, 0) * PITCH + h + CH_MARGIN)
        ptap_y = R.snap(c0_bot - CH_MARGIN - TAP_H)
        self.y_top = R.snap(ntap_y + TAP_H + R.NW_C1)
        self.y_bot = R.snap(ptap_y - R.PSD_C1)
        # oxide over hv runs, wells and implant per PMOS group, ties
        for row, boxes in ((self.nrow, nboxes), (self.prow, pboxes)):
            bx = {id(s): b for s, b in zip(row, boxes)}
            for run in self.runs(row, lambda s: s.hv):
                if run[0].hv:
                    bb = [bx[id(s)] for s in run]
                    d.box(R.THICKGATEOX, min(b[0] for b in bb) - ROW_MARGIN, min(b[1] for b in bb) - ROW_MARGIN,
                          max(b[2] for b in bb) + ROW_MARGIN, max(b[3] for b in bb) + ROW_MARGIN)
        tap_c = {}
        if self.prow:
            bx = {id(s): b for s, b in zip(self.prow, pboxes)}
            y1, y2 = min(b[1] for b in pboxes), max(b[3] for b in pboxes)
            for g in groups:
                gx1 = g[0].x - SEG_GAP / 2 - PADN / 2
                gx2 = bx[id(g[-1])][2]
                tap_c[g[0].x - SEG_GAP / 2] = self.tap(gx1, gx2, ntap_y, False)
                d.box(R.NWELL, gx1 - R.NW_C1, y1 - R.NW_C1, gx2 + R.NW_C1, ntap_y + TAP_H + R.NW_C1)
                d.box(R.PSD, g[0].x - R.PSD_C, y1 - R.PSD_I1, gx2 + R.PSD_C, y2 + R.PSD_I1)
        pc = self.tap(self.x_lo, self.x_hi, ptap_y, True)
        # tracks, drops, joins, ports
        for ch in range(4):
            for net, (k, a, b) in track_of[ch].items():
                y = ty[(ch, net)]
                d.box(R.METAL3, a, y - h, b, y + h)
        for net, ch, x, y, kd in self.terms:
            if kd == "ptap":
                y = pc
            elif kd == "ntap":
                y = tap_c[x]
            if kd in ("ptap", "ntap"):
                d.via(R.VIA1, x, y, R.VN_A)
            yt = ty[(ch, net)]
            d.box(R.METAL2, x - h, min(y, yt) - h, x + h, max(y, yt) + h)
            d.via(R.VIA2, x, yt, R.VN_A)
        for net, xl in joins.items():
            ys = [ty[(c, net)] for c in sorted(chans[net])]
            for x in xl:
                d.box(R.METAL4, x - h, min(ys) - h, x + h, max(ys) + h)
                for y in ys:
                    d.via(R.VIA3, x, y, R.VN_A)
        for (net, _), x in zip(self.ports, self.port_x):
            y = ty[(3, net)]
            d.box(R.METAL4, x - h, y - h, x + h, self.y_top)
            d.via(R.VIA3, x, y, R.VN_A)
        for net in self.pins:
            chs = [c for c in range(3, -1, -1) if net in track_of[c]]
            if not chs:
                raise SlabError(f"pin {net} has no track")
            k, a, b = track_of[chs[0]][net]
            y = ty[(chs[0], net)]
            d.label(R.METAL3_TEXT, R.METAL3_PIN, net, a, y - h, min(b, a + 2 * WIRE), y + h)
        self.ty, self.track_of = ty, track_of
        return self


def cell_layout(name, slices, pins, ports=()):
    """A layout holding one strip cell `name` (dbu 1 nm)."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    Strip(ly, c, slices, pins, ports).build()
    return ly
