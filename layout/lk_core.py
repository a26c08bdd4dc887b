import atexit
import os
import re
import shutil
import sys
import tempfile

# KIT
# the kit's PCell library SG13_dev, loaded as its own KLayout autorun does
KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT_TECH, "python"),
                os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db
sys.modules["pya"] = db
tempfile.tempdir = tempfile.mkdtemp(prefix="lk_core_")  # the library writes fixed names there: no two runs share it
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELL = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
          "NWell": (31, 0), "ThickGateOx": (44, 0)}

# FLOORPLAN
# Rows from top to bottom. A token is a device of the flattened lk_core by the
# start of its name (taken in netlist order), d a dummy like the row's first
# device with every terminal on the row's body net, n an ntap, p a ptap. Each row
# has its gate tracks above it and its source and drain tracks below; a net in
# two channels, and every port, has a Metal3 trunk near its pins.
PAIR_WELL = "vdd"  # the pair's own n-well island, its ntaps and its dummies
PAIR = "A B/B A"  # 2-D common centroid, a row a line
PAIR_UNITS = {"A": "Xpre.XPA", "B": "Xpre.XPB"}
MIRROR = "A B L N H B A"  # interdigitated about stage two and the clamps, so that o1 stays short
MIRROR_UNITS = {"A": "Xpre.XND", "B": "Xpre.XNO", "N": "Xs2.XN1", "L": "Xclamp.XMLOW", "H": "Xclamp.XMHIGH"}
CODE_NMOS = ["Xtail.XI0N", "Xtail.XI1N", "Xtail.XI2N", "Xload.XI0N", "Xload.XI1N"]
DAC = """
y x y S y x y
2 S y x y S 2
2 1 2 0 2 1 2
2 B 1 R 1 B 2
2 0 R R R 0 2
2 B 1 R 1 B 2
2 1 2 0 2 1 2
"""  # every 2u/4u unit: the stage-two legs (S base, x, y) in the rows nearest stage two,
# the tail legs (B base, 0-2) about the reference R
DAC_UNITS = {"R": "Xtail.XR", "B": "Xtail.XB", "0": "Xtail.XL0", "1": "Xtail.XL1", "2": "Xtail.XL2",
             "S": "Xload.XB", "x": "Xload.XL0", "y": "Xload.XL1"}
NEAR = ["o1", "dio", "o2", "inp", "inm"]  # tracks next to their devices, in this order, each with a free
# slot beside it against coupling; the rest by name
SWITCHES = ["Xtail.XSR", "Xtail.XSB", "Xtail.XS0", "Xtail.XS1", "Xtail.XS2", "Xload.XSB", "Xload.XS0", "Xload.XS1",
            "Xtail.XK0", "Xtail.XK1", "Xtail.XK2", "Xload.XK0", "Xload.XK1",  # keepers
            "Xtail.XI0P", "Xtail.XI1P", "Xtail.XI2P", "Xload.XI0P", "Xload.XI1P"]


def rows():
    """(tokens, n-well island or None, body net) of every row, top to bottom."""
    out = [(["n", "d"] + [PAIR_UNITS[t] for t in line.split()] + ["d", "n"], "pair", PAIR_WELL)
           for line in PAIR.split("/")]
    out.append((["p", "d"] + [MIRROR_UNITS[t] for t in MIRROR.split()] + ["d", "p"], None, "vss"))
    for line in DAC.strip().splitlines():
        units = [DAC_UNITS[t] for t in line.split()]
        mid = len(units) // 2  # ntaps either side of the middle column too: no unit 20 um from a tie (LU.a)
        out.append((["n", "d"] + units[:mid] + ["n", units[mid], "n"] + units[mid + 1:] + ["d", "n"], "dac", "vdd"))
    out.append((["n"] + SWITCHES + ["n"], "dac", "vdd"))
    out.append((["p"] + CODE_NMOS + ["p"], None, "vss"))
    return out


