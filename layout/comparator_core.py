#!/usr/bin/env python3
# ============================================================================
# comparator_core.py    comparator core layout from its netlist
# ============================================================================
"""Draws blocks/comparator_core.sp into build/layout/comparator_core.gds.

Devices come from the kit's generators in Magic. Placement, matching and
wiring are this script's: one row of MOS units between two wiring channels
(metal 2 tracks), the load resistors above the upper channel, the capacitors
below the lower channel, and metal 3 and 4 straps between them.

    python3 layout/comparator_core.py [--out build/layout]
"""
import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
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
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
NSDM, PSDM = (93, 44), (94, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# ----------------------------------------------------------------- wiring rules
STUB = 0.23               # metal 1 stub width, as the generator's stripes
VIA1_SIZE = 0.15
VIA1_PAD_X = 0.32         # metal 1 and 2 around via 1, 0.085 on every side
VIA1_PAD_Y = 0.32         # 0.085 along the stub
TRACK = 0.30              # metal 2 track width
TRACK_PITCH = 0.70
TRACK_GAP = 0.80          # least gap between two nets on one track
VIA2_SIZE = 0.20
STRAP = 0.40              # metal 3 strap width
STRAP_PITCH = 1.10
LANDING = 0.50            # metal 3 under a via 3, 0.24 um2 at least
VIA3_SIZE = 0.20
UNIT_GAP = 0.70           # diffusion to diffusion between MOS units
CHANNEL_MARGIN = 0.60     # device metal to the first track
RESISTOR_PITCH = 2.2
CAPACITOR_GAP = 2.0
TAP_SPACING = 12.0        # latch-up: every diffusion within 15 um of a tap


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


class Collision(Exception):
    """Two straps of different nets would touch."""


# ----------------------------------------------------------------- netlist
@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict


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
    devices = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports = words[2:]
        elif words[0][0] in "Xx":
            model_at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            params = dict(word.split("=") for word in words[model_at + 1:])
            devices.append(Device(words[0], words[model_at], words[1:model_at],
                                  {key: float(value) for key, value in params.items()}))
        elif words[0][0] in "CRLVIEGBcrlviegb":
            raise SystemExit(f"{path}: {words[0]} is an ideal element, which the layout cannot draw")
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {CELL}")
    return ports, devices


# ----------------------------------------------------------------- placement plan
@dataclass
class Unit:
    device: str            # netlist instance, or "" for a dummy or tap
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    x: float = 0.0
    cell: str = ""
    flipped: bool = False   # gate contact on top, drain and source wired below


@dataclass
class Segment:
    resistor: str
    length: float
    x: float = 0.0


def split(device, count):
    drain, gate, source, _ = device.nodes
    return [Unit(device.name, device.model, device.params["w"] / count, device.params["l"],
                 drain, gate, source) for _ in range(count)]


def dummy_like(unit, ground):
    return Unit("", unit.model, unit.w, unit.l, ground, ground, ground)


def tap(kind, net):
    return Unit("", kind, 0, 0, net, "", net)


def common_centroid(first, second, ground):
    """Two matched devices as A B B A between dummies, each in two units."""
    a, b = split(first, 2), split(second, 2)
    return [dummy_like(a[0], ground), a[0], b[0], b[1], a[1], dummy_like(a[0], ground)]


def interleaved_tails(first, second, ground):
    """Two tail arrays in one row, 1 2 2 1 repeated, so both share a centroid."""
    units = []
    for index in range(max(len(first), len(second))):
        pair = (first, second) if index % 2 == 0 else (second, first)
        for group in pair:
            if index < len(group):
                units.extend(split(group[index], 1))
    return [dummy_like(units[0], ground)] + units + [dummy_like(units[0], ground)]


def plan(devices):
    """The row from input to latch, each clamp pair in an n-well beside its stage."""
    by_name = {device.name: device for device in devices}
    used = set()

    def take(name):
        used.add(name)
        return by_name[name]

    def take_all(prefix):
        names = sorted((name for name in by_name if name.startswith(prefix)),
                       key=lambda name: int(name.rsplit("_", 1)[1]))
        return [take(name) for name in names]

    def singles(*names):
        return [unit for name in names if name in by_name for unit in split(take(name), 1)]

    def island(*names):
        return [tap("ntap", "VDD")] + singles(*names)

    row = [tap("ptap", "VSS")] + singles("Xinput_switch_p", "Xinput_switch_n")
    row += [tap("ptap", "VSS")] + singles("Xlimit1_p")
    row += common_centroid(take("Xinput1_p"), take("Xinput1_n"), "VSS") + singles("Xlimit1_n")
    row += island("Xclamp1_p", "Xclamp1_n")
    row += [tap("ptap", "VSS")] + interleaved_tails(take_all("Xtail1_"), take_all("Xtail2_"), "VSS")
    row += [tap("ptap", "VSS")] + singles("Xlimit2_p")
    row += common_centroid(take("Xinput2_p"), take("Xinput2_n"), "VSS") + singles("Xlimit2_n")
    row += island("Xclamp2_p", "Xclamp2_n")
    row += [tap("ptap", "VSS")] + singles("Xlatch_tail")
    row += common_centroid(take("Xlatch_input_p"), take("Xlatch_input_n"), "VSS")
    row += singles("Xcross_nmos_p", "Xcross_nmos_n")
    row += island("Xclamp3_p", "Xclamp3_n", "Xcross_pmos_p", "Xcross_pmos_n", "Xreset_out_p",
                  "Xreset_out_n", "Xreset_drain_p", "Xreset_drain_n")

    # Devices that the plan does not name go at the end, n-channel first
    rest = [device for device in devices if device.name not in used
            and not device.model.endswith(("res_high_po", "cap_mim_m3_1"))]
    rest.sort(key=lambda device: "pfet" in device.model)
    for device in rest:
        if "pfet" in device.model and row[-1].model not in ("pfet", "ntap") and "pfet" not in row[-1].model:
            row.append(tap("ntap", "VDD"))
        row += split(take(device.name), 1)
    row.append(tap("ntap" if "pfet" in row[-1].model or row[-1].model == "ntap" else "ptap",
                   "VDD" if "pfet" in row[-1].model or row[-1].model == "ntap" else "VSS"))

    # A switch on a floating node (a storage capacitor's top plate) is drawn
    # upside down, so that the node stays in the lower channel with the gates
    floating = {device.nodes[0] for device in devices
                if device.model.endswith("cap_mim_m3_1") and device.nodes[1] != "VSS"}
    for unit in row:
        if unit.device and unit.gate not in floating and {unit.drain, unit.source} & floating:
            unit.flipped = True

    for unit in row:
        if unit.device:
            bulk = by_name[unit.device].nodes[3]
            expected = "VDD" if "pfet" in unit.model else "VSS"
            if bulk != expected:
                raise SystemExit(f"{unit.device}: body on {bulk}, the row only has {expected}")

    resistors = [device for device in devices if device.model.endswith("res_high_po")]
    capacitors = [device for device in devices if device.model.endswith("cap_mim_m3_1")]
    return row, resistors, capacitors


# ----------------------------------------------------------------- device cells from Magic
def cell_name(model, w, l):
    short = model.replace("sky130_fd_pr__", "")
    return f"{short}_w{w:.3f}_l{l:.3f}".replace(".", "p")


def generate(requests, folder):
    """Writes one GDS of every generated device cell, named by its sizes."""
    script = ["proc make {name args} {",
              "  set before [cellname list allcells]",
              "  eval magic::gencell $args",
              "  foreach c [cellname list allcells] { if {[lsearch $before $c] < 0} { set new $c } }",
              "  cellname rename $new $name",
              "}",
              "cellname rename (UNNAMED) devices"]
    # gencell edits an existing instance of the same name, so every call
    # gets its own
    for number, (name, (model, options)) in enumerate(sorted(requests.items())):
        script.append(f"make {name} sky130::{model} device{number} {options}")
    script.append("load devices")
    for name in sorted(requests):
        script.append(f"getcell {name}")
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
    missing = sorted(set(requests) - set(cells))
    if missing:
        raise SystemExit("Magic did not write " + ", ".join(missing))
    return cells


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


@dataclass
class MosGeometry:
    left: tuple            # metal 1 stripe boxes
    right: tuple
    gate: tuple            # metal 1 gate pad
    extent: tuple          # everything but wells and implants


def mos_geometry(cell):
    diff = shapes(cell, DIFF)[0]
    metal = sorted(shapes(cell, MET1), key=lambda box: box[0][0])
    gate = [box for box in metal if box[1][1] < diff[0][1] + 1e-6 or box[0][1] > diff[1][1] - 1e-6]
    stripes = [box for box in metal if box not in gate]
    if len(gate) != 1 or len(stripes) != 2:
        raise SystemExit(f"{cell.name}: expected two stripes and one gate pad on metal 1")
    boxes = shapes(cell, DIFF) + shapes(cell, POLY) + shapes(cell, MET1) + shapes(cell, LI)
    extent = (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
              max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))
    return MosGeometry(stripes[0], stripes[1], gate[0], extent)


