import os
import sys
from collections import defaultdict

root = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = root if root.rstrip("/").endswith("ihp-sg13g2") else os.path.join(root, "ihp-sg13g2")
TECH = os.path.join(KIT, "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", TECH)
sys.path += [os.path.join(TECH, "python"), os.path.join(TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "..", "build", "layout", "gvco_pair.gds")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "nwell": (31, 0), "tgo": (44, 0),
          "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
          "v4": (66, 0), "m5": (67, 0)}
WIRE, PAD, CUT = 0.31, 0.4, 0.19

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
drawn = defaultdict(list)


def layer(name):
    return ly.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2, net=None):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(name)).insert(box)
    if net:
        drawn[cell.name, name].append((box, net))


def square(cell, name, x, y, size, net=None):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def via(cell, level, x, y, net=None):
    metals = ["m1", "m2", "m3", "m4", "m5"]
    square(cell, metals[level - 1], x, y, PAD, net)
    square(cell, f"v{level}", x, y, CUT)
    square(cell, metals[level], x, y, PAD, net)


def via_array(cell, level, box):
    step = CUT + 0.3
    columns, rows = int((box.width() - 0.2) / step), int((box.height() - 0.2) / step)
    x0 = box.center().x - (columns - 1) * step / 2
    y0 = box.center().y - (rows - 1) * step / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, f"v{level}", x0 + i * step, y0 + j * step, CUT)


# every pin rises on metal 2 to its net's metal 3 track, and crosses the others
def drop(cell, pin, y, net, width=WIRE):
    x, y0 = pin
    # a thin neck between two pads less than a micron apart is a metal 2 notch
    if abs(y - y0) < 1.0:
        width = PAD
    rect(cell, "m2", x - width / 2, min(y0, y) - PAD / 2, x + width / 2, max(y0, y) + PAD / 2, net)
    via(cell, 2, x, y, net)


def track(cell, y, x1, x2, net, width=WIRE):
    rect(cell, "m3", x1, y - width / 2, x2, y + width / 2, net)


def place(parent, sub, x, y, mirror=False, flip=False):
    move = db.DCplxTrans(1, 180, True, x, y) if flip else db.DCplxTrans(1, 0, mirror, x, y)
    parent.insert(db.DCellInstArray(sub.cell.cell_index(), move))
    return {name: move * db.DPoint(*xy) for name, xy in sub.pins.items()}


class Part:
    def __init__(self, cell, pins, left, right, bottom, top):
        self.cell, self.pins = cell, {name: tuple(xy) for name, xy in pins.items()}
        self.left, self.right, self.bottom, self.top = left, right, bottom, top


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(ly.dbu) for polygon in region.each()), key=lambda box: box.left)


made = {}


