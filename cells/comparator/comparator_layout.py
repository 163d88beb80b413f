"""comparator: StrongARM latch layout (plain klayout.db shapes), matching comparator.spice.

Usage: python comparator_layout.py OUT.gds

Two device rows, both thick-oxide (ThickGateOx over each row): NMOS below, PMOS (in one NWell)
above. Devices are drawn as "segments": one Activ with a list of source/drain strips and the gates
between them, so devices that share a node share a strip. The input pair is one segment with its
four fingers in the order A B B A ([xp] inp [tail] inn [xn] inn [tail] inp [xp]): both halves share
one centroid, and both see the same neighbours.

Wiring is a four-channel scheme, each channel holding one horizontal Metal3 track per net present
in it: C0 below the NMOS row (NMOS gates), C1 above it (NMOS sources/drains), C2 below the PMOS row
(PMOS sources/drains), C3 above it (PMOS gates). Each terminal drops a Metal2 line from its Via1
pad to its net's track in the adjacent channel, so Metal2 lines never leave their own channel; nets
present in several channels are joined by one Metal4 spine each, right of the rows. A ptap strip
under C0 (vss) and an ntap strip in the NWell over C3 (vdd) tie the wells. Pins are Metal3 pin
shapes with labels at the left end of each pin net's track.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from slab.layout import rules as R  # noqa: E402
from slab.layout.draw import Drawer  # noqa: E402

CELL = "comparator"
PINS = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")

# NMOS row, left to right: (name, finger width um, L um, strips, gates); a gate sits between
# strips i and i+1. Each entry matches device lines of comparator.spice (see the test).
NMOS_ROW = [
    ("outinv_n", 1.0, 0.45, ["outp", "vss", "outn"], ["ln", "lp"]),    # XMOPN, XMONN
    ("latch_np", 2.0, 0.45, ["xp", "ln"], ["lp"]),                     # XMLNP
    ("pair", 5.0, 2.0, ["xp", "tail", "xn", "tail", "xp"], ["inp", "inn", "inn", "inp"]),  # XMIP, XMIN
    ("latch_nn", 2.0, 0.45, ["lp", "xn"], ["ln"]),                     # XMLNN
    ("tail", 2.0, 0.45, ["vss", "tail", "vss"], ["clk", "clk"]),       # XMT
]
PMOS_ROW = [
    ("outinv_p", 2.0, 0.40, ["outp", "vdd", "outn"], ["ln", "lp"]),   # XMOPP, XMONP
    ("latch_p", 2.0, 0.40, ["ln", "vdd", "lp"], ["lp", "ln"]),         # XMLPP, XMLPN
    ("reset_l", 1.0, 0.40, ["ln", "vdd", "lp"], ["clk", "clk"]),       # XMRL1, XMRL2
    ("reset_x", 1.0, 0.40, ["xp", "vdd", "xn"], ["clk", "clk"]),       # XMRX1, XMRX2
]
PIN_CHANNEL = {"inp": 0, "inn": 0, "clk": 0, "outp": 1, "outn": 1, "vss": 1, "vdd": 2}

# Derived from the kit rules (names in slab.layout.rules):
SD_W = R.snap(R.CNT_A + 2 * R.CNT_C)            # source/drain Activ strip width (0.30)
SD_GAP = R.snap(R.CNT_F - R.CNT_C)              # strip edge to gate (contact keeps Cnt.f)
CNT_PITCH = R.CNT_A + R.CNT_B
PAD1 = R.snap(max(R.VN_A + 2 * R.V1_C1, R.M1_D ** 0.5))   # square Metal1 landing pad for Via1
WIRE = R.snap(R.VN_A + 2 * R.VN_C1)             # Metal2/3/4 wire width: encloses a via by Vn.c1
PITCH = R.snap(WIRE + R.MN_B)                   # track pitch
PADN = R.snap(max(WIRE, R.MN_D ** 0.5))         # via-stack pad on Metal2/3 (min metal area)
# Design choices (um):
GATE_CNT_GAP = 0.25    # Activ edge to gate contact (>= Cnt.e; keeps the gate pad off the strips' Metal1)
SEG_GAP = 1.0          # between segments of a row
CH_MARGIN = 0.6        # pad edge to the nearest track
ROW_MARGIN = 0.7       # ThickGateOx beyond a row's Activ (>= TGO.c, covers the gate contacts)
TAP_H = 0.44           # tap Activ height
EDGE = 1.0             # pin tracks reach this far left of the rows


def seg_width(seg):
    _, _, l, strips, _ = seg
    return (len(strips) - 1) * (SD_W + 2 * SD_GAP + l) + SD_W


class Comparator:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(CELL)
        self.d = Drawer(self.ly, self.cell)
        self.terms = []     # (net, channel, x, y of the via centre)

    def via_pad(self, x, y):
        """Metal1 pad with a Via1 at its centre."""
        h = PAD1 / 2
        self.d.box(R.METAL1, x - h, y - h, x + h, y + h)
        self.d.via(R.VIA1, x, y, R.VN_A)

    def segment(self, seg, x0, ya, nmos):
        """One Activ with strips and gates; ya = bottom of the Activ. Returns the Activ box."""
        name, wf, l, strips, gates = seg
        assert len(gates) == len(strips) - 1, name
        d = self.d
        yb = ya + wf
        x1 = x0 + seg_width(seg)
        d.box(R.ACTIV, x0, ya, x1, yb)
        sd_ch, g_ch = (1, 0) if nmos else (2, 3)
        pitch = SD_W + 2 * SD_GAP + l
        n_cnt = int((wf - 2 * R.CNT_C + R.CNT_B) / CNT_PITCH + 1e-9)
        c0 = ya + R.snap((wf - (n_cnt * CNT_PITCH - R.CNT_B)) / 2 - R.GRID / 2)
        for i, net in enumerate(strips):
            xs = x0 + i * pitch
            xc = xs + SD_W / 2
            for k in range(n_cnt):
                y = c0 + k * CNT_PITCH
                d.box(R.CONT, xs + R.CNT_C, y, xs + R.CNT_C + R.CNT_A, y + R.CNT_A)
            d.box(R.METAL1, xs + R.CNT_C, ya, xs + R.CNT_C + R.CNT_A, yb)
            # Via1 pad just outside the Activ, towards the source/drain channel
            yp = yb + PAD1 / 2 if nmos else ya - PAD1 / 2
            self.via_pad(xc, yp)
            self.terms.append((net, sd_ch, xc, yp))
        pw = max(l, R.CNT_A + 2 * R.CNT_D)
        for i, net in enumerate(gates):
            gx1 = x0 + i * pitch + SD_W + SD_GAP
            gx2 = gx1 + l
            gc = (gx1 + gx2) / 2
            # contact beyond the Activ edge on the gate side; plain end cap on the other side
            if nmos:
                cy = ya - GATE_CNT_GAP - R.CNT_A / 2
                d.box(R.GATPOLY, gx1, yb + R.GAT_C, gx2, ya)
                d.box(R.GATPOLY, gc - pw / 2, ya, gc + pw / 2, cy - R.CNT_A / 2 - R.CNT_D)
            else:
                cy = yb + GATE_CNT_GAP + R.CNT_A / 2
                d.box(R.GATPOLY, gx1, ya - R.GAT_C, gx2, yb)
                d.box(R.GATPOLY, gc - pw / 2, yb, gc + pw / 2, cy + R.CNT_A / 2 + R.CNT_D)
            cx = R.snap(gc - R.CNT_A / 2 - R.GRID / 2)
            d.box(R.CONT, cx, cy - R.CNT_A / 2, cx + R.CNT_A, cy + R.CNT_A / 2)
            self.via_pad(cx + R.CNT_A / 2, cy)
            self.terms.append((net, g_ch, cx + R.CNT_A / 2, cy))
        return (x0, ya, x1, yb)

    def row(self, segs, x0, y_align, nmos):
        """Segments left to right; NMOS tops aligned at y_align, PMOS bottoms at y_align."""
        boxes = []
        x = x0
        for seg in segs:
            ya = y_align - seg[1] if nmos else y_align
            boxes.append(self.segment(seg, x, ya, nmos))
            x += seg_width(seg) + SEG_GAP
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def tap(self, x1, x2, y, ptap):
        """Horizontal tie strip, Activ bottom at y; contacts all along; Metal1 over it."""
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

    def build(self):
        d = self.d
        wn = sum(seg_width(s) for s in NMOS_ROW) + SEG_GAP * (len(NMOS_ROW) - 1)
        wp = sum(seg_width(s) for s in PMOS_ROW) + SEG_GAP * (len(PMOS_ROW) - 1)
        width = max(wn, wp)
        # NMOS row: Activ tops at y = 0
        nbox = self.row(NMOS_ROW, R.snap((width - wn) / 2), 0.0, True)
        nets = {c: [] for c in range(4)}
        for net, ch, _, _ in self.terms:
            if net not in nets[ch]:
                nets[ch].append(net)
        # channels need the PMOS terminals too: list them from the row description
        for seg in PMOS_ROW:
            for ch, names in ((2, seg[3]), (3, seg[4])):
                nets[ch] += [n for n in dict.fromkeys(names) if n not in nets[ch]]
        for net, ch in PIN_CHANNEL.items():
            if net not in nets[ch]:
                nets[ch].append(net)
        track = {}
        # C0 below the NMOS gate pads, downward
        g_pad_low = min(y for _, ch, _, y in self.terms if ch == 0) - PAD1 / 2
        for k, net in enumerate(nets[0]):
            track[(net, 0)] = R.snap(g_pad_low - CH_MARGIN - WIRE / 2 - k * PITCH)
        # C1 and C2 above the NMOS source/drain pads, upward
        y = nbox[3] + PAD1 + CH_MARGIN + WIRE / 2
        for k, net in enumerate(nets[1]):
            track[(net, 1)] = R.snap(y + k * PITCH)
        y = track[(nets[1][-1], 1)] + PITCH
        for k, net in enumerate(nets[2]):
            track[(net, 2)] = R.snap(y + k * PITCH)
        yp = R.snap(track[(nets[2][-1], 2)] + WIRE / 2 + CH_MARGIN + PAD1)
        pbox = self.row(PMOS_ROW, R.snap((width - wp) / 2), yp, False)
        g_pad_high = max(y for _, ch, _, y in self.terms if ch == 3) + PAD1 / 2
        for k, net in enumerate(nets[3]):
            track[(net, 3)] = R.snap(g_pad_high + CH_MARGIN + WIRE / 2 + k * PITCH)

        # wells and oxide
        for b in (nbox, pbox):
            d.box(R.THICKGATEOX, b[0] - ROW_MARGIN, b[1] - ROW_MARGIN, b[2] + ROW_MARGIN, b[3] + ROW_MARGIN)
        d.box(R.PSD, pbox[0] - R.PSD_C, pbox[1] - R.PSD_I1, pbox[2] + R.PSD_C, pbox[3] + R.PSD_I1)

        # Metal2 drops from each terminal to its track
        h = WIRE / 2
        for net, ch, x, yv in self.terms:
            yt = track[(net, ch)]
            d.box(R.METAL2, x - h, min(yv, yt) - h, x + h, max(yv, yt) + h)
            d.via(R.VIA2, x, yt, R.VN_A)

        # spines: one Metal4 line per net that is in more than one channel (or ties a well)
        x_right = max(nbox[2], pbox[2])
        x_left = min(nbox[0], pbox[0]) - EDGE
        multi = [n for n in dict.fromkeys(n for (n, _) in track)
                 if sum((n, c) in track for c in range(4)) > 1 or n in ("vss", "vdd")]
        spine_x = {n: R.snap(x_right + 1.0 + i * PITCH) for i, n in enumerate(multi)}
        ptap_y = R.snap(min(track.values()) - WIRE / 2 - CH_MARGIN - TAP_H)
        ntap_y = R.snap(max(track.values()) + WIRE / 2 + CH_MARGIN)
        x_end = max(spine_x.values()) + PADN
        tap_x1 = x_left
        ptap_c = self.tap(tap_x1, x_end, ptap_y, True)
        ntap_c = self.tap(tap_x1, x_end, ntap_y, False)
        d.box(R.NWELL, tap_x1 - R.NW_C1, pbox[1] - R.NW_C1, x_end + R.NW_C1, ntap_y + TAP_H + R.NW_C1)

        for (net, ch), yt in track.items():
            xs = [x for n, c, x, _ in self.terms if n == net and c == ch]
            if net in spine_x:
                xs.append(spine_x[net])
            if PIN_CHANNEL.get(net) == ch:
                xs.append(x_left + h)
            d.box(R.METAL3, min(xs) - h, yt - h, max(xs) + h, yt + h)
            if net in spine_x:
                d.via(R.VIA3, spine_x[net], yt, R.VN_A)
            if PIN_CHANNEL.get(net) == ch:
                d.label(R.METAL3_TEXT, R.METAL3_PIN, net, x_left, yt - h, x_left + 2 * WIRE, yt + h)
        for net, x in spine_x.items():
            ys = [yt for (n, _), yt in track.items() if n == net]
            for tap_c, tap_net in ((ptap_c, "vss"), (ntap_c, "vdd")):
                if net == tap_net:
                    ys.append(tap_c)
                    self.stack(x, tap_c)
            d.box(R.METAL4, x - h, min(ys) - h, x + h, max(ys) + h)
        return self.ly

    def stack(self, x, y):
        """Metal1 tap to Metal4: Via1..Via3 with min-area pads between."""
        p = PADN / 2
        for via, metal in ((R.VIA1, R.METAL2), (R.VIA2, R.METAL3), (R.VIA3, None)):
            self.d.via(via, x, y, R.VN_A)
            if metal:
                self.d.box(metal, x - p, y - p, x + p, y + p)


def build():
    return Comparator().build()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python comparator_layout.py OUT.gds")
    build().write(sys.argv[1])
