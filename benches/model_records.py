#!/usr/bin/env python3
# ============================================================================
# model_records.py    linearity and array yield records from the model
# ============================================================================
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dulsar import model  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
ARRAYS = 1000
SPREAD_COLUMNS = 1000
ARRAY_SEED = 11
SWEEP_TRIM = re.compile(r"trim (\d+) from the tester's search")
SWEEP_ROW = re.compile(r"^\s*(\d+) to (\d+)\s+(-?[0-9.]+)\s")


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------- inputs
def by_corner(folder, name, what, keep):
    """One record a corner from the files called NAME under FOLDER."""
    runs = {}
    for path in sorted(Path(folder).rglob(name)):
        record = json.loads(path.read_text())
        parameters = model.parameters_from_dict(record["parameters"])
        if parameters.corner in runs:
            raise RecordError(f"{folder} holds two runs at {parameters.corner}")
        runs[parameters.corner] = keep(parameters, record, path)
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise RecordError(f"{folder} holds no {what} at " + ", ".join(missing))
    return runs


def load_runs(folder):
    """Parameters and spreads of each corner, from the model bench's run folders."""
    return by_corner(folder, "model_parameters.json", "model run",
                     lambda parameters, record, path: (parameters, model.spreads_from_dict(record["spreads"]),
                                                       record["column"], path))


def load_terms(folder):
    """Parameters of each corner from the terms that the model bench writes
    before the column's search, so a run that the tester refused counts too."""
    return by_corner(folder, "model_terms.json", "model terms",
                     lambda parameters, record, path: (parameters, path.parent))


def bench_outcome(folder):
    """The column's first transition that the bench printed, or the last line
    of its log where it stopped."""
    path = Path(folder) / "command.log"
    lines = path.read_text().splitlines() if path.exists() else []
    for line in lines:
        match = re.fullmatch(r"first_transition_e = (\S+)", line.strip())
        if match:
            return f"column's first transition {float(match[1]):.1f} e-"
    stop = next((line.strip() for line in reversed(lines) if line.strip()), "no log")
    return f"bench stopped: {stop}"


def sweep_record(text):
    """Trim and transitions 1 to 15 of a 10 e- sweep table."""
    trim = SWEEP_TRIM.search(text)
    if not trim:
        raise RecordError("sweep table names no trim")
    places = {}
    for line in text.splitlines():
        match = SWEEP_ROW.match(line)
        if match and not line.lstrip().startswith("#"):
            below, code, charge = int(match[1]), int(match[2]), float(match[3])
            if code != below + 1 or code in places:
                raise RecordError(f"sweep row out of order: {line.strip()}")
            places[code] = charge
    if sorted(places) != list(range(model.FIRST, model.LAST + 1)):
        raise RecordError("sweep table does not hold transitions 1 to 15")
    return int(trim[1]), [places[code] for code in range(model.FIRST, model.LAST + 1)]


def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"


def heading(kind, folder):
    return [f"# benches/model_records.py {kind} from `make {kind}` at commit {commit()}",
            f"# model parameters from the model bench's runs in {folder}, one at each corner"]


