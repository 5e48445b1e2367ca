import sys
import klayout.db as db

# device sizes as in cells/rx_slicer_pair.sch: total width, fingers drawn, length (um)
SIZES = {
    "cal_p": (0.84, 1, 0.15),
    "cal_n": (0.42, 1, 0.15),
    "clock_p": (16, 4, 0.15),
    "clock_n": (16, 4, 0.15),
    "pass_in": (3, 1, 0.15),
    "pass_cal": (2.85, 1, 0.15),
    "pass_reference": (3, 1, 0.15),
    "tail": (40, 10, 0.15),
    "input": (16, 4, 0.15),
    "latch_p": (5, 2, 0.15),
    "latch_n": (5, 2, 0.15),
    "reset_drain": (0.84, 1, 0.15),
    "reset_latch": (1.68, 1, 0.15),
    "line0": (0.42, 1, 0.15),
    "line1": (0.84, 1, 0.15),
    "line2": (1.68, 1, 0.15),
    "line3": (3.36, 2, 0.15),
    "line4": (6.72, 4, 0.15),
    "line5": (13.44, 8, 0.15),
    "varactor": (0.42, 1, 0.17),
    "invert_p_set": (0.8, 1, 0.15),
    "invert_n_set": (4, 2, 0.15),
    "precharge_set": (1, 1, 0.15),
    "invert_p_reset": (0.42, 1, 0.15),
    "invert_n_reset": (0.42, 1, 0.15),
    "up_q": (14, 4, 0.15),
    "up_q_bar": (1, 1, 0.15),
    "down_q": (4.5, 2, 0.15),
    "down_q_bar": (0.42, 1, 0.15),
    "keep": (0.42, 1, 0.5),
}
# trim varactor units of bits 0 to 5; the sense side carries the same units, these on vdd
UNITS = [1, 2, 4, 8, 16, 32]
SENSE_VDD = {1, 5}


LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "met2_label": (69, 5),
}
SHARED = {"in", "clk", "cal", "cal_bar", "vdd", "vss"}
PORTS = ["in", "vth_hi", "vth_lo", "clk", "cal"] + [f"trim_{s}{k}" for s in ("hi", "lo") for k in range(5, -1, -1)] \
    + ["q_hi", "q_lo", "vdd", "vss"]

SHARED_TRACKS = {"latch_sense", "latch_reference"}

# all lengths below in nm
GAP = 600          # between devices in a row
TRACK = 560        # metal2 track pitch
X0 = 10500         # first device from the clock axis, past the risers
CENTRE = 11935     # each slicer's own centre line, that of its input pair
# metal3 risers, local x in nm from the clock axis; each joins its net's tracks in every channel.
# The input pair's gates stand apart from the devices, each side in the same surroundings, and the
# clock's beyond the devices. The drains' stand over the pair's drain contacts and the latch nodes'
# beside them, each pair mirrored about the slicer's centre line.
RISERS = {
    "clk": 0, "vss": 700, "vdd": 1400, "cal": 2100, "cal_bar": 2800,
    "clock": 30000, "sense": 4900, "tail": CENTRE, "reference": 6300,
    "drain_sense": CENTRE - 1150, "drain_reference": CENTRE + 1150,
    "latch_sense": CENTRE - 430, "latch_reference": CENTRE + 430,
    "set_bar": 3500, "reset_bar": 4900, "q": 6300, "q_bar": 7700,
    "trim5_bar": 25000, "trim4_bar": 25700, "trim3_bar": 26400, "trim2_bar": 27100, "trim1_bar": 27800,
    "trim0_bar": 28500,
}


def um(value):
    return int(round(value * 1000 / 5)) * 5


def finger_width(key):
    width, fingers, _ = SIZES[key]
    per = um(width / fingers)
    assert abs(per * fingers - width * 1000) <= 0.01 * width * 1000, key
    return per


def fingers(drain, gate, source, count):
    seq = [drain]
    for k in range(count):
        seq += [gate, source if k % 2 == 0 else drain]
    return seq


