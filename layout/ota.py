"""OTA layout

Draws the Hoksam OTA with klayout.db and writes build/layout/ota.gds (top cell ota).
Devices stand in rows of strips. Each strip is a run of gate fingers on one
diffusion, whose source, drain and gate nets gather on local met2 bars. Rows
stand in pairs around a channel, the upper one mirrored, and a met4 riser takes
each bar to a met3 track in that channel. The tracks of each channel stand in
the order written in CHANNELS, and met2 spines on the left, in the order written
in SPINES, join the tracks of a net across channels. NMOS rows sit in a p-tap
ring on vss, PMOS rows in an n-well with an n-tap ring on vdd.

Run with --png FILE to write a picture of the layout as well.
"""

import os
import sys

import klayout.db as db

# Device sizes
# Widths are per finger, lengths per gate, in um. A strip draws equal fingers.
TAIL_W, TAIL_L, TAIL_FINGERS = 6.0, 2.0, 16            # xtail 96/2, xtail_diode one finger
PAIR_W, PAIR_L = 9.0, 0.3                              # xin_p, xin_n 144/0.3, 16 fingers each
PAIR_PATTERN = "ABBAABBAABBAABBA"                      # two-finger units, common centroid
CAS_N_W, CAS_N_L, CAS_N_FINGERS = 10.0, 0.5, 4         # xcas_np, xcas_nn 40/0.5
CAS_P_W, CAS_P_L, CAS_P_FINGERS = 10.0, 0.5, 16        # xcas_pp, xcas_pn 160/0.5
FOLD_W, FOLD_L = 20.0, 2.0                             # xfold_p, xfold_n 320/2, 16 fingers each
FOLD_PATTERN = "ABBAABBAABBAABBA"                      # two-finger units, common centroid
FOLD_SUPPLY_W, FOLD_SUPPLY_RISERS = 2.0, 4             # vdd bar of the fold strip, 320 uA along 78 um
SINK_W, SINK_L = 4.1, 2.0                              # xsink_p, xsink_n 8.2/2, two fingers each, one a strip
CTL_W, CTL_L = 4.5, 2.0                                # xctl_p, xctl_n 9/2, two fingers each, one a strip
SENSE_SIDE = 8.66                                      # xsense_p, xsense_n
SWITCHED_SIDE = 8.66                                   # xswitched_p, xswitched_n
OUT_CAP_SIDE = 7.0                                     # xout_cap_p, xout_cap_n
SINK_DIODE_W, SINK_DIODE_L = 2.25, 2.0                 # xsink_diode
CM_DIODE_W, CM_DIODE_L = 2.25, 2.0                     # xcm_diode
NUNIT_W, NUNIT_L = 4.0, 2.0                            # NMOS bias unit
REF_N2_W, REF_N2_L = 16.0, 2.0                         # xref_n2, one finger as the schematic has it
PUNIT_W, PUNIT_L = 8.0, 2.0                            # PMOS bias unit on pbias
NCAS_W, NCAS_L = 5.0, 0.5                              # xrefn_diode, xsink_series, xcm_series
PCAS_W, PCAS_L = 10.0, 0.5                             # xrefp_diode, xfold_series
FOLD_DIODE_W, FOLD_DIODE_L = 20.0, 2.0                 # xfold_diode
START_PULL_W, START_PULL_L = 0.42, 20.0
START_SENSE_W, START_SENSE_L = 2.0, 1.0
START_KICK_W, START_KICK_L = 1.0, 1.0
SWITCH_N_W, SWITCH_N_L = 1.0, 0.15
SWITCH_P_W, SWITCH_P_L = 2.0, 0.35
BOOST_N_PAIR_W, BOOST_N_PAIR_L = 5.0, 0.5              # ota_booster_n xin, xref 10/0.5, two fingers
BOOST_P_PAIR_W, BOOST_P_PAIR_L = 10.0, 0.5             # ota_booster_p xin, xref 20/0.5, two fingers
BOOST_SMALL_N_W, BOOST_SMALL_N_L = 1.0, 0.5
BOOST_SMALL_P_W, BOOST_SMALL_P_L = 2.0, 0.35
BOOST_P_MIRROR_N_W, BOOST_P_MIRROR_N_L = 2.0, 1.0      # ota_booster_p xturn_load, xpull
BOOST_P_MIRROR_P_W, BOOST_P_MIRROR_P_L = 4.0, 0.7      # ota_booster_p xload_in, xload_ref, xturn, xpush
BOOST_N_COMP_SIDE = 5.0
BOOST_P_COMP_SIDE = 10.0
# Resistor lengths as Magic extracts them, split into equal straight segments
REF_R_L, REF_R_SEGMENTS = 30.0, 1
REFN_R_L, REFN_R_SEGMENTS = 120.0, 4
REFP_R_L, REFP_R_SEGMENTS = 85.0, 3
RES_W = 1.0

# Quiet nets: supplies and bias lines, which may shield signals
QUIET = ["vss", "vdd", "pbias", "nbias", "ncas", "pcas", "vref_n", "vref_p", "nsink", "ncm", "ntail", "pfold", "vcm",
         "ref_src", "sink_ref", "cm_ref", "fold_ref"]

# Differential pairs, each mirrored about a quiet track in every channel and spine column it uses
PAIRS = [("inp", "inn"), ("outp", "outn"), ("fold_p", "fold_n"), ("sink_p", "sink_n"),
         ("gate_pp", "gate_pn"), ("gate_np", "gate_nn"), ("cm_top_p", "cm_top_n"), ("cm_bot_p", "cm_bot_n"),
         ("boost_np_tail", "boost_nn_tail"), ("boost_pp_tail", "boost_pn_tail")]