# ----------------------------------------------------------------- linearity
def linearity(runs, folder):
    lines = heading("linearity", folder)
    for corner in CORNERS:
        parameters, spreads, _, _ = runs[corner]
        column = parameters.column()
        trim, swept = sweep_record((ROOT / "doc" / "transfer" / f"{corner}.txt").read_text())
        places = column.transitions_e(trim)
        dnl = model.dnl_lsb(places)
        inl = model.inl_lsb(places)
        lines += ["", f"# {corner}: trim {trim} as in the sweep table, nominal model without noise",
                  f"{'transition':>10} {'model_e':>8} {'error_e':>8} {'width_e':>8} {'inl_lsb':>8} "
                  f"{'dnl_lsb':>8} {'sweep_e':>8} {'diff_e':>7}"]
        for index, place in enumerate(places):
            code = index + model.FIRST
            width = f"{places[index + 1] - place:8.1f}" if index < len(dnl) else f"{'':>8}"
            step = f"{round(dnl[index], 3) + 0.0:+8.3f}" if index < len(dnl) else f"{'':>8}"
            lines.append(f"{code - 1:>4} to {code:<2} {place:8.1f} {place - code * model.LSB_E:+8.1f} {width} "
                         f"{round(inl[index], 3) + 0.0:+8.3f} {step} {swept[index]:8.1f} {place - swept[index]:+7.1f}")
        differences = [place - sweep for place, sweep in zip(places, swept)]
        mean = sum(differences) / len(differences)
        lines.append(f"# gain {model.gain_e_per_lsb(places):.2f} e-/LSB against {model.gain_e_per_lsb(swept):.2f} "
                     f"from the sweep; mean difference {mean:+.1f} e-, spread about it "
                     f"{max(differences) - mean:+.1f} / {min(differences) - mean:+.1f} e- "
                     f"(the sweep's steps are 10 e-)")
        worst_dnl = max((abs(model.worst(model.dnl_lsb(column.transitions_e(t)))), t) for t in range(model.TRIMS))
        worst_inl = max((abs(model.worst(model.inl_lsb(column.transitions_e(t)))), t) for t in range(model.TRIMS))
        lines.append(f"# over trims 0 to 15: |DNL| at most {worst_dnl[0]:.3f} LSB (trim {worst_dnl[1]}), "
                     f"|INL| at most {worst_inl[0]:.3f} LSB (trim {worst_inl[1]})")
        drawn = model.trimmed_population(parameters, spreads, SPREAD_COLUMNS, ARRAY_SEED, noise=False)
        dnl_drawn = sorted(abs(item.dnl_worst) for item in drawn)
        inl_drawn = sorted(abs(model.worst(model.inl_lsb(item.places))) for item in drawn)
        lines.append(f"# {SPREAD_COLUMNS} columns drawn from the sampled spreads, each at its own trim: worst |DNL| "
                     f"median {dnl_drawn[len(drawn) // 2]:.3f}, largest {dnl_drawn[-1]:.3f} LSB; worst |INL| "
                     f"median {inl_drawn[len(drawn) // 2]:.3f}, largest {inl_drawn[-1]:.3f} LSB")
    return lines


# ----------------------------------------------------------------- yield
def array_yield(runs, folder):
    lines = heading("yield", folder)
    lines += [f"# {ARRAYS} arrays of {model.ARRAY_COLUMNS} columns at each corner, seed {ARRAY_SEED}; a column "
              f"meets when its gain after the tester's trim is {model.GAIN_WINDOW_E[0]:g} to "
              f"{model.GAIN_WINDOW_E[1]:g} e-/LSB and every |DNL| is at most {model.DNL_LIMIT_LSB:g} LSB",
              "",
              f"{'corner':<10} {'readings':<9} {'yield_pct':>9} {'columns_pct':>11} {'rejected_pct':>12} "
              f"{'gain_mean':>9} {'gain_sigma_pct':>14} {'dnl_worst':>9}"]
    for corner in CORNERS:
        parameters, spreads, _, _ = runs[corner]
        for noise, label in ((True, "noisy"), (False, "quiet")):
            population = model.trimmed_population(parameters, spreads, ARRAYS * model.ARRAY_COLUMNS,
                                                  ARRAY_SEED, noise=noise)
            share, arrays = model.array_yield(population)
            trimmed = [item for item in population if not item.rejected]
            meeting = sum(item.meets() for item in population) / len(population)
            mean = sum(item.gain for item in trimmed) / len(trimmed)
            dnl = max(abs(item.dnl_worst) for item in trimmed)
            lines.append(f"{corner:<10} {label:<9} {100 * share:9.1f} {100 * meeting:11.2f} "
                         f"{100 * model.rejected_share(population):12.2f} {mean:9.2f} "
                         f"{model.gain_sigma_pct(population):14.2f} {dnl:9.3f}")
    lines += ["",
              "# noisy: each tester reading carries the column's noise estimate (from .noise), and a",
              "# column whose two test charges read in falling order is rejected by the tester;",
              "# quiet: the same columns read without noise"]
    return lines


