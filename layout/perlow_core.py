import os
import sys

import pya

LIB = "SG13_dev"
OUT = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/perlow_core.gds")

# the kit's PCells, also outside the KLayout application
if LIB not in pya.Library.library_names():
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    if not pya.Technology.has_technology("sg13g2"):
        pya.Technology.create_technology("sg13g2")
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
M5, TM1 = (67, 0), (126, 0)
M3_PIN, M3_TEXT = (30, 2), (30, 25)

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("perlow_core")


def snap(v):
    return round(v * 200) / 200


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def place(pcell, x, y, **params):
    cell = ly.create_cell(pcell, LIB, params)
    if cell is None:
        raise SystemExit(f"no PCell {pcell} in {LIB}: run with KLAYOUT_PATH set and technology sg13g2")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def via(cut, lower, upper, x, y, pad=0.2):
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(lower, x - pad, y - pad, x + pad, y + pad)
    rect(upper, x - pad, y - pad, x + pad, y + pad)


def vline(layer, x, y1, y2, w=0.2):
    rect(layer, x - w / 2, y1, x + w / 2, y2)


def hline(layer, y, x1, x2, w=0.4):
    rect(layer, x1, y - w / 2, x2, y + w / 2)


# Every net has one Metal3 trunk; rows reach it on Metal2 buses
# pbias first, beside the rows and the vin trunk: its buses stay short
TRUNK_NETS = ["pbias", "vin", "gnd", "ref_en_hv", "ref_en_hvb", "fb", "gate", "vout", "vref", "nbias",
              "nsource", "kick", "md", "tail", "s1", "s2", "nd"]
PORTS = ["vin", "gnd", "ref_en_hv", "ref_en_hvb", "fb", "gate", "vout", "vref", "pbias", "nbias"]
drops = {net: [] for net in TRUNK_NETS}      # heights where wires meet the trunk
buses = []                                   # (net, y, x_from), finished once trunks are placed
ring_taps = []                               # (net, x of the ring's right side) joined where a bus crosses
bus_ends = []                                # (net, y, x of the row's right end)

# TRANSISTOR ROWS
# A row: sources and drains go down to buses under it, gates up to buses over it.
# ("n"/"p", w, l, source, gate, drain) is a transistor; ("ptap"/"ntap", net) a well tie.
PITCH_GAP = 1.0


