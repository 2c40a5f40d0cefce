"""Schematic drawing for the leaf cells"""

import sys
from collections import defaultdict
from pathlib import Path

MOS_AREAS = (
    'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
    'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
    'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0'
)


def mos(model, length, width, fingers):
    return (f"sky130_fd_pr/{model}.sym",
            f"L={length} W={width} nf={fingers} mult=1 model={model} spiceprefix=X\n{MOS_AREAS}")


def poly(length, model="res_high_po_0p35"):
    return f"sky130_fd_pr/{model}.sym", f"L={length} model={model} spiceprefix=X mult=1"


def mim(width, length):
    return "sky130_fd_pr/cap_mim_m3_1.sym", f"model=cap_mim_m3_1 W={width} L={length} MF=1 spiceprefix=X"


def wire_load(value):
    return "capa.sym", f"m=1 value={value}"


# Pin offsets of the symbols as drawn upright
NMOS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
POLY = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
TWO_PIN = {"P": (0, -30), "M": (0, 30)}


def pin_offsets(symbol):
    if "pfet" in symbol:
        return PMOS
    if "fet" in symbol:
        return NMOS
    if "res_" in symbol:
        return POLY
    return TWO_PIN


def turn(dx, dy, rotation, flip):
    # Mirror first, then turn a quarter at a time, as xschem does
    if flip:
        dx = -dx
    for _ in range(rotation):
        dx, dy = -dy, dx
    return dx, dy


def inside(point, x1, y1, x2, y2):
    x, y = point
    if x1 == x2 == x:
        return min(y1, y2) < y < max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) < x < max(x1, x2)
    return False


