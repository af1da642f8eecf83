#!/usr/bin/env python3
# ============================================================================
# model.py    yield model against the transistor column
# ============================================================================
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import simulate  # noqa: E402
from dulsar import model, tester, transfer  # noqa: E402

# ----------------------------------------------------------------- settings
# Six mismatch samples of the front end, ladder and comparator take about
# 4 of the bench's 13.5 minutes of CPU at slow_cold, and run beside the
# tester's search on the column. The samples stay few, so each sigma is
# printed with its interval.
SAMPLES = 6
FIRST_SEED = 101
COLUMNS = 1000
POPULATION_SEED = 7
CONFIDENCE = 0.9

# The front end is measured at two charges near transitions 1 and 15.
LOW_CHARGE_E = 100.0
HIGH_CHARGE_E = 1500.0

RESOLUTION_E = 2.0
POINTS = 5
# The front end's readings scatter by a few electrons from row to row near a
# transition (about 3 e- at fast_hot). A band up to the first-transition
# row's own tolerance is kept as the transition's bracket.
SCATTER_E = 10.0
# The model's transition 1 lay 13 e- below the column's at typical, so its
# bracket on the column is kept wide and its edges are read before it is
# trusted. 70 e- narrows to 2 e- in two rounds of five points.
PREDICTION_MARGIN_E = 35.0
ATTEMPTS = 3

PARAMETER_FILE = "model_parameters.json"
TERMS_FILE = "model_terms.json"


# ----------------------------------------------------------------- decks
def sample_deck(text, header, seed):
    """Switches the kit's mismatch on and seeds it. The first .option seed that
    ngspice reads wins, so the seed goes ahead of the header's own."""
    line = f".include {header}\n"
    if line not in text:
        raise simulate.SimulationError("deck does not include the corner's header")
    return text.replace(line, f".option seed={seed}\n{line}.param MC_MM_SWITCH=1\n", 1)


def ladder_deck(header, netlist):
    text = simulate.bench_deck(ROOT, "ladder", header, netlist)
    taps = ("let index = 0\nwhile index < 256\n  let level = 1000 * tap[index]\n"
            '  echo "tap_mv_$&index = $&level"\n  let index = index + 1\nend\n')
    return text.replace(".endc", taps + ".endc", 1)


def front_deck(header, netlist, cinj_f):
    steps = {name: f"{tester.injection_step_v(charge, cinj_f) * -1:.6f}"
             for name, charge in (("step_a", LOW_CHARGE_E), ("step_b", HIGH_CHARGE_E))}
    return simulate.bench_deck(ROOT, "model_front", header, netlist, **steps), steps


# ----------------------------------------------------------------- block runs
def run(text, folder, name, *names):
    return simulate.require(simulate.run_deck(text, folder, name, ROOT), *names)


def front_chains(text, steps, folder, name):
    figures = simulate.run_deck(text, folder, name, ROOT)
    (cinj_ff, zero_mv) = simulate.require(figures, "cinj_ff", "vsh_zero_mv")
    chains = []
    for letter, step in (("a", "step_a"), ("b", "step_b")):
        diode, out, col, vsh = simulate.require(
            figures, *(f"{node}_{letter}_mv" for node in ("diode", "out", "col", "vsh")))
        charge = model.injected_charge_e(cinj_ff, -float(steps[step]))
        chains.append(model.chain(charge, diode, out, col, vsh))
    return cinj_ff, zero_mv, chains[0], chains[1]


def taps(text, folder, name):
    figures = simulate.run_deck(text, folder, name, ROOT)
    values = simulate.require(figures, *(f"tap_mv_{index}" for index in range(256)))
    return [values[trim * model.TAPS:(trim + 1) * model.TAPS] for trim in range(model.TRIMS)]


# ----------------------------------------------------------------- transitions on the column
class Recorder:
    """Reads the column and keeps every reading, lead rows too. The first run
    also reads each unchecked bracket's upper edge after a lead row there."""

    def __init__(self, column, trim, checks=()):
        self.column = column
        self.trim = trim
        self.checks = list(checks)
        self.readings = []

    def __call__(self, charges):
        extra = []
        for charge in self.checks:
            extra += [charge, charge]
        self.checks = []
        codes = self.column.read(self.trim, list(charges) + extra)
        self.readings += zip(list(charges) + extra, codes)
        return codes[:len(charges)]

    def code_at(self, charge):
        codes = [code for place, code in self.readings if place == charge]
        return codes[-1] if codes else None


