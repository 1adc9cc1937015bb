"""Draws tia_core, as spice/tia_core.spice describes it, into build/layout/tia_core.gds."""

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "tia_core.spice"
OUT = ROOT / "build" / "layout"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

NWELL = (64, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

GRID = 0.005
SPINE = 0.4
TRACK = 0.4
TRACK_PITCH = 0.8
RING = 0.5
RAIL = 1.0
BAR_SHIFT = 0.5

NFET = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
PFET = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
RES_WIDE = "sky130_fd_pr__res_high_po_1p41"
RES_NARROW = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# netlist

def read_netlist(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    subckts = {}
    name = None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            subckts[name] = {}
        elif key == ".ends":
            name = None
        elif name is not None:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            subckts[name][words[0]] = {"model": nodes[-1], "nodes": nodes[:-1],
                                       "params": {k: float(v) for k, v in params.items()}}
    return subckts


NETS = read_netlist(NETLIST)
PLACED = set()


def device(subckt, name, *models):
    try:
        entry = NETS[subckt][name]
    except KeyError:
        sys.exit(f"tia_core.py: {subckt}.{name} is placed here but missing from {NETLIST.name}")
    if entry["model"] not in models:
        sys.exit(f"tia_core.py: {subckt}.{name} is {entry['model']} in the netlist, drawn as {' or '.join(models)}")
    PLACED.add((subckt, name))
    return entry


def check_all_placed():
    missing = [f"{s}.{n}" for s in ("tia_core", "tia_core_unit") for n in NETS.get(s, {})
               if (s, n) not in PLACED]
    if missing:
        sys.exit(f"tia_core.py: netlist devices not drawn: {' '.join(missing)}")


# device cells from magic

class Generator:
    def __init__(self):
        self.requests = {}

    def request(self, model, **params):
        name = model.replace("sky130_fd_pr__", "") + "_" + "_".join(
            f"{k}{v:g}".replace(".", "p") for k, v in sorted(params.items()))
        self.requests[name] = (model, params)
        return name

    def run(self):
        OUT.mkdir(parents=True, exist_ok=True)
        lines = ["proc make {name kind params} {",
                 "    set p [dict merge [sky130::${kind}_defaults] $params]",
                 "    load $name -silent",
                 "    box values 0 0 0 0",
                 "    sky130::${kind}_draw $p",
                 "    gds write $name.gds",
                 "}"]
        for name, (model, params) in sorted(self.requests.items()):
            values = " ".join(f"{k} {v:g}" for k, v in params.items())
            lines.append(f"make {name} {model} {{{values}}}")
        lines.append("quit -noprompt")
        script = OUT / "devices.tcl"
        script.write_text("\n".join(lines) + "\n")
        rc = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                             cwd=OUT, capture_output=True, text=True)
        if run.returncode != 0:
            sys.exit(f"tia_core.py: magic failed\n{run.stdout}\n{run.stderr}")
        self.cells = {}
        for name in self.requests:
            source = gdstk.read_gds(str(OUT / f"{name}.gds"))
            cell = next(c for c in source.top_level() if c.name == name)
            self.cells[name] = cell


GEN = Generator()


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


# drawing primitives

TOP = gdstk.Cell("tia_core")
WIRES = []
TRIAL = None


def add(element):
    if TRIAL is None:
        TOP.add(element)


def rect(layer, x0, y0, x1, y1):
    add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                        (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def box(layer, x, y, width, height):
    x, y = snap(x), snap(y)
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via1(x, y):
    box(MET1, x, y, 0.32, 0.32)
    box(VIA1, x, y, 0.15, 0.15)
    box(MET2, x, y, 0.32, 0.32)


def via2(x, y):
    box(MET2, x, y, 0.4, 0.4)
    box(VIA2, x, y, 0.2, 0.2)
    box(MET3, x, y, 0.4, 0.4)


def via3(x, y):
    box(MET3, x, y, 0.4, 0.4)
    box(VIA3, x, y, 0.2, 0.2)
    box(MET4, x, y, 0.4, 0.4)


def spine(net, x, y0, y1):
    y0, y1 = min(y0, y1), max(y0, y1)
    if TRIAL is not None:
        TRIAL.append((net, x - SPINE / 2, y0 - SPINE / 2, x + SPINE / 2, y1 + SPINE / 2))
        return
    rect(MET3, x - SPINE / 2, y0 - SPINE / 2, x + SPINE / 2, y1 + SPINE / 2)
    WIRES.append((MET3, net, x - SPINE / 2, y0 - SPINE / 2, x + SPINE / 2, y1 + SPINE / 2))


def label(layer, text, x, y, width, height, pin=True):
    if pin:
        box(PIN[layer], x, y, width, height)
    TOP.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def connect(net, x, ys, channel, rail):
    if net in rail:
        target = rail[net]
    else:
        target = channel.y[net]
        channel.tap(net, x)
    spine(net, x, min(ys + [target]), max(ys + [target]))


def clear(spines):
    for net, *a in spines:
        for layer, other, *b in WIRES:
            if layer != MET3:
                continue
            if net == other and abs(a[0] - b[0]) < 1e-6 and abs(a[2] - b[2]) < 1e-6:
                continue
            gap = 0.3 - 1e-6
            if a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap:
                return False
    return True


def settle(draw, step=0.05, limit=4.0):
    """Draws at the first shift to the right that keeps the new spines clear of those drawn."""
    global TRIAL
    shift = 0.0
    while True:
        TRIAL = []
        draw(shift)
        spines, TRIAL = TRIAL, None
        if clear(spines):
            break
        shift = round(shift + step, 3)
        if shift > limit:
            sys.exit(f"tia_core.py: no clear place within {limit} um for the spines of {spines[0][0]}")
    draw(shift)
    return shift


def check_wires():
    spacing = {MET2: 0.14, MET3: 0.3}
    for i, (layer, net, *a) in enumerate(WIRES):
        for other_layer, other_net, *b in WIRES[i + 1:]:
            if layer != other_layer or net == other_net:
                continue
            gap = spacing[layer] - 1e-6
            if a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap:
                sys.exit(f"tia_core.py: {net} and {other_net} touch on {layer}: {a} {b}")


# channel tracks between the nfet band and the pfet band

class Channel:
    def __init__(self, names):
        self.names = names
        self.y = {}
        self.reach = {name: [] for name in names}

    def place(self, bottom):
        for index, name in enumerate(self.names):
            self.y[name] = snap(bottom + TRACK_PITCH / 2 + index * TRACK_PITCH)
        return bottom + len(self.names) * TRACK_PITCH

    def tap(self, net, x):
        if TRIAL is None:
            self.reach[net].append(x)
        via2(x, self.y[net])

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                x0, x1 = min(xs) - 0.3, max(xs) + 0.3
                y = self.y[net]
                rect(MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)
                WIRES.append((MET2, net, x0, y - TRACK / 2, x1, y + TRACK / 2))


# mosfets

class Mos:
    """A generated mosfet placed with its origin at (x, y), its straps and gate bars drawn."""

    def __init__(self, model, w, l, nf):
        self.model = model
        self.polarity = "n" if "nfet" in model else "p"
        self.nf = int(nf)
        self.finger_w = round(round(w / nf / (2 * GRID)) * 2 * GRID, 3)
        self.l = l
        # gate contacts on the channel side only, one bar instead of two and so less gate
        # capacitance to the rails; the generator keeps both where the pitch is too tight
        side = {"topc": 0} if self.polarity == "p" else {"botc": 0}
        self.cell_name = GEN.request(model, w=self.finger_w, l=l, nf=int(nf), guard=0, **side)

    def fingers(self, count):
        return Mos(self.model, count * self.finger_w, self.l, count)

    def measure(self):
        cell = GEN.cells[self.cell_name]
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        diff = shapes(cell, (65, 20))[0]
        dy0, dy1 = diff[0][1], diff[1][1]
        self.strips, self.pads = [], {"top": [], "bottom": []}
        for (a, b) in shapes(cell, MET1):
            if a[1] <= dy0 + 0.05 and b[1] >= dy1 - 0.05:
                self.strips.append((a[0], b[0], a[1], b[1]))
            elif a[1] >= dy1:
                self.pads["top"].append((a[0], b[0], a[1], b[1]))
            else:
                self.pads["bottom"].append((a[0], b[0], a[1], b[1]))
        self.strips.sort()
        self.y0 -= BAR_SHIFT
        self.y1 += BAR_SHIFT
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0

    def draw(self, x, y, gate_x, channel, rail, gate, drain, source):
        x, y = snap(x), snap(y)
        add(gdstk.Reference(GEN.cells[self.cell_name], (x, y)))
        s0, s1 = self.strips[0][2] + y, self.strips[0][3] + y
        strap = min(1.0, max(0.3, (s1 - s0) / 4))
        middle = (s0 + s1) / 2
        offset = 0.1 + strap / 2
        # drain strap on the channel side
        inner = 1 if self.polarity == "n" else 0
        levels = {"S": (middle + offset, middle - offset)[inner], "D": (middle - offset, middle + offset)[inner]}
        nets = {"S": source, "D": drain}
        left = self.x0 + x

        # source and drain straps, spines every 5 um or so
        pairs = max(1, round(self.width / 5))
        spines = {"S": [], "D": []}
        for k in range(pairs):
            centre = left + (k + 0.5) * self.width / pairs
            spines["S"].append(snap(centre - 0.45))
            spines["D"].append(snap(centre + 0.45))
        for role in ("S", "D"):
            ys = levels[role]
            strips = self.strips[(0 if role == "S" else 1)::2]
            xs = [(strip[0] + strip[1]) / 2 + x for strip in strips]
            x_lo = min(xs + spines[role]) - 0.2
            x_hi = max(xs + spines[role]) + 0.2
            rect(MET2, x_lo, ys - strap / 2, x_hi, ys + strap / 2)
            for strip_x in xs:
                box(MET1, strip_x, ys, 0.32, min(strap, 0.5))
                box(VIA1, strip_x, ys, 0.15, 0.15)
            for spine_x in spines[role]:
                box(VIA2, spine_x, ys, 0.2, 0.2)
                connect(nets[role], spine_x, [ys], channel, rail)

        # gate bars, joined at gate_x left of the device
        # the bars stand off from the pads, because each drain strip end facing a bar
        # adds gate-drain capacitance, which the first stage multiplies
        bar_ys = []
        for side, pads in self.pads.items():
            if not pads:
                continue
            pad_y0 = min(p[2] for p in pads) + y
            pad_y1 = max(p[3] for p in pads) + y
            shift = BAR_SHIFT if side == "top" else -BAR_SHIFT
            bar_y0, bar_y1 = pad_y0 + shift, pad_y1 + shift
            for pad in pads:
                rect(MET1, pad[0] + x, pad_y0 + min(shift, 0), pad[1] + x, pad_y1 + max(shift, 0))
            bar_x1 = max(p[1] for p in pads) + x
            rect(MET1, gate_x - 0.16, bar_y0, bar_x1, bar_y1)
            bar_ys.append((bar_y0 + bar_y1) / 2)
        for bar_y in bar_ys:
            via1(gate_x, bar_y)
            via2(gate_x, bar_y)
        connect(gate, gate_x, bar_ys, channel, rail)



def pins(gate, drain, source):
    return {"gate": gate, "drain": drain, "source": source}


class Column:
    """An nfet below the channel and a pfet above it, each with its gate, drain and source nets."""

    def __init__(self, nfet=None, pfet=None, n=None, p=None):
        self.nfet, self.pfet = nfet, pfet
        self.nets = {"n": n, "p": p}


# passives

class Resistor:
    def __init__(self, model, l, dummies):
        self.cell_name = GEN.request(model, l=l, nx=3 if dummies else 1, guard=0)

    def measure(self):
        cell = GEN.cells[self.cell_name]
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        pads = sorted(shapes(cell, MET1), key=lambda b: (round(b[0][0], 2), b[0][1]))
        self.pads = [(pads[i], pads[i + 1]) for i in range(0, len(pads), 2)]
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0

    def draw(self, x, y, channel, rail, top, bottom):
        x, y = snap(x), snap(y)
        add(gdstk.Reference(GEN.cells[self.cell_name], (x, y)))
        middle = len(self.pads) // 2
        for index, (low, high) in enumerate(self.pads):
            centre = (low[0][0] + low[1][0]) / 2 + x
            if index == middle:
                ends = ((top, high, centre - 0.35), (bottom, low, centre + 0.35))
            else:
                ends = (("vss", high, centre), ("vss", low, centre))
            for net, pad, spine_x in ends:
                pad_y = snap((pad[0][1] + pad[1][1]) / 2 + y)
                rect(MET1, centre, pad_y - 0.16, spine_x, pad_y + 0.16)
                via1(spine_x, pad_y)
                via2(spine_x, pad_y)
                connect(net, spine_x, [pad_y], channel, rail)


class Mim:
    def __init__(self, w, l):
        self.cell_name = GEN.request(MIM, w=w, l=l)

    def measure(self):
        cell = GEN.cells[self.cell_name]
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        capm = shapes(cell, (89, 44))[0]
        plates = shapes(cell, MET4)
        self.top_plate = next(b for b in plates if b[0][0] <= capm[0][0] + 0.5)
        self.bottom_contact = next(b for b in plates if b[0][0] > capm[1][0])
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0

    def draw(self, x, y, channel, rail, top, bottom):
        x, y = snap(x), snap(y)
        add(gdstk.Reference(GEN.cells[self.cell_name], (x, y)))
        # unrelated metal3 keeps 1.34 um from the capacitor
        edge = self.y1 + 1.6
        plate = self.top_plate
        top_x = snap((plate[0][0] + plate[1][0]) / 2 + x)
        rect(MET4, top_x - 0.3, plate[1][1] + y - 0.5, top_x + 0.3, edge + y)
        via3(top_x, edge + y)
        contact = self.bottom_contact
        bottom_x = snap((contact[0][0] + contact[1][0]) / 2 + x)
        bottom_y = self.y1 - 0.2
        for net, spine_x, start in ((top, top_x, edge + y), (bottom, bottom_x, bottom_y + y)):
            connect(net, spine_x, [start], channel, rail)


# guard rings

def contacts(layer, size, pitch, x0, y0, x1, y1):
    nx = max(1, int((x1 - x0 - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - size) // pitch) + 1)
    ox = x0 + (x1 - x0 - (nx - 1) * pitch) / 2
    oy = y0 + (y1 - y0 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * pitch, oy + j * pitch, size, size)


def tap_ring(x0, y0, x1, y1, bottom, top, implant):
    sides = [(x0, y0, x1, y0 + bottom), (x0, y1 - top, x1, y1),
             (x0, y0 + bottom, x0 + RING, y1 - top), (x1 - RING, y0 + bottom, x1, y1 - top)]
    for index, (a, b, c, d) in enumerate(sides):
        rect(TAP, a, b, c, d)
        rect(LI, a, b, c, d)
        rect(MET1, a, b, c, d)
        rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        inset = 0.17 if index >= 2 else 0.0
        contacts(LICON, 0.17, 0.34, a + 0.12, b + 0.12 + inset, c - 0.12, d - 0.12 - inset)
        contacts(MCON, 0.17, 0.36, a + 0.12, b + 0.12 + inset, c - 0.12, d - 0.12 - inset)


def rail_stack(x0, x1, y):
    count = int((x1 - x0 - 1.0) // 2.0) + 1
    for i in range(count):
        x = x0 + 0.5 + i * 2.0 + ((x1 - x0 - 1.0) - (count - 1) * 2.0) / 2
        via1(x, y)
        via2(x, y)


# the core

def mos(subckt, name, models):
    entry = device(subckt, name, *models)
    p = entry["params"]
    return Mos(entry["model"], p["w"], p["l"], p.get("nf", 1))


def unit(name, gate, drain):
    device("tia_core", name, "tia_core_unit")
    return Column(mos("tia_core_unit", "xn", NFET), mos("tia_core_unit", "xp", PFET),
                  n=pins(gate, drain, "vss"), p=pins(gate, drain, "vdda"))


def inverter(nfet, pfet, gate, drain):
    return Column(mos("tia_core", nfet, NFET), mos("tia_core", pfet, PFET),
                  n=pins(gate, drain, "vss"), p=pins(gate, drain, "vdda"))


def build():
    # devices with their nets, sizes from the netlist
    clamp = Column(mos("tia_core", "xclamp", NFET), n=pins(gate="clamp", drain="clamp", source="va"))
    first = [unit("x1a", gate="vin", drain="v1"),
             unit("x1b", gate="vin", drain="v1"),
             unit("xreplica", gate="vrep_gate", drain="vrep"),
             unit("x1c", gate="vin", drain="v1"),
             unit("x1d", gate="vin", drain="v1")]
    edge = first[0]
    dummy, dummy_right = (Column(edge.nfet.fingers(1), edge.pfet.fingers(min(4, edge.pfet.nf)),
                                 n=pins("vss", "vss", "vss"), p=pins("vdda", "vdda", "vdda"))
                          for _ in range(2))
    second = inverter("xn2", "xp2", gate="v1", drain="v2")
    drive = inverter("xna", "xpa", gate="ga", drain="va")
    load = inverter("xnl", "xpl", gate="va", drain="va")
    third = inverter("xn3", "xp3", gate="v2", drain="vo")
    rf1 = Resistor(RES_WIDE, device("tia_core", "xrf1", RES_WIDE)["params"]["l"], dummies=True)
    rf3 = Resistor(RES_WIDE, device("tia_core", "xrf3", RES_WIDE)["params"]["l"], dummies=True)
    ra = Resistor(RES_NARROW, device("tia_core", "xra", RES_NARROW)["params"]["l"], dummies=False)
    cf = Mim(**{k: device("tia_core", "xcf", MIM)["params"][k] for k in ("w", "l")})
    ca = Mim(**{k: device("tia_core", "xca", MIM)["params"][k] for k in ("w", "l")})
    check_all_placed()

    # a later stage's pfet with an even finger count is drawn as two halves, one above the other
    stages = [second, third, drive, load]
    folded = [column for column in stages if column.pfet.nf % 2 == 0]
    for column in folded:
        column.pfet = column.pfet.fingers(column.pfet.nf // 2)

    GEN.run()
    row = [dummy, *first, dummy_right]
    columns = [clamp, *row, *stages]
    passives = [rf1, rf3, ra, cf, ca]
    for column in columns:
        for mosfet in (column.nfet, column.pfet):
            if mosfet:
                mosfet.measure()
    for passive in passives:
        passive.measure()

    # vertical plan
    n_height = max([c.nfet.height for c in columns if c.nfet]
                   + [rf3.y1 - rf3.y0, ra.y1 - ra.y0, ca.height + 1.2, cf.height + 1.2])
    p_height = max(c.pfet.height for c in columns if c.pfet)
    vss_y = RAIL / 2
    n_top = RAIL + 0.8 + n_height
    channel = Channel(["vin", "clamp", "fb", "va", "ga", "v1", "vrep_gate", "vrep", "v2", "vo"])
    channel_bottom = n_top + 0.8 + RING + 0.3
    channel_top = channel.place(channel_bottom) + 0.3
    p_bottom = channel_top + RING + 0.18 + 0.8 + 0.5
    p_top = p_bottom + p_height
    upper_bottom = p_top + 0.8
    if folded:
        p_top = upper_bottom + max(c.pfet.height for c in folded)
    vdda_y = p_top + 0.8 + RAIL / 2
    rail = {"vss": vss_y, "vdda": vdda_y}

    # a slot starts at the ring's outer edge, the gate spine 1.1 um in and the device 2.3 um in
    def place(column, key, slot, gate_x=None, bottom=p_bottom):
        mosfet = column.nfet if key == "n" else column.pfet
        origin_y = (n_top - mosfet.y1) if key == "n" else (bottom - mosfet.y0)

        def draw(shift):
            origin_x = slot + shift + 2.3 - mosfet.x0
            mosfet.draw(origin_x, origin_y, gate_x or slot + shift + 1.1, channel, rail, **column.nets[key])

        return slot + settle(draw) + 2.5 + mosfet.width

    def place_passive(passive, x, y, **nets):
        shift = settle(lambda s: passive.draw(x + s - passive.x0, y - passive.y0, channel, rail, **nets))
        return x + shift + passive.width

    # input edge: rf1 across the channel, its fb end low, beside the first stage
    edge_x = 0.45
    x = 1.5
    rf1_y = (channel_bottom + channel_top) / 2 - (rf1.y0 + rf1.y1) / 2
    rf1.draw(x - rf1.x0, rf1_y, channel, rail, top="vo", bottom="fb")
    ring_x0 = x + rf1.width + 1.2
    for net in ("vin", "clamp", "fb"):
        channel.reach[net].append(edge_x)

    # first-stage pfets in a row, a dummy at each end
    x = ring_x0
    for column in row:
        column.gate_x = x + 1.1
        x = place(column, "p", x)
    row_right = x

    # replica strap: gate to drain
    strap_x = first[2].gate_x + 0.8
    channel.tap("vrep_gate", strap_x)
    channel.tap("vrep", strap_x)
    spine("vrep", strap_x, channel.y["vrep_gate"], channel.y["vrep"])

    # under the row: cf, the clamp, then the first-stage nfets in the same order as their pfets
    # unrelated metal3 keeps 1.34 um from the capacitor, so the clamp slot starts 0.6 um past it
    x = place_passive(cf, ring_x0 + 1.1, RAIL + 1.5, top="vo", bottom="fb") + 0.6
    x = place(clamp, "n", x)
    for column in row:
        x = place(column, "n", x)
    x = max(x, row_right)

    # later stages, rf3 under the third stage's pfet, ra and ca under the driver's
    for column in stages:
        p_end = place(column, "p", x)
        if column in folded:
            place(column, "p", p_end - 2.5 - column.pfet.width, bottom=upper_bottom)
        n_end = place(column, "n", x, gate_x=x + 1.1)
        if column is third:
            n_end = place_passive(rf3, n_end + 0.3, n_top - rf3.height, top="v2", bottom="vo") + 0.2
        if column is drive:
            ca_x = place_passive(ra, n_end + 0.3, n_top - ra.height, top="v2", bottom="ga") + 1.5
            n_end = place_passive(ca, ca_x, RAIL + 1.5, top="ga", bottom="vss") + 1.0
        x = max(p_end, n_end)
    right = x + RING

    # guard rings and rails
    tap_ring(ring_x0, 0, right, n_top + 0.8 + RING, RAIL, RING, PSDM)
    rail_stack(ring_x0, right, vss_y)
    rect(MET3, 0, 0, right, RAIL)
    WIRES.append((MET3, "vss", 0, 0, right, RAIL))
    p_ring_y0 = p_bottom - 0.8 - RING
    tap_ring(ring_x0, p_ring_y0, right, vdda_y + RAIL / 2, RING, RAIL, NSDM)
    rect(NWELL, ring_x0 - 0.18, p_ring_y0 - 0.18, right + 0.18, vdda_y + RAIL / 2 + 0.18)
    rail_stack(ring_x0, right, vdda_y)
    rect(MET3, ring_x0, vdda_y - RAIL / 2, right, vdda_y + RAIL / 2)
    WIRES.append((MET3, "vdda", ring_x0, vdda_y - RAIL / 2, right, vdda_y + RAIL / 2))

    channel.draw()
    check_wires()

    # ports
    for net in ("vin", "fb", "clamp"):
        label(MET2, net, edge_x, channel.y[net], 0.3, TRACK)
    for net in ("vo", "vrep"):
        xs = channel.reach[net]
        label(MET2, net, (min(xs) + max(xs)) / 2, channel.y[net], 0.3, TRACK)
    for net in ("v1", "v2", "va", "ga"):
        xs = channel.reach[net]
        label(MET2, net, (min(xs) + max(xs)) / 2, channel.y[net], 0.3, TRACK, pin=False)
    label(MET3, "vss", right / 2, vss_y, 1.0, RAIL)
    label(MET3, "vdda", (ring_x0 + right) / 2, vdda_y, 1.0, RAIL)

    # a folded pfet leaves its whole-size cell unused, so only the cells drawn are written
    library = gdstk.Library("tia_core", unit=1e-6, precision=1e-9)
    library.add(TOP, *TOP.dependencies(True))
    library.write_gds(str(OUT / "tia_core.gds"))
    (x0, y0), (x1, y1) = TOP.bounding_box()
    print(f"tia_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {OUT / 'tia_core.gds'}")


if __name__ == "__main__":
    build()
