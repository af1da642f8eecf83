#!/usr/bin/env python3
# ============================================================================
# plots.py    datasheet plots from the sweep tables and a run
# ============================================================================
"""Writes doc/transfer.png, doc/trim.png and doc/offset.png.

    python3 doc/plots.py build/signoff
    python3 doc/plots.py dulsar=build/dev

The transfer curves come from the sweep tables in doc/transfer/, the trim
search from the trimmed bench's command.log and the offset histogram from the
offset bench's run.log of every sample, in the run of signoff/dulsar.toml.
"""
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

CORNERS = results.CORNERS
TRANSFER = ROOT / "doc" / "transfer"
CODES = 16
LSB_E = 100.0

SWEEP_LINE = re.compile(r"^\s*(\d+) to (\d+)\s+(-?[\d.]+)\s+([-+]?[\d.]+)\s*([\d.]+)?\s*$")
TRIAL_LINE = re.compile(r"^trial at trim (\d+): codes \[(\d+), (\d+)\], (\w+)\s*$")
OFFSET_LINE = re.compile(r"^offset_mv = (\S+)\s*$")
EDGE_LINE = re.compile(r"^\s*(\d+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------- readers
def read_sweep(path):
    """Transition charges of a sweep table by the code that each starts, and
    the table's comment lines."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing sweep table")
    notes, found = [], {}
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            notes.append(line[1:].strip())
        elif line.split()[:2] == ["transition", "charge_e"]:
            continue
        elif match := SWEEP_LINE.match(line):
            low, high, charge = int(match.group(1)), int(match.group(2)), float(match.group(3))
            if high != low + 1 or high in found:
                raise PlotError(f"{path}:{number}: transition {low} to {high} out of order")
            found[high] = charge
        elif line.strip():
            raise PlotError(f"{path}:{number}: unreadable line {line!r}")
    if sorted(found) != list(range(1, CODES)):
        raise PlotError(f"{path}: holds transitions {sorted(found)}, not 1 to {CODES - 1}")
    return found, notes


def read_trials(path):
    """(trim, lower code, upper code, verdict) of every trial of the trim search."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing trimmed bench log")
    trials = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("trial at"):
            match = TRIAL_LINE.match(line)
            if not match:
                raise PlotError(f"{path}:{number}: unreadable trial {line!r}")
            trim, lower, upper, verdict = match.groups()
            trials.append((int(trim), int(lower), int(upper), verdict))
    if not trials:
        raise PlotError(f"{path}: no trial of the trim search")
    return trials


def read_offsets(spec, corner):
    """offset_mv of every sample of the offset bench at one corner."""
    folders = sorted(Path(spec, "offset").glob(f"{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{spec}/offset: no samples at {corner}")
    offsets = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise PlotError(f"{log}: missing")
        found = [match.group(1) for line in log.read_text().splitlines() if (match := OFFSET_LINE.match(line))]
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} offset_mv lines, not one")
        try:
            offsets.append(float(found[0]))
        except ValueError:
            raise PlotError(f"{log}: offset_mv {found[0]!r} is not a number") from None
    return offsets