# Pairs whose routes are drawn to one length
MATCHED = [("inp", "inn")]


def boosters(node):
    """One track shared by the same node of the four boosters, which stand apart."""
    return tuple(f"boost_{b}_{node}" for b in ("np", "nn", "pp", "pn"))


# Tracks of each channel, bottom to top. A quiet net may come more than once, as a
# shield that joins its spines; a row's risers go to its nearest track of their net.
CHANNELS = [
    # CMFB switches, PMOS below and NMOS above
    ["vdd", "phi1_b", "vdd", "phi2_b", "vdd", "cm_bot_p", "vcm", "cm_bot_n", "vdd", "cm_top_p", "ncm", "cm_top_n",
     "vdd", "outp", "vss", "outn", "vdd", "cmfb", "vss", "phi1", "vss", "phi2", "vss"],
    # MIM capacitors
    ["vss", "gate_np", "vdd", "gate_nn", "vss", "gate_pp", "vdd", "gate_pn", "vss", "outp", "vdd", "outn",
     "vss", "cm_top_p", "vdd", "cm_top_n", "vss", "cm_bot_p", "vdd", "cm_bot_n", "vss", "cmfb", "vss"],
    # Core NMOS below, core PMOS above
    ["vss", "inp", "vss", "inn", "vss", "tail", "ntail", "cmfb", "vss", "boost_pp_tail", "vref_p", "boost_pn_tail",
     "vss", "sink_p", "nsink", "sink_n", "vss", "gate_np", "vdd", "gate_nn", "vss", "outp", "vdd", "outn",
     "vss", "fold_p", "pfold", "fold_n", "vss", "gate_pp", "vdd", "gate_pn", "vss",
     boosters("d_in"), boosters("d_ref"), boosters("turn"),
     "vdd", "boost_np_tail", "vref_n", "boost_nn_tail", "vdd"],
    # Bias PMOS below, bias NMOS above
    ["vdd", "boost_np_tail", "ntail", "boost_nn_tail", "vdd", "fold_ref", "vref_p", "nbias", "pbias", "ncas",
     "ncm", "nsink", "start", "pcas", "pfold", "vss", "boost_pp_tail", "vref_n", "boost_pn_tail", "vss",
     "ref_src", "sink_ref", "cm_ref", "vss"],
    # Resistors
    ["vss", "ref_src", "vref_n", "vref_p", "vdd"],
]

# Spine columns, nearest the rows first. Nets whose channels do not overlap share a column.
SPINES = ["vss", "outp", "vdd", "outn", "vss", "gate_pp", "vdd", "gate_pn", "vss", "gate_np", "vdd", "gate_nn",
          "vss", "cmfb", "vdd", ("cm_top_p", "boost_np_tail"), "ncm", ("cm_top_n", "boost_nn_tail"), "vdd",
          ("cm_bot_p", "boost_pp_tail"), "vss", ("cm_bot_n", "boost_pn_tail"), "vdd",
          "nsink", "ntail", "pfold", "vref_n", "vref_p", "ref_src"]

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "phi1", "phi1_b", "phi2", "phi2_b"]

# Layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
}

# Pitches and clearances, in nm
BAR_PITCH = 600        # met2 bars, 320 wide
RISER_PITCH = 700      # met4 risers, 330 wide, on 380 by 660 met3 pads; facing rows alternate
TRACK_PITCH = 900      # met3 tracks, 380 wide
SPINE_PITCH = 1200     # met2 spines, 370 wide, far apart as they run the full height
BAR_GAP = 280          # met2 between bars
LABEL_ROOM = 500       # met3 left of a port's first riser for its label
STRIP_GAP = 1000
RING_MARGIN = 600
RING_W = 410
CHANNEL_GAP = 800