def strip(kind, key, seq, lvt=False, well="vdd", width=None):
    return {"type": "strip", "kind": kind, "key": key, "seq": seq, "lvt": lvt, "well": well,
            "w": width or finger_width(key), "l": um(SIZES[key][2])}


def tap(net, kind, well=None):
    return {"type": "tap", "kind": kind, "net": net, "well": well or net}


def gap(dx):
    return {"type": "gap", "dx": dx}


def varactors(gate, net):
    """one side's trim varactors, one unit a finger, bit 5 nearest the axis"""
    items = []
    for k in range(5, -1, -1):
        items += [strip("n", "varactor", [net(k)] + [gate, net(k)] * UNITS[k]), gap(300)]
    return items[:-1]


def rows():
    n = lambda key, *a: strip("n", key, *a)
    p = lambda key, *a: strip("p", key, *a)
    line_n = [n(f"line{k}", fingers(f"trim{k}_bar", f"trim{k}", "vss", SIZES[f"line{k}"][1])) for k in range(6)]
    line_p = [p(f"line{k}", fingers(f"trim{k}_bar", f"trim{k}", "vdd", SIZES[f"line{k}"][1])) for k in range(6)]
    pair = lambda a, b: ["tail", "tail", "tail", a, f"drain_{a}", a, "tail", b, f"drain_{b}", b, "tail", "tail", "tail"]
    latch_p = lambda a, b: strip("p", "latch_p", fingers(f"drain_{a}", f"latch_{b}", f"latch_{a}", SIZES["latch_p"][1]), well=f"drain_{a}")
    # both latch NMOS in one diffusion, each with its drain between its two fingers
    latch_n = strip("n", "latch_n", ["vss", "latch_reference", "latch_sense", "latch_reference", "vss",
                                     "latch_sense", "latch_reference", "latch_sense", "vss"], lvt=True)
    return [
        # shared calibration inverter astride the axis
        {"items": [dict(tap("vss", "n"), side=-1), dict(n("cal_n", ["cal_bar", "cal", "vss"]), side=-1),
                   dict(p("cal_p", ["cal_bar", "cal", "vdd"]), side=1), dict(tap("vdd", "p"), side=1)]},
        {"items": [tap("vss", "n")] + line_n + [gap(1000)] + line_p + [tap("vdd", "p")]},
        {"items": [n("clock_n", fingers("vss", "clk", "clock", SIZES["clock_n"][1])),
                   n("pass_in", ["in", "cal_bar", "sense"]), n("pass_cal", ["sense", "cal", "vth"]),
                   n("pass_reference", ["vth", "vdd", "reference"]), tap("vss", "n")]},
        # input pair and tail in an n-tap ring, the two rows of the pair common-centroid
        {"items": [p("clock_p", fingers("vdd", "clk", "clock", SIZES["clock_p"][1])), p("tail", fingers("vdd", "clock", "tail", SIZES["tail"][1]))],
         "ring": "vdd"},
        {"items": [p("input", pair("sense", "reference"))], "ring": "vdd"},
        {"items": [p("input", pair("reference", "sense"))], "ring": "vdd", "flip": True},
        # trim varactors of each side in a row, the two rows mirrored about a channel of the drains
        {"items": varactors("drain_reference", lambda k: f"trim{k}_bar") + [tap("vss", "n")],
         "bar": True, "flip": True},
        {"items": varactors("drain_sense", lambda k: "vdd" if k in SENSE_VDD else "vss") + [tap("vss", "n")],
         "bar": True},
        # latch and its resets in a p-tap ring, the sense and reference halves mirrored about the
        # slicer's centre line
        {"items": [n("reset_drain", ["vss", "clock", "drain_sense"]), tap("drain_sense", "p"),
                   latch_p("sense", "reference"), n("reset_latch", ["vss", "clock", "latch_sense"]), latch_n,
                   n("reset_latch", ["latch_reference", "clock", "vss"]), latch_p("reference", "sense"),
                   tap("drain_reference", "p"), n("reset_drain", ["drain_reference", "clock", "vss"])],
         "ring": "vss", "centre": True},
        # the latch nodes' loads, those of each node at mirrored places
        {"items": [tap("vss", "n"), n("down_q", fingers("q", "latch_sense", "vss", 2)[::-1]),
                   n("invert_n_reset", ["vss", "latch_sense", "reset_bar"]), gap(1500),
                   p("invert_p_reset", ["reset_bar", "latch_sense", "vdd"]), tap("vdd", "p"),
                   p("invert_p_set", ["vdd", "latch_reference", "set_bar"]), gap(1500),
                   n("down_q_bar", ["q_bar", "latch_reference", "vss"]),
                   n("invert_n_set", fingers("set_bar", "latch_reference", "vss", 2)), tap("vss", "n")],
         "centre": True},
        {"items": [p("up_q", fingers("q", "set_bar", "vdd", 4)), p("up_q_bar", ["q_bar", "reset_bar", "vdd"]),
                   p("keep", ["q", "q_bar", "vdd", "q", "q_bar"]), p("precharge_set", ["vdd", "clk", "set_bar"]),
                   tap("vdd", "p"), gap(1500),
                   n("keep", ["q", "q_bar", "vss", "q", "q_bar"]), tap("vss", "n")]},
    ]


