#!/usr/bin/env python3
# ============================================================================
# trimmed.py    tester's trim search on the transistor column
# ============================================================================
"""Runs the production trim search at one corner, then sixteen conversions.

The charges are Cinj times the VINJ step, with Cinj measured from a step
taken back while RST holds DIODE. The gain is the DAC's LSB at the trim over
the VSH step per 100 e-, both taken from the transistors at this corner.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dulsar import simulate, tester  # noqa: E402


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    column = simulate.Column(header, netlist, folder)

    # ------------------------------------------------------------- injection capacitance
    cinj = tester.check_cinj(column.measure_cinj())
    print(f"cinj_ff = {cinj * 1e15:.4f}")

    # ------------------------------------------------------------- DAC step at every trim
    ladder = simulate.run_deck(simulate.bench_deck(ROOT, "ladder", header, netlist), folder, "ladder", ROOT)
    lsb_mv = simulate.require(ladder, *(f"lsb_mv_trim{trim}" for trim in tester.TRIM_CODES))

    # ------------------------------------------------------------- search
    result = tester.search_trim(column.read, cinj)
    for trial in result.trials:
        print(f"trial at trim {trial.trim}: codes {list(trial.codes)}, {trial.verdict}")
    print(result.note)
    print(f"trim_chosen = {result.trim}")
    print(f"trim_split = {int(result.split)}")

    # ------------------------------------------------------------- sixteen conversions
    deck = simulate.convert_deck(ROOT, header, netlist, result.trim, cinj)
    conversion = simulate.run_deck(deck, folder, "convert", ROOT)
    codes_wrong, step_mv = simulate.require(conversion, "codes_wrong", "lsb_mv")
    if step_mv <= 0:
        raise simulate.SimulationError(f"VSH falls with charge ({step_mv} mV per 100 e-)")

    print(f"codes_wrong = {int(codes_wrong)}")
    print(f"vsh_step_mv = {step_mv:.4f}")
    print(f"gain_before_e_per_lsb = {100 * lsb_mv[tester.FIRST_TRIM] / step_mv:.3f}")
    print(f"gain_e_per_lsb = {100 * lsb_mv[result.trim] / step_mv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
