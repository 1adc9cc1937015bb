"""Draws tia_core, as spice/tia_core.spice describes it, into build/layout/tia_core.gds.

Every contact, via and wire is sized from the operating-point currents in
layout/tia_core_currents.csv (ff_hot, both ranges), and the script fails when any of them carries
more than the kit's average-current limit.
"""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "tia_core.spice"
CURRENTS = ROOT / "layout" / "tia_core_currents.csv"
OUT = ROOT / "build" / "layout"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

NWELL = (64, 20)
DIFF = (65, 20)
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
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

GRID = 0.005
SPINE = 0.4
TRACK = 0.4
TRACK_GAP = 0.4
RING = 0.5
RAIL = 1.0
BAR_SHIFT = 0.5
GROUP_GAP = 2.0

# average-current limits of the kit's technology LEF at 90 C, mA a via and mA per um of width
LIMIT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48,
         "met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}
# spines are added until each carries at most this much
SPINE_SHARE = 2.0

NFET = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
PFET = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
RES_WIDE = "sky130_fd_pr__res_high_po_1p41"
RES_NARROW = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value, step=0.01):
    return round(math.ceil(value / step - 1e-9) * step, 3)


def fail(message):
    sys.exit(f"tia_core.py: {message}")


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
        fail(f"{subckt}.{name} is placed here but missing from {NETLIST.name}")
    if entry["model"] not in models:
        fail(f"{subckt}.{name} is {entry['model']} in the netlist, drawn as {' or '.join(models)}")
    PLACED.add((subckt, name))
    return entry


def check_all_placed():
    missing = [f"{s}.{n}" for s in ("tia_core", "tia_core_unit") for n in NETS.get(s, {})
               if (s, n) not in PLACED]
    if missing:
        fail(f"netlist devices not drawn: {' '.join(missing)}")


# operating-point currents, mA in the low and the high range

# each range dark and with the absolute maximum average input
CASES = ("low_dark", "high_dark", "low_lit", "high_lit")


def read_currents():
    if not CURRENTS.is_file():
        fail(f"{CURRENTS.name} is missing, run layout/currents.py")
    rows = [line for line in CURRENTS.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(rows)
    missing = [f"{case}_ma" for case in CASES if f"{case}_ma" not in (reader.fieldnames or [])]
    if missing:
        fail(f"{CURRENTS.name} has no column {' '.join(missing)}, run layout/currents.py")
    table = {row["device"]: tuple(float(row[f"{case}_ma"]) for case in CASES) for row in reader}
    expected = set()
    for name, entry in NETS["tia_core"].items():
        if entry["model"] == "tia_core_unit":
            expected |= {f"{name}.{inner}" for inner in NETS["tia_core_unit"]}
        elif entry["model"] != MIM:
            expected.add(name)
    stale = sorted(expected - set(table))
    if stale:
        fail(f"{CURRENTS.name} has no current for {' '.join(stale)}, run layout/currents.py")
    return table


CURRENT = {}


def worst(flows):
    return max(abs(value) for value in flows)


def scaled(flows, factor):
    return tuple(value * factor for value in flows)


def mos_flows(key, polarity, role):
    """Current that a terminal pushes into its net, in each range."""
    sign = {("n", "D"): -1, ("n", "S"): 1, ("p", "S"): -1, ("p", "D"): 1}[(polarity, role)]
    return scaled(CURRENT[key], sign)


ZERO = (0.0,) * len(CASES)


# current-density ledger

class Ledger:
    def __init__(self):
        self.rows = []

    def via(self, kind, where, current, count):
        if S.trial is None:
            self.rows.append((kind, where, current / count, "mA a via"))

    def wire(self, layer, where, current, width):
        if S.trial is None:
            self.rows.append((layer, where, current / width, "mA/um"))

    def report(self):
        print("current density at ff_hot, worst of both ranges, dark and with 100 uA in:")
        failures = []
        for kind in LIMIT:
            rows = [row for row in self.rows if row[0] == kind]
            if not rows:
                print(f"  {kind:5s} carries no operating current (capacitor plates only)")
                continue
            _, where, value, unit = max(rows, key=lambda row: row[2])
            print(f"  {kind:5s} {value:6.3f} {unit:9s} limit {LIMIT[kind]:5.2f}  ({where})")
            failures += [row for row in rows if row[2] > LIMIT[kind] + 1e-9]
        if failures:
            lines = "\n".join(f"  {kind} {value:.3f} {unit} at {where}, limit {LIMIT[kind]}"
                              for kind, where, value, unit in failures)
            fail(f"{len(failures)} contacts, vias or wires above the kit's current limit:\n{lines}")


# device cells from magic

class Generator:
    def __init__(self):
        self.requests = {}
        self.cells = None

    def request(self, model, **params):
        name = model.replace("sky130_fd_pr__", "") + "_" + "_".join(
            f"{k}{v:g}".replace(".", "p") if not isinstance(v, str) else f"{k}{v}".replace("+", "b").replace("-", "t")
            for k, v in sorted(params.items()))
        self.requests[name] = (model, params)
        return name

    def run(self):
        if self.cells is not None and set(self.cells) == set(self.requests):
            return
        OUT.mkdir(parents=True, exist_ok=True)
        lines = ["proc make {name kind params} {",
                 "    set p [dict merge [sky130::${kind}_defaults] $params]",
                 "    load $name -silent",
                 "    box values 0 0 0 0",
                 "    sky130::${kind}_draw $p",
                 "    gds write $name.gds",
                 "}"]
        for name, (model, params) in sorted(self.requests.items()):
            values = " ".join(f"{k} {v:g}" if not isinstance(v, str) else f"{k} {v}" for k, v in params.items())
            lines.append(f"make {name} {model} {{{values}}}")
        lines.append("quit -noprompt")
        script = OUT / "devices.tcl"
        script.write_text("\n".join(lines) + "\n")
        rc = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                             cwd=OUT, capture_output=True, text=True)
        if run.returncode != 0:
            fail(f"magic failed\n{run.stdout}\n{run.stderr}")
        self.cells = {}
        for name in self.requests:
            source = gdstk.read_gds(str(OUT / f"{name}.gds"))
            self.cells[name] = next(c for c in source.top_level() if c.name == name)