def find_transitions(column, trim, start, unchecked):
    """Transitions of `start` searched on the column to RESOLUTION_E, each in
    its own runs, side by side. Brackets in `unchecked` come from the model; a
    reading at one of their edges on the wrong side makes a new bracket from
    every reading so far, and that transition is searched again."""
    found, readings = {}, []
    for _ in range(ATTEMPTS):
        codes = sorted(start)
        recorders = {code: Recorder(column, trim, [start[code].above_e] if code in unchecked else [])
                     for code in codes}
        searched = {}
        for part in simulate.side_by_side(
                [lambda code=code: transfer.search(recorders[code], {code: start[code]}, resolution_e=RESOLUTION_E,
                                                   points=POINTS, scatter_e=SCATTER_E) for code in codes]):
            searched.update(part)
        for code in codes:
            readings += recorders[code].readings
        missed = []
        for code in unchecked:
            below = recorders[code].code_at(start[code].below_e)
            above = recorders[code].code_at(start[code].above_e)
            if below is None or above is None or below >= code or above < code:
                missed.append(code)
        found.update({code: searched[code] for code in start if code not in missed})
        if not missed:
            return found

        ordered = transfer.checked_readings(*zip(*readings))
        retry = {}
        for code in missed:
            print(f"transition {code}: the model's bracket {start[code].below_e:.1f} to "
                  f"{start[code].above_e:.1f} e- missed it")
            below = [charge for charge, reading in ordered if reading < code]
            above = [charge for charge, reading in ordered if reading >= code]
            low = max(below) if below else 0.0
            high = min(above) if above else start[code].above_e + 4 * PREDICTION_MARGIN_E
            retry[code] = transfer.Transition(code, min(low, high), max(low, high))
        start, unchecked = retry, missed
    raise simulate.SimulationError(f"transitions {unchecked} not bracketed after {ATTEMPTS} attempts")


def column_transitions(column, result, predicted):
    """Transition 15 from the search's trials, transition 1 from the model."""
    readings = [(charge, code) for trial in result.trials if trial.trim == result.trim
                for charge, code in zip(trial.charges_e, trial.codes)]
    start, unchecked = {}, []
    try:
        start[transfer.LAST] = transfer.bracket(transfer.checked_readings(*zip(*readings)),
                                                transfer.LAST, SCATTER_E)
    except transfer.TransferError:
        unchecked.append(transfer.LAST)
    for code in (transfer.FIRST, transfer.LAST):
        if code not in start:
            place = predicted[code - 1]
            start[code] = transfer.Transition(code, max(place - PREDICTION_MARGIN_E, 0.0),
                                              place + PREDICTION_MARGIN_E)
            if code not in unchecked:
                unchecked.append(code)
    return find_transitions(column, result.trim, start, unchecked)