# ----------------------------------------------------------------- a planted fault against the model
def predicted(parameters):
    """The nominal model column trimmed by the tester's procedure: trim, split,
    gain, first transition, and the tester's refusal if any."""
    trimmed = model.trim_column(parameters.column(), parameters.cinj_ff * 1e-15)
    return trimmed.trim, trimmed.split, trimmed.gain, trimmed.places[0], trimmed.rejected


def fault_record(runs, folder, patched, patched_folder, patch):
    lines = heading("cf-doubled", folder)
    lines += [f"# {patch} applied to a copy of the project, model bench run there: {patched_folder}",
              "# the model's nominal column at each corner, trimmed by the tester's procedure on the model",
              "",
              f"{'corner':<10} {'design':<10} {'step_mv':>8} {'trim':>4} {'split':>5} {'gain_e_per_lsb':>14} "
              f"{'first_e':>8}"]
    notes = []
    for corner in CORNERS:
        for label, parameters in (("as drawn", runs[corner][0]), ("patched", patched[corner][0])):
            trim, split, gain, first, rejected = predicted(parameters)
            step, _ = model.front_transfer(parameters.low, parameters.high)
            lines.append(f"{corner:<10} {label:<10} {step:8.2f} {trim:>4} {int(split):>5} {gain:14.2f} {first:8.1f}")
            if rejected:
                notes.append(f"# {corner}, {label}: the tester refuses the model column ({rejected})")
        notes.append(f"# {corner}, patched: {bench_outcome(patched[corner][1])}")
    return lines + [""] + notes


def worst_columns(runs, folder):
    """The drawn column with the worst |DNL| at each corner, as `code charge_e` lines."""
    records = {}
    for corner in CORNERS:
        parameters, spreads, _, _ = runs[corner]
        drawn = model.trimmed_population(parameters, spreads, SPREAD_COLUMNS, ARRAY_SEED, noise=False)
        index, worst = max(enumerate(drawn), key=lambda item: abs(item[1].dnl_worst))
        lines = heading("edges", folder)
        lines += [f"# {corner}: of {SPREAD_COLUMNS} columns drawn with seed {ARRAY_SEED} and trimmed by the "
                  f"tester's search without reading noise, column {index} has the worst |DNL|, "
                  f"{abs(worst.dnl_worst):.3f} LSB, at trim {worst.trim}",
                  "# code charge_e"]
        lines += [f"{code} {place:.2f}" for code, place in enumerate(worst.places, start=1)]
        records[corner] = lines
    return records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("linearity", "yield", "edges", "cf-doubled"))
    parser.add_argument("runs", help="folder that holds the model bench's runs")
    parser.add_argument("output")
    parser.add_argument("--patched", help="cf-doubled: folder of the model bench's runs on the patched copy")
    parser.add_argument("--patch", default="tests/faults/cf_doubled.patch")
    arguments = parser.parse_args()
    runs = load_runs(arguments.runs)
    folder = Path(arguments.runs).resolve()
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    if arguments.kind == "cf-doubled":
        if not arguments.patched:
            parser.error("cf-doubled needs --patched")
        patched = Path(arguments.patched).resolve()
        lines = fault_record(runs, shown, load_terms(patched),
                             patched.relative_to(ROOT) if patched.is_relative_to(ROOT) else patched, arguments.patch)
        output = Path(arguments.output)
        output.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 0
    if arguments.kind == "edges":
        output = Path(arguments.output)
        output.mkdir(parents=True, exist_ok=True)
        for corner, lines in worst_columns(runs, shown).items():
            (output / f"{corner}.txt").write_text("\n".join(lines) + "\n")
            print(f"wrote {output / corner}.txt")
        return 0
    lines = (linearity if arguments.kind == "linearity" else array_yield)(runs, shown)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