GEN = Generator()


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def inside(point, bounds):
    (x0, y0), (x1, y1) = bounds
    return x0 - 1e-6 <= point[0] <= x1 + 1e-6 and y0 - 1e-6 <= point[1] <= y1 + 1e-6


def count_in(cell, layer, bounds):
    return sum(1 for (a, b) in shapes(cell, layer)
               if inside(((a[0] + b[0]) / 2, (a[1] + b[1]) / 2), bounds))


# drawing state, rebuilt on every pass

class State:
    def __init__(self, sizes):
        self.top = gdstk.Cell("tia_core")
        self.wires = []
        self.trial = None
        self.ledger = Ledger()
        self.sizes = sizes
        self.needs = {}

    def need(self, key, value):
        self.needs[key] = max(self.needs.get(key, 0.0), value)


S = None


def add(element):
    if S.trial is None:
        S.top.add(element)


def rect(layer, x0, y0, x1, y1):
    add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                        (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def box(layer, x, y, width, height):
    x, y = snap(x), snap(y)
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via1(x, y, count=1):
    height = 0.32 * count
    box(MET1, x, y, 0.32, height)
    box(MET2, x, y, 0.32, height)
    for k in range(count):
        box(VIA1, x, snap(y) - height / 2 + 0.16 + 0.32 * k, 0.15, 0.15)


def via2(x, y, count=1):
    height = 0.4 * count
    box(MET2, x, y, 0.4, height)
    box(MET3, x, y, 0.4, height)
    for k in range(count):
        box(VIA2, x, snap(y) - height / 2 + 0.2 + 0.4 * k, 0.2, 0.2)


def via3(x, y):
    box(MET3, x, y, 0.4, 0.4)
    box(VIA3, x, y, 0.2, 0.2)
    box(MET4, x, y, 0.4, 0.4)


def vias_for(current, kind):
    return max(1, math.ceil(current / LIMIT[kind] - 1e-9))


def spine(net, x, y0, y1, current=0.0, below=SPINE / 2, above=SPINE / 2):
    y0, y1 = min(y0, y1) - below, max(y0, y1) + above
    if S.trial is not None:
        S.trial.append((net, x - SPINE / 2, y0, x + SPINE / 2, y1))
        return
    rect(MET3, x - SPINE / 2, y0, x + SPINE / 2, y1)
    S.wires.append((MET3, net, x - SPINE / 2, y0, x + SPINE / 2, y1))
    if current:
        S.ledger.wire("met3", f"{net} spine at x={x:.2f}", current, SPINE)


def label(layer, text, x, y, width, height, pin=True):
    if pin:
        box(PIN[layer], x, y, width, height)
    S.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def connect(net, x, ys, flows=ZERO, spine_current=None):
    """A met3 spine from the given heights to the net's rail or channel track."""
    if net in S.rails:
        rail = S.rails[net]
        target = rail.y
        rail.tap(x, flows)
        reach = SPINE / 2
    else:
        target = S.channel.y[net]
        S.channel.tap(net, x, flows)
        reach = max(SPINE / 2, S.channel.width[net] / 2)
    current = worst(flows) if spine_current is None else spine_current
    low, high = min(ys + [target]), max(ys + [target])
    spine(net, x, low, high, current, reach if low == target else SPINE / 2, reach if high == target else SPINE / 2)


def clear(spines):
    for net, *a in spines:
        for layer, other, *b in S.wires:
            if layer != MET3:
                continue
            if net == other and (abs(a[0] - b[0]) < 1e-6 and abs(a[2] - b[2]) < 1e-6
                                 or a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]):
                continue
            gap = 0.3 - 1e-6
            if a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap:
                return False
    return True


def settle(draw, step=0.05, limit=4.0):
    """Draws at the first shift to the right that keeps the new spines clear of those drawn."""
    shift = 0.0
    while True:
        S.trial = []
        draw(shift)
        spines, S.trial = S.trial, None
        if clear(spines):
            break
        shift = round(shift + step, 3)
        if shift > limit:
            fail(f"no clear place within {limit} um for the spines of {spines[0][0]}")
    draw(shift)
    return shift