def mos(model, w, l, ng, short=False):
    key = (model, w, l, ng, short)
    if key in made:
        return made[key]
    device = pcell("pmosHV" if model == "pmos" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
    cell = ly.create_cell(f"{model}_w{w:g}_l{l:g}_ng{ng}{'_short' if short else ''}".replace(".", "p"))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    finger = w / ng
    strips = [box.center().x for box in boxes(device, "m1")]
    gates = boxes(device, "poly")

    # gate bar above the fingers, or below them for a load, contacted at every gate
    xg = strips[-1] + 0.75
    yg = -0.35 if short else finger + 0.35
    rect(cell, "poly", gates[0].left, yg - 0.2, gates[-1].right, yg + 0.2)
    for gate in gates:
        square(cell, "cont", gate.center().x, yg, 0.16)
    rect(cell, "m1", gates[0].left, yg - 0.13, xg, yg + 0.13)
    via(cell, 1, xg, yg)

    # source strap on metal 2, drains on a metal 2 strap or, for a load, a metal 1 bar past the fingers
    ys, yd = 0.4, finger - 0.4 if finger >= 1.5 else finger * 0.6
    sources, drains = strips[0::2], strips[1::2]
    for x in sources:
        via(cell, 1, x, ys)
    rect(cell, "m2", -0.6, ys - WIRE / 2, sources[-1], ys + WIRE / 2)
    square(cell, "m2", -0.6, ys, PAD)
    if short:
        yd = finger + 0.35
        for x in drains:
            rect(cell, "m1", x - 0.2, finger - 0.1, x + 0.2, yd)
        rect(cell, "m1", drains[0] - 0.2, yd - 0.15, drains[-1] + 0.2, yd + 0.15)
        via(cell, 1, drains[-1], yd)
        rect(cell, "tgo", -0.27, -0.85, xg + 0.5, finger + 0.85)
    else:
        for x in drains:
            via(cell, 1, x, yd)
        rect(cell, "m2", drains[0], yd - WIRE / 2, drains[-1], yd + WIRE / 2)
        rect(cell, "tgo", -0.27, -0.52, xg + 0.5, finger + 0.85)

    # a load keeps its drain contacts only at the bar end, because full-length drain strips beside the source
    # strips would put about 4 fF on every ring node. The few ohms this adds are small against the load.
    if short:
        cell.flatten(-1, True)
        band = db.Region([db.DBox(x - 0.3, -0.1, x + 0.3, finger + 0.1).to_itype(ly.dbu) for x in drains])
        contacts = db.Region(cell.shapes(layer("cont"))).interacting(band)
        cut = (finger - 0.7) / ly.dbu
        gone = db.Region([polygon for polygon in contacts.each() if polygon.bbox().bottom < cut])
        kept = contacts - gone
        bottom = min(polygon.bbox().bottom for polygon in kept.each()) * ly.dbu - 0.07
        metal = db.Region(cell.shapes(layer("m1"))) - db.Region(
            [db.DBox(x - 0.3, -0.1, x + 0.3, bottom).to_itype(ly.dbu) for x in drains])

        # the source strips stop short of the drain contacts for the same reason
        band = db.Region([db.DBox(x - 0.3, -0.1, x + 0.3, finger + 0.1).to_itype(ly.dbu) for x in sources])
        contacts = db.Region(cell.shapes(layer("cont"))).interacting(band)
        cut = (finger - 1.2) / ly.dbu
        high = db.Region([polygon for polygon in contacts.each() if polygon.bbox().top > cut])
        gone += high
        ceiling = max(polygon.bbox().top for polygon in (contacts - high).each()) * ly.dbu + 0.07
        metal -= db.Region([db.DBox(x - 0.3, ceiling, x + 0.3, finger + 0.1).to_itype(ly.dbu) for x in sources])
        marks = db.Region(cell.shapes(ly.layer(8, 2))) & metal
        for index, region in ((layer("cont"), db.Region(cell.shapes(layer("cont"))) - gone), (layer("m1"), metal),
                              (ly.layer(8, 2), marks)):
            cell.shapes(index).clear()
            cell.shapes(index).insert(region)
    part = Part(cell, {"g": (xg, yg), "d": (drains[-1], yd), "s": (-0.6, ys)},
                -0.9, xg + 0.5, -0.95 if short else -0.62, finger + 0.85)
    made[key] = part
    return part


# the kit's own npn13G2 cell, because the deck refuses what its generator draws
def npn():
    if "npn" in made:
        return made["npn"]
    kit = db.Layout()
    kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    device = ly.create_cell("npn13G2")
    device.copy_tree(kit.cell("npn13G2"))
    cell = ly.create_cell("npn13G2_pinned")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # collector out to the left, base to the right, inside the substrate ring
    rect(cell, "m1", -2.35, 1.01, -0.9, 1.25)
    via(cell, 1, -2.15, 1.13)
    rect(cell, "m1", 0.9, -1.26, 2.35, -1.02)
    via(cell, 1, 2.15, -1.14)
    made["npn"] = Part(cell, {"c": (-2.15, 1.13), "b": (2.15, -1.14), "e": (0, 0)}, -3.35, 3.35, -3.33, 3.78)
    return made["npn"]


# rppd as an even number of straight segments in series, so both ends come out at the top
def resistor(w, l, segments):
    key = ("rppd", w, l, segments)
    if key in made:
        return made[key]
    piece = round(l / segments, 4)
    assert abs(piece * segments - l) < 1e-6 and abs(piece * 200 - round(piece * 200)) < 1e-6
    device = pcell("rppd", w=f"{w}u", l=f"{piece:g}u", b=0)
    cell = ly.create_cell(f"rppd_w{w:g}_l{l:g}".replace(".", "p"))
    step = w + 1.0
    for i in range(segments):
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.DTrans(i * step, 0).to_itype(ly.dbu))))
    for i in range(segments - 1):
        y = -0.43 if i % 2 == 0 else piece + 0.13
        rect(cell, "m1", i * step + 0.02, y, (i + 1) * step + w - 0.02, y + 0.3)
    a, b = (w / 2, piece + 0.28), ((segments - 1) * step + w / 2, piece + 0.28)
    via(cell, 1, *a)
    via(cell, 1, *b)
    made[key] = Part(cell, {"a": a, "b": b}, -0.2, (segments - 1) * step + w + 0.2, -0.61, piece + 0.61)
    return made[key]