# ----------------------------------------------------------------- drawing
@dataclass
class Pin:
    net: str
    x: float
    y: float               # where the stub leaves the device


@dataclass
class Channel:
    name: str
    low: float
    high: float = 0.0
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)   # net -> y
    spans: dict = field(default_factory=dict)    # net -> (x0, x1)


class Layout:
    def __init__(self, ports, devices, folder):
        self.ports = ports
        self.devices = {device.name: device for device in devices}
        self.folder = folder
        self.top = gdstk.Cell(CELL)
        self.straps = []         # [net, x, y_low, y_high, layer]
        self.row, self.resistors, self.capacitors = plan(devices)

    # ------------------------------------------------------------- devices
    def build_cells(self):
        requests = {}
        for unit in self.row:
            if unit.model in ("ptap", "ntap"):
                continue
            unit.cell = cell_name(unit.model, unit.w, unit.l) + ("_flipped" if unit.flipped else "")
            contacts = "topc 1 botc 0" if unit.flipped else "topc 0 botc 1"
            requests[unit.cell] = (unit.model, f"w {unit.w:.3f} l {unit.l:.3f} nf 1 guard 0 {contacts}")
        self.segments = {}
        for resistor in self.resistors:
            count = 4
            length = resistor.params["l"] / count
            width = resistor.params["w"]
            if abs(width - 0.35) > 1e-6:
                raise SystemExit(f"{resistor.name}: only 0.35 um res_high_po is drawn")
            name = cell_name("res_high_po_0p35", width, length)
            requests[name] = ("sky130_fd_pr__res_high_po_0p35", f"l {length:.3f} guard 0")
            self.segments[resistor.name] = [Segment(resistor.name, length) for _ in range(count)]
            self.resistor_cell = name
        for capacitor in self.capacitors:
            w, l = capacitor.params["w"], capacitor.params["l"]
            name = cell_name("cap_mim_m3_1", w, l)
            requests[name] = ("sky130_fd_pr__cap_mim_m3_1", f"w {w:.3f} l {l:.3f}")
        self.cells = generate(requests, self.folder)

    # ------------------------------------------------------------- MOS row
    def place_row(self):
        x = 0.0
        self.pins_up, self.pins_down = [], []
        self.row_top, self.row_bottom = 0.0, 0.0
        self.last_tap = 0.0
        wells, well_start = [], None
        for unit in self.row:
            in_well = unit.model == "ntap" or "pfet" in unit.model
            if in_well and well_start is None:
                x += 1.4                          # n-diffusion to n-well
                well_start = x - 0.7
            elif not in_well and well_start is not None:
                wells.append((well_start, x - UNIT_GAP + 0.7))
                well_start = None
                x += 1.4 - UNIT_GAP
            if unit.model in ("ptap", "ntap"):
                x = self.draw_tap(unit, x)
                continue
            if x - self.last_tap > TAP_SPACING:
                x = self.draw_tap(tap("ntap" if in_well else "ptap", "VDD" if in_well else "VSS"), x)
            geometry = mos_geometry(self.cells[unit.cell])
            origin = x - geometry.extent[0]
            unit.x = origin
            self.top.add(gdstk.Reference(self.cells[unit.cell], (snap(origin), 0)))
            pad = geometry.gate
            gate_x = origin + (pad[0][0] + pad[1][0]) / 2
            for stripe, net in ((geometry.left, unit.drain), (geometry.right, unit.source)):
                centre = origin + (stripe[0][0] + stripe[1][0]) / 2
                if unit.flipped:
                    self.pins_down.append(Pin(net, centre, stripe[0][1]))
                else:
                    self.pins_up.append(Pin(net, centre, stripe[1][1]))
            if unit.flipped:
                self.pins_up.append(Pin(unit.gate, gate_x, pad[1][1]))
            else:
                self.pins_down.append(Pin(unit.gate, gate_x, pad[0][1]))
            self.row_top = max(self.row_top, geometry.extent[3])
            self.row_bottom = min(self.row_bottom, geometry.extent[1])
            x = origin + geometry.extent[2] + UNIT_GAP
        if well_start is not None:
            wells.append((well_start, x - UNIT_GAP + 0.7))
        self.row_width = x
        for start, end in wells:
            rect(self.top, NWELL, start, self.row_bottom - 0.35, end, self.row_top + 0.35)

    def draw_tap(self, unit, x):
        """A column of substrate or well contacts, its metal 1 up to the channel."""
        height = 1.02
        centre = x + 0.33
        middle = 0.35
        implant = PSDM if unit.model == "ptap" else NSDM
        centred(self.top, TAP, centre, middle, 0.41, height)
        centred(self.top, implant, centre, middle, 0.66, height + 0.25)
        centred(self.top, LI, centre, middle, 0.33, height - 0.02)
        for step in (-1, 0, 1):
            centred(self.top, LICON, centre, middle + step * 0.34, 0.17, 0.17)
        for step in (-0.5, 0.5):
            centred(self.top, MCON, centre, middle + step * 0.48, 0.17, 0.17)
        centred(self.top, MET1, centre, middle, 0.29, 0.17 + 0.48 + 0.12)
        self.pins_up.append(Pin(unit.drain, centre, middle + (0.17 + 0.48 + 0.12) / 2))
        self.last_tap = x
        return x + 0.66 + UNIT_GAP

    # ------------------------------------------------------------- resistors
    def resistor_block(self, first, second):
        """Two matched loads as four series segments each, A B B A B A A B.

        Chains end at the bottom pads, where a via stack meets a metal 4
        strap, which passes over the capacitors' metal 3 straps. Jumpers of the first load sit on the upper part of the pads
        and those of the second on the middle, so they pass each other.
        """
        cell = self.cells[self.resistor_cell]
        metal = sorted(shapes(cell, MET1), key=lambda box: box[0][1])
        bottom_pad, top_pad = metal[0], metal[-1]
        block = gdstk.Cell(f"{CELL}_{first.name[1:]}")
        a, b = self.segments[first.name], self.segments[second.name]
        order = [a[0], b[0], b[1], a[1], b[2], a[2], a[3], b[3]]
        offset = -bottom_pad[0][1]
        for index, segment in enumerate(order):
            segment.x = index * RESISTOR_PITCH
            block.add(gdstk.Reference(cell, (snap(segment.x), snap(offset))))
        bottom = (0.0, bottom_pad[1][1] - bottom_pad[0][1])
        top = (offset + top_pad[0][1], offset + top_pad[1][1])

        ends = []
        for level, resistor in ((0.8, first), (0.5, second)):
            segments = self.segments[resistor.name]
            for index in range(len(segments) - 1):
                pads = top if index % 2 == 0 else bottom
                y = pads[0] + level * (pads[1] - pads[0])
                self.jumper(block, segments[index].x, segments[index + 1].x, y)
            for segment, net in ((segments[0], resistor.nodes[0]), (segments[-1], resistor.nodes[1])):
                y = bottom[0] + 0.2
                centred(block, MET1, segment.x, y, VIA1_PAD_X, VIA1_PAD_Y)
                centred(block, VIA1, segment.x, y, VIA1_SIZE, VIA1_SIZE)
                centred(block, MET2, segment.x, y, VIA1_PAD_X + 0.05, VIA1_PAD_Y + 0.05)
                centred(block, VIA2, segment.x, y, VIA2_SIZE, VIA2_SIZE)
                centred(block, MET3, segment.x, y, LANDING, LANDING)
                centred(block, VIA3, segment.x, y, VIA3_SIZE, VIA3_SIZE)
                centred(block, MET4, segment.x, y, STRAP, STRAP)
                ends.append((net, segment.x, y))
        width = (len(order) - 1) * RESISTOR_PITCH
        return block, ends, width, top[1]

    def jumper(self, cell, x0, x1, y):
        for x in (x0, x1):
            centred(cell, MET1, x, y, VIA1_PAD_X, VIA1_PAD_Y)
            centred(cell, VIA1, x, y, VIA1_SIZE, VIA1_SIZE)
        x0, x1, y = snap(x0), snap(x1), snap(y)
        rect(cell, MET2, x0 - VIA1_PAD_Y / 2, y - VIA1_PAD_Y / 2, x1 + VIA1_PAD_Y / 2, y + VIA1_PAD_Y / 2)

    # ------------------------------------------------------------- capacitors
    def capacitor_pairs(self):
        by_name = {capacitor.name: capacitor for capacitor in self.capacitors}
        pairs = [(by_name[name], by_name[name[:-2] + "_n"]) for name in sorted(by_name)
                 if name.endswith("_p") and name[:-2] + "_n" in by_name]
        paired = {capacitor.name for pair in pairs for capacitor in pair}
        if paired != set(by_name):
            raise SystemExit("unpaired capacitors: " + ", ".join(sorted(set(by_name) - paired)))
        return pairs

    def capacitor_group(self, first, second):
        """A matched pair between two dummies of its size, D A B D, so both
        see the same surroundings."""
        block = gdstk.Cell(f"{CELL}_{first.name[1:-2]}")
        pins = []
        x = 0.0
        for kind, capacitor in (("dummy", first), ("", first), ("", second), ("dummy", first)):
            cell = self.cells[cell_name("cap_mim_m3_1", capacitor.params["w"], capacitor.params["l"])]
            bottom_plate = shapes(cell, MET3)[0]
            top_plate = max(shapes(cell, MET4), key=lambda box: (box[1][0] - box[0][0]))
            origin_x = x - bottom_plate[0][0]
            origin_y = -bottom_plate[1][1]
            block.add(gdstk.Reference(cell, (snap(origin_x), snap(origin_y))))
            top_net, bottom_net = ("VSS", "VSS") if kind else capacitor.nodes[:2]
            bottom_x = origin_x + bottom_plate[0][0] + 0.6
            top_x = origin_x + top_plate[1][0] - 0.6

            # The top plate rises on metal 4 to a landing pad 1.34 um clear of
            # the plates (capm.11), where via 3 meets its strap
            landing = 1.6
            rect(block, MET4, top_x - 0.35, origin_y + top_plate[1][1] - 0.5, top_x + 0.35, landing + 0.35)
            centred(block, VIA3, top_x, landing, VIA3_SIZE, VIA3_SIZE)
            centred(block, MET3, top_x, landing, STRAP + 0.1, STRAP + 0.1)
            pins.append((bottom_net, bottom_x, -0.5))
            if kind:
                rect(block, MET3, top_x - STRAP / 2, -0.5, top_x + STRAP / 2, landing)
            else:
                pins.append((top_net, top_x, landing))
            x = origin_x + bottom_plate[1][0] + CAPACITOR_GAP
        return block, pins, x - CAPACITOR_GAP

    # ------------------------------------------------------------- channels
    def assign_tracks(self, channel, straps):
        spans = {}
        for pin in channel.pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        for net, x, _, _, _ in straps:
            if net in spans:
                low, high = spans[net]
                spans[net] = (min(low, x), max(high, x))
        # Left-edge packing: each net one interval on the lowest free track.
        # A floating node (a capacitor's top plate) keeps the tracks beside it
        # empty over its span, to keep clock and signal coupling off it.
        floating = {capacitor.nodes[0] for capacitor in self.capacitors if capacitor.nodes[1] != "VSS"}
        occupied = []                                  # per track: (low, high, floating)

        def clear(number, low, high):
            if number < 0:
                return True
            if number >= len(occupied):
                return True
            return all(high + TRACK_GAP <= other_low or other_high + TRACK_GAP <= low
                       for other_low, other_high, _ in occupied[number])

        def guarded(number, low, high):
            return any(other_floating and not (high + TRACK_GAP <= other_low or other_high + TRACK_GAP <= low)
                       for side in (number - 1, number + 1) if 0 <= side < len(occupied)
                       for other_low, other_high, other_floating in occupied[side])

        for net in sorted(spans, key=lambda net: spans[net][0]):
            low, high = spans[net]
            wide = net in floating
            number = 0
            while not (clear(number, low, high) and not guarded(number, low, high)
                       and (not wide or (clear(number - 1, low, high) and clear(number + 1, low, high)))):
                number += 1
            while len(occupied) <= number:
                occupied.append([])
            occupied[number].append((low, high, wide))
            channel.tracks[net] = number
        channel.spans = spans
        return len(occupied) + (1 if any(wide for _, _, wide in occupied[-1]) else 0) if occupied else 0

    def track_y(self, channel, net):
        number = channel.tracks[net]
        if channel.name == "upper":
            return channel.low + CHANNEL_MARGIN + number * TRACK_PITCH
        return channel.high - CHANNEL_MARGIN - number * TRACK_PITCH

    def draw_channel(self, channel):
        for net, (low, high) in channel.spans.items():
            y = self.track_y(channel, net)
            rect(self.top, MET2, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
        for pin in channel.pins:
            y = self.track_y(channel, pin.net)
            rect(self.top, MET1, pin.x - STUB / 2, min(pin.y, y), pin.x + STUB / 2, max(pin.y, y))
            centred(self.top, MET1, pin.x, y, VIA1_PAD_X, VIA1_PAD_Y)
            centred(self.top, VIA1, pin.x, y, VIA1_SIZE, VIA1_SIZE)
            centred(self.top, MET2, pin.x, y, VIA1_PAD_X, VIA1_PAD_Y)

    def draw_straps(self, channels):
        for net, x, bottom, top, layer in self.straps:
            rect(self.top, layer, x - STRAP / 2, bottom - STRAP / 2, x + STRAP / 2, top + STRAP / 2)
            for channel in channels:
                if net not in channel.tracks:
                    continue
                y = self.track_y(channel, net)
                if not bottom - 1e-6 <= y <= top + 1e-6:
                    continue
                centred(self.top, VIA2, x, y, VIA2_SIZE, VIA2_SIZE)
                centred(self.top, MET2, x, y, VIA2_SIZE + 0.17, TRACK)
                centred(self.top, MET3, x, y, LANDING, LANDING)
                if layer == MET4:
                    centred(self.top, VIA3, x, y, VIA3_SIZE, VIA3_SIZE)

    # ------------------------------------------------------------- whole cell
    def stage_centre(self, *names):
        xs = [unit.x for unit in self.row if unit.device in names]
        return (min(xs) + max(xs)) / 2

    def build(self):
        """Tries the loads at small shifts from their stages until no strap meets another."""
        self.build_cells()
        problem = None
        for step in range(24):
            shift = (step + 1) // 2 * 0.55 * (1 if step % 2 else -1)
            self.top = gdstk.Cell(CELL)
            try:
                return self.build_at(shift)
            except Collision as error:
                problem = error
        raise SystemExit(f"no placement found: {problem}")

    def build_at(self, shift):
        self.place_row()
        upper = Channel("upper", self.row_top + 0.2)
        upper.pins = list(self.pins_up)
        lower = Channel("lower", 0.0, self.row_bottom - 0.2)
        lower.pins = list(self.pins_down)

        # Each capacitor pair sits under the devices on its top plates, the
        # floating side, whose wiring divides the signal
        groups, cap_pins, cap_end = [], [], -1e9
        row_pins = upper.pins + lower.pins
        wanted = []
        for first, second in self.capacitor_pairs():
            block, pins, width = self.capacitor_group(first, second)
            nets = {first.nodes[0], second.nodes[0]}
            xs = [pin.x for pin in row_pins if pin.net in nets]
            wanted.append((sum(xs) / len(xs) - width / 2, block, pins, width))
        for centre, block, pins, width in sorted(wanted, key=lambda group: group[0]):
            x = max(centre, cap_end + 3.0)
            groups.append((block, x))
            cap_pins += [(net, x + local_x, local_y) for net, local_x, local_y in pins]
            cap_end = x + width

        # loads above their own stage
        loads = []
        resistors = self.resistors
        for first, second in zip(resistors[0::2], resistors[1::2]):
            block, ends, width, height = self.resistor_block(first, second)
            drains = {first.nodes[1], second.nodes[1]}
            inputs = [unit.device for unit in self.row if unit.drain in drains and unit.device]
            x = self.stage_centre(*inputs) - width / 2 + shift
            loads.append((block, x, [(net, x + local_x, local_y) for net, local_x, local_y in ends]))

        straps = [[net, x, None, None, MET3] for net, x, _ in cap_pins]
        for _, _, ends in loads:
            straps += [[net, x, None, None, MET4] for net, x, _ in ends]
        crossing = {pin.net for pin in upper.pins} & {pin.net for pin in lower.pins}
        for net in sorted(crossing - {strap[0] for strap in straps if strap[4] == MET3}):
            xs = sorted(pin.x for pin in upper.pins + lower.pins if pin.net == net)
            x = xs[len(xs) // 2]
            while any(abs(x - strap[1]) < STRAP_PITCH for strap in straps):
                x += STRAP_PITCH / 2
            straps.append([net, x, None, None, MET3])
        self.straps = straps

        lower_tracks = self.assign_tracks(lower, straps)
        upper_tracks = self.assign_tracks(upper, straps)
        lower.low = lower.high - 2 * CHANNEL_MARGIN - max(lower_tracks - 1, 0) * TRACK_PITCH
        upper.high = upper.low + 2 * CHANNEL_MARGIN + max(upper_tracks - 1, 0) * TRACK_PITCH

        # strap ends: tracks, resistor pads and capacitor terminals
        ends = {id(strap): [] for strap in straps}
        res_y = upper.high + 1.0
        for block, x, pins in loads:
            self.top.add(gdstk.Reference(block, (snap(x), snap(res_y))))
        res_points = [(net, x, res_y + y) for _, _, pins in loads for net, x, y in pins]
        cap_y = lower.low - 3.0
        for block, x in groups:
            self.top.add(gdstk.Reference(block, (snap(x), snap(cap_y))))
        cap_points = [(net, x, cap_y + y) for net, x, y in cap_pins]
        for strap, (net, x, y) in zip(straps, cap_points + res_points):
            ends[id(strap)].append(y)
        for strap in straps:
            net = strap[0]
            channels = (upper,) if strap[4] == MET4 else (upper, lower)
            ys = ends[id(strap)] + [self.track_y(channel, net) for channel in channels
                                    if net in channel.tracks]
            strap[2], strap[3] = min(ys), max(ys)

        # metal 3 straps must not meet each other, nor the metal 3 landing
        # pads where a metal 4 strap drops to its track
        for index, first in enumerate(straps):
            for second in straps[index + 1:]:
                if first[0] == second[0]:
                    continue
                if first[4] == second[4] and abs(first[1] - second[1]) < STRAP_PITCH \
                        and first[2] < second[3] and second[2] < first[3]:
                    raise Collision(f"straps of {first[0]} and {second[0]} collide at x {first[1]:.2f}")
                if first[4] != second[4]:
                    high, low = (first, second) if first[4] == MET4 else (second, first)
                    landing = self.track_y(upper, high[0])
                    if abs(high[1] - low[1]) < STRAP_PITCH and low[2] - 1.0 < landing < low[3] + 1.0:
                        raise Collision(f"the load strap of {high[0]} lands on the strap of {low[0]}"
                                        f" at x {high[1]:.2f}")

        self.draw_channel(upper)
        self.draw_channel(lower)
        self.draw_straps([upper, lower])
        self.label_ports(upper, lower)
        return self.top

    def label_ports(self, upper, lower):
        for port in self.ports:
            for channel in (upper, lower):
                if port in channel.tracks:
                    low, _ = channel.spans[port]
                    y = self.track_y(channel, port)
                    self.top.add(gdstk.Label(port, (snap(low), snap(y)), layer=MET2_LABEL[0],
                                             texttype=MET2_LABEL[1]))
                    centred(self.top, MET2_PIN, low, y, 0.2, TRACK)
                    break
            else:
                raise SystemExit(f"port {port} has no wire to label")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    parser.add_argument("--netlist", default=str(NETLIST))
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    ports, devices = read_netlist(Path(arguments.netlist))
    layout = Layout(ports, devices, folder)
    top = layout.build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = folder / f"{CELL}.gds"
    library.write_gds(str(out))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
