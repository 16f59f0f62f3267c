"""OTA layout

Draws the Hoksam OTA with klayout.db and writes build/layout/ota.gds (top cell ota).
Devices stand in rows of strips. Each strip is a run of gate fingers on one
diffusion, whose source, drain and gate nets gather on local met2 bars. Rows
stand in pairs around a channel, the upper one mirrored, and a met4 riser takes
each bar to a met3 track in that channel. Met2 spines on the left join the
tracks of a net across channels. NMOS rows sit in a p-tap ring on vss, PMOS
rows in an n-well with an n-tap ring on vdd.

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
CAS_P_W, CAS_P_L, CAS_P_FINGERS = 10.0, 0.5, 8         # xcas_pp, xcas_pn 80/0.5
FOLD_W, FOLD_L = 12.5, 2.0                             # xfold_p, xfold_n 200/2, 16 fingers each
FOLD_PATTERN = "ABBAABBAABBAABBA"                      # two-finger units, common centroid
SINK_W, SINK_L = 3.5, 2.0                              # xsink_p, xsink_n 7/2, two fingers each, one a strip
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
FOLD_DIODE_W, FOLD_DIODE_L = 12.5, 2.0                 # xfold_diode
START_PULL_W, START_PULL_L = 0.42, 20.0
START_SENSE_W, START_SENSE_L = 2.0, 1.0
START_KICK_W, START_KICK_L = 1.0, 1.0
SWITCH_N_W, SWITCH_N_L = 1.0, 0.15
SWITCH_P_W, SWITCH_P_L = 2.0, 0.35
BOOST_N_PAIR_W, BOOST_N_PAIR_L = 5.0, 0.5              # ota_booster_n xin, xref 10/0.5, two fingers
BOOST_P_PAIR_W, BOOST_P_PAIR_L = 10.0, 0.5             # ota_booster_p xin, xref 20/0.5, two fingers
BOOST_SMALL_N_W, BOOST_SMALL_N_L = 1.0, 0.5
BOOST_SMALL_P_W, BOOST_SMALL_P_L = 2.0, 0.35
BOOST_N_COMP_SIDE = 5.0
BOOST_P_COMP_SIDE = 10.0
# Resistor lengths as Magic extracts them, split into equal straight segments
REF_R_L, REF_R_SEGMENTS = 30.0, 1
REFN_R_L, REFN_R_SEGMENTS = 140.0, 4
REFP_R_L, REFP_R_SEGMENTS = 90.0, 3
RES_W = 1.0

# Quiet nets, whose spines stand between those of signals
QUIET = ["vss", "vdd", "pbias", "nbias", "ncas", "pcas", "vref_n", "vref_p", "nsink", "ncm", "ntail", "pfold", "vcm"]
# Signals whose spines stand nearest the rows, for the shortest tracks
CRITICAL = ["fold_p", "fold_n", "sink_p", "sink_n", "gate_pp", "gate_pn", "gate_np", "gate_nn",
            "outp", "outn", "cmfb", "inp", "inn", "tail"]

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
    """Gate fingers on one diffusion: cols[i] and cols[i+1] flank gates[i]."""

    def __init__(self, kind, w, l, cols, gates, lvt=False):
        assert len(cols) == len(gates) + 1
        self.kind, self.w, self.l, self.lvt = kind, nm(w), nm(l), lvt
        self.cols, self.gates = cols, gates
        self.col_nets = sorted(set(cols), key=cols.index)
        # Put the shared source's bar between the two drain bars, as a shield
        if len(self.col_nets) == 3:
            source = max(self.col_nets, key=cols.count)
            drains = [n for n in self.col_nets if n != source]
            self.col_nets = [drains[0], source, drains[1]]
        self.gate_nets = sorted(set(gates), key=gates.index)
        end, mid = 290, 310
        self.diff_width = 2 * end + mid * (len(cols) - 2) + self.l * len(gates)
        self.width = max(self.diff_width, 2 * RISER_PITCH * (len(self.col_nets) + len(self.gate_nets)) - RISER_PITCH)
        self.below = 600 + BAR_PITCH * (len(self.col_nets) - 1) + 160
        self.above = self.w + 900 + BAR_PITCH * (len(self.gate_nets) - 1) + 160

    def draw(self, d, x0, yd):
        """Draw at diffusion corner (x0, yd) and return risers (net, x, y)."""
        w, l = self.w, self.l
        col_bar = {n: yd - 600 - BAR_PITCH * i for i, n in enumerate(self.col_nets)}
        gate_bar = {n: yd + w + 900 + BAR_PITCH * i for i, n in enumerate(self.gate_nets)}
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
            self.draw_column(d, x + cw // 2, yd, col_bar[net])
            vias.setdefault(net, []).append(x + cw // 2)
            x += cw
            if i < len(self.gates):
                gate = self.gates[i]
                gc = x + l // 2
                self.draw_gate(d, x, gc, yd, gate_bar[gate])
                vias.setdefault(("g", gate), []).append(gc)
                gate_centres.append(gc)
                x += l
        # Nitride cut over the gate contacts
        d.box("npc", gate_centres[0] - 185, yd + w + 200, gate_centres[-1] + 185, yd + w + 570)
        # Bars, each with a via stack to its riser
        risers = []
        bars = [(n, col_bar[n], vias[n]) for n in self.col_nets]
        bars += [(n, gate_bar[n], vias[("g", n)]) for n in self.gate_nets]
        for k, (net, y, xs) in enumerate(bars):
            rx = x0 + 350 + 2 * RISER_PITCH * k
            d.box("met2", min(xs + [rx]) - 200, y - 160, max(xs + [rx]) + 200, y + 160)
            stack_to_met4(d, rx, y, from_met1=False)
            risers.append((net, rx, y))
        return risers

    def draw_column(self, d, xc, yd, bar_y):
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
        d.box("met1", xc - 115, bar_y, xc + 115, m0 + mspan + 60)
        d.square("met1", xc, bar_y, 320)
        d.square("via1", xc, bar_y, 150)

    def draw_gate(self, d, x, gc, yd, bar_y):
        w, l = self.w, self.l
        top = yd + w
        d.box("poly", x, yd - 130, x + l, top + 550)
        if l < 270:
            d.box("poly", gc - 135, top + 220, gc + 135, top + 550)
        d.box("licon", gc - 85, top + 300, gc + 85, top + 470)
        d.box("li", gc - 85, top + 215, gc + 85, top + 555)
        d.box("mcon", gc - 85, top + 300, gc + 85, top + 470)
        d.box("met1", gc - 115, top + 240, gc + 115, bar_y)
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
            Strip("n", BOOST_SMALL_N_W, BOOST_SMALL_N_L, [turn, "vss", out], [turn, turn])]
    pmos = [Strip("p", BOOST_SMALL_P_W, BOOST_SMALL_P_L, [di, "vdd", turn], [di, di], lvt=True),
            Strip("p", BOOST_SMALL_P_W, BOOST_SMALL_P_L, [dr, "vdd", out], [dr, dr], lvt=True)]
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
    core_n = [
        Strip("n", TAIL_W, TAIL_L, tail_cols, ["ntail"] * (TAIL_FINGERS + 1)),
        Strip("n", PAIR_W, PAIR_L, pair_cols, pair_gates, lvt=True),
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
        Strip("p", FOLD_W, FOLD_L, fold_cols, fold_gates),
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


def row_nets(kind, blocks):
    """Nets that a row lifts into its channel, its ring's supply included."""
    nets = {"vss" if kind == "n" else "vdd"}
    for block in blocks:
        nets.update(block.col_nets + block.gate_nets)
    return nets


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


