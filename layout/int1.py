#!/usr/bin/env python3
# int1: layout of the first integrator (klayout.db and the kit's PCells, library SG13_dev).
#
# Run:  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1.py
# Writes build/layout/{cmfb,ota1,int1_sc,int1}.gds (not committed) and docs/int1_layout.png
# (committed; this script generates it).
#
# Cells, each a leaf that the benches use, and int1 the level that joins them:
#   cmfb    ip/cmfb.sp            switches and its four caps
#   int1_sc ip/int1.sp, int1_sc   Cs1, Ci1 and the trim array (ip/trimdac.sp) in one capacitor
#                                 array with a ring of dummies, and every switch under it
#   ota1    ip/ota1.sp            input pair in common centroid (ABBA), the rest beside it
#   int1    ip/int1.sp, int1      ota1 (mirrored) left of int1_sc, cmfb over ota1; their ports'
#                                 trunks joined on one Metal3 track a net under them
# Devices: one PCell a device (fingers by ng), placed in rows with their strips vertical; every
# terminal rises (source, drain) or falls (gate) on Metal2 to a Metal3 track of its net in the
# channel above or below the row; a net that leaves a channel does so on a Metal4 trunk at a
# hand-chosen x, and a port is labelled on its trunk's end. Capacitors: bottom plate Metal5,
# top plate TopMetal1, joined on TopMetal2 (array) or dropped to Metal4 (single caps).
# Track, trunk and bus orders are chosen by hand: each summing node between quiet nets, CMC
# between the two outputs, each side's nets mirrored (docs/notes/layout-*.md).
# Checks: signoff/int1.toml (DRC, LVS, extraction, int1_coef); sizes below are copies, so a
# resized device in ip/ fails LVS until its constant here follows.
import os
import klayout.db as db

# ---------------- sizes, copied from ip/*.sp (um) ----------------
# int1_sc (ip/int1.sp)
CU_BIG = 13.36          # XCS1P1..4, XCI1P1..8 (and N): cap_cmim unit 13.36u x 13.36u
N_CS1 = 4               # Cs1 units per side
N_CI1 = 8               # Ci1 units per side
W_SWN, L_N = 4.0, 0.45  # XMIP XMRP XMGP XMTVP XMTSP (and N side): sg13_hv_nmos 4u/0.45u
W_SWP, L_P = 8.0, 0.4   # XMIPP XMRPP (and N side): sg13_hv_pmos 8u/0.4u
W_RSN = 2.0             # XMRSP/XMRSN reset NMOS 2u/0.45u
W_RSP = 2.0             # XMRSPP/XMRSNP reset PMOS 2u/0.4u
# trim array (ip/trimdac.sp)
CU_TRIM = 1.97          # trimdac_u1 XC1: cap_cmim 1.97u x 1.97u
TRIM_BITS = 6           # 2^k units for bit k: 63 units per side
W_TSW1 = 1.0            # trimdac_sw1 XM1..XM4 (bits 0-3): sg13_hv_nmos 1u/0.45u
W_TSW2 = 2.0            # trimdac_sw2 XM1..XM4 (bits 4-5): sg13_hv_nmos 2u/0.45u
# cmfb (ip/cmfb.sp)
CU_CC = 5.11            # XCCP XCCN sensing caps 5.11u x 5.11u
CU_CR = 4.42            # XCRP XCRN refresh caps 4.42u x 4.42u
W_CSN = 0.5             # XS1N XS2N XS3 XS4 XS5N XS6N XS9: sg13_hv_nmos 0.5u/0.45u
W_CSP = 1.0             # XS1P XS2P XS5P XS6P: sg13_hv_pmos 1u/0.4u
W_CS7 = 0.6             # XS7 XS8: sg13_hv_nmos 0.6u/0.45u
W_CD7 = 0.3             # XD7 XD8 dummies: sg13_hv_nmos 0.3u/0.45u
# ota1 (ip/ota1.sp), drawn last: (W, L) of each device
OTA = dict(
    MB0=(6.0, 2.0),     # XMB0 reference diode (PMOS)
    MT=(66.0, 2.0),     # XMT tail (PMOS)
    M12=(300.0, 1.0),   # XM1 XM2 input pair (PMOS), drawn as four equal units each
    MNA=(70.0, 6.0),    # XMNAP XMNAN sinks, fixed part on VBCM (NMOS)
    MNB=(5.4, 4.0),     # XMNBP XMNBN sinks, CMC part (NMOS)
    MCN=(30.0, 1.0),    # XMCNP XMCNN NMOS cascodes
    MCP=(40.0, 1.0),    # XMCPP XMCPN PMOS cascodes
    MS=(110.0, 6.0),    # XMSP XMSN folded-branch sources (PMOS)
    MB1=(6.0, 2.0),     # XMB1 (PMOS)
    MB2=(7.2, 6.0),     # XMB2 VBCM diode (NMOS)
    MB3=(6.0, 2.0),     # XMB3 (PMOS)
    MB4=(1.0, 6.0),     # XMB4 VBNC diode (NMOS)
    MB5=(7.2, 6.0),     # XMB5 (NMOS)
    MB6=(1.0, 6.0),     # XMB6 VBPC diode (PMOS)
)
CU_COMP = 18.2          # XCOP XCON output compensation caps 18.2u x 18.2u
N_PAIR_UNITS = 4        # units per input device, ABBA / BAAB in two rows

# ---------------- the kit: layers, vias, PCells ----------------
LAY = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), pSD=(14, 0), NWell=(31, 0), TGO=(44, 0), MIM=(36, 0),
           M1=(8, 0), V1=(19, 0), M2=(10, 0), V2=(29, 0), M3=(30, 0), V3=(49, 0), M4=(50, 0), V4=(66, 0),
           M5=(67, 0), TV1=(125, 0), TM1=(126, 0), TV2=(133, 0), TM2=(134, 0))
METAL = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
# the cut above each metal: (cut, cut size, pad below, pad above)
CUT = {'M1': ('V1', 0.19, 0.29, 0.29), 'M2': ('V2', 0.19, 0.29, 0.29), 'M3': ('V3', 0.19, 0.29, 0.29),
       'M4': ('V4', 0.19, 0.29, 0.29), 'M5': ('TV1', 0.42, 0.62, 1.64), 'TM1': ('TV2', 0.9, 1.9, 2.0)}
