#!/usr/bin/env python3
# ============================================================================
# sar_view.py    the logic's d_cosim view against the RTL
# ============================================================================
"""Drives the column's d_cosim view of the SAR logic in ngspice and sar.sv in
Icarus with the same inputs, and counts the outputs whose levels differ a
quarter cycle after any clock edge."""
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import row_timing, simulate  # noqa: E402

# ----------------------------------------------------------------- outputs
# Bit order of the concatenation that benches/sar_view.sv prints
OUTPUTS = (["sel", "rst", "clamp", "az_sh", "xfer", "hold", "az", "rel0", "rel1", "rel2", "latch"]
           + [f"code[{bit}]" for bit in range(3, -1, -1)]
           + [f"trim_q[{bit}]" for bit in range(3, -1, -1)]
           + [f"dout[{bit}]" for bit in range(3, -1, -1)]
           + ["valid"]
           + [f"step_p[{bit}]" for bit in range(4, -1, -1)]
           + [f"step_n[{bit}]" for bit in range(4, -1, -1)])

VDD = 1.8
EDGE_NS = 1
SEED = 20261222
ROWS = 12
IDLE_ROW = 6
RESET_ROW = 9

TIMING = row_timing.read()
SAMPLE = re.compile(r"^sample (\d+) ([01]+)$")


class ViewError(RuntimeError):
    pass


def node(name):
    """Net of an output in benches/sar_view.sp: code[3] is code3."""
    return name.replace("[", "").replace("]", "")


# ----------------------------------------------------------------- inputs
def stimulus(rows=ROWS, seed=SEED):
    """Input states as (time_ns, state), each held until the next, where
    state gives rst_n, start, cmp and trim.

    CMP takes a new random level in every cycle and the trim a new code in
    every row, both 30 ns before a rising edge. START is low for one row and
    RST_N is asserted for two cycles during an offset strobe of a later row.
    """
    period = TIMING["CLOCK_NS"]
    cycles = TIMING["ROW_CYCLES"]
    generator = random.Random(seed)
    state = {"rst_n": 0, "start": 1, "cmp": 0, "trim": 8}
    events = [(0, dict(state)), (TIMING["RESET_RELEASE_NS"], dict(state, rst_n=1))]
    state["rst_n"] = 1
    reset_cycle = (RESET_ROW * cycles + TIMING["OFFSET_FIRST"] + 1) * period
    for cycle in range(rows * cycles):
        time = TIMING["FIRST_EDGE_NS"] + cycle * period + period // 2 + 20
        state["cmp"] = generator.randint(0, 1)
        if cycle % cycles == 3:
            state["trim"] = generator.randint(0, 15)
        state["start"] = 0 if cycle // cycles == IDLE_ROW and cycle % cycles >= 8 else 1
        if cycle * period == reset_cycle:
            state["rst_n"] = 0
        if cycle * period == reset_cycle + 2 * period:
            state["rst_n"] = 1
        events.append((time, dict(state)))
    return events


def stop_ns(rows=ROWS):
    return TIMING["FIRST_ROW_NS"] + rows * TIMING["ROW_NS"]


def events_text(events):
    return "".join(f"{time} {state['rst_n']} {state['start']} {state['cmp']} {state['trim']:04b}\n"
                   for time, state in events)


def pwl(name, levels):
    """A PWL source with edges of EDGE_NS for a list of (time_ns, level)."""
    points = [f"0 {levels[0][1] * VDD:.3f}"]
    for (time, level), (_, before) in zip(levels[1:], levels):
        if level != before:
            points.append(f"{time}n {before * VDD:.3f} {time + EDGE_NS}n {level * VDD:.3f}")
    return f"V{name} {name} 0 pwl({' '.join(points)})\n"


def stimulus_deck(events, stop):
    period = TIMING["CLOCK_NS"]
    first = TIMING["FIRST_EDGE_NS"]
    lines = [f"Vclk clk 0 pulse(0 {VDD} {first}n {EDGE_NS}n {EDGE_NS}n {period // 2 - EDGE_NS}n {period}n)\n"]
    for name in ("rst_n", "start", "cmp"):
        lines.append(pwl(name, [(time, state[name]) for time, state in events]))
    for bit in range(4):
        lines.append(pwl(f"trim{bit}", [(time, state["trim"] >> bit & 1) for time, state in events]))
    lines.append(f".tran 1n {stop}n 0 1n\n")
    return "".join(lines)