# ntap1 stays 1 um wide for NBL.a
def tap(kind):
    if kind in made:
        return made[kind]
    device = pcell(kind + "1", w="1u", l="1u")
    cell = ly.create_cell(kind + "_pinned")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    via(cell, 1, 0.5, 0.5)
    room = 1.8 if kind == "ntap" else 0.24
    made[kind] = Part(cell, {"p": (0.5, 0.5)}, -room, 1.0 + room, -0.24, 1.24)
    return made[kind]


# stop before writing if two nets' wires come closer than the metal spacing
def check(key):
    for (name, metal), shapes in drawn.items():
        if name != key:
            continue
        nets = defaultdict(db.Region)
        for box, net in shapes:
            nets[net].insert(box.to_itype(ly.dbu))
        for net, region in nets.items():
            others = db.Region()
            for other, rest in nets.items():
                if other != net:
                    others += rest
            touch = region.sized(205) & others
            if not touch.is_empty():
                raise SystemExit(f"{key} {metal}: {net} runs into another net at {touch.bbox().to_dtype(ly.dbu)}")


# multiplexer cell, shared by all ten
W, H, GAP = 28.8, 37.55, 4.0
THIN = 0.2
COLUMNS = (3.75, 10.85, 17.95, 25.05)
ROW_M, ROW_U = 14.6, 22.2
LOAD_X, LOAD_Y = 3.3, 34.55
VSS_RAIL, VCC_RAIL = (0.0, 2.0), (H - 2.0, H)
Y = {"tg": 9.15, "sg": 9.75, "hn": 7.0, "hp": 7.6, "vload": LOAD_Y + 0.35, "on": 25.9, "op": 27.9,
     "a0": ROW_U - 1.14, "b0": ROW_U + 1.9, "s0": ROW_U - 2.4, "e0": ROW_U + 0.3,
     "a1": ROW_M - 1.14, "b1": ROW_M + 1.9, "s1": ROW_M - 2.4, "e1": ROW_M + 0.3}
SELECT_X = COLUMNS[2] + 2.15
A_X, B_X = COLUMNS[0] - 2.15, COLUMNS[1] - 2.15

# where both bases of a net share a column a spine joins them and one track goes out to the gap
SPINES = {("a0", "a1"): [("m2", A_X, Y["a1"], A_X, Y["a0"])],
          ("b0", "b1"): [("m2", B_X, Y["b1"], B_X, ROW_U - 1.14)],
          ("a0", "b1"): [("m3", B_X, Y["b1"], A_X, Y["b1"]), ("m2", A_X, Y["b1"], A_X, Y["a0"])],
          ("a1", "b0"): [("m3", A_X, Y["a1"], A_X + 0.85, Y["a1"]),
                         ("m4", A_X + 0.85, Y["a1"], A_X + 0.85, Y["b0"])]}
TRACKS = {("a0", "a1"): ["a0"], ("b0", "b1"): ["b0"], ("a0", "b1"): ["a0"], ("a1", "b0"): ["b0"]}


def hline(cell, y, x1, x2, net, width=THIN):
    rect(cell, "m3", min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2, net)