def check_wires():
    spacing = {MET2: 0.14, MET3: 0.3}
    for i, (layer, net, *a) in enumerate(S.wires):
        for other_layer, other_net, *b in S.wires[i + 1:]:
            if layer != other_layer or net == other_net:
                continue
            gap = spacing[layer] - 1e-6
            if a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap:
                fail(f"{net} and {other_net} touch on {layer}: {a} {b}")


# tracks and rails

def worst_run(taps):
    """Largest current along a wire fed at the given points, the sum of all taps leaving at its port."""
    worst_current, where = 0.0, None
    for index in range(len(CASES)):
        running = 0.0
        for x, flows in sorted(taps, key=lambda tap: tap[0]):
            running += flows[index]
            if abs(running) > worst_current:
                worst_current, where = abs(running), x
    return worst_current, where


class Channel:
    """Met2 tracks between the nfet band and the pfet band, each as wide as its current needs."""

    def __init__(self, names):
        self.names = names
        self.y = {}
        self.width = {name: max(TRACK, S.sizes.get(("track", name), 0.0)) for name in names}
        self.taps = {name: {} for name in names}
        self.reach = {name: [] for name in names}
        self.ports = {}

    def place(self, bottom):
        y = bottom + TRACK_GAP / 2
        for name in self.names:
            self.y[name] = snap(y + self.width[name] / 2)
            y += self.width[name] + TRACK_GAP
        return y - TRACK_GAP / 2

    def tap(self, net, x, flows=ZERO):
        if S.trial is None:
            self.reach[net].append(x)
            old = self.taps[net].get(round(x, 3), ZERO)
            self.taps[net][round(x, 3)] = tuple(a + b for a, b in zip(old, flows))

    def port(self, net, x):
        self.reach[net].append(x)
        self.ports[net] = x

    def draw(self):
        for net, xs in self.reach.items():
            if not xs:
                continue
            width = self.width[net]
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            y = self.y[net]
            rect(MET2, x0, y - width / 2, x1, y + width / 2)
            S.wires.append((MET2, net, x0, y - width / 2, x1, y + width / 2))

            # taps: a via2 stack each, as many vias as its own current needs
            taps = [(x, flows) for x, flows in self.taps[net].items()]
            for x, flows in taps:
                count = vias_for(worst(flows), "via2")
                fit = max(1, int((width + 1e-6) // 0.4))
                S.need(("track", net), 0.4 * count)
                via2(x, y, min(count, fit))
                S.ledger.via("via2", f"{net} track tap at x={x:.2f}", worst(flows), min(count, fit))
            if net in self.ports:
                balance = tuple(-sum(f[i] for _, f in taps) for i in range(len(CASES)))
                taps.append((self.ports[net], balance))
            current, where = worst_run(taps)
            S.need(("track", net), current / LIMIT["met2"])
            S.ledger.wire("met2", f"{net} track near x={where}", current, width)


class Rail:
    """A met3 supply rail, its pin in the middle."""

    def __init__(self, net, y, x0, x1):
        self.net, self.y, self.x0, self.x1 = net, y, x0, x1
        self.width = max(RAIL, S.sizes.get(("rail", net), 0.0))
        self.taps = []

    def tap(self, x, flows):
        if S.trial is None:
            self.taps.append((x, flows))

    def draw(self):
        rect(MET3, self.x0, self.y - self.width / 2, self.x1, self.y + self.width / 2)
        S.wires.append((MET3, self.net, self.x0, self.y - self.width / 2, self.x1, self.y + self.width / 2))
        middle = (self.x0 + self.x1) / 2
        balance = tuple(-sum(f[i] for _, f in self.taps) for i in range(len(CASES)))
        # sized for a feed at its middle pin or at either end, wherever the top feeds it
        current, where = max((worst_run(self.taps + [(feed, balance)]) for feed in (self.x0, middle, self.x1)),
                             key=lambda run: run[0])
        S.need(("rail", self.net), current / LIMIT["met3"])
        S.ledger.wire("met3", f"{self.net} rail near x={where:.1f}", current, self.width)
        label(MET3, self.net, middle, self.y, 1.0, self.width)


# mosfets

class Mos:
    """A generated mosfet: its straps, vias and gate bars, drawn around the cell."""

    def __init__(self, model, w, l, nf, key, coverage=None):
        self.model = model
        self.key = key
        self.polarity = "n" if "nfet" in model else "p"
        self.nf = int(nf)
        self.finger_w = round(round(w / nf / (2 * GRID)) * 2 * GRID, 3)
        self.l = l
        self.coverage = coverage
        # gate contacts on the channel side only, one bar instead of two and so less gate
        # capacitance to the rails; the generator keeps both where the pitch is too tight
        side = {"topc": 0} if self.polarity == "p" else {"botc": 0}
        if coverage:
            side.update(viasrc=coverage[0], viadrn=coverage[1])
        self.cell_name = GEN.request(model, w=self.finger_w, l=l, nf=int(nf), guard=0, **side)

    def fingers(self, count, key=None):
        return Mos(self.model, count * self.finger_w, self.l, count, key, self.coverage)

    def measure(self):
        cell = GEN.cells[self.cell_name]
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        diff = shapes(cell, DIFF)[0]
        dy0, dy1 = diff[0][1], diff[1][1]
        self.span = (dy0, dy1)
        self.strips, self.pads = [], {"top": [], "bottom": []}
        for (a, b) in shapes(cell, MET1):
            if a[1] >= dy1 - 1e-6:
                self.pads["top"].append((a[0], b[0], a[1], b[1]))
            elif b[1] <= dy0 + 1e-6:
                self.pads["bottom"].append((a[0], b[0], a[1], b[1]))
            else:
                mcons = count_in(cell, MCON, ((a[0], a[1]), (b[0], b[1])))
                self.strips.append((a[0], b[0], a[1], b[1], mcons))
        self.strips.sort()
        if len(self.strips) != self.nf + 1:
            fail(f"{self.cell_name} shows {len(self.strips)} source and drain strips for {self.nf} fingers")
        self.y0 -= BAR_SHIFT
        self.y1 += BAR_SHIFT
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0

    def strip_current(self, index, current):
        if self.nf == 1:
            return current
        return current / self.nf * (1 if index in (0, self.nf) else 2)

    def draw(self, x, y, gate_x, spines, nets, current, narrow=False):
        """Draws the device with its origin at (x, y) and returns the height of each role's strap
        and of its gate bars."""
        x, y = snap(x), snap(y)
        add(gdstk.Reference(GEN.cells[self.cell_name], (x, y)))
        name = self.key or self.cell_name
        s0, s1 = self.span[0] + y, self.span[1] + y
        middle = (s0 + s1) / 2
        roles = {"S": 0, "D": 1}

        # strap heights from the vias and the current that each strap carries
        heights = {}
        for role, first in roles.items():
            strips = [(i, strip) for i, strip in enumerate(self.strips) if i % 2 == first]
            strip_max = max(self.strip_current(i, current) for i, _ in strips)
            share = current / len(spines[role])
            taps = [((strip[0] + strip[1]) / 2 + x, (self.strip_current(i, current),) * len(CASES)) for i, strip in strips]
            taps += [(spine_x, (-share,) * len(CASES)) for spine_x in spines[role]]
            along, _ = worst_run(taps)
            default = 0.3 if narrow else min(1.0, max(0.3, (s1 - s0) / 4))
            heights[role] = snap_up(max(default, 0.32 * vias_for(strip_max, "via1"),
                                        0.4 * vias_for(share, "via2"), along / LIMIT["met2"]))
        # a strap may overhang its strips by 0.6 um on the side away from the other strap
        room = (s1 - s0 - 0.2) / 2 + 0.6
        if max(heights.values()) > room + 1e-6:
            fail(f"{name} needs straps of {max(heights.values()):.2f} um, its strips leave {room:.2f} um")

        # drain strap on the channel side, or each strap over its own strips' metal
        inner = 1 if self.polarity == "n" else 0
        levels = {}
        for role, first in roles.items():
            if self.coverage:
                metal = [s for i, s in enumerate(self.strips) if i % 2 == first]
                levels[role] = (min(s[2] for s in metal) + max(s[3] for s in metal)) / 2 + y
            else:
                offset = 0.1 + heights[role] / 2
                toward = (role == "D") == bool(inner)
                levels[role] = middle + offset if toward else middle - offset

        for role, first in roles.items():
            strap = heights[role]
            level = levels[role]
            strips = [(i, strip) for i, strip in enumerate(self.strips) if i % 2 == first]
            xs = [(strip[0] + strip[1]) / 2 + x for _, strip in strips]
            x_lo = min(xs + spines[role]) - 0.2
            x_hi = max(xs + spines[role]) + 0.2
            rect(MET2, x_lo, level - strap / 2, x_hi, level + strap / 2)
            share = current / len(spines[role])
            taps = [(strip_x, (self.strip_current(i, current),) * len(CASES)) for strip_x, (i, _) in zip(xs, strips)]
            taps += [(spine_x, (-share,) * len(CASES)) for spine_x in spines[role]]
            along, _ = worst_run(taps)
            S.ledger.wire("met2", f"{name} {role} strap", along, strap)
            for (i, strip), strip_x in zip(strips, xs):
                strip_current = self.strip_current(i, current)
                low = max(level - strap / 2, strip[2] + y)
                high = min(level + strap / 2, strip[3] + y)
                count = max(1, min(vias_for(strip_current, "via1"), int((high - low + 1e-6) // 0.32)))
                via1(strip_x, (low + high) / 2, count)
                S.ledger.via("via1", f"{name} {role} strip", strip_current, count)
                S.ledger.via("mcon", f"{name} {role} strip", strip_current, max(1, strip[4]))

                # the strip's own current reaches met2 only at its via column
                metal0, metal1 = strip[2] + y, strip[3] + y
                column0, column1 = (low + high) / 2 - 0.16 * count, (low + high) / 2 + 0.16 * count
                overhang = max(column0 - metal0, metal1 - column1, 0.0)
                S.ledger.wire("met1", f"{name} {role} strip", strip_current * overhang / (metal1 - metal0),
                              strip[1] - strip[0])
            for spine_x in spines[role]:
                vias = min(vias_for(share, "via2"), int((strap + 1e-6) // 0.4))
                box(MET2, spine_x, level, 0.4, strap)
                via2(spine_x, level, max(1, vias))
                S.ledger.via("via2", f"{name} {role} spine", share, max(1, vias))

        return levels, self.draw_gate(x, y, gate_x)

    def draw_gate(self, x, y, gate_x):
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
        return bar_ys


def pins(gate, drain, source):
    return {"gate": gate, "drain": drain, "source": source}


class Column:
    """An nfet below the channel and a pfet above it, centred on one another, whose source and
    drain spines share their positions, so that drains on one net meet on their spine."""

    def __init__(self, nfet=None, pfet=None, n=None, p=None, narrow=False):
        self.nfet, self.pfet = nfet, pfet
        self.nets = {"n": n, "p": p}
        self.folded = False
        self.narrow = narrow

    def fold(self):
        if self.pfet and self.pfet.nf % 2 == 0 and self.pfet.nf > 2:
            self.pfet = self.pfet.fingers(self.pfet.nf // 2, self.pfet.key)
            self.folded = True

    def devices(self):
        return [m for m in (self.nfet, self.pfet) if m]

    @property
    def width(self):
        pairs, pitch = self.pairs()
        return max([m.width for m in self.devices()] + [(pairs - 1) * pitch + 1.7])

    def pairs(self):
        currents = self.currents()
        pairs = max(1, math.ceil(max(currents.values()) / SPINE_SHARE - 1e-9))
        narrowest = min(m.width for m in self.devices())
        pairs = max(pairs, round(narrowest / 5))
        for key, mosfet in (("n", self.nfet), ("p", self.pfet)):
            if mosfet:
                half = currents[key] / (2 if key == "p" and self.folded else 1)
                stack = max(1, int(((mosfet.span[1] - mosfet.span[0] - 0.2) / 2 + 0.6 + 1e-6) // 0.4))
                pairs = max(pairs, math.ceil(half / (LIMIT["via2"] * stack) - 1e-9))
        return pairs, max(1.8, min(5.0, narrowest / pairs))

    def currents(self):
        return {key: worst(CURRENT[m.key]) for key, m in (("n", self.nfet), ("p", self.pfet)) if m}

    def spines(self, centre):
        pairs, pitch = self.pairs()
        centres = [centre + (k - (pairs - 1) / 2) * pitch for k in range(pairs)]
        return {"S": [snap(c - 0.45) for c in centres], "D": [snap(c + 0.45) for c in centres]}

    def draw(self, slot, layout):
        """Draws the column in the slot starting at the ring's edge and returns its right end."""

        def draw(shift):
            left = slot + shift + 2.3
            centre = left + self.width / 2
            gate_x = slot + shift + 1.1
            spines = self.spines(centre)
            self.origins = {}
            for key, mosfet in (("n", self.nfet), ("p", self.pfet)):
                if not mosfet:
                    continue
                nets = self.nets[key]
                total = worst(CURRENT[mosfet.key])
                halves = 2 if (key == "p" and self.folded) else 1
                bottoms = [layout.n_top - mosfet.y1] if key == "n" else \
                    [layout.p_bottom - mosfet.y0] + ([layout.upper_bottom - mosfet.y0] if halves == 2 else [])
                levels, bars = {"S": [], "D": []}, []
                origin_x = centre - mosfet.width / 2 - mosfet.x0
                for origin_y in bottoms:
                    level, bar = mosfet.draw(origin_x, origin_y, gate_x, spines, nets, total / halves,
                                             self.narrow)
                    for role in level:
                        levels[role].append(level[role])
                    bars += bar
                self.origins[key] = snap(origin_x) + mosfet.x0 + mosfet.width / 2
                for role, net in (("S", nets["source"]), ("D", nets["drain"])):
                    flows = scaled(mos_flows(mosfet.key, key, role), 1 / len(spines[role]))
                    for spine_x in spines[role]:
                        connect(net, spine_x, levels[role], flows, total / len(spines[role]))
                connect(nets["gate"], gate_x, bars)
            return left + self.width

        shift = settle(draw)
        self.slot = slot + shift
        return slot + shift + 2.5 + self.width


# passives

class Resistor:
    def __init__(self, name, model, dummies):
        entry = device("tia_core", name, model)
        self.name = name
        self.nodes = entry["nodes"][:2]
        self.cell_name = GEN.request(model, l=entry["params"]["l"], nx=3 if dummies else 1, guard=0)

    def measure(self):
        cell = GEN.cells[self.cell_name]
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        pads = sorted(shapes(cell, MET1), key=lambda b: (round(b[0][0], 2), b[0][1]))
        self.pads = [(pads[i], pads[i + 1]) for i in range(0, len(pads), 2)]
        self.mcons = [min(count_in(cell, MCON, pad) for pad in pair) for pair in self.pads]
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0

    def draw(self, x, y, top, bottom, ring=None):
        """Draws the resistor with its origin at (x, y), top and bottom naming the nets of its ends.
        With ring, the heights of a tap ring's lower and upper sides, the dummies end on the ring."""
        x, y = snap(x), snap(y)
        add(gdstk.Reference(GEN.cells[self.cell_name], (x, y)))
        flows = scaled(CURRENT[self.name], 1)
        current = worst(flows)
        # the netlist's first node loses the current that runs from it to the second
        into = {self.nodes[0]: scaled(flows, -1), self.nodes[1]: flows}
        middle = len(self.pads) // 2
        for index, (low, high) in enumerate(self.pads):
            centre = (low[0][0] + low[1][0]) / 2 + x
            if index == middle:
                ends = ((top, high, centre - 0.35, into[top], current),
                        (bottom, low, centre + 0.35, into[bottom], current))
            else:
                ends = (("vss", high, centre, ZERO, 0.0), ("vss", low, centre, ZERO, 0.0))
            for net, pad, spine_x, flow, amps in ends:
                pad_y = snap((pad[0][1] + pad[1][1]) / 2 + y)
                if ring and index != middle:
                    side = ring[0] if pad is low else ring[1]
                    rect(MET1, centre - 0.25, pad_y, centre + 0.25, side)
                    continue
                one, two = vias_for(amps, "via1"), vias_for(amps, "via2")
                bridge = max(0.32 * one, 0.32)
                rect(MET1, centre, pad_y - bridge / 2, spine_x, pad_y + bridge / 2)
                via1(spine_x, pad_y, one)
                via2(spine_x, pad_y, two)
                if amps:
                    S.ledger.via("mcon", f"{self.name} head", amps, self.mcons[index])
                    S.ledger.via("via1", f"{self.name} head", amps, one)
                    S.ledger.via("via2", f"{self.name} head", amps, two)
                    S.ledger.wire("met1", f"{self.name} head bridge", amps, bridge)
                connect(net, spine_x, [pad_y], flow)


class Mim:
    def __init__(self, name):
        entry = device("tia_core", name, MIM)
        self.nodes = entry["nodes"][:2]
        self.cell_name = GEN.request(MIM, **{k: entry["params"][k] for k in ("w", "l")})

    def measure(self):
        cell = GEN.cells[self.cell_name]
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        capm = shapes(cell, CAPM)[0]
        plates = shapes(cell, MET4)
        self.top_plate = next(b for b in plates if b[0][0] <= capm[0][0] + 0.5)
        self.bottom_contact = next(b for b in plates if b[0][0] > capm[1][0])
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0

    def draw(self, x, y):
        """The netlist's first node is the top plate, as the kit's LVS takes it."""
        top, bottom = self.nodes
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
            connect(net, spine_x, [start])


# guard rings

def contacts(layer, size, pitch, x0, y0, x1, y1):
    nx = max(1, int((x1 - x0 - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - size) // pitch) + 1)
    # the first contact on the grid, so that snapping keeps every pitch
    ox = snap(x0 + (x1 - x0 - (nx - 1) * pitch) / 2)
    oy = snap(y0 + (y1 - y0 - (ny - 1) * pitch) / 2)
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

def mos(subckt, name, models, key=None, coverage=None):
    entry = device(subckt, name, *models)
    p = entry["params"]
    return Mos(entry["model"], p["w"], p["l"], p.get("nf", 1), key or name, coverage)


def unit(name, gate, drain):
    device("tia_core", name, "tia_core_unit")
    return Column(mos("tia_core_unit", "xn", NFET, f"{name}.xn"), mos("tia_core_unit", "xp", PFET, f"{name}.xp"),
                  n=pins(gate, drain, "vss"), p=pins(gate, drain, "vdda"))


def inverter(nfet, pfet, gate, drain):
    return Column(mos("tia_core", nfet, NFET), mos("tia_core", pfet, PFET),
                  n=pins(gate, drain, "vss"), p=pins(gate, drain, "vdda"))


def devices():
    d = {}
    # the clamp's source metal lies at the foot of its strips and its drain metal at their head,
    # so that the two do not face each other along the whole strip (clamp to va capacitance)
    d["clamp"] = Column(mos("tia_core", "xclamp", NFET, coverage=("+20", "-20")),
                        n=pins(gate="clamp", drain="clamp", source="va"), narrow=True)
    d["first"] = [unit("x1a", gate="vin", drain="v1"),
                  unit("x1b", gate="vin", drain="v1"),
                  unit("xreplica", gate="vrep_gate", drain="vrep"),
                  unit("x1c", gate="vin", drain="v1"),
                  unit("x1d", gate="vin", drain="v1")]
    edge = d["first"][0]
    CURRENT["dummy"] = ZERO
    d["dummies"] = [Column(edge.nfet.fingers(1, "dummy"), edge.pfet.fingers(edge.pfet.nf, "dummy"),
                           n=pins("vss", "vss", "vss"), p=pins("vdda", "vdda", "vdda")) for _ in range(2)]
    range_n = mos("tia_core", "xrange_n", NFET)
    range_p = mos("tia_core", "xrange_p", PFET)
    d["switch"] = Column(range_n, range_p, n=pins("high_b", "vo", "mid"), p=pins("high_buf", "vo", "mid"))
    d["drive"] = [inverter("xdrive_n1", "xdrive_p1", gate="high", drain="high_b"),
                  inverter("xdrive_n2", "xdrive_p2", gate="high_b", drain="high_buf")]
    d["second"] = inverter("xn2", "xp2", gate="v1", drain="v2")
    d["third"] = inverter("xn3", "xp3", gate="v2", drain="vo")
    d["active"] = inverter("xna", "xpa", gate="ga", drain="va")
    d["load"] = inverter("xnl", "xpl", gate="va", drain="va")
    d["rf1a"] = Resistor("xrf1a", RES_WIDE, dummies=True)
    d["rf1b"] = Resistor("xrf1b", RES_WIDE, dummies=True)
    d["rf3"] = Resistor("xrf3", RES_WIDE, dummies=True)
    d["ra"] = Resistor("xra", RES_NARROW, dummies=False)
    d["ra2"] = Resistor("xra2", RES_NARROW, dummies=False)
    d["cf"] = Mim("xcf")
    d["ca"] = Mim("xca")
    d["cn"] = Mim("xcn")
    check_all_placed()
    return d


def build(sizes):
    global S
    S = State(sizes)
    d = devices()
    first, dummies = d["first"], d["dummies"]
    row = [dummies[0], *first, dummies[1]]
    stages = [d["second"], d["third"], d["active"], d["load"]]
    for column in [d["switch"], *row, *stages]:
        column.fold()

    GEN.run()
    columns = [d["clamp"], d["switch"], *d["drive"], *row, *stages]
    passives = [d["rf1a"], d["rf1b"], d["rf3"], d["ra"], d["ra2"], d["cf"], d["ca"], d["cn"]]
    for column in columns:
        for mosfet in column.devices():
            mosfet.measure()
    for passive in passives:
        passive.measure()

    # vertical plan: vss rail, nfet band, channel, two pfet rows (rf1 beside them), vdda rail
    layout = SimpleNamespace()
    rf1_height = max(d["rf1a"].height, d["rf1b"].height)
    n_height = max([c.nfet.height for c in columns if c.nfet]
                   + [d["rf3"].height, d["ra"].height, d["ca"].height + 1.2, d["cn"].height + 1.2,
                      d["cf"].height + 1.2])
    p_height = max(c.pfet.height for c in columns if c.pfet)
    vss_width = max(RAIL, sizes.get(("rail", "vss"), 0.0))
    vdda_width = max(RAIL, sizes.get(("rail", "vdda"), 0.0))
    vss_y = vss_width / 2
    layout.n_top = vss_width + 0.8 + n_height
    S.channel = Channel(["vin", "clamp", "fb", "mid", "high", "high_b", "high_buf", "va", "ga", "v1",
                         "vrep_gate", "vrep", "v2", "vo"])
    channel_bottom = layout.n_top + 0.8 + RING + 0.3
    channel_top = S.channel.place(channel_bottom) + 0.3
    layout.p_bottom = channel_top + RING + 0.18 + 0.8 + 0.5
    layout.upper_bottom = layout.p_bottom + p_height + 0.8
    p_top = max(layout.upper_bottom + p_height, layout.p_bottom + rf1_height)
    vdda_y = p_top + 0.8 + vdda_width / 2
    S.rails = {"vss": Rail("vss", vss_y, 0.0, 0.0), "vdda": Rail("vdda", vdda_y, 0.0, 0.0)}

    # ports of the input node at the left edge
    edge_x = 0.45
    for net in ("vin", "clamp", "fb"):
        S.channel.port(net, edge_x)

    # rf1 above the channel in its own ring, cf under it
    rf1_x0 = 1.2
    rf1_y = layout.p_bottom
    x = rf1_x0 + RING + 0.6
    rf1_ring_y = (channel_top + 0.3, p_top + 0.8 + vdda_width)
    rf1_sides = (rf1_ring_y[0] + RING, rf1_ring_y[1] - RING)
    for resistor, top in ((d["rf1a"], "mid"), (d["rf1b"], "mid")):
        bottom = next(node for node in resistor.nodes if node != top)
        x = x + settle(lambda s, r=resistor, b=bottom, x=x: r.draw(x + s - r.x0, rf1_y - r.y0, top=top, bottom=b,
                                                                   ring=rf1_sides)) + resistor.width + 1.0
    rf1_x1 = x + RING
    cf = d["cf"]
    settle(lambda s: cf.draw(rf1_x0 + 2.5 + s - cf.x0, vss_width + 1.5 - cf.y0))
    rf1_ring = (rf1_x0, rf1_ring_y[0], rf1_x1, rf1_ring_y[1])
    group_x = max(rf1_x1, rf1_x0 + 2.5 + cf.width + 1.0) + GROUP_GAP

    # the range switch and its drive, beside rf1's midpoint
    groups = []
    x = group_x
    for column in (d["switch"], *d["drive"]):
        x = column.draw(x, layout)
    groups.append((group_x, x + RING))
    x += RING + GROUP_GAP

    # first stage and replica at one pitch, each nfet under its pfet
    group_x = x
    pitch = max(column.width for column in row) + 2.5
    for index, column in enumerate(row):
        slot = group_x + index * pitch
        end = column.draw(slot, layout)
        if column.slot != slot or end > slot + pitch + 1e-6:
            fail(f"the first-stage row lost its pitch at column {index}")
    row_right = group_x + len(row) * pitch
    groups.append((group_x, row_right + RING))
    x = row_right + RING + GROUP_GAP

    # replica strap: gate to drain
    strap_x = first[2].slot + 1.9
    S.channel.tap("vrep_gate", strap_x)
    S.channel.tap("vrep", strap_x)
    spine("vrep", strap_x, S.channel.y["vrep_gate"], S.channel.y["vrep"])

    # equal pitches and one centroid for the four first-stage units and the replica
    replica = first[2]
    units = [first[0], first[1], first[3], first[4]]
    for key in ("n", "p"):
        centres = [column.origins[key] for column in first]
        steps = [round(b - a, 3) for a, b in zip(centres, centres[1:])]
        if len(set(steps)) != 1:
            fail(f"first-stage {key}fets at unequal pitches {steps}")
        centroid = sum(column.origins[key] for column in units) / len(units)
        if abs(centroid - replica.origins[key]) > 1e-3:
            fail(f"replica {key}fet at {replica.origins[key]:.3f} um, first-stage centroid at {centroid:.3f} um")
    for column in first:
        if abs(column.origins["n"] - column.origins["p"]) > 1e-3:
            fail("a first-stage nfet is not under its pfet")

    # clamp, later stages and the active path; rf3 after the third stage, ra and ca after the driver
    group_x = x
    x = d["clamp"].draw(x, layout)
    for column in stages:
        end = column.draw(x, layout)
        n_end = column.slot + 2.3 + (column.width + column.nfet.width) / 2 + 0.3
        if column is d["third"]:
            rf3 = d["rf3"]
            n_end += settle(lambda s: rf3.draw(n_end + s - rf3.x0, layout.n_top - rf3.y1, top="v2", bottom="vo"))
            n_end += rf3.width + 0.5
        if column is d["active"]:
            for ra in (d["ra"], d["ra2"]):
                n_end += settle(lambda s: ra.draw(n_end + s - ra.x0, layout.n_top - ra.y1, top="v2", bottom="ga"))
                n_end += ra.width + 1.5
            for mim in (d["ca"], d["cn"]):
                n_end += settle(lambda s: mim.draw(n_end + s - mim.x0, vss_width + 1.5 - mim.y0))
                n_end += mim.width + 2.0
        x = max(end, n_end)
    groups.append((group_x, x + RING))
    right = x + RING

    # guard rings: one pair a group, and rf1's own
    tap_ring(*rf1_ring, RING, RING, PSDM)
    ring_tie = rf1_x0 + RING / 2
    via1(ring_tie, rf1_ring[1] + RING / 2)
    via2(ring_tie, rf1_ring[1] + RING / 2)
    S.rails["vss"].x1 = right
    S.rails["vdda"].x0, S.rails["vdda"].x1 = groups[0][0], right
    connect("vss", ring_tie, [rf1_ring[1] + RING / 2])
    for x0, x1 in groups:
        tap_ring(x0, 0, x1, layout.n_top + 0.8 + RING, vss_width, RING, PSDM)
        rail_stack(x0, x1, vss_y)
        p_ring_y0 = layout.p_bottom - 0.8 - RING
        tap_ring(x0, p_ring_y0, x1, vdda_y + vdda_width / 2, RING, vdda_width, NSDM)
        rect(NWELL, x0 - 0.18, p_ring_y0 - 0.18, x1 + 0.18, vdda_y + vdda_width / 2 + 0.18)
        rail_stack(x0, x1, vdda_y)

    for rail in S.rails.values():
        rail.draw()
    S.channel.draw()
    check_wires()

    # ports
    for net in ("vin", "fb", "clamp"):
        label(MET2, net, edge_x, S.channel.y[net], 0.3, S.channel.width[net])
    for net in ("vo", "vrep", "high"):
        xs = S.channel.reach[net]
        label(MET2, net, (min(xs) + max(xs)) / 2, S.channel.y[net], 0.3, S.channel.width[net])
    for net in ("v1", "v2", "va", "ga", "mid"):
        xs = S.channel.reach[net]
        label(MET2, net, (min(xs) + max(xs)) / 2, S.channel.y[net], 0.3, S.channel.width[net], pin=False)
    return right


def main():
    CURRENT.update(read_currents())
    sizes = {}
    for attempt in range(4):
        build(sizes)
        grown = {key: snap_up(value, 0.05) for key, value in S.needs.items()
                 if value > sizes.get(key, TRACK if key[0] == "track" else RAIL) + 1e-6}
        if not grown:
            break
        sizes.update(grown)
    else:
        fail("track and rail widths did not settle")
    S.ledger.report()

    # a folded pfet leaves its whole-size cell unused, so only the cells drawn are written
    library = gdstk.Library("tia_core", unit=1e-6, precision=1e-9)
    library.add(S.top, *S.top.dependencies(True))
    library.write_gds(str(OUT / "tia_core.gds"))
    (x0, y0), (x1, y1) = S.top.bounding_box()
    print(f"tia_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {OUT / 'tia_core.gds'}")


if __name__ == "__main__":
    main()