# ----------------------------------------------------------------- report
def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def show_sigma(name, unit, value, dof):
    """A sigma and the ends of its interval at CONFIDENCE, as NAME_UNIT,
    NAME_low_UNIT and NAME_high_UNIT."""
    low, high = model.sigma_interval(value, dof, CONFIDENCE)
    show(f"{name}_{unit}", value)
    show(f"{name}_low_{unit}", low)
    show(f"{name}_high_{unit}", high)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    column = simulate.Column(header, netlist, folder)
    seeds = [FIRST_SEED + index for index in range(SAMPLES)]
    offset_text = simulate.bench_deck(ROOT, "offset", header, netlist)
    ladder_text = ladder_deck(header, netlist)

    # ------------------------------------------------------------- decks side by side with the column's runs
    # The term decks wait for a free slot behind the column's own runs. A
    # failure stops the bench once every started deck has ended.
    decks = ThreadPoolExecutor(max_workers=8 + 3 * SAMPLES)
    try:
        calibration = decks.submit(column.measure_cinj)
        ladder = decks.submit(taps, ladder_text, folder, "ladder_taps")
        offset = decks.submit(run, offset_text, folder, "offset", "offset_mv")
        noise = decks.submit(run, simulate.bench_deck(ROOT, "noise", header, netlist), folder, "noise", "enc_e")
        comparator = decks.submit(run, simulate.bench_deck(ROOT, "model_comparator", header, netlist), folder,
                                  "comparator", "preamplifier_gain", "output_noise_mv", "input_ff")
        sample_taps = [decks.submit(taps, sample_deck(ladder_text, header, seed), folder, f"ladder_seed{seed}")
                       for seed in seeds]
        sample_offsets = [decks.submit(run, sample_deck(offset_text, header, seed), folder, f"offset_seed{seed}",
                                       "offset_mv") for seed in seeds]

        # --------------------------------------------------------- injection capacitance, as the tester takes it
        cinj = tester.check_cinj(calibration.result())
        text, steps = front_deck(header, netlist, cinj)
        front = decks.submit(front_chains, text, steps, folder, "front")
        sample_fronts = [decks.submit(front_chains, sample_deck(text, header, seed), steps, folder,
                                      f"front_seed{seed}") for seed in seeds]

        # --------------------------------------------------------- tester's trim on the transistor column
        search = decks.submit(tester.search_trim, column.read, cinj, simulate.side_by_side)

        # --------------------------------------------------------- nominal terms
        cinj_ff, zero_mv, low, high = front.result()
        (comparator_offset_mv,) = offset.result()
        (front_enc_e,) = noise.result()
        gain, output_mv, input_ff = comparator.result()
        parameters = model.Parameters(corner, temp_c, cinj_ff, low, high, zero_mv, comparator_offset_mv,
                                      ladder.result(), front_enc_e, model.comparator_noise_mv(output_mv, gain),
                                      input_ff)
        nominal = parameters.column()

        # --------------------------------------------------------- mismatch samples
        samples = {"cinj": [], "conversion": [], "pixel_gain": [], "division": [], "sh_gain": [], "step": [],
                   "zero": [], "comparator": [], "taps": []}
        for index in range(SAMPLES):
            sample_cinj, sample_zero, _, sample_high = sample_fronts[index].result()
            samples["cinj"].append(sample_cinj)
            samples["conversion"].append(sample_high.conversion_mv)
            samples["pixel_gain"].append(sample_high.pixel_gain)
            samples["division"].append(sample_high.clamp_division)
            samples["sh_gain"].append(sample_high.sh_gain)
            samples["step"].append(sample_high.step_mv)
            samples["zero"].append(sample_zero)
            samples["taps"].append(sample_taps[index].result())
            samples["comparator"] += sample_offsets[index].result()
        unit, spans = model.ladder_spreads(samples["taps"])
        spreads = model.Spreads(cinj=model.relative_sigma(samples["cinj"], "Cinj"),
                                front_step=model.relative_sigma(samples["step"], "front-end step"),
                                zero_mv=model.sigma(samples["zero"], "zero"),
                                comparator_offset_mv=model.sigma(samples["comparator"], "comparator offset"),
                                ladder_unit=unit, ladder_span=spans)

        # The terms are written before the column's search ends, so a column
        # that the tester refuses still leaves them.
        terms = {"parameters": model.parameters_to_dict(parameters), "spreads": model.spreads_to_dict(spreads)}
        (folder / TERMS_FILE).write_text(json.dumps(terms, indent=1) + "\n")
        result = search.result()
    except BaseException:
        decks.shutdown(wait=True, cancel_futures=True)
        raise
    decks.shutdown(wait=True)

    # ------------------------------------------------------------- terms
    step, intercept = model.front_transfer(low, high)
    ktc_mv = model.comparator_input_ktc_mv(input_ff, temp_c)
    print(f"mismatch samples: {SAMPLES}, seeds {FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}")
    show("cinj_ff", cinj_ff)
    show("diode_capacitance_ff", high.diode_capacitance_ff)
    show("pixel_gain", high.pixel_gain)
    show("clamp_division", high.clamp_division)
    show("sh_gain", high.sh_gain)
    show("front_step_mv", step)
    show("front_intercept_mv", intercept)
    show("vsh_zero_mv", zero_mv)
    show("comparator_offset_mv", comparator_offset_mv)
    show("column_offset_mv", nominal.offset_mv)
    show("dac_lsb_trim8_mv", model.dac_lsb_mv(nominal.taps_mv[tester.FIRST_TRIM]))
    show("trim_step_min_pct", min(model.trim_steps_pct(nominal.taps_mv)))
    show("trim_step_max_pct", max(model.trim_steps_pct(nominal.taps_mv)))
    show("enc_front_e", front_enc_e)
    show("preamplifier_gain", gain)
    show("comparator_noise_mv", parameters.comparator_noise_mv)
    show("comparator_input_ff", input_ff)
    show("comparator_ktc_mv", ktc_mv)
    show("noise_e", parameters.noise_e())

    # ------------------------------------------------------------- spreads and their intervals
    dof = model.spread_dof(SAMPLES)
    show_sigma("sigma_cinj", "pct", 100 * spreads.cinj, dof["cinj"])
    show_sigma("sigma_diode_capacitance", "pct",
               100 * model.relative_sigma(samples["conversion"], "DIODE conversion"), SAMPLES - 1)
    show_sigma("sigma_pixel_gain", "pct", 100 * model.relative_sigma(samples["pixel_gain"], "pixel gain"),
               SAMPLES - 1)
    show_sigma("sigma_clamp_division", "pct", 100 * model.relative_sigma(samples["division"], "clamp division"),
               SAMPLES - 1)
    show_sigma("sigma_sh_gain", "pct", 100 * model.relative_sigma(samples["sh_gain"], "S/H gain"), SAMPLES - 1)
    show_sigma("sigma_front_step", "pct", 100 * spreads.front_step, dof["front_step"])
    show_sigma("sigma_zero", "mv", spreads.zero_mv, dof["zero_mv"])
    show_sigma("sigma_comparator_offset", "mv", spreads.comparator_offset_mv, dof["comparator_offset_mv"])
    show_sigma("sigma_ladder_unit", "pct", 100 * spreads.ladder_unit, dof["ladder_unit"])
    show_sigma("sigma_ladder_span", "pct", 100 * spreads.ladder_span[tester.FIRST_TRIM], dof["ladder_span"])

    # ------------------------------------------------------------- the search's trials
    for trial in result.trials:
        print(f"trial at trim {trial.trim}: codes {list(trial.codes)}, {trial.verdict}")
    print(result.note)
    print(f"trim_chosen = {result.trim}")
    print(f"trim_split = {int(result.split)}")

    predicted = nominal.transitions_e(result.trim)
    found = column_transitions(column, result, predicted)
    first, last = found[transfer.FIRST], found[transfer.LAST]
    column_gain = (last.charge_e - first.charge_e) / (transfer.LAST - transfer.FIRST)
    model_gain = model.gain_e_per_lsb(predicted)
    print(f"first_transition_e = {first.charge_e:.2f}")
    print(f"first_transition_bracket_e = {first.width_e:.2f}")
    print(f"last_transition_e = {last.charge_e:.2f}")
    print(f"last_transition_bracket_e = {last.width_e:.2f}")
    print(f"first_transition_scattered = {int(first.scattered)}")
    print(f"last_transition_scattered = {int(last.scattered)}")
    print(f"model_first_transition_e = {predicted[0]:.2f}")
    print(f"model_last_transition_e = {predicted[-1]:.2f}")
    print(f"column_gain_e_per_lsb = {column_gain:.3f}")
    print(f"model_gain_e_per_lsb = {model_gain:.3f}")
    print(f"gain_error_pct = {100 * abs(model_gain - column_gain) / column_gain:.3f}")

    # ------------------------------------------------------------- the tester's trim on model columns
    own = model.trim_column(nominal, cinj)
    print(f"model_trim = {own.trim}")
    population = model.trimmed_population(parameters, spreads, COLUMNS, POPULATION_SEED)
    quiet = model.trimmed_population(parameters, spreads, COLUMNS, POPULATION_SEED, noise=False)
    spread_low, spread_high = model.gain_sigma_interval(parameters, spreads, SAMPLES, COLUMNS, POPULATION_SEED,
                                                        CONFIDENCE)
    show("gain_sigma_pct", model.gain_sigma_pct(population))
    show("gain_sigma_low_pct", spread_low)
    show("gain_sigma_high_pct", spread_high)
    show("gain_sigma_noiseless_pct", model.gain_sigma_pct(quiet))
    show("gain_mean_e_per_lsb", sum(item.gain for item in population) / COLUMNS)
    show("columns_meeting_pct", 100 * sum(item.meets() for item in population) / COLUMNS)

    # ------------------------------------------------------------- parameters for the make targets
    record = dict(terms, column={"trim": result.trim, "first_transition_e": first.charge_e,
                                 "last_transition_e": last.charge_e})
    (folder / PARAMETER_FILE).write_text(json.dumps(record, indent=1) + "\n")
    print(f"column_runs = {column.runs + 1}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
