#!/usr/bin/env python3
# ============================================================================
# comparator_core.py    comparator core layout for the 35 um column
# ============================================================================
"""Draws blocks/comparator_core.sp into build/layout/comparator_core.gds.

    python3 layout/comparator_core.py [--out build/layout]
"""
import argparse
import os
from collections import namedtuple
import re
import subprocess
import sys
from dataclasses import dataclass
from graphlib import CycleError, TopologicalSorter
from math import pi
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "blocks/comparator_core.sp"
CELL = "comparator_core"
GRID = 0.005

# ----------------------------------------------------------------- layers
DIFF, TAP, NWELL, POLY = (65, 20), (65, 44), (64, 20), (66, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM = (93, 44), (94, 20)
MET2_LABEL, MET2_PIN = (69, 5), (69, 16)

# ----------------------------------------------------------------- floorplan and rules
WIDTH = 35.0              # column pitch
CENTRE = WIDTH / 2
EDGE = 0.3
STUB = 0.23               # metal 1 stub, as the generator's stripes
VIA1_SIZE, VIA1_PAD = 0.15, 0.32
TRACK, TRACK_PITCH, TRACK_GAP = 0.30, 0.70, 0.80
VIA2_SIZE, VIA3_SIZE = 0.20, 0.20
STRAP, STRAP_PITCH = 0.38, 0.80   # as wide as a via 3 landing, 0.42 apart
CHANNEL_MARGIN = 0.40
UNIT_GAP = 0.70           # diffusion to diffusion
WELL_GAP = 1.40           # n-diffusion to n-well
PAIR_GAP = 2.50           # bottom plates of a mirrored capacitor pair
CAP_CLEAR = 1.95          # capm.11 keeps unrelated metal 3 1.34 um from a MIM,
CAP_SIDE = 1.50           # here from the bottom plate's outer edges to a strap's centre
RES_PITCH = 1.00
RES_SEGMENTS = 2          # a load in two segments, A B B A
QUIET = {"out1_p", "out1_n"}      # an empty track from every net but the supplies


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    # snap the centre first, so that a via keeps its enclosure on both sides
    x, y = snap(x), snap(y)
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via1(cell, x, y, cut=True):
    # the metal 2 pad is as high as a track, so pads along a track leave no notch
    centred(cell, MET1, x, y, VIA1_PAD, VIA1_PAD)
    centred(cell, MET2, x, y, VIA1_PAD, TRACK)
    if cut:
        centred(cell, VIA1, x, y, VIA1_SIZE, VIA1_SIZE)


def via2(cell, x, y, cut=True):
    centred(cell, MET2, x, y, VIA2_SIZE + 0.17, TRACK)
    centred(cell, MET3, x, y, STRAP, STRAP)
    if cut:
        centred(cell, VIA2, x, y, VIA2_SIZE, VIA2_SIZE)


def mirror_name(name):
    """The other side's device or net: Xstep_p4 to Xstep_n4, DECISION_N to DECISION_P."""
    return re.sub(r"_([pnPN])(\d*)$", lambda m: "_" + "npNP"["pnPN".index(m[1])] + m[2], name)


# ----------------------------------------------------------------- netlist
Device = namedtuple("Device", "name model nodes params")


def read_netlist(path):
    lines, ports = [], None
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    devices = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports = words[2:]
        elif words[0][0] in "Xx":
            model_at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            params = dict(word.split("=") for word in words[model_at + 1:])
            devices[words[0]] = Device(words[0], words[model_at].replace("sky130_fd_pr__", ""),
                                       words[1:model_at], {k: float(v) for k, v in params.items()})
        elif words[0][0] in "CRLVIEGBcrlviegb":
            raise SystemExit(f"{path}: {words[0]} is an ideal element, which the layout cannot draw")
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {CELL}")
    return ports, devices


# ----------------------------------------------------------------- device cells from Magic
def cell_name(model, w, l, flipped=False, fingers=1):
    name = f"{model}_w{w:.3f}_l{l:.3f}".replace(".", "p") + (f"_nf{fingers}" if fingers > 1 else "")
    return name + ("_flipped" if flipped else "")


def generate(requests, folder):
    """Writes one GDS of every generated device cell, named by its sizes."""
    script = ["proc make {name args} {\n  set before [cellname list allcells]\n  eval magic::gencell $args",
              "  foreach c [cellname list allcells] { if {[lsearch $before $c] < 0} { set new $c } }",
              "  cellname rename $new $name\n}", "cellname rename (UNNAMED) devices"]
    # gencell edits an existing instance of the same name, so each call gets its own
    for number, (name, (model, options)) in enumerate(sorted(requests.items())):
        script.append(f"make {name} sky130::sky130_fd_pr__{model} device{number} {options}")
    script += ["load devices"] + [f"getcell {name}" for name in sorted(requests)]
    script += ["gds write devices.gds", "quit -noprompt"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.tcl").write_text("\n".join(script) + "\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "devices.log").write_text(result.stdout + result.stderr)
    library = folder / "devices.gds"
    if result.returncode != 0 or not library.exists():
        raise SystemExit(f"Magic failed to generate the devices, see {folder / 'devices.log'}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}
    if set(requests) - set(cells):
        raise SystemExit("Magic did not write " + ", ".join(sorted(set(requests) - set(cells))))
    return cells


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


# ----------------------------------------------------------------- row items
@dataclass
class Item:
    kind: str               # mos, ptap, ntap, cap
    device: str = ""        # netlist instance, "" for a dummy or tap
    model: str = ""
    w: float = 0.0
    l: float = 0.0
    nets: tuple = ()        # mos: drain gate source; tap: net; cap: top bottom
    flipped: bool = False   # mos: gate contact on top; cap: top plate leaves downwards
    mirrored: bool = False  # reflected about its own vertical axis
    down: bool = False      # cap: bottom plate leaves downwards
    fingers: int = 1
    stripes: tuple = ()     # several fingers: the net of each source or drain stripe


@dataclass
class Pin:
    net: str
    x: float
    y: float
    up: bool                # into the channel above the row, else below
    metal3: bool = False    # a strap on metal 3, else a stub on metal 1
    channel: int = 0


@dataclass
class Row:
    cell: gdstk.Cell
    pins: list
    bottom: float
    top: float
    blocked: list           # x spans that metal 3 straps must avoid
    y: float = 0.0


class Core:
    def __init__(self, ports, devices, folder):
        self.ports, self.devices, self.folder = ports, devices, folder
        self.top = gdstk.Cell(CELL)

    # ------------------------------------------------------------- items
    def mos(self, name, mirrored=False, flipped=False, w=None):
        device = self.devices[name]
        self.drawn.add(name)
        return Item("mos", name, device.model, w or device.params["w"], device.params["l"],
                    tuple(device.nodes[:3]), flipped, mirrored)

    def split(self, name, count, **options):
        return [self.mos(name, w=self.devices[name].params["w"] / count, **options) for _ in range(count)]

    def dummy(self, like):
        ground = "VDD" if "pfet" in like.model else "VSS"
        return Item("mos", "", like.model, like.w, like.l, (ground,) * 3, like.flipped)

    def cap(self, name, mirrored=False, top_down=False, bottom_down=True):
        item = self.mos(name, mirrored, top_down)
        item.kind, item.nets, item.down = "cap", item.nets[:2], bottom_down
        return item

    @staticmethod
    def tap(kind, flipped=False):
        return Item(kind, nets=("VDD" if kind == "ntap" else "VSS",), flipped=flipped)

    def mirrored(self, items):
        """The right half of a row whose left half is given, outermost first."""
        right = []
        for item in reversed(items):
            device = mirror_name(item.device) if item.device else ""
            if device and device != item.device:
                self.drawn.add(device)
                nets = tuple(self.devices[device].nodes[:len(item.nets)])
            else:
                nets = item.nets
            right.append(Item(item.kind, device, item.model, item.w, item.l, nets,
                              item.flipped, not item.mirrored, item.down))
        return right

    # ------------------------------------------------------------- floorplan
    def plan(self):
        """Rows from the bottom up; row k lies between channels k and k + 1."""
        self.drawn = set()
        mos, split, cap, tap = self.mos, self.split, self.cap, self.tap

        def stage(number):
            first, second = split(f"Xinput{number}_p", 2), split(f"Xinput{number}_n", 2)
            pair = [first[0], second[0], second[1], first[1]]
            return [tap("ptap"), mos(f"Xlimit{number}_p"), self.dummy(pair[0]), *pair,
                    self.dummy(pair[0]), mos(f"Xlimit{number}_n"), tap("ptap")]

        pool = {number: [f"Xtail{number}_{k}" for k in range(6, 0, -1)] for number in "12"}

        def tails(order, flipped):
            # six fingers in one diffusion, each drain shared by two fingers of one tail
            item = [mos(pool[number].pop(), flipped=flipped) for number in order][0]
            item.fingers, item.stripes = 6, tuple("VSS" if k % 2 else f"tail{order[min(k, 5)]}" for k in range(7))
            row = [self.dummy(item), item, tap("ptap", flipped)]
            return row if flipped else row[::-1]

        # both tails on one centroid, D 1 2 2 1 1 2 T over T 2 1 1 2 2 1 D, under the signal
        # path, so that each stage's outputs share a channel with its storage pair. Rows beside
        # the strips are centred, or packed away from them for straps past their capacitors.
        rows = [("middle", tails("122112", True)), ("middle", tails("211221", False)),
            ("middle", [tap("ntap"), mos("Xclamp1_p"), mos("Xclamp1_n"),
                        cap("Xinput_cap_p", bottom_down=False), cap("Xinput_cap_n", True, bottom_down=False)]),
            ("middle", stage(1) + [mos("Xinput_switch_p", flipped=True), mos("Xinput_switch_n", flipped=True),
                                   tap("ptap")]),
            ("right", [cap("Xstore1_p"), cap("Xstore1_n", True)]),
            ("middle", [tap("ntap", True), mos("Xclamp2_p", flipped=True), mos("Xclamp2_n", flipped=True)]
             + stage(2)),
            ("right", [cap("Xkickback_p", top_down=True), cap("Xkickback_n", True, top_down=True)])]
        self.middle_rows, self.store_row = len(rows), 4
        rows.append(("centre", [cap("Xstore2_p"), cap("Xstore2_n", True)]))

        # latch, mirrored about the centre line, its tap there to clear the
        # stage-1 strip; the tail is split in two halves
        steps = [mos(f"Xstep_p{k}") for k in range(5)]
        tail = mos("Xlatch_tail", w=self.devices["Xlatch_tail"].params["w"] / 2)
        left = [*steps, mos("Xcross_nmos_p"), mos("Xlatch_input_p"), tail]
        rows.append(("centre", left + [tap("ptap")] + self.mirrored(left)))
        left = [mos("Xclamp3_p", flipped=True), mos("Xreset_drain_p", flipped=True),
                mos("Xreset_out_p", flipped=True, mirrored=True), mos("Xcross_pmos_p", flipped=True)]
        rows.append(("centre", left + [tap("ntap", True)] + self.mirrored(left)))

        resistors = [name for name, device in self.devices.items() if device.model.startswith("res_")]
        missing = set(self.devices) - self.drawn - set(resistors)
        if missing:
            raise SystemExit("the floorplan does not place " + ", ".join(sorted(missing)))
        return rows, sorted(resistors)

    # ------------------------------------------------------------- cells
    def build_cells(self, rows, resistors):
        requests = {}
        for item in (item for _, row in rows for item in row):
            sizes = f"w {item.w:.3f} l {item.l:.3f}"
            if item.kind == "mos":
                requests[cell_name(item.model, item.w, item.l, item.flipped, item.fingers)] = (item.model, sizes
                    + f" nf {item.fingers} guard 0 " + ("topc 1 botc 0" if item.flipped else "topc 0 botc 1"))
            elif item.kind == "cap":
                requests[cell_name(item.model, item.w, item.l)] = (item.model, sizes)
        for name in resistors:
            device = self.devices[name]
            if abs(device.params["w"] - 0.35) > 1e-6:
                raise SystemExit(f"{name}: only 0.35 um res_high_po is drawn")
            length = device.params["l"] / RES_SEGMENTS
            requests[cell_name("res_high_po_0p35", 0.35, length)] = ("res_high_po_0p35", f"l {length:.3f} guard 0")
        self.cells = generate(requests, self.folder)

    def extent(self, item):
        """x0, x1, y0, y1 of what neighbours must clear, in the item's own frame."""
        if item.kind in ("ptap", "ntap"):
            return -0.33, 0.33, -0.635, 0.635
        cell = self.cells[cell_name(item.model, item.w, item.l, item.flipped and item.kind == "mos", item.fingers)]
        if item.kind == "cap":
            (x0, y0), (x1, y1) = max(boxes(cell, MET3), key=lambda box: box[1][0] - box[0][0])
            return x0, x1, y0 - CAP_CLEAR, y1 + CAP_CLEAR
        shapes = boxes(cell, DIFF) + boxes(cell, POLY) + boxes(cell, MET1) + boxes(cell, LI)
        x0, x1 = min(b[0][0] for b in shapes), max(b[1][0] for b in shapes)
        if item.mirrored:
            x0, x1 = -x1, -x0
        return x0, x1, min(b[0][1] for b in shapes), max(b[1][1] for b in shapes)

    # ------------------------------------------------------------- one row
    def build_row(self, items, align, index, shift=0.0):
        cell = gdstk.Cell(f"{CELL}_row{index}")
        in_well = [item.kind == "ntap" or item.model.startswith("pfet") for item in items]
        extents = [self.extent(item) for item in items]
        gaps = []
        for k in range(len(items) - 1):
            if "cap" in (items[k].kind, items[k + 1].kind):
                gaps.append(1.2 if items[k].kind != items[k + 1].kind else PAIR_GAP)
            else:
                gaps.append(UNIT_GAP + (WELL_GAP if in_well[k] != in_well[k + 1] else 0))
        width = sum(x1 - x0 for x0, x1, _, _ in extents) + sum(gaps)
        x = {"centre": CENTRE - width / 2, "right": WIDTH - EDGE - width,
             "middle": (self.middle_x + WIDTH - EDGE - width) / 2}[align] + shift
        start = x
        pins, blocked, wells = [], [], []
        for k, (item, (x0, x1, y0, y1)) in enumerate(zip(items, extents)):
            origin = x - x0
            sign = -1 if item.mirrored else 1
            if item.kind in ("ptap", "ntap"):
                self.draw_tap(cell, item, origin, pins)
            elif item.kind == "mos":
                self.draw_mos(cell, item, origin, sign, pins)
            else:
                self.draw_cap(cell, item, origin, sign, pins)
                blocked.append((x - CAP_SIDE, x + x1 - x0 + CAP_SIDE))
            if in_well[k]:
                if not wells or wells[-1][2] != k - 1:
                    wells.append([x - 0.7, 0, k, y0, y1])
                wells[-1][1:] = [x + x1 - x0 + 0.7, k, min(wells[-1][3], y0), max(wells[-1][4], y1)]
            x += x1 - x0 + (gaps[k] if k < len(gaps) else 0)
        for left, right, _, y0, y1 in wells:
            rect(cell, NWELL, left, y0 - 0.35, right, y1 + 0.35)
        return Row(cell, pins, min(e[2] for e in extents), max(e[3] for e in extents), blocked), (start, start + width)

    def draw_tap(self, cell, item, x, pins):
        """A column of substrate or well contacts, its metal 1 towards a channel."""
        implant = PSDM if item.kind == "ptap" else NSDM
        centred(cell, TAP, x, 0, 0.41, 1.02)
        centred(cell, implant, x, 0, 0.66, 1.27)
        centred(cell, LI, x, 0, 0.33, 1.0)
        for step in (-1, 0, 1):
            centred(cell, LICON, x, step * 0.34, 0.17, 0.17)
        for step in (-0.5, 0.5):
            centred(cell, MCON, x, step * 0.48, 0.17, 0.17)
        centred(cell, MET1, x, 0, 0.29, 0.77)
        pins.append(Pin(item.nets[0], x, -0.385 if item.flipped else 0.385, not item.flipped))

    def draw_mos(self, cell, item, x, sign, pins):
        device = self.cells[cell_name(item.model, item.w, item.l, item.flipped, item.fingers)]
        cell.add(gdstk.Reference(device, (snap(x), 0), rotation=pi if sign < 0 else 0, x_reflection=sign < 0))
        diff = boxes(device, DIFF)[0]
        metal = sorted(boxes(device, MET1), key=lambda box: box[0][0])
        gate = [box for box in metal if box[1][1] < diff[0][1] + 1e-6 or box[0][1] > diff[1][1] - 1e-6]
        stripes = [box for box in metal if box not in gate]
        drain, gate_net, source = item.nets
        nets = item.stripes or (drain, source)
        if len(gate) != len(nets) - 1 or len(stripes) != len(nets):
            raise SystemExit(f"{device.name}: expected {len(nets)} stripes and a gate pad between each two")
        for box, net in zip(stripes, nets):
            centre = x + sign * (box[0][0] + box[1][0]) / 2
            pins.append(Pin(net, centre, box[0][1] if item.flipped else box[1][1], not item.flipped))
        box = gate[0]
        if gate_net == drain and len(gate) == 1:  # a diode's gate joins its drain in the row, out of the gate channel
            (d0, dy0), (d1, dy1) = stripes[0]
            xs = (d0, box[0][0]) if d1 < box[0][0] else (box[1][0], d1)
            ys = (dy1, box[1][1]) if item.flipped else (box[0][1], dy0)
            rect(cell, MET1, x + sign * xs[0], ys[0], x + sign * xs[1], ys[1])
            return
        pins += [Pin(gate_net, x + sign * (box[0][0] + box[1][0]) / 2, box[1][1] if item.flipped else box[0][1],
                     item.flipped) for box in gate]

    def draw_cap(self, cell, item, x, sign, pins):
        """The top plate rises on metal 4 to a via 3 landing 1.6 um beyond the bottom plate
        (capm.11). The bottom plate leaves on metal 3 from its wider side, facing the twin."""
        device = self.cells[cell_name(item.model, item.w, item.l)]
        cell.add(gdstk.Reference(device, (snap(x), 0), rotation=pi if sign < 0 else 0, x_reflection=sign < 0))
        (px0, py0), (px1, py1) = max(boxes(device, MET3), key=lambda box: box[1][0] - box[0][0])
        (tx0, ty0), (tx1, ty1) = max(boxes(device, MET4), key=lambda box: box[1][0] - box[0][0])
        capm = boxes(device, CAPM)[0]
        top, bottom = item.nets
        top_x, bottom_x = x + sign * (tx1 - 0.6), x + sign * (capm[1][0] + px1) / 2
        direction = -1 if item.flipped else 1
        landing = direction * (py1 + 1.6)
        rect(cell, MET4, top_x - 0.35, direction * (ty1 - 0.5), top_x + 0.35, landing + direction * 0.35)
        centred(cell, VIA3, top_x, landing, VIA3_SIZE, VIA3_SIZE)
        centred(cell, MET3, top_x, landing, STRAP, STRAP)
        pins.append(Pin(top, top_x, landing, not item.flipped, True))
        pins.append(Pin(bottom, bottom_x, py0 + 0.3 if item.down else py1 - 0.3, not item.down, True))

    # ------------------------------------------------------------- resistors
    def strip(self, first, second, x, ends_up, channel):
        """Two loads as A B B A segments, ends on one side: the end pins, their y
        from the strip's foot, and a function that draws the strip at a foot y."""
        segment = self.cells[cell_name("res_high_po_0p35", 0.35, self.devices[first].params["l"] / RES_SEGMENTS)]
        pads = sorted(boxes(segment, MET1), key=lambda box: box[0][1])
        offset = -pads[0][0][1]
        columns = [x + k * RES_PITCH for k in range(4)]
        near, far = (pads[-1], pads[0]) if ends_up else (pads[0], pads[-1])
        edge = offset + (near[1][1] if ends_up else near[0][1])
        pins = [Pin(self.devices[name].nodes[node], column, edge, ends_up, channel=channel)
                for column, name, node in zip(columns, (first, second, second, first), (0, 0, 1, 1))]

        def draw(y):
            for column in columns:
                self.top.add(gdstk.Reference(segment, (snap(column), snap(y + offset))))
            # far jumpers: A on metal 2 over B's pads, B on metal 1
            low, high = [y + offset + far[0][1] + level * (far[1][1] - far[0][1]) for level in (0.3, 0.75)]
            via1(self.top, columns[0], high)
            via1(self.top, columns[3], high)
            rect(self.top, MET2, columns[0], high - VIA1_PAD / 2, columns[3], high + VIA1_PAD / 2)
            rect(self.top, MET1, columns[1] - 0.125, low - 0.15, columns[2] + 0.125, low + 0.15)
            for pin in pins:
                pin.y += y
        return pins, pads[-1][1][1] - pads[0][0][1], draw

    # ------------------------------------------------------------- straps and tracks
    def place_straps(self, rows):
        """Metal 3 straps join each net's channels a stretch at a time, where the
        stretch adds the least track and clears capacitors and other straps."""
        channels, spans = {}, {}
        for pin in self.pins:
            channels.setdefault(pin.net, set()).add(pin.channel)
            spans.setdefault((pin.net, pin.channel), []).append(pin.x)
        taken = [(pin.x, pin.channel, pin.channel, pin.net) for pin in self.pins if pin.metal3]
        self.straps = []

        def free(net, x, low, high):
            left = self.middle_x if low < self.middle_rows else self.strip_edge
            if not left + STRAP / 2 <= x <= WIDTH - EDGE - STRAP / 2:
                return False
            if any(a <= x <= b for row in rows[low:high] for a, b in row.blocked):
                return False
            return all(other == net or abs(x - at) > STRAP_PITCH - 1e-6 or high < lo or hi < low
                       for at, lo, hi, other in taken)

        def cost(net, x, ends):
            return sum(max(spans.get((net, end), []) + [x]) - min(spans.get((net, end), []) + [x]) for end in ends)

        def best(net, pair, ends):
            found = None
            for step in range(int((WIDTH - 2 * EDGE) / 0.05) + 1):
                x = snap(EDGE + step * 0.05)
                twin = snap(2 * CENTRE - x)
                if not free(net, x, *ends) or pair and (abs(twin - x) < STRAP_PITCH - 1e-6
                                                          or not free(mirror_name(net), twin, *ends)):
                    continue
                score = cost(net, x, ends) + (cost(mirror_name(net), twin, ends) if pair else 0) \
                    + 0.01 * min((abs(x - at) for name, at, *_ in self.straps if name == net), default=0)
                if found is None or score < found[0] - 1e-6:
                    found = (score, x)
            return found and found[1]

        def place(net, pair, low, high):
            # where no strap fits, the stretch jogs along a track of a channel between
            x = best(net, pair, (low, high))
            if x is None:
                middle = next((m for m in range(low + 1, high) if best(net, pair, (low, m)) is not None
                               and best(net, pair, (m, high)) is not None), None)
                if middle is None:
                    raise SystemExit(f"no room for a strap of {net} from channel {low} to {high}")
                place(net, pair, low, middle)
                place(net, pair, middle, high)
                return
            for name, at in [(net, x)] + ([(mirror_name(net), snap(2 * CENTRE - x))] if pair else []):
                self.straps.append((name, at, low, high))
                taken.append((at, low, high, name))
                for end in (low, high):
                    spans.setdefault((name, end), []).append(at)

        # the ground, which has pins nearly everywhere, goes last
        nets = sorted((net for net in channels if len(channels[net]) > 1),
                      key=lambda net: (net == "VSS", -(max(channels[net]) - min(channels[net])), net))
        for net in (net for net in nets if all(strap[0] != net for strap in self.straps)):
            pair = mirror_name(net) != net and mirror_name(net) in nets and self.symmetric(net, mirror_name(net))
            chain = sorted(channels[net])
            for low, high in zip(chain, chain[1:]):
                place(net, pair, low, high)

    def symmetric(self, net, partner):
        mine = sorted((pin.channel, 2 * CENTRE - pin.x) for pin in self.pins if pin.net == net)
        theirs = sorted((pin.channel, pin.x) for pin in self.pins if pin.net == partner)
        return len(mine) == len(theirs) and all(a[0] == b[0] and abs(a[1] - b[1]) < 0.01
                                                for a, b in zip(mine, theirs))

    @staticmethod
    def lower_nets(pins, number):
        """For each net in a channel, the nets that must go lower, their rising stubs meeting its falling ones."""
        stubs = [pin for pin in pins if pin.channel == number and not pin.metal3]
        lower = {pin.net: set() for pin in pins if pin.channel == number}
        for rising in (pin for pin in stubs if pin.up):
            for falling in (pin for pin in stubs if not pin.up and pin.net != rising.net):
                if abs(rising.x - falling.x) < VIA1_PAD + 0.14:
                    lower[falling.net].add(rising.net)
        return lower

    def crossing(self, pins, number):
        try:
            tuple(TopologicalSorter(self.lower_nets(pins, number)).static_order())
            return False
        except CycleError:
            return True

    def assign_tracks(self, count):
        """Left-edge packing in each channel, track by track from the bottom.
        Where a stub rising from the row below meets one coming down from the
        row above, the rising net takes the lower track, and nets with more
        stubs from above go high. A net and its mirror image share a track, or
        keep one free track between them where they overlap, as the stage-1
        outputs do from every net but the supplies."""
        self.spans = [{} for _ in range(count)]
        ends = [(pin.net, pin.x, pin.channel) for pin in self.pins]
        for net, x, channel in ends + [(net, x, end) for net, x, *pair in self.straps for end in pair]:
            low, high = self.spans[channel].get(net, (x, x))
            self.spans[channel][net] = (min(low, x), max(high, x))
            # over the latch a net that is its own mirror image keeps the tracks symmetric
            if channel > self.middle_rows and mirror_name(net) == net:
                self.spans[channel][net] = (min(low, x, 2 * CENTRE - x), max(high, x, 2 * CENTRE - x))
        self.tracks = [{} for _ in range(count)]
        for number, spans in enumerate(self.spans):
            lower = self.lower_nets(self.pins, number)
            balance = {net: sum(-1 if pin.up else 1 for pin in self.pins if pin.channel == number and pin.net == net)
                       for net in spans}
            placed, track, reserved = self.tracks[number], 0, []

            def clear(net, used):
                return all(spans[net][1] + TRACK_GAP <= a or b + TRACK_GAP <= spans[net][0] for a, b in used)

            def beside(net):
                return [spans[other] for other, at in placed.items() if at == track - 1
                        and (other == mirror_name(net) or QUIET & {net, other} and not {"VDD", "VSS"} & {net, other})]

            while len(placed) < len(spans):
                used = [spans[net] for net in reserved]
                placed.update((net, track) for net in reserved)
                reserved = []
                ready = sorted((net for net in spans if net not in placed
                                and all(placed.get(other, track) < track for other in lower.get(net, ()))),
                               key=lambda net: (balance[net] > 0, balance[net] >= 0, spans[net][0], net))
                for net in ready:
                    if net in placed or net in reserved or not clear(net, used + beside(net)):
                        continue
                    placed[net] = track
                    used.append(spans[net])
                    twin = mirror_name(net)
                    if twin in ready and twin not in placed and abs(spans[twin][0] + spans[net][1] - 2 * CENTRE) < 0.01:
                        if clear(twin, used + beside(twin)):
                            placed[twin] = track
                            used.append(spans[twin])
                        else:
                            reserved.append(twin)
                track += 1
                if track > 4 * len(spans) + 4:
                    raise SystemExit(f"channel {number}: stubs from both sides cross")
        return [max(tracks.values(), default=-1) + 1 for tracks in self.tracks]

    # ------------------------------------------------------------- drawing the wiring
    def track_y(self, number, net):
        return self.channel_y[number] + self.tracks[number][net] * TRACK_PITCH

    def draw_wiring(self):
        for number, spans in enumerate(self.spans):
            for net, (low, high) in spans.items():
                y = self.track_y(number, net)
                rect(self.top, MET2, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
        pads, landings = {}, {}
        for pin in self.pins:
            y = self.track_y(pin.channel, pin.net)
            if pin.metal3:
                rect(self.top, MET3, pin.x - STRAP / 2, min(pin.y, y), pin.x + STRAP / 2, max(pin.y, y))
                landings.setdefault((pin.net, snap(y)), []).append(pin.x)
            else:
                rect(self.top, MET1, pin.x - STUB / 2, min(pin.y, y), pin.x + STUB / 2, max(pin.y, y))
                pads.setdefault((pin.net, snap(y)), []).append(pin.x)
        for net, x, low, high in self.straps:
            ys = [self.track_y(low, net), self.track_y(high, net)]
            rect(self.top, MET3, x - STRAP / 2, ys[0] - STRAP / 2, x + STRAP / 2, ys[1] + STRAP / 2)
            for y in ys:
                landings.setdefault((net, snap(y)), []).append(x)
        self.join(pads, via1, VIA1_SIZE + 0.17, VIA1_PAD + 0.14, MET1, VIA1_PAD)
        self.join(landings, via2, 2 * VIA2_SIZE, STRAP + 0.3, MET3, STRAP)

    def join(self, groups, via, pitch, spacing, layer, size):
        """Vias of one net on one track, pads joined where closer than the spacing, crowded cuts left out."""
        for (net, y), xs in groups.items():
            last = None
            for x in sorted(set(snap(x) for x in xs)):
                crowded = last is not None and x - last < pitch
                via(self.top, x, y, not crowded)
                if last is not None and x - last < spacing:
                    rect(self.top, layer, last, y - size / 2, x, y + size / 2)
                last = last if crowded else x

    def label_ports(self):
        for port in self.ports:
            number = next((n for n, tracks in enumerate(self.tracks) if port in tracks), None)
            if number is None:
                raise SystemExit(f"port {port} has no wire to label")
            low, _ = self.spans[number][port]
            y = self.track_y(number, port)
            self.top.add(gdstk.Label(port, (snap(low), snap(y)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
            centred(self.top, MET2_PIN, low, y, 0.2, TRACK)

    # ------------------------------------------------------------- whole cell
    def build(self):
        plan, resistors = self.plan()
        self.build_cells(plan, resistors)
        strip_x = EDGE + 0.64
        self.middle_x, self.strip_edge = strip_x + 7 * RES_PITCH + 1.34, strip_x + 3 * RES_PITCH + 1.34
        # a row whose stubs would cross those of the row below in their shared
        # channel is moved sideways within its room
        rows = []
        for index, (align, items) in enumerate(plan):
            shifts = [0.0] if align == "centre" else [step * 0.1 * sign for step in range(15) for sign in (1, -1)]
            for shift in shifts:
                row, (x0, x1) = self.build_row(items, align, index, shift)
                left = self.middle_x if index < self.middle_rows else self.strip_edge
                if x0 < left - 1e-6 or x1 > WIDTH - EDGE + 1e-6:
                    continue
                for pin in row.pins:
                    pin.channel = index + 1 if pin.up else index
                if not rows or not self.crossing(rows[-1].pins + row.pins, index):
                    break
            else:
                raise SystemExit(f"row {index} has no place clear of its room's edges and the row below")
            rows.append(row)
        self.pins = [pin for row in rows for pin in row.pins]

        # loads: stage 1's ends in the channel of its storage pair, the strip
        # rising past the latch; stage 2's in the channel over the kickback pair
        stages = sorted({name[:-2] for name in resistors})
        lower, height, draw_lower = self.strip(stages[0] + "_p", stages[0] + "_n", strip_x, False,
                                               self.store_row)
        upper, _, draw_upper = self.strip(stages[1] + "_p", stages[1] + "_n", strip_x + 4 * RES_PITCH,
                                          True, self.middle_rows)
        self.pins += lower + upper
        self.place_straps(rows)
        counts = self.assign_tracks(len(rows) + 1)

        # stack from the bottom, raised until the stage-2 strip fits beside the middle rows
        heights = [2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH for count in counts]
        y = height - sum(row.top - row.bottom for row in rows[:self.middle_rows]) - sum(heights[:self.middle_rows])
        y, self.channel_y = max(0.0, y), []
        for number, height_here in enumerate(heights):
            self.channel_y.append(y + CHANNEL_MARGIN)
            y += height_here
            if number == self.store_row:
                foot = y
            if number == self.middle_rows:
                draw_upper(y - height_here - height)
            if number < len(rows):
                row = rows[number]
                row.y = y - row.bottom
                y = row.y + row.top
                self.top.add(gdstk.Reference(row.cell, (0, snap(row.y))))
                for pin in row.pins:
                    pin.y += row.y
        draw_lower(foot)
        self.draw_wiring()
        self.label_ports()
        return self.top


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    parser.add_argument("--netlist", default=str(NETLIST))
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    top = Core(*read_netlist(Path(arguments.netlist)), folder).build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(out := folder / f"{CELL}.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