def draw_rows(d, groups):
    """Place groups of rows bottom to top; returns the channels as tracks and risers.

    A group is one row facing up into the channel above it, and optionally a
    second row above that channel, drawn mirrored so that it faces down into it.
    """
    channels = []
    y = 0
    for group in groups:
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
        # Tracks, one per net: the lower row's own nets first, shared ones next, the upper row's last
        lower = set(n for n, _, _ in risers)
        upper = row_nets(*group[1]) if len(group) > 1 else set()
        nets = sorted(lower - upper) + sorted(lower & upper) + sorted(upper - lower)
        tracks = {n: top + 190 + TRACK_PITCH * i for i, n in enumerate(nets)}
        for net, rx, ry in risers:
            d.box("met4", rx - 165, ry - 165, rx + 165, tracks[net] + 165)
            d.square("via3", rx, tracks[net], 200)
        y = top + TRACK_PITCH * len(nets) + CHANNEL_GAP
        if len(group) > 1:
            # Mirror the upper row about its middle; its risers come down to the tracks
            kind, blocks = group[1]
            d.flip = y + row_height(blocks) // 10 * 5
            down, _ = draw_row(d, kind, blocks, y, RISER_PITCH, RING_W + 2 * RISER_PITCH)
            down = [(n, x, 2 * d.flip - ry) for n, x, ry in down]
            d.flip = None
            for net, rx, ry in down:
                d.box("met4", rx - 165, tracks[net] - 165, rx + 165, ry + 165)
                d.square("via3", rx, tracks[net], 200)
            risers += down
            y += row_height(blocks) // 10 * 10 + 2000
        channels.append((tracks, risers))
    return channels


def draw_tracks(d, channels):
    """Met3 tracks in each channel and met2 spines on the left that join them."""
    spread = {}
    for i, (tracks, _) in enumerate(channels):
        for net in tracks:
            spread.setdefault(net, []).append(i)
    spined = [n for n in sorted(spread, key=lambda n: (-len(spread[n]), n)) if len(spread[n]) > 1 or n in PORTS]
    # Alternate signals with quiet nets, which shield them
    quiet = [n for n in spined if n in QUIET]
    signals = [n for n in CRITICAL if n in spined] + [n for n in spined if n not in QUIET + CRITICAL]
    spined = []
    while quiet or signals:
        spined += signals[:1] + quiet[:1]
        signals, quiet = signals[1:], quiet[1:]
    spine_x = {n: -1500 - SPINE_PITCH * i for i, n in enumerate(spined)}
    for tracks, risers in channels:
        for net, ty in tracks.items():
            xs = [x for n, x, _ in risers if n == net]
            left = spine_x.get(net, min(xs))
            d.box("met3", left - 250, ty - 190, max(xs) + 250, ty + 190)
            if net in spine_x:
                d.square("via2", left, ty, 200)
    for net, x in spine_x.items():
        ys = [channels[i][0][net] for i in spread[net]]
        d.box("met2", x - 185, min(ys) - 240, x + 185, max(ys) + 240)
    # Port labels on the first track of each port
    for net in PORTS:
        i = spread[net][0]
        d.label(net, spine_x[net], channels[i][0][net])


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