def mux_cell():
    cell = ly.create_cell("gvco_mux")
    rect(cell, "m3", 0, VSS_RAIL[0], W, VSS_RAIL[1], "vss")
    rect(cell, "m3", 0, VCC_RAIL[0], W, VCC_RAIL[1], "vcc")
    for net in ("tg", "sg", "hn", "hp", "vload"):
        rect(cell, "m3", 0, Y[net] - THIN / 2, W, Y[net] + THIN / 2, net)

    # input pairs on the input side, select pair beside them, cross pair on the output side. The input pairs are
    # flipped to bring their bases nearer the input edge and their collectors nearer the output edge, and xb so
    # that each of column 3's spines meets one collector and one base of its own net
    grid = {"a0": (0, ROW_U), "b0": (1, ROW_U), "s0": (2, ROW_U), "xa": (3, ROW_U),
            "a1": (0, ROW_M), "b1": (1, ROW_M), "s1": (2, ROW_M), "xb": (3, ROW_M)}
    pins = {name: place(cell, npn(), COLUMNS[column], y, flip=name in ("a0", "a1", "b0", "b1", "xb"))
            for name, (column, y) in grid.items()}

    # collector spines straight up to the output tracks under the loads
    spines = (("a1", "c", "on"), ("b1", "c", "op"), ("xb", "b", "op"), ("xb", "c", "on"))
    for name, pin, net in spines:
        drop(cell, (pins[name][pin].x, pins[name][pin].y), Y[net], net, THIN)
    hline(cell, Y["on"], pins["a1"]["c"].x, W, "on")
    hline(cell, Y["op"], pins["b1"]["c"].x, W, "op")

    # emitter pairs to their select collectors
    for row, (left, right, select) in {"e0": ("a0", "b0", "s0"), "e1": ("a1", "b1", "s1")}.items():
        for name in (left, right):
            via(cell, 2, pins[name]["e"].x, Y[row], row)
        collector = pins[select]["c"]
        drop(cell, (collector.x, collector.y), Y[row], row, THIN)
        hline(cell, Y[row], pins[left]["e"].x, collector.x, row)

    # bases left as pads, the inputs and selects differ between instances
    for name in ("a0", "b0", "a1", "b1", "s0", "s1"):
        base = pins[name]["b"]
        drop(cell, (base.x, base.y), Y[name], name, THIN)

    for column, size, drain, gate in ((2, (40, 0.45, 8), "t", "tg"), (3, (10, 0.45, 2), "x", "sg")):
        device = mos("nmos", *size)
        at = place(cell, device, COLUMNS[column] - device.pins["d"][0], 3.8)
        rect(cell, "m2", at["d"].x - THIN / 2, at["d"].y - PAD / 2, at["d"].x + THIN / 2, ROW_U, drain)
        drop(cell, (at["g"].x, at["g"].y), Y[gate], gate, THIN)
        drop(cell, (at["s"].x, at["s"].y), sum(VSS_RAIL) / 2, "vss")
    for x in (2.0, 9.0, 16.0, 21.5, 27.0):
        at = place(cell, tap("ptap"), x, 0.5)["p"]
        drop(cell, (at.x, at.y), sum(VSS_RAIL) / 2, "vss")

    # loads over the pairs, drains down to the output tracks
    for x, net in ((LOAD_X, "on"), (LOAD_X + 10.0, "op")):
        at = place(cell, mos("pmos", 50, 0.4, 10, short=True), x, LOAD_Y, mirror=True)
        drop(cell, (at["d"].x, at["d"].y), Y[net], net, THIN)
        drop(cell, (at["g"].x, at["g"].y), Y["vload"], "vload", THIN)
        drop(cell, (at["s"].x, at["s"].y), sum(VCC_RAIL) / 2, "vcc")
    for x in (LOAD_X - 2.6, LOAD_X + 20.1):
        at = place(cell, tap("ntap"), x, LOAD_Y - 2.0)["p"]
        drop(cell, (at.x, at.y), sum(VCC_RAIL) / 2, "vcc")
    rect(cell, "nwell", LOAD_X - 3.0, LOAD_Y - 5.85, LOAD_X + 21.5, LOAD_Y + 0.85)
    rect(cell, "tgo", LOAD_X - 0.7, LOAD_Y - 5.85, LOAD_X + 19.3, LOAD_Y + 0.85)
    check(cell.name)
    return cell


mux = mux_cell()
top = ly.create_cell("gvco_pair")
TOP = top.name

