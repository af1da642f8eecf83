#!/usr/bin/env python3
# ============================================================================
# interface.py    pin and row timing tables of the column
# ============================================================================
"""Writes doc/pins.rst, doc/timing.rst, doc/events.rst and doc/corners.rst.

The pins are the ports of blocks/column.sp, the reference levels those of
benches/pins.sp, the supply range that of the specification's corners, and
every time comes from rtl/row_timing.svh through benches/row_timing.py,
placed on the clock edges that rtl/sar.sv uses.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import row_timing  # noqa: E402

COLUMN = ROOT / "blocks" / "column.sp"
FIXTURE = ROOT / "benches" / "pins.sp"
REFERENCES = ROOT / "benches" / "references.sp"
LIMITS = ROOT / "signoff" / "dulsar.limits.toml"
COMMAND = "python3 doc/interface.py"


class InterfaceError(Exception):
    pass


# ----------------------------------------------------------------- column ports
def ports(path=COLUMN, name="column"):
    """Ports of a subcircuit, with its continuation lines."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            found = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                found += more[1:].split()
            return found
    raise InterfaceError(f"{path}: no .subckt {name}")


def grouped(names):
    """Bus bits in descending order become NAME[high:low]."""
    groups = []
    for name in names:
        match = re.fullmatch(r"([A-Z_]+?)(\d+)", name)
        if match and groups and groups[-1][0] == match.group(1) and groups[-1][2] == int(match.group(2)) + 1:
            groups[-1][2] = int(match.group(2))
        elif match:
            groups.append([match.group(1), int(match.group(2)), int(match.group(2))])
        else:
            groups.append([name, None, None])
    return [base if high is None else f"{base}[{high}:{low}]" for base, high, low in groups]


# ----------------------------------------------------------------- bench levels
def levels(fixture=FIXTURE, references=REFERENCES):
    """DC level of each reference source of the testbench fixture, by the pin it drives."""
    text = Path(references).read_text() + "\n" + Path(fixture).read_text()
    params = {}
    for match in re.finditer(r"^\.param\s+(.+)$", text, re.M):
        for name, value in re.findall(r"(\w+)\s*=\s*([-\d.eE]+)", match.group(1)):
            params[name] = float(value)
    sources = {}
    for match in re.finditer(r"^V\w+\s+(\w+)_src\s+0\s+(\{\w+\}|[-\d.eE]+)\s*$", text, re.M):
        node, value = match.groups()
        if value.startswith("{"):
            if value[1:-1] in params:
                sources[node] = params[value[1:-1]]
        else:
            sources[node] = float(value)
    resistors = {}
    for match in re.finditer(r"^R\w+\s+(\w+)_src\s+(\w+)\s+\S+\s*$", text, re.M):
        resistors[match.group(2)] = match.group(1)
    found = {pin.upper(): sources[node] for pin, node in resistors.items() if node in sources}
    bias = re.search(r"^Ibias\s+vdd\s+ibias\s+(\d+)u\s*$", text, re.M)
    if not bias:
        raise InterfaceError(f"{fixture}: no Ibias source")
    found["IBIAS"] = float(bias.group(1))
    return found


# ----------------------------------------------------------------- phases
def edges(timing):
    """High time of each switch phase in ns from the rising edge that starts
    a row: rising-edge phases span whole cycles, REL1 and AZ move on the
    falling edge, and LATCH is the low half of each offset and search cycle."""
    period = timing["CLOCK_NS"]
    half = period // 2

    def cycles(first, last):
        return timing[first] * period, (timing[last] + 1) * period

    sel, az_sh, clamp, xfer, hold = (cycles(f"{name}_FIRST", f"{name}_LAST")
                                     for name in ("SEL", "AZ_SH", "CLAMP", "XFER", "HOLD"))
    rst = cycles("RST_CYCLE", "RST_CYCLE")
    rel0 = cycles("RELEASE_FIRST", "RELEASE_LAST")
    rel2 = cycles("RELEASE2_FIRST", "RELEASE_LAST")
    rel1 = rel0[0] + half, rel0[1] + half
    az_low = timing["INPUT_FIRST"] * period + half, rel2[1] + half
    offset = range(timing["OFFSET_FIRST"], timing["OFFSET_LAST"] + 1)
    offset_strobes = [cycle * period + half for cycle in offset]
    steps = [(cycle + 1) * period for cycle in offset]
    search = range(timing["SEARCH_FIRST"], timing["SEARCH_LAST"] + 1)
    strobes = [cycle * period + half for cycle in search]
    updates = [(cycle + 1) * period for cycle in search]
    code_start = (timing["HOLD_FIRST"] + 1) * period
    return [
        ("SEL", f"{sel[0]} ns", f"{sel[1]} ns", "pixel output on the column line"),
        ("AZ_SH", f"{az_sh[0]} ns", f"{az_sh[1]} ns", "S/H auto-zero, Cs samples the readout level"),
        ("RST", f"{rst[0]} ns", f"{rst[1]} ns", "pixel reset through its feedback loop"),
        ("CLAMP", f"{clamp[0]} ns", f"{clamp[1]} ns", "clamp node on VCLAMP"),
        ("XFER", f"{xfer[0]} ns", f"{xfer[1]} ns", "S/H transfer, Cs plate on VCLAMP"),
        ("HOLD", f"{hold[0]} ns", f"{hold[1]} ns", "S/H holds VSH"),
        ("AZ", f"{az_low[1]} ns of the row before", f"{az_low[0]} ns",
         "comparator auto-zero, both input capacitors on VSH"),
        ("REL0, REL1, REL2", f"{rel0[0]}, {rel1[0]}, {rel2[0]} ns", f"{rel0[1]}, {rel1[1]}, {rel2[1]} ns",
         "release of the input, A2-input and latch-input clamps"),
        ("LATCH, offset search", ", ".join(str(time) for time in offset_strobes) + " ns", f"{half} ns later",
         f"latch strobe on the zero input, cycles {offset[0]} to {offset[-1]}"),
        ("STEP_P[4:0], STEP_N[4:0]", ", ".join(str(time) for time in steps) + " ns",
         f"{timing['ROW_NS']} ns", "one line a decision, from bit 4 down, lifting the latch input that lost"),
        ("CODE[3:0]", f"{code_start} ns", f"{updates[-1]} ns",
         "1000, then updated at " + ", ".join(str(time) for time in updates[:-1]) + " ns"),
        ("LATCH, conversion", ", ".join(str(time) for time in strobes) + " ns", f"{half} ns later",
         f"latch strobe on the low half of cycles {search[0]} to {search[-1]}"),
        ("DOUT[3:0]", f"{updates[-1]} ns", f"{updates[-1]} ns of the next row", "result of the row"),
        ("VALID", f"{updates[-1]} ns", f"{updates[-1] + period} ns", "result strobe"),
    ]


