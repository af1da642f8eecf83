#!/usr/bin/env python3
# ============================================================================
# sweep.py    transitions and code widths from a fine charge sweep
# ============================================================================
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import simulate  # noqa: E402
from dulsar import tester, transfer  # noqa: E402

STEP_E = 10.0
TOP_E = 1600.0
DECKS = 4
CHARGES_E = [STEP_E * index for index in range(int(TOP_E / STEP_E) + 1)]
SIZE = -(-len(CHARGES_E) // DECKS)
TRIAL_LOG = re.compile(r"trial(\d+)_trim(\d+)\.log$")


def chunks():
    """Each run starts with the charge before its first, so every reading
    follows a row 10 e- below it, as in one long rising sweep."""
    for part in range(DECKS):
        chunk = CHARGES_E[part * SIZE:(part + 1) * SIZE]
        lead = [max(chunk[0] - STEP_E, 0.0)] if part else []
        yield lead, chunk


def simulated():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    column = simulate.Column(header, netlist, Path(os.environ["SIGNOFF_DIR"]))
    cinj = tester.check_cinj(column.measure_cinj())
    result = tester.search_trim(column.read, cinj)
    codes = []
    for lead, chunk in chunks():
        codes += column.read(result.trim, lead + chunk)[len(lead):]
    source = f"`signoff sim benches/sweep.toml sweep --corner {os.environ['SIGNOFF_CORNER']}`"
    return os.environ["SIGNOFF_CORNER"], result.trim, cinj, codes, source


def logged(folder):
    """Codes of a finished run, read back from its column logs."""
    folder = Path(folder).resolve()
    runs = sorted((int(match[1]), int(match[2]), path) for path in folder.glob("trial*.log")
                  if (match := TRIAL_LOG.search(path.name)))
    sweep_runs = runs[-DECKS:]
    if len(sweep_runs) != DECKS or len({trim for _, trim, _ in sweep_runs}) != 1:
        raise simulate.SimulationError(f"{folder} does not hold {DECKS} sweep runs at one trim")
    codes = []
    for (lead, chunk), (_, _, path) in zip(chunks(), sweep_runs):
        figures = simulate.parse_figures(path.read_text())
        read = simulate.require(figures, *(f"code_{index}" for index in range(len(lead) + len(chunk))))
        codes += [int(code) for code in read[len(lead):]]
    (cinj,) = simulate.require(simulate.parse_figures((folder / "calibrate.log").read_text()), "cinj_f")
    corner = folder.name
    source = (f"the logs of `signoff sim benches/sweep.toml sweep --corner {corner}` "
              f"in {folder.relative_to(ROOT)}")
    return corner, sweep_runs[0][1], cinj, codes, source


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--logs", help="tabulate a finished run from its folder")
    arguments = parser.parse_args()
    corner, trim, cinj, codes, source = logged(arguments.logs) if arguments.logs else simulated()

    # A record keeps every reading: a code that falls back is tabulated as a
    # band of any width instead of stopping the sweep.
    found = transfer.transitions(CHARGES_E, codes, scatter_e=math.inf)
    widths = transfer.code_widths(found)
    falling = [transition for transition in found if transition.scattered]
    worst = transfer.worst_offset(found)

    # ------------------------------------------------------------- table
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [f"# benches/sweep.py from {source} at commit {commit}",
             f"# schematic blocks with the comparator core extracted, trim {trim} from the tester's "
             f"search, Cinj {cinj * 1e15:.4f} fF, "
             f"charges 0 to {TOP_E:g} e- in {STEP_E:g} e- steps",
             "# width_e is the width of the code that the transition starts"]
    for transition in falling:
        lines.append(f"# code falls back: {transition.above_e:g} e- reads below {transition.code}, "
                     f"{transition.below_e:g} e- reads {transition.code} or more")
    lines.append(f"{'transition':>10} {'charge_e':>9} {'error_e':>8} {'width_e':>8}")
    for transition in found:
        width = widths.get(transition.code)
        lines.append(f"{transition.code - 1:>4} to {transition.code:<2} {transition.charge_e:>9.1f} "
                     f"{transition.charge_e - transition.code * transfer.LSB_E:>+8.1f} "
                     + (f"{width:>8.1f}" if width is not None else f"{'':>8}"))
    table = ROOT / "doc" / "transfer" / f"{corner}.txt"
    table.parent.mkdir(exist_ok=True)
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"first_transition_e = {found[0].charge_e:.1f}")
    print(f"last_transition_e = {found[-1].charge_e:.1f}")
    print(f"worst_transition_error_e = {worst.charge_e - worst.code * transfer.LSB_E:.1f}")
    print(f"width_min_e = {min(widths.values()):.1f}")
    print(f"width_max_e = {max(widths.values()):.1f}")
    print(f"codes_falling_back = {len(falling)}")
    print(f"simulation_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 1 if falling else 0


if __name__ == "__main__":
    sys.exit(main())