def row(x0, y0, parts, first=(), shield=None):
    sd_nets, g_nets = [], []
    for part in parts:
        if part[0] in ("ptap", "ntap"):
            sd_nets.append(part[1])
        else:
            sd_nets += [part[3], part[5]]
            g_nets.append(part[4])
    sd_nets, g_nets = list(dict.fromkeys(sd_nets)), list(dict.fromkeys(g_nets))
    sd_nets = [n for n in first if n in sd_nets] + [n for n in sd_nets if n not in first]
    g_nets = [n for n in first if n in g_nets] + [n for n in g_nets if n not in first]
    if shield in sd_nets:
        sd_nets = [n for n in sd_nets if n != shield] + [shield]
    tall = max(part[1] if part[0] in "np" else 2.0 for part in parts)
    sd_y = {net: y0 - 1.0 - i * 1.0 for i, net in enumerate(sd_nets)}
    g_y = {net: y0 + tall + 1.4 + i * 1.0 for i, net in enumerate(g_nets)}
    stubs = []                                # (net, x, y_from, y_to)
    x, left, boxes = x0, {}, pya.DBox()
    for part in parts:
        if part[0] in ("ptap", "ntap"):
            cell_w, cell_l = 1.0, max(2.0, tall)
            if part[0] == "ptap":
                cell = place("ptap1", x, y0, w=f"{cell_w}u", l=f"{cell_l}u")
            else:
                ntap_tie(x, y0, cell_w, cell_l)
            stubs.append((part[1], x + 0.5, y0 + 0.3, sd_y[part[1]]))
            boxes += pya.DBox(x, y0, x + cell_w, y0 + cell_l).enlarged(0.62, 0.62)
            width = cell_w
        else:
            kind, w, l, s, g, d = part
            cell = place("nmosHV" if kind == "n" else "pmosHV", x, y0, w=f"{w}u", l=f"{l}u", ng="1")
            boxes += cell.dbbox().moved(x, y0)
            # gate contact on a poly extension over the channel
            rect(POLY, x + 0.34, y0 + w, x + 0.34 + l, y0 + w + 0.68)
            xc, yc = x + 0.34 + l / 2, y0 + w + 0.43
            rect(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
            rect(M1, xc - 0.18, yc - 0.18, xc + 0.18, yc + 0.18)
            stubs += [(g, xc, yc, g_y[g]), (s, x + 0.15, y0 + w / 2, sd_y[s]), (d, x + l + 0.53, y0 + w / 2, sd_y[d])]
            width = l + 0.68
        x += width + PITCH_GAP
    for net, xs, ya, yb in stubs:
        vline(M1, xs, ya, yb)
        via(V1, M1, M2, xs, yb)
        left[net, yb] = min(left.get((net, yb), xs), xs)
    for (net, yb), xl in left.items():
        buses.append((net, yb, xl - 0.2))
        bus_ends.append((net, yb, x - PITCH_GAP + 1.0))
    if shield in sd_y:
        # the shield net's bus is last: a Metal1 comb under it, between its own stubs,
        # on a rail below that joins the strip beyond the row
        yb, xe = sd_y[shield], x - PITCH_GAP + 1.0
        xs = sorted(st[1] for st in stubs if st[0] == shield and st[3] == yb)
        rect(M1, xs[0], yb - 0.9, xe, yb - 0.5)
        for xa, xb in zip(xs, xs[1:] + [xe + 0.4]):
            rect(M1, xa + 0.4, yb - 0.9, xb - 0.4, yb + 0.3)
    # thick oxide over the whole row, well ties included
    rect(TGO, x0 - 0.6, boxes.bottom - 0.3, x - PITCH_GAP + 0.6, boxes.top + 0.3)
    return pya.DBox(x0 - 1.0, min(sd_y.values()) - 0.8, x - PITCH_GAP + 1.0, max(g_y.values()) + 0.8)


def ntap_tie(x, y, w, l):
    """An n-well tie drawn as ntap1 draws it, less its nBuLay."""
    rect(ACTIV, x, y, x + w, y + l)
    rect(M1, x + 0.08, y + 0.16, x + w - 0.08, y + l - 0.16)
    yy = y + 0.21
    while yy + 0.16 <= y + l - 0.2:
        for xx in (x + 0.08, x + w / 2 - 0.08, x + w - 0.24):
            rect(CONT, xx, yy, xx + 0.16, yy + 0.16)
        yy += 0.34


def tie_ring(box, implant, net):
    """A tap ring of 0.5 um Activ around box, with Metal1 and contacts along every side."""
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    sides = [(x1 - 0.5, y1 - 0.5, x2 + 0.5, y1), (x1 - 0.5, y2, x2 + 0.5, y2 + 0.5),
             (x1 - 0.5, y1 - 0.5, x1, y2 + 0.5), (x2, y1 - 0.5, x2 + 0.5, y2 + 0.5)]
    for a, b, c, d in sides:
        rect(ACTIV, a, b, c, d)
        rect(M1, a + 0.05, b + 0.05, c - 0.05, d - 0.05)
        if implant:
            rect(implant, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    for a, b, c, d in sides:
        horizontal = c - a > d - b
        length = (c - a) if horizontal else (d - b)
        n = int((length - 1.2) / 0.5)
        for i in range(n):
            t = 0.6 + i * 0.5
            cx, cy = (a + t + 0.08, (b + d) / 2) if horizontal else ((a + c) / 2, b + t + 0.08)
            rect(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    ring_taps.append((net, x2 + 0.25))


# RESISTOR ROWS
# Each segment is one PCell of straight units joined in series on Metal1 (an even
# number, so both ends sit at the bottom). Segments of two chains alternate; a chain's
# segments are joined on its own Metal2 track under the row.
RES_PITCH = 1.4


def resistor_row(x0, y0, pcell, unit_l, units, order, chains, dummy_net="gnd"):
    tracks = {c: y0 - 1.3 - i * 1.0 for i, c in enumerate(chains)}
    nets = list(dict.fromkeys([n for a, b in chains.values() for n in (a, b)] + [dummy_net]))
    bus_y = {net: y0 - 1.3 - (len(chains) + i) * 1.0 for i, net in enumerate(nets)}
    ends, x = {c: [] for c in chains}, x0
    plan = [("dummy", 2)] + [(c, units) for c in order] + [("dummy", 2)]
    for c, n in plan:
        place(pcell, x, y0, w="0.5u", l=f"{unit_l}u", NumberOfSegments=n, SegmentSpacing=f"{RES_PITCH}u")
        first, last = x + 0.25, x + (n - 1) * RES_PITCH + 0.25
        if c == "dummy":
            for xs in (first, last):
                vline(M1, xs, y0 - 0.28, bus_y[dummy_net])
                via(V1, M1, M2, xs, bus_y[dummy_net])
                buses.append((dummy_net, bus_y[dummy_net], xs - 0.2))
        else:
            ends[c].append((first, last))
        x += n * RES_PITCH
    for c, segs in ends.items():
        start, end = chains[c]
        for (f1, l1), (f2, l2) in zip(segs, segs[1:]):
            for xs in (l1, f2):
                vline(M1, xs, y0 - 0.28, tracks[c])
                via(V1, M1, M2, xs, tracks[c])
            hline(M2, tracks[c], l1 - 0.2, f2 + 0.2)
        for net, xs in ((start, segs[0][0]), (end, segs[-1][1])):
            vline(M1, xs, y0 - 0.28, bus_y[net])
            via(V1, M1, M2, xs, bus_y[net])
            buses.append((net, bus_y[net], xs - 0.2))
    return pya.DBox(x0 - 1.0, min(bus_y.values()) - 0.8, x - RES_PITCH + 1.5, y0 + unit_l + 1.0)


# FLOOR PLAN
# pMOS mirrors: every pbias mirror split in two 2 um fingers, mirrored about the row's centre,
# with dummies; the OTA load likewise
DP = ("p", 2, 4, "vin", "vin", "vin")
p_row = [("ntap", "vin"), DP,
         ("p", 2, 4, "vin", "pbias", "vref"), ("p", 2, 4, "vin", "pbias", "pbias"),
         ("p", 2, 4, "vin", "pbias", "vref"), ("p", 2, 4, "vin", "pbias", "nbias"),
         ("p", 2, 4, "vin", "pbias", "vref"), ("p", 2, 4, "vin", "pbias", "vref"),
         ("p", 2, 4, "vin", "pbias", "nbias"), ("p", 2, 4, "vin", "pbias", "vref"),
         ("p", 2, 4, "vin", "pbias", "pbias"), ("p", 2, 4, "vin", "pbias", "vref"),
         DP, DP,
         ("p", 2, 4, "vin", "md", "md"), ("p", 2, 4, "vin", "md", "gate"),
         ("p", 2, 4, "vin", "md", "gate"), ("p", 2, 4, "vin", "md", "md"),
         DP, ("p", 1, 0.5, "vin", "ref_en_hv", "pbias"), ("ntap", "vin")]
# beta multiplier: K = 8 units around the unit device, 3 x 3, dummies at the row ends
DN = ("n", 4, 4, "gnd", "gnd", "gnd")
K = ("n", 4, 4, "nsource", "nbias", "pbias")
U = ("n", 4, 4, "gnd", "nbias", "nbias")
k_rows = [[("ptap", "gnd"), DN, K, K, K, DN, ("ptap", "gnd")],
          [("ptap", "gnd"), DN, K, U, K, DN, ("ptap", "gnd")],
          [("ptap", "gnd"), DN, K, K, K, DN, ("ptap", "gnd")]]
# OTA: tail units outside, the input pair as A B B A (each side two 4 um halves)
NT = ("n", 4, 4, "gnd", "nbias", "tail")
NA = ("n", 4, 2, "s1", "fb", "md")
NB = ("n", 4, 2, "s2", "vref", "gate")
ota_row = [("ptap", "gnd"), DN, NT, NT, NA, NB, ("ptap", "gnd"), NB, NA, NT, NT, DN, ("ptap", "gnd")]
# start-up and power-down switches
misc_row = [("ptap", "gnd"), ("n", 4, 4, "gnd", "nbias", "kick"), ("n", 4, 4, "gnd", "nbias", "kick"),
            ("n", 1, 1, "gnd", "kick", "pbias"), ("n", 1, 1, "gnd", "ref_en_hvb", "kick"),
            ("n", 1, 0.5, "gnd", "ref_en_hvb", "nbias"), ("ptap", "gnd")]
# reference diode in its own n-well, bulk at vref
diode_row = [("ntap", "vref"), ("p", 0.5, 4, "nd", "nd", "vref")]

extent = pya.DBox()


def sd_count(parts):
    return len({n for p in parts for n in ([p[1]] if p[0] in ("ptap", "ntap") else [p[3], p[5]])})


# R and R2 alternating at the bottom left; beside them the rhigh degeneration (both
# sides alternating, its buses under R's) and the nMOS rows over it
lo = resistor_row(2.0, 14.0, "rppd", 143.75, 4, ["R", "R2"] * 9 + ["R"],
                  {"R": ("nsource", "gnd"), "R2": ("nd", "gnd")})
x1 = lo.right + 3.0
hi = resistor_row(x1 + 1.0, 8.0, "rhigh", 42.5, 4, ["a", "b"] * 4, {"a": ("s1", "tail"), "b": ("s2", "tail")})
extent += lo
extent += hi
y = hi.top + 2.0
for parts in [diode_row, misc_row, ota_row, *k_rows[::-1]]:
    y0 = y + 1.0 + sd_count(parts)
    box = row(x1, y0, parts, shield="pbias")
    extent += box
    y = box.top + 1.5
    if parts is diode_row:
        rect(NWELL, x1 - 1.0, y0 - 1.0, x1 + 7.7, y0 + 3.0)
# pMOS row over both, in its own well with a tie ring
y = max(y, lo.top + 1.5)
y0 = y + 3.0 + sd_count(p_row)
pbox = row(2.0, y0, p_row, first=("pbias", "vin"))
tie_ring(pbox.enlarged(1.0, 1.0), None, "vin")
rect(NWELL, pbox.left - 2.5, pbox.bottom - 2.5, pbox.right + 2.5, pbox.top + 2.5)
extent += pbox.enlarged(2.5, 2.5)

# substrate ring around everything left of the trunks
sub = extent.enlarged(2.0, 2.0)
tie_ring(sub, PSD, "gnd")

# TRUNKS
x_trunk = {net: sub.right + 3.0 + i * 1.6 for i, net in enumerate(TRUNK_NETS)}
for net, yb, xl in buses:
    hline(M2, yb, xl, x_trunk[net] + 0.2)
    via(V2, M2, M3, x_trunk[net], yb)
    drops[net].append(yb)
    for tie_net, xr in ring_taps:
        if tie_net == net and xl < xr:
            via(V1, M1, M2, xr, yb)

# PBIAS SHIELD
# pbias must follow vin, so Metal1 tied to vin lies under its buses outside the rows
# and under its trunk: their capacitance goes to vin instead of the substrate
x_end = sub.right - 0.3                      # clear of the substrate ring
spine = sub.right - 1.0
p_vin = [yb for net, yb, xe in bus_ends if net == "vin" and yb > pbox.bottom]
for net, yb, xe in bus_ends:
    if net != "pbias":
        continue
    if yb > pbox.bottom:
        # pMOS row: pbias beside a vin bus, one plate under both
        yv = min(p_vin, key=lambda v: abs(v - yb))
        rect(M1, pbox.right + 1.8, min(yb, yv) - 0.8, x_end, max(yb, yv) + 0.8)
        for xv in (pbox.right + 2.5, x_end - 1.5):
            via(V1, M1, M2, xv, yv)
    else:
        # nMOS rows: a strip, joined to the pMOS row's plate by a spine
        rect(M1, xe, yb - 1.4, x_end, yb + 0.4)
p_low = min(yb for net, yb, xe in bus_ends if net == "pbias")
p_sd = min(yb for net, yb, xe in bus_ends if net == "pbias" and yb > pbox.bottom)
vline(M1, spine, p_low, p_sd, w=0.4)

# CAPACITORS
# Miller cap, start-up kick cap and pbias supply-coupling cap; each plate reaches the
# trunks on Metal4 through a stack beside the plate
cx = x_trunk[TRUNK_NETS[-1]] + 6.0


def cap(x, y, size, top_net, bottom_net):
    place("cmim", x, y, w=f"{size}u", l=f"{size}u")
    # bottom plate: a Metal5 tab to the left, stacked down to Metal4
    rect(M5, x - 4.0, y + 1.0, x, y + 3.0)
    place("via_stack", x - 3.0, y + 2.0, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2)
    # top plate: a TopMetal1 tab to the left, stacked down to Metal4
    ty = y + size - 2.0
    rect(TM1, x - 4.6, ty - 1.0, x + 1.0, ty + 1.0)
    place("via_stack", x - 3.6, ty, b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    for net, xs, ys in ((bottom_net, x - 3.0, y + 2.0), (top_net, x - 3.6, ty)):
        hline(M4, ys, x_trunk[net] - 0.3, xs + 0.3, w=0.6)
        via(V3, M3, M4, x_trunk[net], ys, pad=0.3)
        drops[net].append(ys)
    if top_net == "vin" and bottom_net == "pbias":
        # vin under the pbias plate too, joined to the top plate's Metal4
        rect(M4, x - 2.0, y - 1.2, x + size + 1.2, y + size + 1.2)
        rect(M4, x - 3.6, ty - 0.3, x - 2.0, ty + 0.3)
        # and Metal1 under the pbias Metal4 run, joining the trunk's plate
        rect(M1, x_trunk[bottom_net], y + 1.4, x - 2.0, y + 2.6)


cap_y = pbox.top - 58.0
cap(cx, cap_y, 58, "gate", "vout")                    # 5 pF Miller
cap(cx, cap_y - 22.0, 10, "ref_en_hv", "kick")         # 150 fF kick
cap(cx, cap_y - 44.0, 12, "vin", "pbias")              # 216 fF supply coupling

# trunk bodies and port labels
for net in TRUNK_NETS:
    ys = drops[net]
    if not ys:
        continue
    xt = x_trunk[net]
    y1, y2 = min(ys) - 0.4, max(ys) + 0.4
    if net in PORTS:
        y2 = max(y2, pbox.top + 6.0)
        rect(M3_PIN, xt - 0.3, y2 - 1.0, xt + 0.3, y2)
        top.shapes(ly.layer(*M3_TEXT)).insert(pya.DText(net, pya.DTrans(xt, y2 - 0.5)))
    rect(M3, xt - 0.3, y1, xt + 0.3, y2)
    if net == "pbias":
        # shield plate, tied to every vin bus crossing it; narrow under nbias
        rect(M1, xt - 0.4, y1, xt + 0.4, y2)
        cuts = sorted(yb for bnet, yb, xl in buses if bnet == "nbias" and y1 < yb < y2)
        for ya, yc in zip([y1 - 0.6] + cuts, cuts + [y2 + 0.6]):
            if yc - ya > 1.6:
                rect(M1, xt - 1.0, ya + 0.6, xt + 1.0, yc - 0.6)
        for vnet, yb, xl in buses:
            if vnet == "vin":
                via(V1, M1, M2, xt, yb)

os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
ly.write(OUT, options)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