# two rows folded on each other, the upper one turned half round, so that the loads meet at a shared vcc rail
# and every link, the return c4 to c1 included, crosses only a gap or the fold
SLOTS = {"c2": (0, 0), "c3": (1, 0), "co": (2, 2), "c1": (0, 1), "c4": (1, 1)}
TOP_Y = 2 * H
RIGHT = 3 * W + 2 * GAP
BUS_X = RIGHT + 7.0
RIGHT_BUSES = ("vload", "ta", "isteer", "hn", "hp")
SELECT_BUS = {"s0": -5.0, "s1": -7.5}
RING_STEP = 128.0


def frame(x0, name):
    column, row = SLOTS[name]
    x = x0 + column * (W + GAP)
    if row == 0:
        return db.DCplxTrans(1, 0, False, x, 0)
    # co is only mirrored, so that its inputs sit in the gap beside c4's, level with them
    return db.DCplxTrans(1, 180, False, x + W, TOP_Y) if row == 1 else db.DCplxTrans(1, 0, True, x, TOP_Y)


def ring_inputs(name):
    source = {"c1": "c4", "c2": "c1", "c3": "c2", "c4": "c3", "co": "c3"}[name]
    p, n = source + "p", source + "n"
    inputs = {"c1": (p, n, n, p), "c2": (n, p, p, n)}.get(name, (p, n, p, n))
    select = ("seln", "selp") if name in ("c1", "c2") else ("hn", "hp")
    # co sits across the gap from c4, so it takes c3's two wires in the other order
    slots = {p: 1.0 - GAP, n: -1.0} if name == "co" else {p: -1.0, n: 1.0 - GAP}
    return dict(zip("a0 b0 a1 b1".split(), inputs)), dict(zip(("s0", "s1"), select)), slots