def read_edges(path):
    """Transition charges of one corner, a line `code charge_e` for each."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing transition file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = EDGE_LINE.match(line)
        if not match:
            raise PlotError(f"{path}:{number}: not `code charge_e`: {line!r}")
        code = int(match.group(1))
        if not 1 <= code < CODES or code in found:
            raise PlotError(f"{path}:{number}: code {code} is out of range or repeated")
        found[code] = float(match.group(2))
    if sorted(found) != list(range(1, CODES)):
        raise PlotError(f"{path}: holds codes {sorted(found)}, not 1 to {CODES - 1}")
    return found


# ----------------------------------------------------------------- linearity
def linearity(edges):
    """DNL of codes 1 to 14 and INL of transitions 1 to 15, in LSB, against
    the line through the first and last transition."""
    first, last = edges[1], edges[CODES - 1]
    lsb = (last - first) / (CODES - 2)
    if lsb <= 0:
        raise PlotError("the last transition is not above the first")
    dnl = {code: (edges[code + 1] - edges[code]) / lsb - 1 for code in range(1, CODES - 1)}
    inl = {code: (edges[code] - first) / lsb - (code - 1) for code in range(1, CODES)}
    return dnl, inl


# ----------------------------------------------------------------- plots
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, axes, xlabel, ylabel, title, footer, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    lines = textwrap.wrap(footer, 120)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.025 * (len(lines) + 1), 1, 1))
    figure.savefig(path)
    plt = pyplot()
    plt.close(figure)
    return path


def transfer(out, folder=TRANSFER):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    ideal = [LSB_E * code for code in range(CODES)] + [LSB_E * CODES]
    axes.step(ideal, list(range(CODES)) + [CODES - 1], where="post", color="0.4", linestyle=":", zorder=3,
              label="ideal")
    commits = []
    for corner in CORNERS:
        edges, notes = read_sweep(Path(folder) / f"{corner}.txt")
        charges = [0.0] + [edges[code] for code in range(1, CODES)] + [LSB_E * CODES]
        axes.step(charges, list(range(CODES)) + [CODES - 1], where="post", linewidth=1, label=corner)
        commits += [match.group(1) for note in notes if (match := re.search(r"at commit (\w+)", note))]
    footer = ("doc/plots.py from doc/transfer/*.txt of make sweep (signoff sim benches/sweep.toml sweep, "
              "10 e- steps, commit " + (", ".join(sorted(set(commits))) or "not recorded") + ")")
    return save(figure, axes, "injected charge (e-)", "DOUT", "Transfer after the tester's trim\n"
                "schematic blocks, extracted comparator core", footer, out)


def trim(out, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for index, corner in enumerate(CORNERS):
        trials = read_trials(run.spec / "trimmed" / corner / "command.log")
        steps = [trial + 1 + 0.08 * (index - 1) for trial in range(len(trials))]
        line, = axes.plot(steps, [trial[0] for trial in trials], "o-", markersize=4, label=corner)
        for step, (trim_code, lower, upper, verdict) in zip(steps, trials):
            axes.annotate(f"{lower}, {upper} {verdict}", (step, trim_code), fontsize=6,
                          xytext=(6, 10 - 9 * index), textcoords="offset points", color=line.get_color())
    axes.set_ylim(-0.5, 15.5)
    axes.set_xlim(0.5, 5.5)
    return save(figure, axes, "trial", "TRIM", "Trim search, codes of 1474 and 1526 e-\n"
                "schematic blocks, extracted comparator core", run_footer(run), out)


def offset(out, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for corner in CORNERS:
        values = read_offsets(run.spec, corner)
        figure_of_run = run.values.get(("offset_residual", corner))
        sigma = f", sigma {figure_of_run.number:.2f} mV" if figure_of_run else ""
        axes.hist(values, bins=12, histtype="step", linewidth=1.2,
                  label=f"{corner}: {len(values)} samples{sigma}")
    return save(figure, axes, "input-referred offset (mV)", "samples", "Residual comparator offset\n"
                "schematic blocks, extracted comparator core",
                run_footer(run), out)


def dnl_inl(paths, out, footer):
    """DNL and INL from a transition file per corner ({corner: path})."""
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.6), dpi=100, sharex=True)
    for corner, path in paths.items():
        dnl, inl = linearity(read_edges(path))
        top.plot(list(dnl), list(dnl.values()), "o-", markersize=3, label=corner)
        bottom.plot(list(inl), list(inl.values()), "o-", markersize=3, label=corner)
    top.set_ylabel("DNL (LSB)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    return save(figure, bottom, "code", "INL (LSB)", "", footer, out)


def run_footer(run):
    return f"doc/plots.py from {run.command}, written {run.date}"


def dulsar_run(arguments):
    if len(arguments) == 1 and "=" not in arguments[0]:
        return results.load("dulsar", Path(arguments[0]) / "dulsar")
    pairs = dict(argument.split("=", 1) for argument in arguments if "=" in argument)
    if "dulsar" not in pairs:
        raise PlotError("give one folder, or dulsar=FOLDER")
    return results.load("dulsar", pairs["dulsar"])


def main(arguments):
    if not arguments:
        raise SystemExit(__doc__)
    try:
        run = dulsar_run(arguments)
        edges = {corner: ROOT / "doc" / "model" / "edges" / f"{corner}.txt" for corner in results.CORNERS}
        for path in (transfer(ROOT / "doc" / "transfer.png"), trim(ROOT / "doc" / "trim.png", run),
                     offset(ROOT / "doc" / "offset.png", run),
                     dnl_inl(edges, ROOT / "doc" / "dnl_inl.png",
                             "doc/plots.py from doc/model/edges (make edges): worst-DNL model column of 1000")):
            print(f"wrote {path}")
    except (PlotError, results.ResultsError) as error:
        raise SystemExit(f"plots.py: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