def global_name(net, suffix):
    if net in SHARED:
        return net
    if net.startswith("trim") and net[4:5].isdigit():
        return f"trim_{suffix}{net[4]}" + ("_bar" if net.endswith("_bar") else "")
    return f"{net}_{suffix}"


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rx_slicer_pair")
        self.layer = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.side = 1
        self.flip = None

    def box(self, name, x1, y1, x2, y2):
        if self.side < 0:
            x1, x2 = -x2, -x1
        if self.flip is not None:
            y1, y2 = self.flip - y2, self.flip - y1
        self.top.shapes(self.layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def label(self, text, x, y):
        self.top.shapes(self.layer["met2_label"]).insert(db.Text(text, db.Trans(x * self.side, y)))


def contacts(y0, height):
    count = max(1, (height - 120 - 170) // 360 + 1)
    start = y0 + (height - (count - 1) * 360 - 170) // 2 // 5 * 5
    return [start + k * 360 for k in range(count)]


def place(rowlist):
    """x of every item and its columns, local to one half"""
    spans = ring_spans(rowlist)
    for first, last, net in spans:
        place_items(rowlist[first:last + 1], lambda item: not item.get("outer"))
        inner = [i for row in rowlist[first:last + 1] for i in row["items"] if "x2" in i]
        fence = max(i["x2"] for i in inner) + GAP + 410 + 900
        place_items(rowlist[first:last + 1], lambda item: item.get("outer"), fence)
    place_items([row for row in rowlist if not row.get("ring")], lambda item: True)
    for row in rowlist:
        if row.get("centre"):
            placed = [i for i in row["items"] if "x" in i]
            shift = (CENTRE - (min(i["x"] for i in placed) + max(i["x2"] for i in placed)) // 2) // 5 * 5
            for item in placed:
                item["x"] += shift
                item["x2"] += shift
                item["cols"] = [c + shift for c in item["cols"]]
    for row in rowlist:
        row["height"] = max(i["w"] for i in row["items"] if i["type"] == "strip")
        row["x1"] = min(i["x"] for i in row["items"] if "x" in i)
        row["x2"] = max(i["x2"] for i in row["items"] if "x2" in i)


def ring_spans(rowlist):
    spans = []
    for r, row in enumerate(rowlist):
        if row.get("ring"):
            if spans and spans[-1][2] == row["ring"] and spans[-1][1] == r - 1:
                spans[-1][1] = r
            else:
                spans.append([r, r, row["ring"]])
    return spans


def place_items(rowlist, chosen, start=X0):
    for row in rowlist:
        cursor = {}
        for item in [i for i in row["items"] if chosen(i)]:
            side = item.get("side")
            x = cursor.get(side, start)
            if item["type"] == "gap":
                if x == start and start != X0:
                    continue
                cursor[side] = x + item["dx"] - GAP
                continue
            item["x"] = x
            if item["type"] == "tap":
                item["cols"] = [x + 205]
                item["x2"] = x + 410
            else:
                pitch = item["l"] + 280
                cols = len(item["seq"]) // 2 + 1
                item["cols"] = [x + 145 + k * pitch for k in range(cols)]
                item["x2"] = item["cols"][-1] + 145
            cursor[side] = item["x2"] + GAP


def gate_groups(item):
    """runs of fingers with one gate net: (net, first finger, last finger)"""
    gates = item["seq"][1::2]
    groups, start = [], 0
    for k in range(1, len(gates) + 1):
        if k == len(gates) or gates[k] != gates[start]:
            groups.append((gates[start], start, k - 1))
            start = k
    return groups


def diffusion_nets(row):
    nets = []
    for item in row["items"]:
        for net in item.get("seq", [])[0::2] if item["type"] == "strip" else [item.get("net")]:
            if net and net not in nets:
                nets.append(net)
    return nets


def gate_nets(row):
    nets = []
    for item in row["items"]:
        if item["type"] == "strip":
            for net, _, _ in gate_groups(item):
                if net not in nets:
                    nets.append(net)
    return nets


def stack(rowlist):
    """y of every row and every track, bottom up; a flipped row has its gates above"""
    count = len(rowlist)
    channels = []
    y = 0
    for c in range(-1, count):
        below = rowlist[c] if c >= 0 else None
        above = rowlist[c + 1] if c + 1 < count else None
        channel = {"bands": [], "tracks": {}}
        if below:
            y += 300
        if below and below.get("ring") and not (above and above.get("ring") == below["ring"]):
            y += 200
            channel["bands"].append(("top", y))
            y += 610
        lower = (gate_nets(below) if below.get("flip") else diffusion_nets(below)) if below else []
        upper = (diffusion_nets(above) if above.get("flip") else gate_nets(above)) if above else []
        # each side's nets at either end of a group, so that the two sides' tracks do not run side by side.
        # The clock's track comes last: below the latch row, between or before the latch nodes' tracks,
        # it coupled unequally to the two nodes and moved the trim 20 to 30 codes.
        side = lambda net: 0 if "sense" in net else 2 if "reference" in net else 3 if net == "clock" else 1
        lower, upper = sorted(lower, key=side), sorted(upper, key=side)
        # a latch node on both sides of a channel has one track between the two groups, met
        # from below and from above at the same distances, so that the two nodes stay equal
        shared = [net for net in lower if net in upper and net in SHARED_TRACKS]
        lower = [net for net in lower if net not in shared]
        upper = [net for net in upper if net not in shared]
        for net in lower:
            channel["tracks"][("lower", net)] = y + 140
            y += TRACK
        if lower and (upper or shared):
            y += 120
        for net in shared:
            channel["tracks"][("lower", net)] = channel["tracks"][("upper", net)] = y + 140
            y += TRACK
        if shared and upper:
            y += 120
        for net in upper:
            channel["tracks"][("upper", net)] = y + 140
            y += TRACK
        if above and above.get("ring") and not (below and below.get("ring") == above["ring"]):
            y += 200
            channel["bands"].append(("bottom", y))
            y += 410 + 300
        y += 300
        channels.append(channel)
        if above:
            above["y0"] = y + (130 if above.get("flip") else 570)
            y = above["y0"] + above["height"] + (570 if above.get("flip") else 130)
    return channels


def draw_strip(out, item, y0, sd_track, gate_track, connect_sd, connect_gate, bars=True):
    w, l = item["w"], item["l"]
    cols = item["cols"]
    out.box("diff", item["x"], y0, item["x2"], y0 + w)
    ys = contacts(y0, w)
    for k, cx in enumerate(cols):
        net = item["seq"][2 * k]
        for yc in ys:
            out.box("licon", cx - 85, yc, cx + 85, yc + 170)
        # li straps the column and metal1 leaves from its end nearest the track, so that
        # neighbouring columns do not face each other in metal1 along the whole finger
        out.box("mcon", cx - 85, ys[-1], cx + 85, ys[-1] + 170)
        out.box("li", cx - 85, ys[0] - 80, cx + 85, ys[-1] + 250)
        ty = sd_track(net)
        out.box("met1", cx - 130, ys[-1] - 60, cx + 130, ty + 160)
        connect_sd(net, cx, ty)
    fingers_x = [cols[k] + 140 for k in range(len(cols) - 1)]
    for px in fingers_x:
        out.box("poly", px, y0 - 520, px + l, y0 + w + 130)
    groups = gate_groups(item) if bars else []
    for net, first, last in groups:
        x1, x2 = fingers_x[first], fingers_x[last] + l
        if first == last:
            centre = (x1 + x2) // 2
            if len(groups) == 1:
                x1, x2 = centre - 170, centre + 170
            elif first == 0:
                x1 = x2 - 340
            else:
                x2 = x1 + 340
            licons = [(x1 + x2) // 2]
        else:
            licons = cols[first + 1:last + 1]
        out.box("poly", x1, y0 - 520, x2, y0 - 250)
        for lx in licons:
            out.box("licon", lx - 85, y0 - 470, lx + 85, y0 - 300)
            out.box("mcon", lx - 85, y0 - 470, lx + 85, y0 - 300)
        out.box("li", min(x1, licons[0] - 170), y0 - 470, max(x2, licons[-1] + 170), y0 - 300)
        out.box("met1", licons[0] - 145, y0 - 500, licons[-1] + 145, y0 - 270)
        sx = licons[len(licons) // 2]
        ty = gate_track(net)
        out.box("met1", sx - 130, ty - 160, sx + 130, y0 - 270)
        connect_gate(net, sx, ty)


def draw_tap(out, item, y0, height, sd_track, connect_sd):
    x, cx = item["x"], item["cols"][0]
    out.box("tap", x, y0, x + 410, y0 + height)
    ys = contacts(y0, height)
    for yc in ys:
        out.box("licon", cx - 85, yc, cx + 85, yc + 170)
        out.box("mcon", cx - 85, yc, cx + 85, yc + 170)
    out.box("li", cx - 85, ys[0] - 80, cx + 85, ys[-1] + 250)
    ty = sd_track(item["net"])
    out.box("met1", cx - 130, ys[0] - 60, cx + 130, ty + 160)
    connect_sd(item["net"], cx, ty)


def runs(items, key):
    """consecutive strips that share key(item)"""
    out = []
    for item in items:
        if out and key(out[-1][-1]) == key(item):
            out[-1].append(item)
        else:
            out.append([item])
    return out


def draw_half(out, rowlist, channels, suffix):
    tracks = {}    # (channel, group, net) -> [y, xs]
    name = lambda net: global_name(net, suffix)
    for r, row in enumerate(rowlist):
        y0, height = row["y0"], row["height"]
        items = [i for i in row["items"] if i["type"] != "gap" and i.get("side", out.side) == out.side]
        if not items:
            continue
        flip = row.get("flip")
        out.flip = 2 * y0 + height if flip else None
        local = (lambda y: out.flip - y) if flip else (lambda y: y)
        sd_at = (r, "upper") if flip else (r + 1, "lower")
        gate_at = (r + 1, "lower") if flip else (r, "upper")

        def track(at):
            return lambda net: local(channels[at[0]]["tracks"][(at[1], net)])

        def connect(at):
            def join(net, x, y):
                tracks.setdefault((at[0], at[1], name(net)), [local(y), []])[1].append(x)
            return join

        for item in items:
            if item["type"] == "tap":
                draw_tap(out, item, y0, height, track(sd_at), connect(sd_at))
            else:
                draw_strip(out, item, y0, track(sd_at), track(gate_at), connect(sd_at), connect(gate_at),
                           not row.get("bar"))
        if row.get("bar"):
            # one gate bar along the whole row, met on the slicer's centre line
            strips = [i for i in items if i["type"] == "strip"]
            net = strips[0]["seq"][1]
            assert all(set(i["seq"][1::2]) == {net} for i in strips)
            x1, x2 = strips[0]["cols"][0] + 140, strips[-1]["cols"][-1] - 140
            out.box("poly", x1, y0 - 520, x2, y0 - 250)
            licons = [c for i in strips for c in i["cols"][1:-1]] or [(x1 + x2) // 2]
            for lx in licons:
                out.box("licon", lx - 85, y0 - 470, lx + 85, y0 - 300)
                out.box("mcon", lx - 85, y0 - 470, lx + 85, y0 - 300)
            out.box("li", x1, y0 - 470, x2, y0 - 300)
            out.box("met1", x1, y0 - 500, x2, y0 - 270)
            sx = CENTRE
            ty = track(gate_at)(net)
            out.box("met1", sx - 130, ty - 160, sx + 130, y0 - 270)
            connect(gate_at)(net, sx, ty)
        # one implant over each run of devices and taps that need the same one
        implant = lambda i: "nsdm" if (i["kind"] == "n") == (i["type"] == "strip") else "psdm"
        for run in runs(items, implant):
            out.box(implant(run[0]), run[0]["x"] - 125, y0 - 125, run[-1]["x2"] + 125, y0 + height + 125)
        for run in runs(items, lambda i: i.get("lvt")):
            if run[0].get("lvt"):
                top = max(i["w"] for i in run)
                out.box("lvtn", run[0]["x"] - 180, y0 - 180, run[-1]["x2"] + 180, y0 + top + 180)
        # npc over the gate contacts of each device
        for item in items:
            if item["type"] == "strip":
                out.box("npc", item["x"], y0 - 570, item["x2"], y0 - 200)
        # nwell of each group of p devices and their taps
        wells = {}
        for item in items:
            if item["kind"] == "p":
                wells.setdefault(item["well"], []).append(item)
        for well, group in wells.items():
            top = max(y0 + (i["w"] if i["type"] == "strip" else height) for i in group)
            out.box("nwell", group[0]["x"] - 180, y0 - 180, group[-1]["x2"] + 180, top + 180)
        out.flip = None
    return tracks


def draw_rings(out, rowlist, channels):
    for first, last, net in ring_spans(rowlist):
        bottom = [y for kind, y in channels[first]["bands"] if kind == "bottom"][0]
        top = [y for kind, y in channels[last + 1]["bands"] if kind == "top"][0] + 410
        inner = [i for row in rowlist[first:last + 1] for i in row["items"] if "x2" in i and not i.get("outer")]
        x1 = RISERS[net] - 205
        x2 = max(i["x2"] for i in inner) + GAP + 410
        # the ring's side on the axis carries metal1 and meets its net's riser; the rest is li alone
        for bx1, by1, bx2, by2, axis in ((x1, bottom, x2, bottom + 410, False), (x1, top - 410, x2, top, False),
                                         (x1, bottom, x1 + 410, top, True), (x2 - 410, bottom, x2, top, False)):
            out.box("tap", bx1, by1, bx2, by2)
            if by2 - by1 > bx2 - bx1:
                cx = bx1 + 205
                for yc in range(by1 + 120, by2 - 290, 360):
                    out.box("licon", cx - 85, yc, cx + 85, yc + 170)
                    if axis:
                        out.box("mcon", cx - 85, yc, cx + 85, yc + 170)
                out.box("li", cx - 85, by1 + 40, cx + 85, by2 - 40)
            else:
                cy = by1 + 120
                for xc in range(bx1 + 460, bx2 - 630, 360):
                    out.box("licon", xc, cy, xc + 170, cy + 170)
                out.box("li", bx1 + 40, cy, bx2 - 40, cy + 170)
            if axis:
                out.box("met1", cx - 130, by1 + 60, cx + 130, by2 - 60)
                for row in rowlist[first:last + 1]:
                    cy = row["y0"] + row["height"] // 2
                    out.square("via", cx, cy, 75)
                    out.box("met2", cx - 160, cy - 200, cx + 160, cy + 200)
                    out.square("via2", cx, cy, 100)
        implant = "nsdm" if net == "vdd" else "psdm"
        for bx1, by1, bx2, by2 in ((x1, bottom, x2, bottom + 410), (x1, top - 410, x2, top),
                                   (x1, bottom, x1 + 410, top), (x2 - 410, bottom, x2, top)):
            out.box(implant, bx1 - 125, by1 - 125, bx2 + 125, by2 + 125)
        if net == "vdd":
            out.box("nwell", x1 - 180, bottom - 180, x2 + 180, top + 180)


def draw_tracks(out, tracks, risers, suffix):
    vias = {}
    for (channel, group, net), (y, xs) in tracks.items():
        ends = list(xs)
        if net in risers:
            ends.append(risers[net])
        if net in SHARED:
            ends.append(-300)
        out.box("met2", min(ends) - 300, y - 140, max(ends) + 300, y + 140)
        # a shared track's vias from below and above merge where they would overlap
        placed = vias.setdefault((net, y), [])
        for x in sorted(set(xs)):
            if all(abs(x - other) >= 320 for other in placed):
                placed.append(x)
                out.square("via", x, y, 75)


def draw_risers(out, tracks, risers):
    spans = {}
    for (channel, group, net), (y, xs) in tracks.items():
        spans.setdefault(net, []).append(y)
    drawn = []
    for net, ys in spans.items():
        if len(ys) < 2 or net not in risers:
            continue
        x, y1, y2 = risers[net], min(ys) - 400, max(ys) + 400
        for other, ox, oy1, oy2 in drawn:
            assert abs(ox - x) >= 700 or oy2 < y1 or y2 < oy1, (net, other)
        drawn.append((net, x, y1, y2))
        out.box("met3", x - 165, y1, x + 165, y2)
        for y in ys:
            out.square("via2", x, y, 100)


def local_name(net, suffix):
    if net in SHARED:
        return net
    return net.replace(f"trim_{suffix}", "trim").replace(f"_{suffix}", "")


def main(path):
    out = Layout()
    rowlist = rows()
    place(rowlist)
    channels = stack(rowlist)
    halves = {}
    for side, suffix in ((-1, "hi"), (1, "lo")):
        out.side = side
        halves[suffix] = draw_half(out, rowlist, channels, suffix)
    out.side = 1
    draw_rings(out, rowlist, channels)
    out.side = -1
    draw_rings(out, rowlist, channels)
    # a net on tracks in more than one place needs a riser
    missing, risers = set(), {}
    for suffix, tracks in halves.items():
        places = {}
        for (channel, group, net), (y, xs) in tracks.items():
            places.setdefault(net, []).append((y, xs))
        for net, where in places.items():
            if len(where) < 2:
                continue
            if local_name(net, suffix) in RISERS:
                risers.setdefault(suffix, {})[net] = RISERS[local_name(net, suffix)]
            else:
                ys = sorted(y for y, xs in where)
                xs = sorted(x for y, xs in where for x in xs)
                missing.add((local_name(net, suffix), ys[0], ys[-1], xs[0], xs[-1]))
    if missing:
        for entry in sorted(missing, key=lambda e: e[1]):
            print("riser needed:", *entry)
        sys.exit(1)
    for side, suffix in ((-1, "hi"), (1, "lo")):
        out.side = side
        draw_tracks(out, halves[suffix], risers.get(suffix, {}), suffix)
        draw_risers(out, halves[suffix], risers.get(suffix, {}))
    # port labels on metal2, at the first track of each port's net
    out.side = 1
    for port in PORTS:
        for suffix, tracks in halves.items():
            found = [(y, xs) for (c, g, net), (y, xs) in sorted(tracks.items()) if net == port]
            if found:
                y, xs = found[0]
                x = 0 if port in SHARED else (-1 if suffix == "hi" else 1) * xs[0]
                out.label(port, x, y)
                break
        else:
            sys.exit(f"port {port} has no metal")
    out.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_slicer_pair.gds")