def ring(x0, rename):
    gap = defaultdict(list)
    bus = {net: x0 + BUS_X + 5.5 + i for i, net in enumerate(RIGHT_BUSES)}
    reach = defaultdict(list)
    for name in SLOTS:
        move = frame(x0, name)
        top.insert(db.DCellInstArray(mux.cell_index(), move))
        inputs, selects, slots = ring_inputs(name)

        # input stubs across the gap to the wire of their net
        for net in set(inputs.values()):
            used = tuple(sorted(port for port, other in inputs.items() if other == net))
            for metal, x1, y1, x2, y2 in SPINES[used]:
                a, b = move * db.DPoint(x1, y1), move * db.DPoint(x2, y2)
                if metal == "m4":
                    rect(top, "m4", a.x - THIN / 2, min(a.y, b.y), a.x + THIN / 2, max(a.y, b.y), rename(net))
                    via(top, 3, a.x, a.y, rename(net))
                    via(top, 3, b.x, b.y, rename(net))
                elif metal == "m2":
                    rect(top, "m2", a.x - THIN / 2, min(a.y, b.y), a.x + THIN / 2, max(a.y, b.y), rename(net))
                else:
                    hline(top, a.y, a.x, b.x, rename(net))
                    via(top, 2, b.x, b.y, rename(net))
            for port in TRACKS[used]:
                end = move * db.DPoint(slots[net], Y[port])
                start = move * db.DPoint(A_X if port[0] == "a" else B_X, Y[port])
                hline(top, end.y, end.x, start.x, rename(net))
                via(top, 2, end.x, end.y, rename(net))
                gap[net].append(end)

        # selects out to the left for c1 and c2, down to the row's own tracks for the others
        for (port, net), step in zip(selects.items(), (0.7, 0.0)):
            at = move * db.DPoint(SELECT_X, Y[port])
            if net.startswith("sel"):
                x = x0 + SELECT_BUS[port]
                hline(top, at.y, at.x, x, rename(net))
                via(top, 3, x, at.y, rename(net))
                reach[net].append(at.y)
                continue
            high, low = move * db.DPoint(SELECT_X + step, Y[port]), move * db.DPoint(SELECT_X + step, Y[net])
            hline(top, at.y, at.x, high.x, rename(net))
            via(top, 3, high.x, high.y, rename(net))
            via(top, 3, low.x, low.y, rename(net))
            rect(top, "m4", low.x - 0.2, min(low.y, high.y), low.x + 0.2, max(low.y, high.y), rename(net))

    # outputs over to the wires that the next cells' inputs hang on
    for name in SLOTS:
        if name == "co":
            continue
        move = frame(x0, name)
        for port, net in (("op", name + "p"), ("on", name + "n")):
            x = gap[net][0].x
            start = move * db.DPoint(W, Y[port])
            hline(top, start.y, start.x, x, rename(net))
            via(top, 2, x, start.y, rename(net))
            gap[net].append(db.DPoint(x, start.y))
    for net, points in gap.items():
        x, ys = points[0].x, [point.y for point in points]
        assert all(abs(point.x - x) < 1e-6 for point in points), net
        # the links across the fold go up to metal 5, which sits furthest from the substrate and the rails
        metal = "m5" if max(ys) - min(ys) > 15.0 else "m2"
        if metal == "m5":
            for y in ys:
                via(top, 3, x, y, rename(net))
                via(top, 4, x, y, rename(net))
        rect(top, metal, x - THIN / 2, min(ys) - PAD / 2, x + THIN / 2, max(ys) + PAD / 2, rename(net))

    # clock outputs a little past co's edge, where they are labelled
    move = frame(x0, "co")
    clocks = {}
    for port, net in (("op", "clkp"), ("on", "clkn")):
        start = move * db.DPoint(W, Y[port])
        hline(top, start.y, start.x, start.x + 1.0, rename(net))
        clocks[rename(net)] = db.DPoint(start.x + 1.0, start.y)

    # row tracks run through the gaps to the buses on the right
    for row, y_of in ((0, lambda y: y), (1, lambda y: TOP_Y - y)):
        for port, net in (("tg", "ta"), ("sg", "isteer"), ("hn", "hn"), ("hp", "hp"), ("vload", "vload")):
            y = y_of(Y[port])
            hline(top, y, x0, bus[net], rename(net))
            via(top, 3, bus[net], y, rename(net))
            reach[net].append(y)
        vss = sorted(map(y_of, VSS_RAIL))
        rect(top, "m3", x0, vss[0], x0 + BUS_X + 2.0, vss[1], "vss")
        via_array(top, 3, db.DBox(x0 + BUS_X, vss[0], x0 + BUS_X + 2.0, vss[1]))
    left = x0 - (24.0 if rename is main else 10.0)
    rect(top, "m3", left, H - 2.0, x0 + BUS_X + 4.6, H + 2.0, "vcc")
    via_array(top, 3, db.DBox(x0 + BUS_X + 2.6, H - 2.0, x0 + BUS_X + 4.6, H + 2.0))

    # the output cell takes a quarter more tail current than a ring cell, from a device beside it
    co = frame(x0, "co")
    tail = co * db.DPoint(COLUMNS[2], 3.8 + mos("nmos", 40, 0.45, 8).pins["d"][1])
    extra = place(top, mos("nmos", 10, 0.45, 2), x0 + RIGHT + 1.5, TOP_Y - 3.8, mirror=True)
    substrate = place(top, tap("ptap"), x0 + RIGHT + 5.0, TOP_Y - 0.5, mirror=True)["p"]
    drop(top, (substrate.x, substrate.y), TOP_Y - 1.0, "vss")
    drop(top, (extra["s"].x, extra["s"].y), TOP_Y - 1.0, "vss")
    drop(top, (extra["g"].x, extra["g"].y), TOP_Y - Y["tg"], rename("ta"), THIN)
    via(top, 2, tail.x, tail.y, rename("co_t"))
    via(top, 2, extra["d"].x, extra["d"].y, rename("co_t"))
    hline(top, tail.y, tail.x, extra["d"].x, rename("co_t"))
    return bus, reach, clocks


def main(net):
    return net


# the replica's c1 and c2 take the tied-high select too
def replica(net):
    names = {"clkp": "rclkp", "clkn": "rclkn", "selp": "rhp", "seln": "rhn", "hp": "rhp", "hn": "rhn",
             "ta": "rta", "isteer": "isteer_r", "vload": "vload"}
    return names.get(net, "r" + net)


RINGS = [(0.0, main), (RING_STEP, replica)]
rings = [ring(x0, rename) for x0, rename in RINGS]

