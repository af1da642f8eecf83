#!/usr/bin/env python3
# ============================================================================
# trimmed.py    tester's trim search on the transistor column
# ============================================================================
"""Runs the production trim search at one corner, then converts the code
centres and the transition windows.

The charges are Cinj times the VINJ step, with Cinj measured from a step
taken back while RST holds DIODE. The gain is the DAC's LSB at the trim over
the VSH step per 100 e-, both taken from the transistors at this corner.
"""
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import simulate  # noqa: E402
from dulsar import tester, transfer  # noqa: E402

CENTRES_E = [transfer.LSB_E * (code + 0.5) for code in range(transfer.CODES)]
WINDOW_E = 30.0


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    column = simulate.Column(header, netlist, folder)

    # ------------------------------------------------------------- injection capacitance and DAC step at every trim
    ladder_text = simulate.bench_deck(ROOT, "ladder", header, netlist)
    cinj, ladder = simulate.side_by_side([column.measure_cinj,
                                          lambda: simulate.run_deck(ladder_text, folder, "ladder", ROOT)])
    cinj = tester.check_cinj(cinj)
    print(f"cinj_ff = {cinj * 1e15:.4f}")
    lsb_mv = simulate.require(ladder, *(f"lsb_mv_trim{trim}" for trim in tester.TRIM_CODES))

    # ------------------------------------------------------------- search
    result = tester.search_trim(column.read, cinj, simulate.side_by_side)
    for trial in result.trials:
        print(f"trial at trim {trial.trim}: codes {list(trial.codes)}, {trial.verdict}")
    print(result.note)
    print(f"trim_chosen = {result.trim}")
    print(f"trim_split = {int(result.split)}")

    # ------------------------------------------------------------- centres and windows, one run
    # One run, because parts side by side would each add their own settling
    # rows and change the front end's history before VSH is read in hold.
    window = transfer.window_charges(WINDOW_E)
    charges = sorted(CENTRES_E + window)
    codes, held = column.convert(result.trim, charges, held_e=(CENTRES_E[0], CENTRES_E[-1]))
    by_charge = dict(zip(charges, codes))

    codes_wrong = sum(by_charge[charge] != code for code, charge in enumerate(CENTRES_E))
    misses = transfer.window_misses(window, [by_charge[charge] for charge in window], WINDOW_E)
    for charge, read, due in misses:
        print(f"window: {charge:g} e- reads {read}, not {due}")
    step_mv = 1000 * (held[CENTRES_E[-1]] - held[CENTRES_E[0]]) / (len(CENTRES_E) - 1)
    if step_mv <= 0:
        raise simulate.SimulationError(f"VSH falls with charge ({step_mv} mV per 100 e-)")

    print(f"codes_wrong = {codes_wrong}")
    print(f"window_wrong = {len(misses)}")
    print(f"vsh_step_mv = {step_mv:.4f}")
    print(f"gain_before_e_per_lsb = {100 * lsb_mv[tester.FIRST_TRIM] / step_mv:.3f}")
    print(f"gain_e_per_lsb = {100 * lsb_mv[result.trim] / step_mv:.3f}")

    print(f"column_runs = {column.runs + 1}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