# NETLIST
# lk_core flattened from ip/: sizes and nets of every device, leaf wire loads left out
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    """A SPICE number with its scale letter."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def subckts(paths):
    """Every .subckt of the files: its ports and its instance lines, split into words."""
    cells, body = {}, None
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                body = cells[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body["lines"].append(words)
    return cells


def flatten(cells, top="lk_core"):
    """Every transistor of top's leaves by its path (Xpre.XPA1): model, terminals' nets, w, l, ng."""
    devices = {}
    for words in cells[top]["lines"]:
        if words[-1] not in cells:
            continue  # wire loads
        leaf = cells[words[-1]]
        where = dict(zip(leaf["ports"], words[1:-1]))
        for dev in leaf["lines"]:
            if "cparasitic" in dev:
                continue  # wire loads
            if len(dev) < 6 or dev[5] not in PCELL:
                raise SystemExit(f"lk_core.py: no drawing for {' '.join(dev)}")
            params = dict(w.split("=") for w in dev if "=" in w)
            nets = [where.get(n, f"{words[0]}.{n}") for n in dev[1:5]]
            devices[f"{words[0]}.{dev[0]}"] = {
                "model": dev[5], "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                "w": value(params["w"]), "l": value(params["l"]), "ng": int(params.get("ng", 1))}
    return devices


# DRAWING
TRACK, TRUNK = 0.55, 0.6  # Metal2 track and Metal3 trunk pitch; both 0.2 um wide
GAP = 0.9  # between the active areas of a row


class Core:
    def __init__(self, devices, ports):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("lk_core")
        self.layer = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.devices, self.ports, self.placed, self.cells = devices, ports, set(), {}
        self.tracks = []  # [net, y, x from, x to] of every Metal2 track
        self.pins = {}  # net: x of every strap
        self.wells = {}  # well name: [net, box]

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.ly.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def shapes(self, cell, layer):
        it = cell.begin_shapes_rec(self.layer[layer])
        return sorted((s.shape().dbox.transformed(s.dtrans()) for s in it if s.shape().is_box()),
                      key=lambda b: (b.left, b.bottom))

    def take(self, prefix):
        for name, dev in self.devices.items():
            if name.startswith(prefix) and name not in self.placed:
                self.placed.add(name)
                return dev
        raise SystemExit(f"lk_core.py: no device left for {prefix}")

    def resolve(self, tokens, body):
        """A row's items: (PCell, device) for a transistor, (PCell, net) for a tap."""
        items = [self.take(t) if len(t) > 1 else t for t in tokens]
        first = next(i for i in items if isinstance(i, dict))
        for i, item in enumerate(items):
            if item == "d":
                item = dict(first, d=body, g=body, s=body, b=body, w=first["w"] / first["ng"], ng=1)
            elif item in ("n", "p"):
                items[i] = (self.pcell({"n": "ntap1", "p": "ptap1"}[item], {"w": 1e-6, "l": 1e-6}), body)
                continue
            elif item["b"] != body:
                raise SystemExit(f"lk_core.py: a device with its body on {item['b']} in a row on {body}")
            items[i] = (self.pcell(PCELL[item["model"]], {"w": item["w"], "l": item["l"], "ng": item["ng"]}), item)
        return items

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def mos(self, cell, dev, x, y, gates, pins):
        """One transistor at (x, y) with its gate bar on top."""
        self.place(cell, x, y)
        active = max(self.shapes(cell, "Activ"), key=lambda b: b.area())
        fingers = [p for p in self.shapes(cell, "GatPoly") if p.height() > active.height()]
        top = y + active.top
        self.box("GatPoly", x + fingers[0].left, top + 0.18, x + fingers[-1].right, top + 0.52)
        cx = [x + p.center().x for p in fingers]
        for c in cx:
            self.square("Cont", c, top + 0.35, 0.08)
        self.box("Metal1", cx[0] - 0.13, top + 0.22, cx[-1] + 0.13, top + 0.48)
        gates.setdefault(dev["g"], []).append((cx[len(cx) // 2], top + 0.48))
        stripes = [s for s in self.shapes(cell, "Metal1") if s.height() >= active.height()]
        for i, s in enumerate(stripes):  # sources outside, drains between
            pins.setdefault(dev["s"] if i % 2 == 0 else dev["d"], []).append((x + s.center().x, y + s.bottom))

    def tap(self, cell, net, x, y, pins):
        self.place(cell, x, y)
        pad = self.shapes(cell, "Metal1")[0]
        pins.setdefault(net, []).append((x + pad.center().x, y + pad.bottom))

    @staticmethod
    def slots(nets):
        """Track slots of a channel: one a net, and a free one after each net of NEAR."""
        return len(nets) + len(set(nets) & set(NEAR))

    def channel(self, pins, y0, step):
        """Metal2 tracks from y0 (step < 0: downwards), one a net, with a Metal1 strap from each pin."""
        k = 0
        for net in sorted(pins, key=lambda n: (NEAR.index(n) if n in NEAR else len(NEAR), n)):
            ty = y0 + k * step
            k += 2 if net in NEAR else 1
            xs = [x for x, _ in pins[net]]
            self.tracks.append([net, ty, min(xs) - 0.2, max(xs) + 0.2])
            self.pins.setdefault(net, []).extend(xs)
            for x, py in pins[net]:
                self.box("Metal1", x - 0.08, py, x + 0.08, ty)
                self.square("Metal1", x, ty, 0.145)
                self.square("Via1", x, ty, 0.095)

    def row(self, tokens, well, body, cursor):
        """One row under cursor, centred on x = 0: gate tracks, devices, source and drain tracks."""
        items = self.resolve(tokens, body)
        mos = [dev for _, dev in items if isinstance(dev, dict)]
        height = max(d["w"] / d["ng"] for d in mos) * 1e6
        y = cursor - (self.slots({d["g"] for d in mos}) - 1) * TRACK - 0.95 - height
        widths = [max(self.shapes(cell, "Activ"), key=lambda b: b.area()).width() for cell, _ in items]
        x = left = -(sum(widths) + GAP * (len(items) - 1)) / 2
        gates, pins = {}, {}
        for (cell, what), width in zip(items, widths):
            if isinstance(what, dict):
                self.mos(cell, what, x, y, gates, pins)
            else:
                self.tap(cell, what, x, y, pins)
            x += width + GAP
        self.channel(gates, y + height + 0.95, TRACK)
        self.channel(pins, y - 0.6, -TRACK)
        if well:
            area = db.DBox(left - 0.62, y - 0.62, x - GAP + 0.62, y + height + 0.62)
            self.wells[well] = [body, self.wells[well][1] + area if well in self.wells else area]
        return y - 0.6 - self.slots(pins) * TRACK

    def trunks(self):
        """Metal3 trunks at the mean of their pins, for every net in two channels and every port; port labels."""
        nets = [t[0] for t in self.tracks]
        trunked = [n for n in dict.fromkeys(nets) if nets.count(n) > 1 or n in self.ports]
        missing = [p for p in self.ports if p not in trunked]
        if missing:
            raise SystemExit(f"lk_core.py: ports with no device: {missing}")
        taken = []  # (x, y from, y to)
        for net in trunked:
            mine = [t for t in self.tracks if t[0] == net]
            y1, y2 = min(t[1] for t in mine) - 0.2, max(t[1] for t in mine) + 0.2
            want = round(sum(self.pins[net]) / len(self.pins[net]) / 0.05) * 0.05
            for k in range(400):  # the free place nearest the mean, right and left in turn
                tx = want + (k + 1) // 2 * TRUNK * (1 if k % 2 else -1)
                if all(abs(tx - x) >= TRUNK or y2 < a or y1 > b for x, a, b in taken):
                    break
            else:
                raise SystemExit(f"lk_core.py: no place for the trunk of {net}")
            taken.append((tx, y1, y2))
            for t in mine:
                t[2], t[3] = min(t[2], tx - 0.2), max(t[3], tx + 0.2)
                self.square("Via2", tx, t[1], 0.095)
            self.box("Metal3", tx - 0.1, y1, tx + 0.1, y2)
            if net in self.ports:
                self.box("Metal3.pin", tx - 0.1, y2 - 0.4, tx + 0.1, y2)
                self.top.shapes(self.layer["Metal3.pin"]).insert(db.DText(net, db.DTrans(db.DVector(tx, y2 - 0.2))))
        for net, ty, x1, x2 in self.tracks:
            grow = max(0.0, 0.4 - (x2 - x1) / 2)  # Metal2 area at least 0.144 um^2
            self.box("Metal2", x1 - grow, ty - 0.1, x2 + grow, ty + 0.1)

    def draw(self):
        """Every row, every device placed once, the trunks, the wells and one ThickGateOx over all."""
        cursor = 0.0
        for tokens, well, body in rows():
            cursor = self.row(tokens, well, body, cursor) - TRACK
        left = [n for n in self.devices if n not in self.placed]
        if left:
            raise SystemExit(f"lk_core.py: devices not placed: {left}")
        self.trunks()
        for body, area in self.wells.values():
            self.box("NWell", area.left, area.bottom, area.right, area.top)
        b = self.top.dbbox()
        self.box("ThickGateOx", b.left, b.bottom, b.right, b.top)


def plot(gds, png):
    """A picture of the drawn core, 6 pixels a micron, the kit's colours, no device names."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        if it.current().source_layer in (51, 63):  # HeatTrans and TEXT
            props = it.current().dup()
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    size = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(png, int(6 * size.width()), int(6 * size.height()))


def main(out, png=None):
    paths = [os.path.join(ROOT, "ip", f) for f in sorted(os.listdir(os.path.join(ROOT, "ip"))) if f.endswith(".sp")]
    cells = subckts(paths)
    devices = flatten(cells)
    core = Core(devices, cells["lk_core"]["ports"])
    core.draw()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    core.ly.write(out)
    if png:
        plot(out, png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