# data followers right beside c1 and c2, on the main ring's vcc rail, tail track and vss rail
rect(top, "m3", -24.0, VSS_RAIL[0], 0, VSS_RAIL[1], "vss")
hline(top, Y["tg"], -24.0, 0, "ta")
select_ends = defaultdict(list)
ports = {}
for y, net, base, lift in ((H - 13.6, "seln", "datn", 0.55), (H - 6.0, "selp", "datp", -0.55)):
    follower = place(top, npn(), -12.5, y)
    collector, emitter, pin = follower["c"], follower["e"], follower["b"]
    drop(top, (collector.x, collector.y), H, "vcc")
    bus = SELECT_BUS["s0" if net == "seln" else "s1"]
    via(top, 2, emitter.x, emitter.y + lift, net)
    hline(top, emitter.y + lift, emitter.x, bus, net)
    via(top, 3, bus, emitter.y + lift, net)
    via(top, 2, pin.x, pin.y, base)
    ports[base] = pin
for x, net, lift in ((-14.5, "seln", -2.8), (-21.5, "selp", -1.4)):
    mirror = place(top, mos("nmos", 20, 0.45, 4), x, 3.8)
    drain = mirror["d"]
    drop(top, (drain.x, drain.y), drain.y + lift, net, THIN)
    bus = SELECT_BUS["s0" if net == "seln" else "s1"]
    hline(top, drain.y + lift, drain.x, bus, net)
    via(top, 3, bus, drain.y + lift, net)
    select_ends[net].append(drain.y + lift)
    drop(top, (mirror["g"].x, mirror["g"].y), Y["tg"], "ta", THIN)
    drop(top, (mirror["s"].x, mirror["s"].y), sum(VSS_RAIL) / 2, "vss")
for x in (-19.0, -12.0):
    at = place(top, tap("ptap"), x, 0.5)["p"]
    drop(top, (at.x, at.y), sum(VSS_RAIL) / 2, "vss")

# bias channel under both rings
BIAS_NETS = ("vload isteer ta band0 band1 hp hn isteer_r rta rhp rhn hb rhb pb ra re rf rb1 rb2 rb3 rb4").split()
VCC_Y, VSS_Y = -3.6, -5.2
BIAS = {"vcc": VCC_Y, "vss": VSS_Y} | {net: -6.6 - 0.8 * i for i, net in enumerate(BIAS_NETS)}
ROW_TOP = min(BIAS.values()) - 1.5
span = defaultdict(list)

# buses down to the channel, the main selects stay in the rings
for (x0, rename), (bus, reach, clocks) in zip(RINGS, rings):
    for net, x in bus.items():
        name = rename(net)
        rect(top, "m4", x - 0.2, BIAS[name] - PAD / 2, x + 0.2, max(reach[net]) + PAD / 2, name)
        via(top, 3, x, BIAS[name], name)
        span[name].append(x)
    for port, net in (("s0", "seln"), ("s1", "selp")):
        name, x = rename(net), x0 + SELECT_BUS[port]
        ys = reach[net] + select_ends[name]
        if name in BIAS:
            via(top, 3, x, BIAS[name], name)
            span[name].append(x)
            ys.append(BIAS[name])
        rect(top, "m4", x - 0.2, min(ys) - PAD / 2, x + 0.2, max(ys) + PAD / 2, name)
    for left, net in ((BUS_X, "vss"), (BUS_X + 2.6, "vcc")):
        rect(top, "m4", x0 + left, BIAS[net] - 0.5, x0 + left + 2.0, TOP_Y, net)
        via_array(top, 3, db.DBox(x0 + left, BIAS[net] - 0.5, x0 + left + 2.0, BIAS[net] + 0.5))
        span[net] += [x0 + left, x0 + left + 2.0]
    ports.update(clocks)

# bias row, left to right: main mirrors under the main ring, band reference between the rings,
# replica mirrors under the replica
N, P = "nmos", "pmos"


def ring_bias(tail, steer, high):
    return [
        ("ptap", {"p": "vss"}),
        (("mos", N, 20, 0.45, 4), {"d": tail, "g": tail, "s": "vss"}),
        (("mos", N, 5, 0.45, 1), {"d": tail, "g": steer, "s": "vss"}),
        (("mos", N, 5, 0.45, 1), {"d": steer, "g": steer, "s": "vss"}),
        (("mos", N, 20, 0.45, 4), {"d": high + "n", "g": tail, "s": "vss"}),
        ("ptap", {"p": "vss"}),
        ("npn", {"c": "vcc", "b": high + "b", "e": high + "p"}),
        (("res", 1, 4, 2), {"a": "vcc", "b": high + "b"}),
        (("res", 2, 6, 2), {"a": high + "p", "b": high + "n"}),
    ]