class Sheet:
    def __init__(self, script, devices, vdd, vss, gaps=()):
        self.script = Path(script)
        self.gaps = sorted(gaps)
        self.cell = self.script.stem.replace("draw_", "")
        self.devices = devices
        self.rails = {"vdd": vdd, "vss": vss}
        self.instances = {}
        self.ports = []
        self.labels = []
        self.texts = []
        self.wires = []
        self.pins = []
        self.label_count = 0
        self.errors = []

    # Devices and their pins

    def place(self, name, x, y, nets, rotation=0, flip=0):
        symbol, properties = self.devices[name]
        if name in self.instances:
            self.errors.append(f"{name} placed twice")
        offsets = pin_offsets(symbol)
        if set(nets) != set(offsets):
            self.errors.append(f"{name} has pins {sorted(offsets)}, given {sorted(nets)}")
        # Keep x apart from the line, so that the gaps can widen the sheet when it is written
        self.instances[name] = (f"C {{{symbol}}} \0 {y} {rotation} {flip} {{name={name} {properties}}}", x)
        where = {}
        for pin, net in nets.items():
            dx, dy = turn(*offsets[pin], rotation, flip)
            self.pins.append((x + dx, y + dy, net, name + "." + pin))
            where[pin] = (x + dx, y + dy)
        return where

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if not (x1 == x2 or y1 == y2):
                self.errors.append(f"{net} wire {(x1, y1)} to {(x2, y2)} is not straight")
            self.wires.append((x1, y1, x2, y2, net))

    def label(self, net, x, y, right=True):
        self.label_count += 1
        line = f"C {{lab_pin.sym}} \0 {y} 0 {1 if right else 0} {{name=l{self.label_count} lab={net}}}"
        self.labels.append((line, x))
        self.pins.append((x, y, net, "label"))

    def port(self, kind, net, x, y, flip=0):
        index = len(self.ports) + 1
        self.ports.append((f"C {{{kind}.sym}} \0 {y} 0 {flip} {{name=p{index} lab={net}}}", x))
        self.pins.append((x, y, net, "port"))

    def note(self, text, x, y, size=0.2):
        self.texts.append((f"T {{{text}}} \0 {y} 0 0 {size} {size} {{}}", x))

    def notes(self, x, y, *lines):
        for k, line in enumerate(lines):
            self.note(line, x, y + 25 * k)

    def title(self, text, x, y):
        self.note(text, x, y, 0.6)
        self.note(f"Drawn by {self.script.name} beside this sheet. Change the script and run it again, not the sheet.",
                  x, y + 70, 0.25)

    # Devices with their source and body on a rail

    def tie_body(self, where, net):
        bx, by = where["B"]
        sx, sy = where["S"]
        side = 20 if bx > where["G"][0] else -20
        self.wire(net, (bx, by), (bx + side, by), (sx + side, sy), (sx, sy))

    def on_rail(self, name, x, y, drain, gate, rail, flip=0):
        where = self.place(name, x, y, {"D": drain, "G": gate, "S": rail, "B": rail}, flip=flip)
        self.tie_body(where, rail)
        self.wire(rail, where["S"], (where["S"][0], self.rails[rail]))
        return where

    def nmos_rail(self, name, x, y, drain, gate, flip=0):
        return self.on_rail(name, x, y, drain, gate, "vss", flip)

    def pmos_rail(self, name, x, y, drain, gate, flip=0):
        return self.on_rail(name, x, y, drain, gate, "vdd", flip)

    def hang(self, name, x, y, net, tap=None, rail=None):
        # Hang a two-pin device from a net, its lower end on vss
        where = self.place(name, x, y, {"P": net, "M": "vss"})
        if tap is not None:
            self.wire(net, where["P"], (x, tap))
        if rail is None:
            self.label("vss", *where["M"])
        else:
            self.wire("vss", where["M"], (x, rail))
        return where

    def comb(self, net, points, x, end=None):
        # Join pins to one vertical line at x, and run it on to end
        ys = [y for _, y in points] + ([end] if end is not None else [])
        for px, py in points:
            if px != x:
                self.wire(net, (px, py), (x, py))
        self.wire(net, (x, min(ys)), (x, max(ys)))

    def body_label(self, where, net="vss"):
        bx, by = where["B"]
        side = 20 if bx > where["G"][0] else -20
        self.wire(net, (bx, by), (bx + side, by), (bx + side, by + 50))
        self.label(net, bx + side, by + 50, right=side > 0)

    # Checks and output

    def busy(self, net, x, y):
        for x1, y1, x2, y2, other in self.wires:
            if other == net:
                continue
            if x1 == x2 == x and min(y1, y2) <= y <= max(y1, y2):
                return True
            if y1 == y2 == y and min(x1, x2) <= x <= max(x1, x2):
                return True
        return any((x, y) == (px, py) and other != net for px, py, other, _ in self.pins)

    def clearance(self, net, x, y):
        # Distance from a point to the nearest wire of another net or to any device pin
        nearest = 1e9
        for x1, y1, x2, y2, other in self.wires:
            if other != net:
                dx = max(min(x1, x2) - x, 0, x - max(x1, x2))
                dy = max(min(y1, y2) - y, 0, y - max(y1, y2))
                nearest = min(nearest, dx + dy)
        for px, py, other, owner in self.pins:
            if owner not in ("label", "port") or other != net:
                nearest = min(nearest, abs(px - x) + abs(py - y))
        return nearest

    def name_nets(self):
        # Name each net once, on its longest wire, at the point clearest of other nets and pins
        named = {net for x, y, net, owner in self.pins if owner in ("label", "port")}
        candidates = defaultdict(list)
        for x1, y1, x2, y2, net in self.wires:
            if net in named:
                continue
            for step in range(1, 8):
                x = (x1 + (x2 - x1) * step // 8) // 10 * 10
                y = (y1 + (y2 - y1) * step // 8) // 10 * 10
                if not self.busy(net, x, y):
                    candidates[net].append((min(self.clearance(net, x, y), 60), abs(x2 - x1) + abs(y2 - y1), x, y))
        for net, points in sorted(candidates.items()):
            _, _, x, y = max(points)
            self.label_count += 1
            line = f"C {{lab_wire.sym}} \0 {y} 0 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}"
            self.labels.append((line, x))
            self.pins.append((x, y, net, "label"))

    def split(self):
        # Split wires at every point of their own net, so that every junction is a wire end
        points = defaultdict(set)
        for x1, y1, x2, y2, net in self.wires:
            points[(x1, y1)].add(net)
            points[(x2, y2)].add(net)
        for x, y, net, _ in self.pins:
            points[(x, y)].add(net)
        self.errors += [f"{sorted(nets)} meet at {point}" for point, nets in points.items() if len(nets) > 1]
        segments = []
        for x1, y1, x2, y2, net in self.wires:
            cuts = {(x1, y1), (x2, y2)}
            for point, nets in points.items():
                if inside(point, x1, y1, x2, y2):
                    if net in nets:
                        cuts.add(point)
                    else:
                        self.errors.append(f"a wire of {net} runs over {sorted(nets)} at {point}")
            cuts = sorted(cuts)
            segments += [(a[0], a[1], b[0], b[1], net) for a, b in zip(cuts, cuts[1:])]
        return segments

    def check_connected(self, segments):
        # Join points through wires and find the islands of each net
        parent = {}

        def root(point):
            parent.setdefault(point, point)
            while parent[point] != point:
                parent[point] = parent[parent[point]]
                point = parent[point]
            return point

        for x1, y1, x2, y2, net in segments:
            parent[root((x1, y1))] = root((x2, y2))
        ends = {(x1, y1) for x1, y1, *_ in segments} | {(x2, y2) for _, _, x2, y2, _ in segments}
        marks = {(x, y) for x, y, _, owner in self.pins if owner in ("label", "port")}
        islands = defaultdict(set)
        for x, y, net, owner in self.pins:
            if owner not in ("label", "port") and (x, y) not in ends | marks:
                self.errors.append(f"{owner} ({net}) at {(x, y)} has no wire or label")
            islands[net].add(root((x, y)))
        for x1, y1, _, _, net in segments:
            islands[net].add(root((x1, y1)))
        for net, roots in islands.items():
            unnamed = [r for r in roots if not any(root(m) == r for m in marks)]
            if unnamed and len(roots) > 1:
                self.errors.append(f"{net} is drawn in {len(roots)} pieces, {len(unnamed)} without a label")

    def across(self, x):
        # Widen the sheet by 60 at every gap left of x, which keeps each device with its own pins
        return x + 60 * sum(1 for gap in self.gaps if x > gap)

    def write(self):
        missing = set(self.devices) - set(self.instances)
        if missing:
            self.errors.append(f"not placed: {', '.join(sorted(missing))}")
        for x, y, net, owner in self.pins:
            name = owner.split(".")[0]
            if name in self.instances:
                origin = self.instances[name][1]
                if self.across(x) - x != self.across(origin) - origin:
                    self.errors.append(f"a gap splits {owner} from its device")
        self.name_nets()
        segments = self.split()
        self.check_connected(segments)
        if self.errors:
            sys.exit(f"{self.script.name}: " + "\n".join(self.errors))
        sheet_path = self.script.with_name(self.cell + ".sch")
        instances = [self.instances[name] for name in self.devices]
        with open(sheet_path, "w") as sheet:
            sheet.write("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
            for x1, y1, x2, y2, net in segments:
                sheet.write(f"N {self.across(x1)} {y1} {self.across(x2)} {y2} {{lab={net}}}\n")
            for line, x in self.ports + instances + self.labels + self.texts:
                sheet.write(line.replace("\0", str(self.across(x))) + "\n")
        print(f"{self.script.name}: {len(instances)} devices, {len(segments)} wires, written to {sheet_path}")
