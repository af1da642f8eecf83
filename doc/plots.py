#!/usr/bin/env python3
# ============================================================================
# plots.py    datasheet plots from a sign-off run's logs
# ============================================================================
"""Writes doc/transfer.png and doc/trim.png (generated; rerun after `make signoff`).

Reads build/signoff/dulsar/spec/{convert,ladder}/CORNER/run.log, the logs of
the last `signoff run signoff/dulsar.toml`. Needs matplotlib.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.simulate import parse_figures, require  # noqa: E402

RUN = ROOT / "build/signoff/dulsar/spec"
CORNERS = ("typical", "slow_cold", "fast_hot")


def figures(bench, corner):
    return parse_figures((RUN / bench / corner / "run.log").read_text())


def save(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def transfer():
    codes = require(figures("convert", "typical"), *(f"code_{code}" for code in range(16)))
    charges = [100 * code + 50 for code in range(16)]
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    axes.step([100 * code for code in range(17)], list(range(16)) + [15], where="post", color="0.7",
              label="ideal")
    axes.plot(charges, codes, "o", color="C0", label="column, trim 8")
    save(figure, axes, "injected charge (e-)", "DOUT", "Conversion at typical, schematic", "transfer.png")


def trim():
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner in CORNERS:
        lsb = require(figures("ladder", corner), *(f"lsb_mv_trim{code}" for code in range(16)))
        axes.plot(range(16), lsb, "o-", markersize=3, label=corner)
    save(figure, axes, "TRIM code", "DAC LSB (mV)", "DAC step against trim, schematic", "trim.png")


if __name__ == "__main__":
    transfer()
    trim()