ROW = ring_bias("ta", "isteer", "h") + [
    ("ntap", {"p": "vcc"}),
    (("mos", P, 50, 1, 5), {"d": "ta", "g": "pb", "s": "vcc"}),
    (("mos", P, 10, 1, 1), {"d": "pb", "g": "pb", "s": "vcc"}),
    (("mos", P, 50, 1, 5), {"d": "rta", "g": "pb", "s": "vcc"}),
    ("ntap", {"p": "vcc"}),
    ("npn", {"c": "ra", "b": "ra", "e": "re"}),
    ("npn", {"c": "pb", "b": "ra", "e": "rf"}),
    (("res", 1, 3.3, 2), {"a": "re", "b": "vss"}),
    (("res", 1, 3.3, 2), {"a": "rf", "b": "vss"}),
    ("ptap", {"p": "vss"}),
    (("mos", N, 1, 0.45, 1), {"d": "rb1", "g": "band0", "s": "ra"}),
    (("mos", N, 1, 0.45, 1), {"d": "rb2", "g": "band1", "s": "ra"}),
    (("mos", N, 1, 0.45, 1), {"d": "rb3", "g": "band0", "s": "rb4"}),
    (("mos", N, 1, 0.45, 1), {"d": "rb4", "g": "band1", "s": "ra"}),
] + ring_bias("rta", "isteer_r", "rh")


def part(kind):
    if kind == "npn":
        return npn()
    if kind in ("ptap", "ntap"):
        return tap(kind)
    if kind[0] == "mos":
        return mos(*kind[1:])
    return resistor(*kind[1:])


x, wells = -8.0, []
for kind, nets in ROW:
    item = part(kind)
    x -= item.left
    pins = place(top, item, x, ROW_TOP - item.top)
    if kind == "ntap" or kind[0] == "mos" and kind[1] == P:
        wells.append(item.cell.dbbox().moved(x, ROW_TOP - item.top))
    for pin, net in nets.items():
        drop(top, (pins[pin].x, pins[pin].y), BIAS[net], net)
        span[net].append(pins[pin].x)
    x += item.right + 1.2

# band resistors stand upside down beside the replica, ends down at the channel
bank = RING_STEP + BUS_X + 13.0
for w, l, segments, net in ((1, 68.3, 2, "ra"), (1, 387, 2, "rb1"), (1, 137, 2, "rb2"), (1, 3387, 20, "rb3")):
    item = resistor(w, l, segments)
    pins = place(top, item, bank - item.left, item.top - 0.33 - 1.0, mirror=True)
    for pin, name in (("a", "vcc"), ("b", net)):
        drop(top, (pins[pin].x, pins[pin].y), BIAS[name], name)
        span[name].append(pins[pin].x)
    bank += item.right - item.left + 1.2

# the well reaches 1.5 um past its taps, so that the buried layer that the deck derives from it covers theirs
well = sum(wells, db.DBox()).enlarged(1.5, 1.5)
rect(top, "nwell", well.left, well.bottom, well.right, well.top)

for net, y in BIAS.items():
    track(top, y, min(span[net]) - PAD / 2, max(span[net]) + PAD / 2, net, 1.0 if net in ("vcc", "vss") else WIRE)

# ports
for net in ("vload", "isteer", "isteer_r", "band0", "band1", "vcc", "vss"):
    ports[net] = db.DPoint(min(span[net]), BIAS[net])
for net, at in ports.items():
    top.shapes(ly.layer(30, 25)).insert(db.DText(net, db.DTrans(at)))
    top.shapes(ly.layer(30, 2)).insert(db.DBox(at.x - 0.1, at.y - 0.1, at.x + 0.1, at.y + 0.1))

check(TOP)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
area = top.dbbox()
print(f"{OUT}: {area.width():.1f} x {area.height():.1f} um, {area.width() * area.height():.0f} um2")