def nm(value):
    """Convert um to nm on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.flip = None    # mirror about this height, for rows that face down

    def box(self, layer, x1, y1, x2, y2):
        if self.flip is not None:
            y1, y2 = 2 * self.flip - y1, 2 * self.flip - y2
        self.top.shapes(self.index[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, xc, yc, side):
        h = side // 2
        self.box(layer, xc - h, yc - h, xc + h, yc + h)

    def label(self, net, xc, yc):
        self.square("met3_pin", xc, yc, 300)
        self.top.shapes(self.index["met3_label"]).insert(db.Text(net, db.Trans(xc, yc)))


# Device strips
class Strip:
    """Gate fingers on one diffusion: cols[i] and cols[i+1] flank gates[i].

    gate_bars may add shield bars, of quiet nets, to the gates' side. wide gives the
    width of a column bar by net, in um, and risers the number of risers of the
    source bar. gates_first puts the gate bars' risers first, and even draws every
    bar the full length of the strip.
    """

    def __init__(self, kind, w, l, cols, gates, lvt=False, gate_bars=None, wide=None, risers=1,
                 gates_first=False, even=False):
        assert len(cols) == len(gates) + 1
        self.kind, self.w, self.l, self.lvt = kind, nm(w), nm(l), lvt
        self.cols, self.gates = cols, gates
        self.col_nets = sorted(set(cols), key=cols.index)
        # Put the shared source's bar between the two drain bars, as a shield
        self.source = max(self.col_nets, key=cols.count)
        if len(self.col_nets) == 3:
            drains = [n for n in self.col_nets if n != self.source]
            self.col_nets = [drains[0], self.source, drains[1]]
        self.gate_nets = gate_bars or sorted(set(gates), key=gates.index)
        assert set(gates) <= set(self.gate_nets)
        self.wide = {net: nm(width) for net, width in (wide or {}).items()}
        self.source_risers, self.gates_first, self.even = risers, gates_first, even
        # Bar centres from the diffusion's edge
        self.col_offsets = self.offsets(self.col_nets, 600)
        self.gate_offsets = self.offsets(self.gate_nets, 900)
        end, mid = 290, 310
        self.diff_width = 2 * end + mid * (len(cols) - 2) + self.l * len(gates)
        bars = len(self.col_nets) + len(self.gate_nets) + risers - 1
        self.width = max(self.diff_width, 2 * RISER_PITCH * bars - RISER_PITCH)
        self.below = self.col_offsets[-1] + self.bar_width(self.col_nets[-1]) // 2
        self.above = self.w + self.gate_offsets[-1] + 160

    def bar_width(self, net):
        return self.wide.get(net, 320)

    def offsets(self, nets, first):
        out = [first]
        for a, b in zip(nets, nets[1:]):
            out.append(out[-1] + self.bar_width(a) // 2 + BAR_GAP + self.bar_width(b) // 2)
        return out

    def draw(self, d, x0, yd):
        """Draw at diffusion corner (x0, yd) and return risers (net, x, y)."""
        w, l = self.w, self.l
        col_bars = [(n, yd - o) for n, o in zip(self.col_nets, self.col_offsets)]
        gate_bars = [(n, yd + w + o) for n, o in zip(self.gate_nets, self.gate_offsets)]
        # Terminals go to the first bar of their net; the others are shields
        col_bar = {n: y for n, y in reversed(col_bars)}
        gate_bar = {n: y for n, y in reversed(gate_bars)}
        # Run the straps of a pair's nearer member across the bars that the other's cross
        reach = {}
        for bars, sign in ((col_bars, -1), (gate_bars, 1)):
            nets = [n for n, _ in bars]
            for pair in PAIRS:
                if all(n in nets for n in pair):
                    near, far = sorted(pair, key=nets.index)
                    net, y = bars[nets.index(far) - 1]
                    edge = self.bar_width(net) // 2 if sign < 0 else 160
                    reach[(sign, near)] = y + sign * edge
        vias = {}
        # Diffusion and implants
        d.box("diff", x0, yd, x0 + self.diff_width, yd + w)
        implant = "nsdm" if self.kind == "n" else "psdm"
        d.box(implant, x0 - 125, yd - 125, x0 + self.diff_width + 125, yd + w + 125)
        if self.lvt:
            d.box("lvtn", x0 - 250, yd - 250, x0 + self.diff_width + 250, yd + w + 250)
        # Columns and gates
        x = x0
        gate_centres = []
        for i, net in enumerate(self.cols):
            cw = 290 if i in (0, len(self.cols) - 1) else 310
            self.draw_column(d, x + cw // 2, yd, col_bar[net], reach.get((-1, net), col_bar[net]))
            vias.setdefault((col_bar[net], net), []).append(x + cw // 2)
            x += cw
            if i < len(self.gates):
                gate = self.gates[i]
                gc = x + l // 2
                self.draw_gate(d, x, gc, yd, gate_bar[gate], reach.get((1, gate), gate_bar[gate]))
                vias.setdefault((gate_bar[gate], gate), []).append(gc)
                gate_centres.append(gc)
                x += l
        # Nitride cut over the gate contacts
        d.box("npc", gate_centres[0] - 185, yd + w + 200, gate_centres[-1] + 185, yd + w + 570)
        # Bars, each with a via stack to its riser, and the source's with more
        bars = gate_bars + col_bars if self.gates_first else col_bars + gate_bars
        places = [[k] for k in range(len(bars))]
        source = bars.index((self.source, col_bar[self.source]))
        places[source] += list(range(len(bars), len(bars) + self.source_risers - 1))
        spans = {}
        for k, (net, y) in enumerate(bars):
            xs = vias.get((y, net), []) + [x0 + 350 + 2 * RISER_PITCH * p for p in places[k]]
            spans[k] = (min(xs) - 200, max(xs) + 200)
        if self.even:
            spans = {k: (min(a for a, _ in spans.values()), max(b for _, b in spans.values())) for k in spans}
        risers = []
        for k, (net, y) in enumerate(bars):
            h = self.bar_width(net) // 2 if (net, y) in col_bars else 160
            d.box("met2", spans[k][0], y - h, spans[k][1], y + h)
            for p in places[k]:
                rx = x0 + 350 + 2 * RISER_PITCH * p
                stack_to_met4(d, rx, y, from_met1=False)
                risers.append((net, rx, y))
        return risers

    def draw_column(self, d, xc, yd, bar_y, reach):
        w = self.w
        n = max(1, (w - 120 + 170) // 340)
        span = 340 * n - 170
        y0 = yd + (w - span) // 2 // 5 * 5
        for i in range(n):
            d.square("licon", xc, y0 + 85 + 340 * i, 170)
        li_bottom, li_top = y0 - 85, y0 + span + 85
        d.box("li", xc - 85, li_bottom, xc + 85, li_top)
        m = max(1, (li_top - li_bottom + 190) // 360)
        mspan = 360 * m - 190
        m0 = li_bottom + (li_top - li_bottom - mspan) // 2 // 5 * 5
        for i in range(m):
            d.square("mcon", xc, m0 + 85 + 360 * i, 170)
        d.box("met1", xc - 115, min(bar_y, reach), xc + 115, m0 + mspan + 60)
        d.square("met1", xc, bar_y, 320)
        d.square("via1", xc, bar_y, 150)

    def draw_gate(self, d, x, gc, yd, bar_y, reach):
        w, l = self.w, self.l
        top = yd + w
        d.box("poly", x, yd - 130, x + l, top + 550)
        if l < 270:
            d.box("poly", gc - 135, top + 220, gc + 135, top + 550)
        d.box("licon", gc - 85, top + 300, gc + 85, top + 470)
        d.box("li", gc - 85, top + 215, gc + 85, top + 555)
        d.box("mcon", gc - 85, top + 300, gc + 85, top + 470)
        d.box("met1", gc - 115, top + 240, gc + 115, max(bar_y, reach))
        d.square("met1", gc, bar_y, 320)
        d.square("via1", gc, bar_y, 150)


def stack_to_met4(d, x, y, from_met1):
    """Via stack from a met2 bar (or met1) up to a met4 riser foot at (x, y)."""
    if from_met1:
        d.square("via1", x, y, 150)
        d.box("met2", x - 160, y - 185, x + 160, y + 185)
    d.square("via2", x, y, 200)
    d.box("met3", x - 190, y - 330, x + 190, y + 330)
    d.square("via3", x, y, 200)


# Resistors
class Resistor:
    """High-resistance poly chain of vertical segments joined by met1, its ends taken down to bars.

    Each segment adds a pair of heads (about 300 ohm at w = 1 um in the kit's
    model), so a chain has few and long segments.
    """

    def __init__(self, a, b, length, segments):
        self.a, self.b, self.segments = a, b, segments
        self.body = nm(length / segments) - 160     # Magic adds the 80 nm marker overlap at each end
        self.seg_len = self.body + 2 * 2160
        self.width = 2000 * segments + 1000
        self.col_nets = [a, b]
        self.gate_nets = []
        self.below = 600 + BAR_PITCH + 160
        self.above = self.seg_len + 300

    def draw(self, d, x0, yd):
        w = nm(RES_W)
        heads = []
        for i in range(self.segments):
            x = x0 + 500 + 2000 * i
            xc = x + w // 2
            d.box("poly", x, yd, x + w, yd + self.seg_len)
            d.box("polyres", x, yd + 2160 - 80, x + w, yd + self.seg_len - 2160 + 80)
            for y in (yd, yd + self.seg_len - 2160):
                d.box("licon", xc - 95, y + 80, xc + 95, y + 2080)
                d.box("li", xc - 175, y, xc + 175, y + 2160)
                for k in range(5):
                    d.square("mcon", xc, y + 250 + 360 * k + 85, 170)
                d.box("met1", xc - 175, y + 190, xc + 175, y + 1970)
            heads.append(xc)
        # Join the segments in series, alternately at the top and at the bottom
        top_y = yd + self.seg_len - 2160 + 190
        for i in range(self.segments - 1):
            y = top_y if i % 2 == 0 else yd + 190
            d.box("met1", heads[i], y, heads[i + 1], y + 1780)
        x_end = x0 + 500 + 2000 * (self.segments - 1) + w
        d.box("rpm", x0 + 300, yd - 200, x_end + 200, yd + self.seg_len + 200)
        d.box("psdm", x0 + 300, yd - 200, x_end + 200, yd + self.seg_len + 200)
        d.box("npc", x0 + 400, yd - 100, x_end + 100, yd + self.seg_len + 100)
        # Ends down to their bars; a free top end comes down beside its segment
        ends = [(self.a, heads[0], yd + 190), (self.b, heads[-1], yd + 190)]
        if self.segments % 2 == 1:
            xs = heads[-1] + 1100
            d.box("met1", heads[-1], top_y, xs + 115, top_y + 500)
            ends[1] = (self.b, xs, top_y + 500)
        risers = []
        for k, (net, xc, top) in enumerate(ends):
            y = yd - 600 - BAR_PITCH * k
            d.box("met1", xc - 115, y, xc + 115, top)
            d.square("met1", xc, y, 320)
            d.square("via1", xc, y, 150)
            rx = x0 + 350 + 2 * RISER_PITCH * k
            d.box("met2", min(xc, rx) - 200, y - 160, max(xc, rx) + 200, y + 160)
            stack_to_met4(d, rx, y, from_met1=False)
            risers.append((net, rx, y))
        return risers


# MIM capacitors
class Capacitor:
    """MIM capacitor: top plate (met4) on net top, bottom plate (met3) on net bottom."""

    def __init__(self, top, bottom, side):
        self.top_net, self.bottom_net, self.side = top, bottom, nm(side)
        self.width = self.side + 900

    def draw(self, d, x0, y0):
        s = self.side
        d.box("capm", x0, y0, x0 + s, y0 + s)
        d.box("met3", x0 - 140, y0 - 140, x0 + s + 900, y0 + s + 140)
        d.box("met4", x0, y0, x0 + s, y0 + s)
        n = max(1, (s - 280 + 400) // 600)
        span = 600 * n - 400
        c0 = x0 + (s - span) // 2 // 5 * 5 + 100
        for i in range(n):
            for j in range(n):
                d.square("via3", c0 + 600 * i, y0 + (c0 - x0) + 600 * j, 200)
        # Bottom plate tab
        bx, by = x0 + s + 600, y0 + s - 200
        d.square("via3", bx, by, 200)
        return [(self.top_net, x0 + 400, y0 + s - 165), (self.bottom_net, bx, by)]


class Gap:
    """Empty room in a row, so that blocks in the facing row line up."""

    def __init__(self, width):
        self.width, self.below, self.above = width, 0, 0

    def draw(self, d, x0, yd):
        return []


# Circuit
def switch_pair(a, b, on, on_b):
    return (Strip("n", SWITCH_N_W, SWITCH_N_L, [a, b], [on], lvt=True),
            Strip("p", SWITCH_P_W, SWITCH_P_L, [a, b], [on_b], lvt=True))


def booster_n(name, inp, ref, out):
    """ota_booster_n: PMOS pair senses an NMOS cascode source, drives its gate."""
    t, di, dr, turn = name + "_tail", name + "_d_in", name + "_d_ref", name + "_turn"
    nmos = [Strip("n", BOOST_SMALL_N_W, BOOST_SMALL_N_L, [di, "vss", turn], [di, di]),
            Strip("n", BOOST_SMALL_N_W, BOOST_SMALL_N_L, [dr, "vss", out], [dr, dr])]
    pmos = [Strip("p", BOOST_N_PAIR_W, BOOST_N_PAIR_L, [di, t, dr, t, di], [inp, ref, ref, inp], lvt=True),
            Strip("p", BOOST_SMALL_P_W, BOOST_SMALL_P_L, [turn, "vdd", out], [turn, turn], lvt=True)]
    return nmos, pmos, t, Capacitor(out, "vss", BOOST_N_COMP_SIDE)


def booster_p(name, inp, ref, out):
    """ota_booster_p: NMOS pair senses a PMOS cascode source, drives its gate."""
    t, di, dr, turn = name + "_tail", name + "_d_in", name + "_d_ref", name + "_turn"
    nmos = [Strip("n", BOOST_P_PAIR_W, BOOST_P_PAIR_L, [di, t, dr, t, di], [inp, ref, ref, inp], lvt=True),
            Strip("n", BOOST_P_MIRROR_N_W, BOOST_P_MIRROR_N_L, [turn, "vss", out], [turn, turn])]
    pmos = [Strip("p", BOOST_P_MIRROR_P_W, BOOST_P_MIRROR_P_L, [di, "vdd", turn], [di, di], lvt=True),
            Strip("p", BOOST_P_MIRROR_P_W, BOOST_P_MIRROR_P_L, [dr, "vdd", out], [dr, dr], lvt=True)]
    return nmos, pmos, t, Capacitor(out, "vss", BOOST_P_COMP_SIDE)


def alternate(first, second, count):
    """Columns first, second, first, ... for count fingers."""
    return [first if i % 2 == 0 else second for i in range(count + 1)]


def centroid(pattern, source, drain_a, drain_b, gate_a, gate_b, dummy_gate):
    """Two-finger units on a shared source, with a dummy finger at each end."""
    cols, gates = [source, source], [dummy_gate]
    for unit in pattern:
        drain, gate = (drain_a, gate_a) if unit == "A" else (drain_b, gate_b)
        cols += [drain, source]
        gates += [gate, gate]
    cols.append(source)
    gates.append(dummy_gate)
    return cols, gates


def circuit():
    """Rows of devices, bottom to top."""
    # Core NMOS row
    tail_cols = ["ntail"] + alternate("vss", "tail", TAIL_FINGERS)
    pair_cols, pair_gates = centroid(PAIR_PATTERN, "tail", "fold_n", "fold_p", "inp", "inn", "tail")
    # The input pair stands first, for the shortest input routes, with vss bars between
    # its gate bars; its gates' risers come first and every bar runs its full length.
    core_n = [
        Strip("n", PAIR_W, PAIR_L, pair_cols, pair_gates, lvt=True,
              gate_bars=["vss", "inp", "vss", "inn", "vss", "tail"], gates_first=True, even=True),
        Strip("n", TAIL_W, TAIL_L, tail_cols, ["ntail"] * (TAIL_FINGERS + 1)),
        Strip("n", CAS_N_W, CAS_N_L, alternate("sink_p", "outp", CAS_N_FINGERS), ["gate_np"] * CAS_N_FINGERS, lvt=True),
        Strip("n", CAS_N_W, CAS_N_L, alternate("sink_n", "outn", CAS_N_FINGERS), ["gate_nn"] * CAS_N_FINGERS, lvt=True),
        # Sinks in the order AB BA over two strips, each drain on two end columns
        Strip("n", SINK_W, SINK_L, ["sink_p", "vss", "sink_n"], ["nsink"] * 2),
        Strip("n", SINK_W, SINK_L, ["sink_n", "vss", "sink_p"], ["nsink"] * 2),
        Strip("n", CTL_W, CTL_L, ["sink_p", "vss", "sink_n"], ["cmfb"] * 2),
        Strip("n", CTL_W, CTL_L, ["sink_n", "vss", "sink_p"], ["cmfb"] * 2),
    ]
    # Boosters
    bnp = booster_n("boost_np", "sink_p", "vref_n", "gate_np")
    bnn = booster_n("boost_nn", "sink_n", "vref_n", "gate_nn")
    bpp = booster_p("boost_pp", "fold_p", "vref_p", "gate_pp")
    bpn = booster_p("boost_pn", "fold_n", "vref_p", "gate_pn")
    # Bias NMOS row
    bias_n = [
        Strip("n", NUNIT_W, NUNIT_L, ["nbias", "vss", "pcas"], ["nbias", "nbias"]),
        Strip("n", NUNIT_W, NUNIT_L, ["pfold", "vss", bpp[2]], ["nbias", "nbias"]),
        Strip("n", NUNIT_W, NUNIT_L, ["vss", bpn[2]], ["nbias"]),
        Strip("n", REF_N2_W, REF_N2_L, ["ref_src", "pbias"], ["nbias"]),
        Strip("n", START_SENSE_W, START_SENSE_L, ["start", "vss"], ["nbias"]),
        Strip("n", START_KICK_W, START_KICK_L, ["pbias", "vss"], ["start"]),
        Strip("n", NCAS_W, NCAS_L, ["ncas", "vref_n"], ["ncas"], lvt=True),
        Strip("n", NCAS_W, NCAS_L, ["nsink", "sink_ref"], ["ncas"], lvt=True),
        Strip("n", NCAS_W, NCAS_L, ["ncm", "cm_ref"], ["ncas"], lvt=True),
    ]
    # The two level diodes share a source where they have one size
    if (SINK_DIODE_W, SINK_DIODE_L) == (CM_DIODE_W, CM_DIODE_L):
        bias_n.append(Strip("n", SINK_DIODE_W, SINK_DIODE_L, ["sink_ref", "vss", "cm_ref"], ["nsink", "ncm"]))
    else:
        bias_n.append(Strip("n", SINK_DIODE_W, SINK_DIODE_L, ["sink_ref", "vss"], ["nsink"]))
        bias_n.append(Strip("n", CM_DIODE_W, CM_DIODE_L, ["cm_ref", "vss"], ["ncm"]))
    boost_n = bnp[0] + bnn[0] + bpp[0] + bpn[0]
    # Core PMOS row
    fold_cols, fold_gates = centroid(FOLD_PATTERN, "vdd", "fold_p", "fold_n", "pfold", "pfold", "vdd")
    core_p = [
        Strip("p", FOLD_W, FOLD_L, fold_cols, fold_gates, wide={"vdd": FOLD_SUPPLY_W}, risers=FOLD_SUPPLY_RISERS),
        Strip("p", CAS_P_W, CAS_P_L, alternate("fold_p", "outp", CAS_P_FINGERS), ["gate_pp"] * CAS_P_FINGERS, lvt=True),
        Strip("p", CAS_P_W, CAS_P_L, alternate("fold_n", "outn", CAS_P_FINGERS), ["gate_pn"] * CAS_P_FINGERS, lvt=True),
    ]
    # Bias PMOS row
    bias_p = [
        Strip("p", PUNIT_W, PUNIT_L, ["nbias", "vdd", "pbias"], ["pbias", "pbias"], lvt=True),
        Strip("p", PUNIT_W, PUNIT_L, ["ntail", "vdd", "ncas"], ["pbias", "pbias"], lvt=True),
        Strip("p", PUNIT_W, PUNIT_L, ["nsink", "vdd", "ncm"], ["pbias", "pbias"], lvt=True),
        Strip("p", PUNIT_W, PUNIT_L, [bnp[2], "vdd", bnn[2]], ["pbias", "pbias"], lvt=True),
        Strip("p", START_PULL_W, START_PULL_L, ["start", "vdd"], ["vss"]),
        Strip("p", PCAS_W, PCAS_L, ["pcas", "vref_p"], ["pcas"], lvt=True),
        Strip("p", PCAS_W, PCAS_L, ["pfold", "fold_ref"], ["pcas"], lvt=True),
        Strip("p", FOLD_DIODE_W, FOLD_DIODE_L, ["fold_ref", "vdd"], ["pfold"]),
    ]
    boost_p = bnp[1] + bnn[1] + bpp[1] + bpn[1]
    # Start both rows' boosters at one place, as the boosters share their inner tracks
    shift = sum(b.width + STRIP_GAP for b in core_p) - sum(b.width + STRIP_GAP for b in core_n)
    core_n.append(Gap(max(shift, 0)))
    core_p.append(Gap(max(-shift, 0)))
    # Common-mode feedback switches
    switches = [
        switch_pair("cm_bot_p", "vcm", "phi1", "phi1_b"),
        switch_pair("cm_top_p", "ncm", "phi1", "phi1_b"),
        switch_pair("cm_bot_p", "outp", "phi2", "phi2_b"),
        switch_pair("cm_top_p", "cmfb", "phi2", "phi2_b"),
        switch_pair("cm_bot_n", "vcm", "phi1", "phi1_b"),
        switch_pair("cm_top_n", "ncm", "phi1", "phi1_b"),
        switch_pair("cm_bot_n", "outn", "phi2", "phi2_b"),
        switch_pair("cm_top_n", "cmfb", "phi2", "phi2_b"),
    ]
    resistors = [
        Resistor("ref_src", "vss", REF_R_L, REF_R_SEGMENTS),
        Resistor("vref_n", "vss", REFN_R_L, REFN_R_SEGMENTS),
        Resistor("vdd", "vref_p", REFP_R_L, REFP_R_SEGMENTS),
    ]
    capacitors = [
        Capacitor("cmfb", "outp", SENSE_SIDE),
        Capacitor("cmfb", "outn", SENSE_SIDE),
        Capacitor("cm_top_p", "cm_bot_p", SWITCHED_SIDE),
        Capacitor("cm_top_n", "cm_bot_n", SWITCHED_SIDE),
        Capacitor("outp", "outn", OUT_CAP_SIDE),
        Capacitor("outn", "outp", OUT_CAP_SIDE),
        bnp[3], bnn[3], bpp[3], bpn[3],
    ]
    # Rows that share nets stand next to each other, to keep the spines short, and
    # each pair of rows faces one channel.
    return [
        [("p", [s[1] for s in switches]), ("n", [s[0] for s in switches])],
        [("c", capacitors)],
        [("n", core_n + boost_n), ("p", core_p + boost_p)],
        [("p", bias_p), ("n", bias_n)],
        [("n", resistors)],
    ]


# Rows, rings and channels
def draw_ring(d, kind, ix0, iy0, ix1, iy1):
    """Tap ring around (ix0, iy0, ix1, iy1); returns the riser foot of its supply."""
    r = RING_W
    sides = [(ix0 - r, iy0 - r, ix1 + r, iy0), (ix0 - r, iy1, ix1 + r, iy1 + r),
             (ix0 - r, iy0, ix0, iy1), (ix1, iy0, ix1 + r, iy1)]
    implant = "psdm" if kind == "n" else "nsdm"
    for x1, y1, x2, y2 in sides:
        for layer in ("tap", "li", "met1"):
            d.box(layer, x1, y1, x2, y2)
        d.box(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    # Contacts along the ring
    for yc in (iy0 - r // 2, iy1 + r // 2):
        for x in range(ix0 - r + 200, ix1 + r - 200 - 170, 340):
            d.square("licon", x + 85, yc, 170)
        for x in range(ix0 - r + 200, ix1 + r - 200 - 170, 360):
            d.square("mcon", x + 85, yc, 170)
    for xc in (ix0 - r // 2, ix1 + r // 2):
        for y in range(iy0 + 300, iy1 - 300 - 170, 340):
            d.square("licon", xc, y + 85, 170)
        for y in range(iy0 + 300, iy1 - 300 - 170, 360):
            d.square("mcon", xc, y + 85, 170)
    if kind == "p":
        d.box("nwell", ix0 - r - 300, iy0 - r - 300, ix1 + r + 300, iy1 + r + 300)
    # Supply riser at the upper left corner
    x, y = ix0 - r // 2, iy1 + r // 2
    stack_to_met4(d, x, y, from_met1=True)
    return ("vss" if kind == "n" else "vdd", x, y)


def draw_row(d, kind, blocks, y, phase, ring_x0):
    """One row of strips in its ring, ring bottom at y; returns its risers and its top."""
    below = max(b.below for b in blocks)
    above = max(b.above for b in blocks)
    iy0 = y + RING_W
    yd = iy0 + RING_MARGIN + below
    # Start each block on the riser grid, so the risers of facing rows never meet
    x = ring_x0 + RING_MARGIN + 1000
    risers = []
    for block in blocks:
        x = -(-(x - phase) // (2 * RISER_PITCH)) * 2 * RISER_PITCH + phase
        risers += block.draw(d, x, yd)
        x += block.width + STRIP_GAP
    iy1 = yd + above + RING_MARGIN
    risers.append(draw_ring(d, kind, ring_x0, iy0, x - STRIP_GAP + RING_MARGIN, iy1))
    return risers, iy1 + RING_W


def row_height(blocks):
    return 2 * RING_W + 2 * RING_MARGIN + max(b.below for b in blocks) + max(b.above for b in blocks)


def entry_nets(entry):
    return entry if isinstance(entry, tuple) else (entry,)


def check_symmetry():
    """Each pair stands two places apart about a quiet track, with the same outer neighbours."""
    plans = [(f"channel {i}", plan) for i, plan in enumerate(CHANNELS)] + [("spines", SPINES)]
    for name, plan in plans:
        index = {}
        for i, entry in enumerate(plan):
            for net in entry_nets(entry):
                index.setdefault(net, []).append(i)
        for p, n in PAIRS:
            if p not in index and n not in index:
                continue
            if len(index.get(p, [])) != 1 or len(index.get(n, [])) != 1:
                raise SystemExit(f"layout: {p} and {n} need one place each in {name}")
            ip, jn = index[p][0], index[n][0]
            middle = plan[(ip + jn) // 2]
            if abs(ip - jn) != 2 or not all(m in QUIET for m in entry_nets(middle)):
                raise SystemExit(f"layout: {p} and {n} in {name} stand about no quiet track")
            outer = [sorted(entry_nets(plan[j]) for j in (i - 1, i + 1) if 0 <= j < len(plan) and j != (ip + jn) // 2)
                     for i in (ip, jn)]
            if outer[0] != outer[1]:
                raise SystemExit(f"layout: {p} and {n} in {name} have other neighbours")
    print(f"layout: {len(PAIRS)} pairs mirrored in {len(CHANNELS)} channels and the spines")


def draw_rows(d, groups):
    """Place groups of rows bottom to top; returns each channel's tracks, slot by slot.

    A group is one row facing up into the channel above it, and optionally a
    second row above that channel, drawn mirrored so that it faces down into it.
    A track records the x of each riser that lands on it and the riser's length.
    """
    channels = []
    y = 0
    for c, (group, plan) in enumerate(zip(groups, CHANNELS)):
        kind, blocks = group[0]
        if kind == "c":
            # Keep other met3 clear of the bottom plates
            y += 1500
            x = 0
            risers = []
            for block in blocks:
                risers += block.draw(d, x, y)
                x += block.width + 2600
            top = y + max(b.side for b in blocks) + 2000
        else:
            risers, ring_top = draw_row(d, kind, blocks, y, 0, RING_W)
            top = ring_top + CHANNEL_GAP
        slots = [[{"net": net, "y": top + 190 + TRACK_PITCH * i, "xs": [], "risers": []} for net in entry_nets(entry)]
                 for i, entry in enumerate(plan)]
        tracks = [t for slot in slots for t in slot]

        def nearest(net, pick):
            mine = [t for t in tracks if t["net"] == net]
            if not mine:
                raise SystemExit(f"layout: {net} has no track in channel {c}")
            return pick(mine, key=lambda t: t["y"])

        # Take the lower row's risers up to their lowest track
        for net, rx, ry in risers:
            t = nearest(net, min)
            d.box("met4", rx - 165, ry - 165, rx + 165, t["y"] + 165)
            d.square("via3", rx, t["y"], 200)
            t["xs"].append(rx)
            t["risers"].append(t["y"] - ry)
        y = top + TRACK_PITCH * len(plan) + CHANNEL_GAP
        if len(group) > 1:
            # Mirror the upper row about its middle; its risers come down to their highest track
            kind, blocks = group[1]
            d.flip = y + row_height(blocks) // 10 * 5
            down, _ = draw_row(d, kind, blocks, y, RISER_PITCH, RING_W + 2 * RISER_PITCH)
            down = [(n, x, 2 * d.flip - ry) for n, x, ry in down]
            d.flip = None
            for net, rx, ry in down:
                t = nearest(net, max)
                d.box("met4", rx - 165, t["y"] - 165, rx + 165, ry + 165)
                d.square("via3", rx, t["y"], 200)
                t["xs"].append(rx)
                t["risers"].append(ry - t["y"])
            y += row_height(blocks) // 10 * 10 + 2000
        # Check the plan: each signal track has risers
        for t in tracks:
            if not t["xs"] and t["net"] not in QUIET:
                raise SystemExit(f"layout: {t['net']} has a track but no riser in channel {c}")
        channels.append(slots)
    return channels


def draw_tracks(d, channels):
    """Met3 tracks in each channel and met2 spines on the left that join them."""
    columns = [entry_nets(entry) for entry in SPINES]
    column_x = {}
    for i, nets in enumerate(columns):
        for net in nets:
            column_x.setdefault(net, []).append(-1500 - SPINE_PITCH * i)
    tracks = [t for slots in channels for slot in slots for t in slot]
    for net in set(t["net"] for t in tracks):
        used = [c for c, slots in enumerate(channels) if any(t["net"] == net for slot in slots for t in slot)]
        if len(used) > 1 and net not in column_x:
            raise SystemExit(f"layout: {net} stands in channels {used} but has no spine")
    # Extents: a track runs from its leftmost spine, or its first riser, to its last riser
    for t in tracks:
        net = t["net"]
        if not t["xs"] and net not in column_x:
            raise SystemExit(f"layout: shield {net} has no spine")
        if net in column_x:
            t["left"] = min(column_x[net]) - 250
        else:
            t["left"] = min(t["xs"]) - 250 - (LABEL_ROOM if net in PORTS else 0)
        t["right"] = max(t["xs"]) + 250 if t["xs"] else t["left"] + 500
    # Draw the tracks of a pair to one length, so they see their neighbours alike
    for slots in channels:
        for pair in PAIRS:
            if pair in MATCHED:
                continue
            both = [t for slot in slots for t in slot if t["net"] in pair]
            if len(both) == 2:
                left, right = min(t["left"] for t in both), max(t["right"] for t in both)
                for t in both:
                    t["left"], t["right"] = left, right
    # Let quiet tracks cover their neighbours
    for slots in channels:
        for i, slot in enumerate(slots):
            near = [u for j in (i - 1, i + 1) if 0 <= j < len(slots) for u in slots[j] if u["net"] not in QUIET]
            for t in slot:
                if t["net"] in QUIET and t["net"] in column_x and near:
                    t["left"] = min([t["left"]] + [u["left"] for u in near])
                    t["right"] = max([t["right"]] + [u["right"] for u in near])
    # Draw matched routes to one length, lengthening the shorter track to the left
    for a, b in MATCHED:
        ta, tb = ([t for t in tracks if t["net"] == n] for n in (a, b))
        if len(ta) != 1 or len(tb) != 1:
            raise SystemExit(f"layout: matched {a} and {b} need one track each")
        ta, tb = ta[0], tb[0]
        route = lambda t: t["right"] - t["left"] + sum(t["risers"])
        short = ta if route(ta) < route(tb) else tb
        short["left"] -= abs(route(ta) - route(tb))
        print(f"layout: {a} and {b} routes {route(ta) / 1000:.2f} um and {route(tb) / 1000:.2f} um, "
              f"tracks {(ta['right'] - ta['left']) / 1000:.2f} um and {(tb['right'] - tb['left']) / 1000:.2f} um")
    # Check that tracks sharing a slot stand apart
    for c, slots in enumerate(channels):
        for slot in slots:
            row = sorted(slot, key=lambda t: t["left"])
            for u, v in zip(row, row[1:]):
                if u["right"] + 300 > v["left"]:
                    raise SystemExit(f"layout: tracks of {u['net']} and {v['net']} meet in channel {c}")
    for t in tracks:
        d.box("met3", t["left"], t["y"] - 190, t["right"], t["y"] + 190)
        for x in column_x.get(t["net"], []):
            d.square("via2", x, t["y"], 200)
    # Spines, each over the tracks of its net
    for i, nets in enumerate(columns):
        x = -1500 - SPINE_PITCH * i
        spans = []
        for net in nets:
            ys = [t["y"] for t in tracks if t["net"] == net]
            spans.append((min(ys) - 240, max(ys) + 240, net))
            d.box("met2", x - 185, min(ys) - 240, x + 185, max(ys) + 240)
        spans.sort()
        for u, v in zip(spans, spans[1:]):
            if u[1] + 300 > v[0]:
                raise SystemExit(f"layout: spines of {u[2]} and {v[2]} meet")
    # Port labels on the first track of each port
    for net in PORTS:
        first = next(t for t in tracks if t["net"] == net)
        x = column_x[net][0] if net in column_x else first["left"] + 200
        d.label(net, x, first["y"])


def write_png(gds, png):
    """Picture of the layout for the design notes."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1100)


def main():
    out = "build/layout/ota.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    print("layout: drawing the OTA")
    check_symmetry()
    d = Drawing()
    groups = circuit()
    channels = draw_rows(d, groups)
    draw_tracks(d, channels)
    box = d.top.dbbox()
    print(f"layout: {sum(len(g) for g in groups)} rows, {box.width():.1f} um by {box.height():.1f} um")
    d.layout.write(out)
    print(f"layout: wrote {out}")
    if "--png" in sys.argv:
        png = sys.argv[sys.argv.index("--png") + 1]
        write_png(out, png)
        print(f"layout: wrote {png}")


if __name__ == "__main__":
    main()
