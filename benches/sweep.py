#!/usr/bin/env python3
# ============================================================================
# sweep.py    transitions and code widths from a fine charge sweep
# ============================================================================
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dulsar import simulate, tester, transfer  # noqa: E402

STEP_E = 10.0
TOP_E = 1600.0
DECKS = 4


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    column = simulate.Column(header, netlist, folder)

    # ------------------------------------------------------------- trim
    cinj = tester.check_cinj(column.measure_cinj())
    result = tester.search_trim(column.read, cinj)
    print(f"cinj_ff = {cinj * 1e15:.4f}")
    print(f"trim_chosen = {result.trim}")

    # ------------------------------------------------------------- sweep
    # Each run starts with the charge before its first, so every reading
    # follows a row 10 e- below it, as in one long rising sweep.
    charges = [STEP_E * index for index in range(int(TOP_E / STEP_E) + 1)]
    size = -(-len(charges) // DECKS)
    codes = []
    for part in range(DECKS):
        chunk = charges[part * size:(part + 1) * size]
        lead = [max(chunk[0] - STEP_E, 0.0)] if part else []
        codes += column.read(result.trim, lead + chunk)[len(lead):]

    found = transfer.transitions(charges, codes, scatter_e=STEP_E)
    widths = transfer.code_widths(found)
    worst = transfer.worst_offset(found)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ------------------------------------------------------------- table
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [f"# benches/sweep.py, `signoff sim benches/sweep.toml sweep --corner {corner}` at commit {commit}",
             f"# schematic blocks with the comparator core extracted, trim {result.trim} from the tester's "
             f"search, Cinj {cinj * 1e15:.4f} fF, "
             f"charges 0 to {TOP_E:g} e- in {STEP_E:g} e- steps",
             f"{'transition':>10} {'charge_e':>9} {'error_e':>8} {'width_e':>8}"]
    for transition in found:
        width = widths.get(transition.code)
        lines.append(f"{transition.code - 1:>4} to {transition.code:<2} {transition.charge_e:>9.1f} "
                     f"{transition.charge_e - transition.code * transfer.LSB_E:>+8.1f} "
                     + (f"{width:>8.1f}" if width is not None else f"{'':>8}"))
    table = ROOT / "doc" / "transfer" / f"{corner}.txt"
    table.parent.mkdir(exist_ok=True)
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    print(f"first_transition_e = {found[0].charge_e:.1f}")
    print(f"last_transition_e = {found[-1].charge_e:.1f}")
    print(f"worst_transition_error_e = {worst.charge_e - worst.code * transfer.LSB_E:.1f}")
    print(f"width_min_e = {min(widths.values()):.1f}")
    print(f"width_max_e = {max(widths.values()):.1f}")
    print(f"simulation_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