def events(timing):
    """Testbench events in a row, ns from the rising edge that starts it."""
    return [
        ("charge injected (VINJ steps down)", f"{timing['INJECT_NS']} ns"),
        ("VINJ steps back, next row's RST high", f"{timing['RETURN_NS']} ns of the next row"),
        ("VSH read in hold", f"{timing['HOLD_NS']} ns of the next row"),
        ("DOUT read", f"{timing['READ_NS']} ns of the next row"),
    ]


# ----------------------------------------------------------------- pins
def pins(names, timing, level):
    period = timing["CLOCK_NS"]
    valid = (timing["SEARCH_LAST"] + 1) * period
    described = {
        "VDD": ("supply", f"{level['VDD_LOW']:.2f} to {level['VDD_HIGH']:.2f} V", "supply"),
        "VSS": ("supply", "0 V", "ground, and the substrate"),
        "IBIAS": ("input", f"{level['IBIAS']:g} uA into the pin", "bias reference for every mirror"),
        "VZ": ("reference", f"{level['VZ']:g} V", "S/H reference and bottom of the DAC ladder"),
        "VCLAMP": ("reference", f"{level['VCLAMP']:g} V", "pixel clamp level and S/H plate level"),
        "VCMP": ("reference", f"{level['VCMP']:g} V", "comparator input and A2-input clamp level"),
        "VCML": ("reference", f"{level['VCML']:g} V", "comparator latch-input clamp level"),
        "VFS": ("reference", f"{level['VFS']:g} V", "top of the DAC's trim string"),
        "VINJ": ("input", "1.0 V at rest", "test injection through Cinj (a step down injects electrons)"),
        "CLK": ("input", f"{1000 / period:g} MHz", "row and bit clock"),
        "RST_N": ("input", "active low", "asynchronous reset of the logic"),
        "START": ("input", "high", "rows run back to back while it is high"),
        "TRIM[3:0]": ("input", "static", "gain trim, taken at the start of a row"),
        "DOUT[3:0]": ("output", "CMOS", f"result, valid from {valid} ns of the row for one row"),
        "VALID": ("output", "CMOS", f"high from {valid} to {valid + period} ns of a row"),
    }
    found = grouped(names)
    missing = [name for name in found if name not in described]
    extra = [name for name in described if name not in found]
    if missing or extra:
        raise InterfaceError(f"{COLUMN}: pins without a description {missing}, descriptions without a pin {extra}")
    return [(name, *described[name]) for name in found]


# ----------------------------------------------------------------- writers
def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for entries in [header, *rows]:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return lines


def corners(limits=LIMITS):
    """The specification's corners as table rows."""
    found = tomllib.loads(Path(limits).read_text()).get("corner", [])
    if not found:
        raise InterfaceError(f"{limits}: no corners")
    passives = {"high": "high", "low": "low", None: "nominal"}
    return [(corner["name"], corner.get("process", "tt"), f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
             passives[corner.get("res")] if corner.get("res") == corner.get("cap") else
             f"R {corner.get('res', 'nominal')}, C {corner.get('cap', 'nominal')}") for corner in found]


def supply(limits=LIMITS):
    """Lowest and highest supply of the specification's corners."""
    found = [corner["vdd"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    if not found:
        raise InterfaceError(f"{limits}: no corners")
    return min(found), max(found)


def write(folder=ROOT / "doc"):
    timing = row_timing.read()
    low, high = supply()
    level = dict(levels(), VDD_LOW=low, VDD_HIGH=high)
    banner = [f".. Generated by `{COMMAND}` from blocks/column.sp, benches/pins.sp and rtl/row_timing.svh;",
              "   do not edit.", ""]
    pin_text = banner + table(("Pin", "Direction", "Level", "Function"), pins(ports(), timing, level))
    timing_text = banner + table(("Signal", "High from", "To", "Function"), edges(timing))
    event_text = banner + table(("Testbench event", "Time"), events(timing))
    corner_text = [f".. Generated by `{COMMAND}` from signoff/dulsar.limits.toml; do not edit.", ""] + table(
        ("Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"), corners())
    written = []
    for name, lines in (("pins.rst", pin_text), ("timing.rst", timing_text), ("events.rst", event_text),
                        ("corners.rst", corner_text)):
        path = Path(folder) / name
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


if __name__ == "__main__":
    try:
        for path in write():
            print(f"wrote {path}")
    except (InterfaceError, row_timing.TimingError, KeyError) as error:
        raise SystemExit(f"interface.py: {error}") from None