# ----------------------------------------------------------------- readers
def read_rtl(text):
    """Samples printed by benches/sar_view.sv, as {time_ns: bits}."""
    samples = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("error"):
            raise ViewError(f"Icarus: {line}")
        if not line.startswith("sample"):
            continue
        match = SAMPLE.match(line)
        if not match or len(match.group(2)) != len(OUTPUTS):
            raise ViewError(f"unread sample line: {line!r}")
        samples[int(match.group(1))] = [int(bit) for bit in match.group(2)]
    if not samples:
        raise ViewError("Icarus printed no samples")
    return samples


def read_view(text, times, supply=VDD):
    """Levels of the view's outputs at each of `times` (ns) from ngspice's
    wrdata file with one time column and vector names. A level between a
    fifth and four fifths of the supply is not a logic level and fails."""
    lines = text.splitlines()
    if not lines:
        raise ViewError("the view's output file is empty")
    header = lines[0].split()
    wanted = [f"v({node(name)})" for name in OUTPUTS]
    missing = [name for name in wanted if name not in header]
    if header[:1] != ["time"] or missing:
        raise ViewError(f"the view's output file lacks {', '.join(missing) or 'its time column'}")
    columns = [header.index(name) for name in wanted]
    rows = []
    for line in lines[1:]:
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise ViewError(f"unread line in the view's output: {line!r}") from error
        if len(values) != len(header):
            raise ViewError(f"short line in the view's output: {line!r}")
        rows.append(values)
    samples = {}
    index = 0
    for time in sorted(times):
        while index + 1 < len(rows) and rows[index + 1][0] <= time * 1e-9:
            index += 1
        if not rows or rows[index][0] > time * 1e-9 or rows[-1][0] < time * 1e-9:
            raise ViewError(f"the view's output does not reach {time} ns")
        levels = [rows[index][column] for column in columns]
        if any(0.2 * supply < level < 0.8 * supply for level in levels):
            raise ViewError(f"an output of the view is between levels at {time} ns")
        samples[time] = [int(level > 0.5 * supply) for level in levels]
    return samples


# ----------------------------------------------------------------- comparison
def differences(rtl, view):
    """Samples in which each output differs, by name; both sides must hold the same times."""
    if sorted(rtl) != sorted(view):
        raise ViewError("the RTL and the view were sampled at different times")
    counts = {name: 0 for name in OUTPUTS}
    for time, bits in rtl.items():
        for name, expected, seen in zip(OUTPUTS, bits, view[time]):
            counts[name] += expected != seen
    return counts


# ----------------------------------------------------------------- runs
def run_rtl(folder, events, stop):
    (folder / "events.txt").write_text(events_text(events))
    build = subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-o", str(folder / "sar_view.vvp"),
                            str(ROOT / "benches" / "sar_view.sv"), str(ROOT / "rtl" / "sar.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ViewError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "sar_view.vvp", "+events=events.txt", f"+stop_ns={stop}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "icarus.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ViewError(f"vvp failed (exit {run.returncode})")
    return read_rtl(run.stdout)


def run_view(folder, events, stop, times):
    (folder / "stimulus.sp").write_text(stimulus_deck(events, stop))
    output = folder / "outputs.txt"
    output.unlink(missing_ok=True)
    simulate.run_deck((ROOT / "benches" / "sar_view.sp").read_text(), folder, "sar_view", root=ROOT)
    if not output.exists():
        raise ViewError("ngspice wrote no outputs.txt")
    return read_view(output.read_text(), times)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_view"))
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build" / "sar_cosim.so").exists():
        raise ViewError("build/sar_cosim.so is missing (make cosim)")
    events = stimulus()
    stop = stop_ns()
    rtl = run_rtl(folder, events, stop)
    view = run_view(folder, events, stop, rtl)
    counts = differences(rtl, view)
    for name, count in counts.items():
        if count:
            print(f"differs: {name} in {count} of {len(rtl)} samples")
    print(f"samples = {len(rtl)}")
    print(f"outputs_differing = {sum(1 for count in counts.values() if count)}")


if __name__ == "__main__":
    try:
        main()
    except (ViewError, simulate.SimulationError, row_timing.TimingError) as error:
        print(f"error: {error}")
        sys.exit(1)