WIDTH = {'M2': 0.3, 'M3': 0.3, 'M4': 0.3, 'M5': 0.4, 'TM1': 1.64, 'TM2': 2.0}

ly = db.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001


def L(name):
    return ly.layer(*LAY[name])


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def sq(cell, layer, x, y, s):
    box(cell, layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def via(cell, lower, x, y):
    cut, s, plo, phi = CUT[lower]
    sq(cell, cut, x, y, s)
    sq(cell, lower, x, y, plo)
    sq(cell, METAL[METAL.index(lower) + 1], x, y, phi)


def stack(cell, lo, hi, x, y):
    for k in range(METAL.index(lo), METAL.index(hi)):
        via(cell, METAL[k], x, y)


def hline(cell, layer, x1, x2, y, w=None):
    w = w or WIDTH[layer]
    box(cell, layer, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def vline(cell, layer, x, y1, y2, w=None):
    w = w or WIDTH[layer]
    box(cell, layer, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def label(cell, layer, text, x, y):
    cell.shapes(ly.layer(LAY[layer][0], 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:  # one PCell at a time, each variant made once
        _pcells[key] = ly.create_cell(name, 'SG13_dev', params)
    return _pcells[key]


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def shapes_of(cell, layer):
    return sorted((s.dbbox() for s in cell.shapes(L(layer)).each()), key=lambda b: (b.left, b.bottom))


# ---------------- a block: rows of devices, channels of tracks, trunks ----------------
class Block:
    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.pins = {}      # (channel, net) -> [(x, metal)]
        self.chan = {}      # channel -> {net: y}
        self.trunk = {}     # net -> x of its Metal4 trunk
        self.ports = []     # nets labelled at their trunk's lower end
        self.nwell = []
        self.tgo = []
        self.stubs = []     # (channel, net, x, y): M2 stubs from a terminal to its track
        self.m4stub = []    # the same on Metal4, from a capacitor's plate
        self.extra = {}     # net -> more y that its trunk must reach

    def pin(self, ch, net, x, metal):
        self.pins.setdefault((ch, net), []).append((x, metal))

    def mos(self, kind, w, l, ng, x, y, d, g, s, up, dn):
        """One hv MOS with its active's lower left at (x, y): gate bar below (M1, via to M2),
        even strips joined on M1 above (source), odd strips on an M2 bar (drain). The three
        terminals go on M2 to their tracks in channels up (s, d) and dn (g)."""
        c = self.cell
        dev = pcell('nmosHV' if kind == 'n' else 'pmosHV', w=f'{w:g}u', l=f'{l:g}u', ng=str(ng))
        place(c, dev, x, y)
        strips = [b.moved(db.DVector(x, y)) for b in shapes_of(dev, 'M1')]
        polys = [b.moved(db.DVector(x, y)) for b in shapes_of(dev, 'GatPoly')]
        top = y + w / ng
        for p in polys:
            box(c, 'GatPoly', p.left, y - 0.5, p.right, p.bottom + 0.01)
            sq(c, 'Cont', p.center().x, y - 0.68, 0.16)
        box(c, 'GatPoly', polys[0].left, y - 0.86, polys[-1].right, y - 0.5)
        box(c, 'M1', min(polys[0].left, polys[0].center().x - 0.15), y - 0.83,
            max(polys[-1].right, polys[-1].center().x + 0.15), y - 0.53)
        gx = (polys[0].center().x + polys[-1].center().x) / 2
        via(c, 'M1', gx, y - 0.68)
        src, drn = strips[0::2], strips[1::2]
        for st in src:
            box(c, 'M1', st.left, top - 0.01, st.right, top + 0.9)
        box(c, 'M1', src[0].center().x - 0.15, top + 0.6, src[-1].center().x + 0.15, top + 0.9)
        via(c, 'M1', src[0].center().x, top + 0.75)
        for st in drn:
            box(c, 'M1', st.left, top - 0.01, st.right, top + 0.2)
            via(c, 'M1', st.center().x, top + 0.2)
        box(c, 'M2', drn[0].center().x - 0.145, top + 0.055, drn[-1].center().x + 0.145, top + 0.345)
        for net, (px, py), ch in ((s, (src[0].center().x, top + 0.75), up), (d, (drn[-1].center().x, top + 0.2), up),
                                  (g, (gx, y - 0.68), dn)):
            self.pin(ch, net, px, 'M2')
            self.stubs.append((ch, net, px, py))
        return dev.dbbox().moved(db.DVector(x, y))

    def row(self, kind, devs, x0, y, up, dn, gap=0.3):
        """devs: (w, l, ng, D, G, S) left to right from x0, actives' bottoms at y; a tap strip below."""
        xc, tops = x0, [y]
        for w, l, ng, d, g, s in devs:
            probe = pcell('nmosHV' if kind == 'n' else 'pmosHV', w=f'{w:g}u', l=f'{l:g}u', ng=str(ng))
            bb = probe.dbbox()
            x = xc - bb.left
            self.mos(kind, w, l, ng, x, y, d, g, s, up, dn)
            xc = x + bb.right + gap
            tops.append(y + w / ng)
        x1 = xc
        # tap strip under the gate bars: substrate (AVSS) under NMOS, well (AVDD) under PMOS
        if kind == 'n':
            tap, th, ty, net = pcell('ptap1', w=f'{x1 - x0 + 1:.2f}u', l='0.5u'), 0.5, y - 1.9, 'AVSS'
        else:
            tap, th, ty, net = pcell('ntap1', w=f'{x1 - x0 + 1:.2f}u', l='1u'), 1.0, y - 2.4, 'AVDD'
        place(self.cell, tap, x0 - 1.0, ty)
        via(self.cell, 'M1', x0 - 0.6, ty + th / 2)
        self.pin(dn, net, x0 - 0.6, 'M2')
        self.stubs.append((dn, net, x0 - 0.6, ty + th / 2))
        reg = (x0 - 2.0, ty - 1.0, x1 + 1.0, max(tops) + 1.3)
        self.tgo.append(reg)
        if kind == 'p':
            self.nwell.append(reg)
        return x1, max(tops)

    def channel(self, ch, y0, nets, step=0.7, direction=1):
        """Tracks of a channel: nets in the order given, the first at y0, then every step."""
        self.chan[ch] = {net: y0 + direction * k * step for k, net in enumerate(nets)}

    def finish(self, port_y=None):
        c = self.cell
        for ch, net, px, py in self.stubs:
            vline(c, 'M2', px, py, self.chan[ch][net])
        for ch, net, px, py in self.m4stub:
            vline(c, 'M4', px, py, self.chan[ch][net])
        for (ch, net), xs in self.pins.items():
            y = self.chan[ch][net]
            allx = [x for x, _ in xs] + ([self.trunk[net]] if net in self.trunk else [])
            hline(c, 'M3', min(allx) - (0.6 if len(set(allx)) < 2 else 0), max(allx), y)  # a lone pin: min. area
            for x, metal in xs:
                if metal:  # None: a shield track's extent, no via
                    via(c, metal, x, y)
            if net in self.trunk:
                via(c, 'M3', self.trunk[net], y)
        for net, x in self.trunk.items():
            ys = [self.chan[ch][n] for (ch, n) in self.pins if n == net] + self.extra.get(net, [])
            if net in self.ports and port_y is not None:
                ys.append(port_y)
                label(c, 'M4', net, x, port_y)
                box(c, 'M4', x - 0.15, port_y, x + 0.15, port_y + 0.5)
            vline(c, 'M4', x, min(ys), max(ys))
        for r in self.tgo:
            box(c, 'TGO', *r)
        for r in self.nwell:
            box(c, 'NWell', *r)

    def cap(self, s, x, y, top, bot, ch, tx=None, bx=None):
        """A single cap_cmim s x s at (x, y): its top plate dropped from TopMetal1 and its bottom
        plate from Metal5, each on a Metal4 stub down to its track in channel ch."""
        c = self.cell
        place(c, pcell('cmim', w=f'{s:g}u', l=f'{s:g}u'), x, y)
        tx = x + 1.2 if tx is None else tx
        bx = x + s - 0.5 if bx is None else bx
        box(c, 'TM1', tx - 0.82, y + 0.5, tx + 0.82, y - 2.3)
        stack(c, 'M4', 'TM1', tx, y - 1.6)
        box(c, 'M5', bx - 0.2, y, bx + 0.2, y - 1.6)
        via(c, 'M4', bx, y - 1.45)
        for net, px, py in ((top, tx, y - 1.6), (bot, bx, y - 1.45)):
            self.pin(ch, net, px, 'M3')
            self.m4stub.append((ch, net, px, py))


def trunks(blk, nets, x0, step=0.8):
    """Metal4 trunks, hand-ordered right to left from x0."""
    for k, net in enumerate(nets):
        blk.trunk[net] = x0 - k * step


# ---------------- cmfb ----------------
def draw_cmfb():
    b = Block('cmfb')
    b.ports = 'OUTP OUTN VCMO VBCM CMC PA PAB PB PBB PU AVDD AVSS'.split()
    N, P = L_N, L_P
    # NMOS row (D G S): sampling side on PA, output side on PB, CMC dummies on PBB, PU tie
    b.row('n', [(W_CSN, N, 1, 'RPA', 'PA', 'VCMO'), (W_CSN, N, 1, 'RNA', 'PA', 'VCMO'),
                (W_CSN, N, 1, 'RPB', 'PA', 'VBCM'), (W_CSN, N, 1, 'RNB', 'PA', 'VBCM'),
                (W_CSN, N, 1, 'RPA', 'PB', 'OUTP'), (W_CSN, N, 1, 'RNA', 'PB', 'OUTN'),
                (W_CS7, N, 1, 'RPB', 'PB', 'CMC'), (W_CS7, N, 1, 'RNB', 'PB', 'CMC'),
                (W_CD7, N, 1, 'CMC', 'PBB', 'CMC'), (W_CD7, N, 1, 'CMC', 'PBB', 'CMC'),
                (W_CSN, N, 1, 'CMC', 'PU', 'VBCM')], 0, 0, 'nu', 'nd')
    b.channel('nd', -2.6, ['AVSS', 'PA', 'PB', 'PBB', 'PU'], direction=-1)
    # CMC between OUTP and OUTN everywhere: its wiring senses both outputs alike
    # and the refresh plates' tracks mirrored between quiet ones (VCMO, VBCM), none beside a phase
    b.channel('nu', 2.1, ['VCMO', 'RPA', 'RPB', 'OUTP', 'CMC', 'OUTN', 'RNB', 'RNA', 'VBCM'])
    yp = 13.2
    x1, _ = b.row('p', [(W_CSP, P, 1, 'RPA', 'PAB', 'VCMO'), (W_CSP, P, 1, 'RNA', 'PAB', 'VCMO'),
                        (W_CSP, P, 1, 'RPA', 'PBB', 'OUTP'), (W_CSP, P, 1, 'RNA', 'PBB', 'OUTN')], 0, yp, 'pu', 'pd')
    b.channel('pd', yp - 3.4, ['AVDD', 'PAB', 'PBB'], direction=-1)
    b.channel('pu', yp + 2.5, ['VCMO', 'RPA', 'RPB', 'OUTP', 'CMC', 'OUTN', 'RNB', 'RNA'])
    yc, xc = yp + 2.5 + 8 * 0.7 + 2.6, 0.6
    for s, top, bot in ((CU_CC, 'OUTP', 'CMC'), (CU_CC, 'OUTN', 'CMC'), (CU_CR, 'RPA', 'RPB'), (CU_CR, 'RNA', 'RNB')):
        b.cap(s, xc, yc, top, bot, 'pu')
        xc += s + 2.0
    trunks(b, ['AVSS', 'PA', 'PB', 'PBB', 'PU', 'AVDD', 'PAB', 'VCMO', 'RPA', 'RPB', 'OUTP', 'CMC',
               'OUTN', 'RNB', 'RNA', 'VBCM'], -3.0)
    b.finish(port_y=-7.0)
    return b



# ---------------- int1_sc: the capacitor array and every switch ----------------
P_BIG = 16.2            # slot pitch of the 13.36u units: 2.84 um between MIMs
CU_BIG_GAP = P_BIG - CU_BIG
P_TRX, P_TRY = CU_TRIM + 1.45, 4.0  # trim unit pitch (columns: Metal5 plates 0.25 apart; rows)
# Cs1 and Ci1 units, top row first: A = Cs1 P, B = Cs1 N, C = Ci1 P, D = Ci1 N. Every letter's
# centroid is the array's centre (columns mirror, rows alternate), P and N interleaved.
BIG_PATTERN = ['DCBACD', 'CDABDC', 'CDBADC', 'DCABCD']
BIG_NETS = {'A': ('TOPP', 'BOTP'), 'B': ('TOPN', 'BOTN'), 'C': ('SUMN', 'OUTP'), 'D': ('SUMP', 'OUTN')}
BIG_COLS = [1, 2, 3, 6, 7, 8]   # slot columns of the six unit columns; 4 and 5 hold the trim block
# trim block: 16 rows of 8 units, P rows even and N rows odd, so that an inner row has the other
# side's row above and below (docs/notes/trim-plate-wiring.md). Each P row: (bit, first column,
# last column, x of the Metal4 line that its Metal3 strap joins, from the block's left slot edge);
# bit None is the dummy: a Metal5 plate alone, on VCM, in the one free slot a side. Each bit's
# units are centred on the block's middle column and on its side's middle row (row 7 P, 8 N); the
# two edge rows, which have the other side on one side only, hold bits 5, 4 and 3 in 4:2:1 and the
# dummy, so that every one of those bits has an eighth of its units there; in the other rows the
# lines of the mixed rows lie between their own units. N rows are the P rows turned by 180 degrees.
TRIM_P = {0: [(5, 0, 3, 7.215), (4, 4, 5, 22.745), (3, 6, 6, 23.765), (None, 7, 7, 27.185)],
          2: [(5, 0, 7, 17.475)],
          4: [(5, 0, 3, 7.215), (4, 4, 7, 22.745)],
          6: [(3, 0, 2, 9.065), (2, 3, 4, 14.055), (4, 5, 6, 22.745), (1, 7, 7, 24.315)],
          8: [(1, 0, 0, 3.245), (4, 1, 2, 8.515), (2, 3, 4, 14.055), (3, 5, 7, 23.765)],
          10: [(4, 0, 3, 10.635), (5, 4, 7, 17.475)],
          12: [(5, 0, 7, 17.475)],
          14: [(0, 0, 0, 3.795), (3, 1, 1, 9.065), (4, 2, 3, 10.635), (5, 4, 7, 17.475)]}
TRIM_MIRROR = 29.41     # x of a unit's via turned by 180 degrees about the block: x -> TRIM_MIRROR - x
TRIM_ROWS = [(('P', TRIM_P[r]) if r % 2 == 0 else
              ('N', [(bit, 7 - z, 7 - a, round(TRIM_MIRROR - x, 3))
                     for bit, a, z, x in reversed(TRIM_P[15 - r])])) for r in range(16)]
TRIM_X0 = 1.75          # first trim unit's left edge in the block (x from the block's left slot edge)
TRIM_VIA = (CU_TRIM / 2, -0.3)      # each unit's Metal3-Metal5 via stack (under its plate's lower edge), from its MIM's lower left
TRIM_TM2 = {'N': -0.45, 'P': 29.95}  # TopMetal2 spine of each side's rows, beside the block
TRIM_TM1 = 2.36         # TopMetal1 strip over a row: as tall as 1.64 um of spacing to the next allows


def cap_array(b, X0, Y0):
    """Cs1, Ci1 and the trim units: 10 x 6 slots of P_BIG, the outer ring dummies (both plates on
    AVSS), the trim block in the two middle columns of the four inner rows."""
    c = b.cell
    units = ''.join(BIG_PATTERN)
    assert units.count('A') == units.count('B') == N_CS1 and units.count('C') == units.count('D') == N_CI1
    for side in 'PN':  # 2^k units of each bit a side
        for k in range(TRIM_BITS):
            assert sum(z - a + 1 for sd, runs in TRIM_ROWS if sd == side for bit, a, z, _ in runs if bit == k) == 2 ** k
    for side, runs in TRIM_ROWS:  # 8 slots a row, each used once
        assert sorted(col for _, a, z, _ in runs for col in range(a, z + 1)) == list(range(8))
    # the straps of a row apart, one net a line, the lines apart, clear of the unit vias' pads and
    # under the plates (never under a gap between two of them)
    pads = [TRIM_X0 + TRIM_VIA[0] + col * P_TRX for col in range(8)]
    assert abs(pads[0] + pads[7] - TRIM_MIRROR) < 1e-9
    lines = {}
    for side, runs in TRIM_ROWS:
        spans = sorted((min(pads[a], x) - 0.15, max(pads[z], x) + 0.15) for bit, a, z, x in runs)
        assert all(s1[0] - s0[1] >= 0.21 - 1e-9 for s0, s1 in zip(spans, spans[1:]))
        for bit, a, z, x in runs:
            assert lines.setdefault(x, 'VCM' if bit is None else f'B{bit}{side}') == lines[x]
            assert ('VCM' if bit is None else f'B{bit}{side}') == lines[x]
    xs = sorted(lines)
    assert all(x1 - x0 >= 0.51 for x0, x1 in zip(xs, xs[1:]))
    assert all(abs(x - p) >= 0.505 - 1e-9 for x in xs for p in pads)
    gaps = [(TRIM_X0 + CU_TRIM + 0.6 + col * P_TRX, TRIM_X0 + CU_TRIM + 0.85 + col * P_TRX) for col in range(7)]
    assert all(x + 0.15 <= g0 or x - 0.15 >= g1 for x in xs for g0, g1 in gaps)
    assert all(TRIM_X0 - 0.45 <= x <= TRIM_X0 + 7 * P_TRX + CU_TRIM + 0.45 for x in xs)
    big = pcell('cmim', w=f'{CU_BIG:g}u', l=f'{CU_BIG:g}u')
    unit = pcell('cmim', w=f'{CU_TRIM:g}u', l=f'{CU_TRIM:g}u')
    line = [2.18, 6.68, 11.18]        # TopMetal2 lines over a column: first net, AVSS, second net
    bot = [4.0, 9.5]                  # Metal4 lines under a column: first net, second net
    # TopMetal1 buses, each summing node's between the quiet top-plate buses
    tm1_bus = {'TOPP': Y0 - 3.0, 'SUMN': Y0 - 6.7, 'TOPN': Y0 - 10.4, 'SUMP': Y0 - 14.1}
    tm2_down = []                     # (net, x): TopMetal2 lines down to their TopMetal1 bus
    for i in range(10):
        for j in range(6):
            x, y = X0 + i * P_BIG, Y0 + j * P_BIG
            if i in (4, 5) and 1 <= j <= 4:
                continue
            place(c, big, x, y)
            dummy = i in (0, 9) or j in (0, 5)
            if dummy:
                sq(c, 'TV2', x + line[1], y + CU_BIG / 2, 0.9)
                continue
            letter = BIG_PATTERN[4 - j][BIG_COLS.index(i)]
            top, bottom = BIG_NETS[letter]
            k = 0 if letter in 'AC' else 1
            sq(c, 'TV2', x + line[2 * k], y + CU_BIG / 2, 0.9)
            via(c, 'M4', x + bot[k], y - 0.3)
            if j == 4 or BIG_PATTERN[4 - j - 1][BIG_COLS.index(i)] != letter and all(
                    BIG_PATTERN[4 - jj][BIG_COLS.index(i)] != letter for jj in range(j + 1, 5)):
                b.pin('bus', bottom, x + bot[k], 'M3')
                b.m4stub.append(('bus', bottom, x + bot[k], y - 0.3))
                tm2_down.append((top, x + line[2 * k], y + CU_BIG / 2))
    # dummies: TopMetal2 lines (AVSS) down each column and across the top row; Metal5 ring
    ytop = Y0 + 5 * P_BIG + CU_BIG / 2
    for i in range(10):
        vline(c, 'TM2', X0 + i * P_BIG + line[1], Y0 + CU_BIG / 2, ytop)
    hline(c, 'TM2', X0 - 2.6, X0 + 9 * P_BIG + line[1], ytop)
    for i in range(9):
        for j in (0, 5):
            box(c, 'M5', X0 + i * P_BIG + CU_BIG, Y0 + j * P_BIG + 3, X0 + (i + 1) * P_BIG, Y0 + j * P_BIG + 5)
    for j in range(5):
        for i in (0, 9):
            box(c, 'M5', X0 + i * P_BIG + 3, Y0 + j * P_BIG + CU_BIG, X0 + i * P_BIG + 5, Y0 + (j + 1) * P_BIG)
    # the ring's tie: TopMetal2 to Metal5 left of the top left dummy, Metal4 down from the bottom left one
    box(c, 'M5', X0 - 4.2, ytop - 1.5, X0, ytop + 1.5)
    via(c, 'M5', X0 - 2.6, ytop)
    box(c, 'TM1', X0 - 3.6, ytop - 1.0, X0 - 1.6, ytop + 1.0)
    via(c, 'TM1', X0 - 2.6, ytop)
    via(c, 'M4', X0 + bot[0], Y0 - 0.3)
    b.pin('bus', 'AVSS', X0 + bot[0], 'M3')
    b.m4stub.append(('bus', 'AVSS', X0 + bot[0], Y0 - 0.3))
    # top plates of the unit columns: TopMetal2 down to the TopMetal1 buses
    for net, x, y in tm2_down:
        vline(c, 'TM2', x, y, tm1_bus[net])
        sq(c, 'TV2', x, tm1_bus[net], 0.9)
    # trim block: every unit alike. Its own Metal5 plate (the PCell's, 0.25 um from the next),
    # one Metal3-Metal5 via stack at the same place, a Metal3 strap under the row joining the
    # run to its bit's Metal4 line (under the plates, never under a gap between rows), and its
    # top plate under the row's TopMetal1 strip, which spans the block from one spine to the
    # other so that the end units see what the inner ones do; TopVia2 at its own side's spine.
    xb, yb = X0 + 4 * P_BIG, Y0 + P_BIG
    top_line, ytm2 = {}, {}
    for k, (side, runs) in enumerate(TRIM_ROWS):
        y = yb + 0.9 + k * P_TRY
        ym, ys = y + CU_TRIM / 2, y + TRIM_VIA[1]   # the TopMetal1 strip's middle, the Metal3 strap
        for bit, a, z, xl in runs:
            net = 'VCM' if bit is None else f'B{bit}{side}'
            xs = []
            for col in range(a, z + 1):
                xu = xb + TRIM_X0 + col * P_TRX
                if bit is None:  # a dummy: the unit's Metal5 plate alone
                    box(c, 'M5', xu - 0.6, y - 0.6, xu + CU_TRIM + 0.6, y + CU_TRIM + 0.6)
                else:
                    place(c, unit, xu, y)
                stack(c, 'M3', 'M5', xu + TRIM_VIA[0], ys)
                box(c, 'M4', xu + TRIM_VIA[0] - 0.145, ys - 0.3, xu + TRIM_VIA[0] + 0.145, ys + 0.3)  # M4.d: 0.144 um^2
                xs.append(xu + TRIM_VIA[0])
            hline(c, 'M3', min(xs + [xb + xl]), max(xs + [xb + xl]), ys)
            via(c, 'M3', xb + xl, ys)
            ch = 'tNu' if side == 'N' else 'tPu'
            if (ch, net, xl) not in top_line:  # rows go up: the line runs down from the highest
                b.pin(ch, net, xb + xl, 'M3')
            top_line[(ch, net, xl)] = ys
        box(c, 'TM1', xb + TRIM_TM2['N'] - 1.0, ym - TRIM_TM1 / 2, xb + TRIM_TM2['P'] + 1.0, ym + TRIM_TM1 / 2)
        sq(c, 'TV2', xb + TRIM_TM2[side], ym, 0.9)
        ytm2[side] = ym
    for (ch, net, xl), y in top_line.items():
        b.m4stub.append((ch, net, xb + xl, y))
    # AVSS shields on Metal5: a strip in every gap between rows (and below and above the block),
    # and a plate at each end of the rows, 0.25 um from the end units as the next unit would be,
    # merged with the dummies' plates above and below the block; they keep the top plates of the
    # next rows and the spines off the Metal4 lines and the plates' edges. A strip is 0.34 um
    # wide, so that it stays 0.245 um from the plates on either side of the 0.83 um gap: M5.e
    # asks 0.24 um beside a line wider than 0.39 um (the 3.17 um plates) over a run of 1 um.
    xs0, xs1 = xb + TRIM_X0 - 0.6 - 0.25, xb + TRIM_X0 + 7 * P_TRX + CU_TRIM + 0.6 + 0.25
    W_SHIELD = 0.34
    assert (P_TRY - CU_TRIM - 1.2 - W_SHIELD) / 2 >= 0.24 and W_SHIELD >= 0.2  # M5.e, M5.a
    for k in range(len(TRIM_ROWS) + 1):
        yg = yb + 0.9 + k * P_TRY - 0.6 - (P_TRY - CU_TRIM - 1.2) / 2
        # the first and the last merge with the dummies' plates below and above the block
        bottom = yb - 2.5 if k == 0 else yg - W_SHIELD / 2
        top = yb + 4 * P_BIG - 0.3 if k == len(TRIM_ROWS) else yg + W_SHIELD / 2
        box(c, 'M5', xs0, bottom, xs1, top)
    for x0, x1 in ((xb - CU_BIG_GAP + 0.6 + 0.6, xs0), (xs1, xb + 2 * P_BIG - 0.6 - 0.6)):  # M5.f: 0.6 um from Cs1/Ci1's plates
        box(c, 'M5', x0, yb - 2.5, x1, yb + 4 * P_BIG - 0.3)
    # and one Metal5 plate on AVSS between the lines and the TopMetal1 buses that they cross
    box(c, 'M5', xb + TRIM_X0 - 0.6, Y0 - 15.6, xb + TRIM_X0 + 7 * P_TRX + CU_TRIM + 0.6, Y0 - 0.5)
    via(c, 'M4', xb + TRIM_X0 - 0.3, Y0 - 5.0)
    b.pin('bus', 'AVSS', xb + TRIM_X0 - 0.3, 'M3')
    b.m4stub.append(('bus', 'AVSS', xb + TRIM_X0 - 0.3, Y0 - 5.0))
    for side, net in (('P', 'TOPP'), ('N', 'TOPN')):
        x = xb + TRIM_TM2[side]
        vline(c, 'TM2', x, ytm2[side], tm1_bus[net])
        sq(c, 'TV2', x, tm1_bus[net], 0.9)
    # TopMetal1 buses, each dropped to its Metal4 trunk at the left
    xr = X0 + 9 * P_BIG
    for net, y in tm1_bus.items():
        xt = b.trunk[net]
        hline(c, 'TM1', xt - 0.5, xr, y, 2.0)
        stack(c, 'M4', 'TM1', xt, y)
        b.extra.setdefault(net, []).append(y)


def draw_int1_sc():
    b = Block('int1_sc')
    b.ports = ('UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB '
               'T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SUMP SUMN OUTP OUTN AVDD AVSS').split()
    N, P = L_N, L_P
    # main switches, NMOS (D G S as in ip/int1.sp)
    b.row('n', [(W_SWN, N, 1, 'UP', 'P1D', 'BOTP'), (W_SWN, N, 1, 'VREF', 'A', 'BOTP'), (W_SWN, N, 1, 'BOTP', 'B', 'AVSS'),
                (W_SWN, N, 1, 'TOPP', 'P1', 'VCM'), (W_SWN, N, 1, 'TOPP', 'P2', 'SUMN'), (W_RSN, N, 1, 'SUMN', 'RST', 'OUTP'),
                (W_RSN, N, 1, 'SUMP', 'RST', 'OUTN'), (W_SWN, N, 1, 'TOPN', 'P2', 'SUMP'), (W_SWN, N, 1, 'TOPN', 'P1', 'VCM'),
                (W_SWN, N, 1, 'VREF', 'B', 'BOTN'), (W_SWN, N, 1, 'BOTN', 'A', 'AVSS'), (W_SWN, N, 1, 'UN', 'P1D', 'BOTN')],
          0, 0, 'mnu', 'mnd')
    b.channel('mnd', -2.6, ['AVSS', 'P1D', 'A', 'B', 'P1', 'P2', 'RST'], direction=-1)
    # the summing nodes' tracks lie between quiet ones (VREF, TOPP, VCM, TOPN, AVSS, AVDD), never
    # beside an output or a switched plate: their coupling adds to Ci1 or moves charge
    b.channel('mnu', 5.5, ['UP', 'BOTP', 'OUTP', 'VREF', 'SUMN', 'TOPP', 'VCM', 'TOPN', 'SUMP', 'AVSS', 'OUTN', 'BOTN', 'UN'])
    yp = 20.8
    b.row('p', [(W_SWP, P, 2, 'UP', 'P1DB', 'BOTP'), (W_SWP, P, 2, 'VREF', 'AB', 'BOTP'), (W_RSP, P, 1, 'SUMN', 'RSTB', 'OUTP'),
                (W_RSP, P, 1, 'SUMP', 'RSTB', 'OUTN'), (W_SWP, P, 2, 'VREF', 'BB', 'BOTN'), (W_SWP, P, 2, 'UN', 'P1DB', 'BOTN')],
          0, yp, 'mpu', 'mpd')
    b.channel('mpd', yp - 3.4, ['AVDD', 'P1DB', 'AB', 'BB', 'RSTB'], direction=-1)
    b.channel('mpu', yp + 5.5, ['UP', 'BOTP', 'OUTP', 'AVDD', 'SUMN', 'VREF', 'SUMP', 'AVSS', 'OUTN', 'BOTN', 'UN'])
    for net in ('AVDD', 'AVSS'):  # shield tracks across the row
        b.pin('mpu', net, 0.0, None)
        b.pin('mpu', net, 40.0, None)
    # trim switches (ip/trimdac.sp): per bit BOT-P1D-VCM, BOT-P2D-X, X-T-HI, X-TB-LO;
    # P side HI = TL, LO = TH; N side HI = TH, LO = TL
    X0, xt = -36.0, 40.0  # the array over the trunks and the main switches
    ytop = max(b.chan['mpu'].values())
    for side, hi, lo in (('N', 'TH', 'TL'), ('P', 'TL', 'TH')):
        yt = ytop + 0.7 + 2.6 + 0.7 * 14  # its 15 gate tracks clear of the channel below
        devs = []
        for k in range(TRIM_BITS):
            w = W_TSW1 if k < 4 else W_TSW2
            bn, xn = f'B{k}{side}', f'X{k}{side}'
            devs += [(w, N, 1, bn, 'P1D', 'VCM'), (w, N, 1, bn, 'P2D', xn), (w, N, 1, xn, f'T{k}', hi), (w, N, 1, xn, f'T{k}B', lo)]
        b.row('n', devs, xt, yt, f't{side}u', f't{side}d')
        # the phases apart from the code lines, AVSS between them
        b.channel(f't{side}d', yt - 2.6, ['P1D', 'P2D', 'AVSS'] + [f'T{k}' for k in range(6)] + [f'T{k}B' for k in range(6)],
                  direction=-1)
        b.channel(f't{side}u', yt + 3.5, ['VCM', 'TH', 'TL'] + [f'B{k}{side}' for k in range(6)] + [f'X{k}{side}' for k in range(6)])
        ytop = max(b.chan[f't{side}u'].values())
    # trunks: each summing node between quiet ones (TOPP, TH; TL, TOPN); the code lines last,
    # away from the taps TH and TL, with AVDD between them and VCM
    trunks(b, ['AVSS', 'UP', 'UN', 'P1', 'P1B', 'P1D', 'P1DB', 'P2', 'P2B', 'P2D', 'P2DB', 'A', 'AB', 'B', 'BB',
            'RST', 'RSTB', 'BOTP', 'BOTN', 'OUTP', 'OUTN', 'VREF', 'TOPP', 'SUMN', 'TH', 'TL', 'SUMP', 'TOPN', 'VCM', 'AVDD'] +
           [f'T{k}' for k in range(6)] + [f'T{k}B' for k in range(6)], -3.0)
    Y0 = ytop + 16.1  # the lowest TopMetal1 bus (Y0 - 14.1, 2 um wide) clear of the last channel
    b.channel('bus', Y0 - 2.5, ['BOTP', 'BOTN', 'OUTP', 'OUTN', 'AVSS'], step=0.8, direction=-1)
    cap_array(b, X0, Y0)
    b.finish(port_y=-8.0)
    return b


# ---------------- ota1 ----------------
def fingers(w, most):
    """The fewest fingers of at most `most` um, each a whole number of 10 nm."""
    ng = max(1, -(-round(w * 100) // round(most * 100)))
    while round(w * 100) % ng:
        ng += 1
    return ng


def draw_ota1():
    b = Block('ota1')
    b.ports = 'INP INN OUTP OUTN CMC VBCM IB AVDD AVSS'.split()

    def d(key, dn, gn, sn, most=None, w=None):
        ww, ll = OTA[key]
        ww = w or ww
        most = most or (20.0 if ll >= 4 else 10.0)  # long devices: wider fingers, shorter rows
        return (ww, ll, fingers(ww, most), dn, gn, sn)
    # NMOS: sinks, cascodes, bias diodes
    _, ytop = b.row('n', [d('MNA', 'FP', 'VBCM', 'AVSS'), d('MNB', 'FP', 'CMC', 'AVSS'), d('MCN', 'OUTP', 'VBNC', 'FP'),
                          d('MCN', 'OUTN', 'VBNC', 'FN'), d('MNB', 'FN', 'CMC', 'AVSS'), d('MNA', 'FN', 'VBCM', 'AVSS'),
                          d('MB2', 'VBCM', 'VBCM', 'AVSS'), d('MB5', 'VBPC', 'VBCM', 'AVSS'), d('MB4', 'VBNC', 'VBNC', 'AVSS')],
                    0, 0, 'nu', 'nd')
    b.channel('nd', -2.6, ['AVSS', 'VBCM', 'CMC', 'VBNC'], direction=-1)
    nu = ['OUTP', 'FP', 'AVSS', 'VBCM', 'VBNC', 'VBPC', 'FN', 'OUTN']  # the two sides mirrored
    b.channel('nu', ytop + 1.5, nu)
    yp = ytop + 1.5 + 0.7 * len(nu) + 4.8
    # PMOS folded branches, mirrored: sources and cascodes
    _, ytop = b.row('p', [d('MS', 'XP', 'IB', 'AVDD'), d('MCP', 'OUTP', 'VBPC', 'XP'),
                          d('MCP', 'OUTN', 'VBPC', 'XN'), d('MS', 'XN', 'IB', 'AVDD')], 0, yp, 'pu', 'pd')
    b.channel('pd', yp - 3.4, ['AVDD', 'IB', 'VBPC'], direction=-1)
    pu = ['OUTP', 'XP', 'AVDD', 'XN', 'OUTN']
    b.channel('pu', ytop + 1.5, pu)
    # PMOS bias: reference diode, tail, the bias branches
    yq = ytop + 1.5 + 0.7 * len(pu) + 4.8
    _, ytop = b.row('p', [d('MB0', 'IB', 'IB', 'AVDD'), d('MB1', 'VBCM', 'IB', 'AVDD'), d('MT', 'TAIL', 'IB', 'AVDD'),
                          d('MB3', 'VBNC', 'IB', 'AVDD'), d('MB6', 'VBPC', 'VBPC', 'AVDD')], 0, yq, 'qu', 'qd')
    b.channel('qd', yq - 3.4, ['AVDD', 'IB', 'VBPC'], direction=-1)
    pu = ['IB', 'VBCM', 'TAIL', 'AVDD', 'VBNC', 'VBPC']
    b.channel('qu', ytop + 1.5, pu)
    # input pair: each device as N_PAIR_UNITS equal units, A = XM1 (FN, INP), B = XM2 (FP, INN),
    # rows A B B A and B A A B: both centroids at the middle of the two rows
    wu = OTA['M12'][0] / N_PAIR_UNITS
    unit = {'A': d('M12', 'FN', 'INP', 'TAIL', w=wu), 'B': d('M12', 'FP', 'INN', 'TAIL', w=wu)}
    y = ytop + 1.5 + 0.7 * len(pu) + 4.8
    row0 = ('ABBA' * N_PAIR_UNITS)[:N_PAIR_UNITS]
    # a dummy finger at each end of both rows (gate, source and drain on AVDD: dropped by LVS)
    wf = unit['A'][0] / unit['A'][2]
    unit['D'] = (wf, OTA['M12'][1], 1, 'AVDD', 'AVDD', 'AVDD')
    for k, order in enumerate([row0, row0.translate(str.maketrans('AB', 'BA'))]):
        _, ytop = b.row('p', [unit[u] for u in 'D' + order + 'D'], 0, y, f'i{k}u', f'i{k}d')
        b.channel(f'i{k}d', y - 3.4, ['INP', 'INN', 'AVDD'], direction=-1)  # AVDD shields the inputs from below
        # each output beside its own side's fold node only (OUTN-FN, OUTP-FP)
        iu = ['FN', 'TAIL', 'FP', 'AVDD'] if k == 0 else ['OUTN', 'FN', 'TAIL', 'FP', 'OUTP', 'AVSS', 'AVDD']
        b.channel(f'i{k}u', ytop + 1.5, iu)
        y = ytop + 1.5 + 0.7 * len(iu) + 4.8
    # compensation caps over the pair, on the last channel
    yc = ytop + 1.5 + 0.7 * 7 + 2.6
    b.cap(CU_COMP, 0.6, yc, 'OUTP', 'AVSS', 'i1u')
    b.cap(CU_COMP, CU_COMP + 2.6, yc, 'OUTN', 'AVSS', 'i1u')
    trunks(b, ['AVSS', 'AVDD', 'IB', 'INP', 'INN', 'VBCM', 'OUTP', 'CMC', 'OUTN', 'VBNC', 'FP', 'TAIL', 'FN', 'VBPC'], -3.0)
    b.finish(port_y=-6.0)
    return b


# ---------------- int1: the three cells joined ----------------
def draw_int1(sc, ota, cm):
    """int1_sc, ota1 and cmfb side by side, their ports' trunks continued down on Metal4 to one
    Metal3 track a net in the channel under them; int1's ports labelled on their tracks."""
    top = Block('int1')
    c = top.cell
    ports = ('UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB PU '
             'T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B IB OUTP OUTN AVDD AVSS').split()
    # each leaf's port -> int1's net (as in ip/int1.sp)
    joins = [(sc, -8.0, {p: p for p in sc.ports}),  # (cell, its ports' y, its port -> int1's net)
             (ota, -6.0, {'INP': 'SUMP', 'INN': 'SUMN', 'OUTP': 'OUTP', 'OUTN': 'OUTN', 'CMC': 'CMC', 'VBCM': 'VBCM',
                          'IB': 'IB', 'AVDD': 'AVDD', 'AVSS': 'AVSS'}),
             (cm, -7.0, {'OUTP': 'OUTP', 'OUTN': 'OUTN', 'VCMO': 'VREF', 'VBCM': 'VBCM', 'CMC': 'CMC', 'PA': 'P2',
                         'PAB': 'P2B', 'PB': 'P1', 'PBB': 'P1B', 'PU': 'PU', 'AVDD': 'AVDD', 'AVSS': 'AVSS'})]
    # Metal3 tracks under the cells, top first: CMC between the outputs, each summing node between
    # quiet nets, then the rest
    order = ['VBCM', 'OUTP', 'CMC', 'OUTN', 'AVSS', 'SUMN', 'VREF', 'SUMP', 'AVDD', 'P1', 'P1B', 'P2', 'P2B', 'PU', 'IB']
    order += [p for p in sc.ports if p not in order]
    top.channel('j', -1.5, order, direction=-1)
    # ota1 mirrored (its trunks on its right), then int1_sc, whose trunks are on its left: the
    # summing nodes' and outputs' joins stay short; cmfb over ota1, its trunks continued down
    # on Metal4 beside ota1's left edge
    bo, bs, bc = ota.cell.dbbox(), sc.cell.dbbox(), cm.cell.dbbox()
    at = {ota: (bo.right, 6.0, True), sc: (bo.right - bo.left + 6.0 - bs.left, 8.0, False),
          cm: (-1.0, bo.top - bo.bottom + 6.0 - bc.bottom - 7.0 + 7.0, False)}
    for blk, port_y, names in joins:
        ox, oy, mirror = at[blk]
        t = db.DTrans(db.DTrans.M90, db.DVector(ox, oy)) if mirror else db.DTrans(db.DVector(ox, oy))
        c.insert(db.DCellInstArray(blk.cell.cell_index(), t))
        for port, net in names.items():
            px = ox + (-blk.trunk[port] if mirror else blk.trunk[port])
            top.pin('j', net, px, 'M3')
            top.m4stub.append(('j', net, px, oy + port_y))
    top.finish()
    for net in ports:
        xs = [px for px, _ in top.pins[('j', net)]]
        y = top.chan['j'][net]
        label(c, 'M3', net, min(xs), y)
    return top


def picture(cell, path):
    """A small PNG of the layout, with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    idx = view.show_layout(ly, False)
    view.active_cellview().cell = cell
    lyp = os.path.join(os.environ.get('KLAYOUT_PATH', '').split(':')[0], 'tech', 'sg13g2.lyp')
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 700)

if __name__ == '__main__':
    out = os.path.join('build', 'layout')  # relative: run from the project's root
    os.makedirs(out, exist_ok=True)
    cm = draw_cmfb()
    sc = draw_int1_sc()
    ota = draw_ota1()
    top = draw_int1(sc, ota, cm)
    for blk in (cm, sc, ota, top):
        opt = db.SaveLayoutOptions()
        opt.select_cell(blk.cell.cell_index())  # the cell and its children only
        ly.write(os.path.join(out, blk.cell.name + '.gds'), opt)
    picture(top.cell, os.path.join('docs', 'int1_layout.png'))
