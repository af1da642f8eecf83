# ============================================================================
# test_model.py    yield model terms, transitions and the bench's search
# ============================================================================
import json
import math
import random
from pathlib import Path

import pytest

from benches import model as bench
from dulsar import model, tester, transfer

CASES = Path(__file__).resolve().parent / "cases"


def linear_taps(lsb_mv=23.0, step=1.035):
    """Taps of an ideal ladder whose LSB is lsb_mv at the centre trim."""
    return [[lsb_mv * step ** (trim - tester.FIRST_TRIM) * code for code in range(model.TAPS)]
            for trim in range(model.TRIMS)]


def ideal_column(step_mv=23.0, offset_mv=0.0, **keywords):
    return model.Column(step_mv, 0.0, offset_mv, linear_taps(), **keywords)


# ----------------------------------------------------------------- gain chain
def test_injected_charge_of_a_falling_step():
    assert model.injected_charge_e(2.6, -0.1) == pytest.approx(1622.8, abs=0.1)
    assert model.injected_charge_e(2.6, 0.1) < 0


def test_chain_terms_and_their_product():
    item = model.chain(100.0, diode_mv=-0.5, out_mv=30.0, col_mv=15.0, vsh_mv=30.0)
    assert item.conversion_mv == pytest.approx(-0.5)
    assert item.diode_capacitance_ff == pytest.approx(32.04, abs=0.01)
    assert item.pixel_gain == pytest.approx(60.0)
    assert item.clamp_division == pytest.approx(0.5)
    assert item.sh_gain == pytest.approx(2.0)
    assert item.step_mv == pytest.approx(30.0)


def test_chain_of_a_larger_charge_scales_the_conversion():
    item = model.chain(200.0, diode_mv=-0.5, out_mv=30.0, col_mv=15.0, vsh_mv=30.0)
    assert item.conversion_mv == pytest.approx(-0.25)
    assert item.step_mv == pytest.approx(15.0)


def test_chain_with_a_dead_node_fails():
    with pytest.raises(model.ModelError):
        model.chain(100.0, diode_mv=0.0, out_mv=30.0, col_mv=15.0, vsh_mv=30.0)
    with pytest.raises(model.ModelError):
        model.chain(100.0, diode_mv=-0.5, out_mv=float("nan"), col_mv=15.0, vsh_mv=30.0)


def chain_for(charge_e, step, intercept):
    """A chain whose VSH step is intercept + step x at x = charge / 100 e-."""
    x = charge_e / 100
    vsh = intercept + step * x
    return model.chain(charge_e, diode_mv=-x, out_mv=10 * x, col_mv=5 * x, vsh_mv=vsh)


def test_front_transfer_is_the_line_through_both_charges():
    step, intercept = model.front_transfer(chain_for(100, 23.0, -0.5), chain_for(1500, 23.0, -0.5))
    assert step == pytest.approx(23.0)
    assert intercept == pytest.approx(-0.5)
    step, intercept = model.front_transfer(chain_for(100, 23.0, 0.5), chain_for(1500, 23.0, 0.5))
    assert intercept == pytest.approx(0.5)


def test_front_transfer_needs_rising_charges():
    with pytest.raises(model.ModelError):
        model.front_transfer(chain_for(1500, 23.0, 0.0), chain_for(100, 23.0, 0.0))


def test_falling_front_end_fails():
    with pytest.raises(model.ModelError):
        model.front_transfer(chain_for(100, -23.0, 0.0), chain_for(1500, -23.0, 0.0))


# ----------------------------------------------------------------- ladder
def test_ladder_lsb_steps_and_flat_dnl():
    taps = linear_taps(lsb_mv=20.0)
    assert model.dac_lsb_mv(taps[tester.FIRST_TRIM]) == pytest.approx(20.0)
    assert model.trim_steps_pct(taps) == pytest.approx([3.5] * 15)
    assert max(map(abs, model.ladder_dnl_lsb(taps[3]))) < 1e-12


def test_ladder_dnl_and_inl_of_one_long_unit():
    taps = [10.0 * code for code in range(16)]
    for code in range(6, 16):
        taps[code] += 3.0
    dnl = model.ladder_dnl_lsb(taps)
    lsb = 153.0 / 15
    assert dnl[5] == pytest.approx(13.0 / lsb - 1)
    assert dnl[0] == pytest.approx(10.0 / lsb - 1)
    inl = model.ladder_inl_lsb(taps)
    assert inl[0] == 0 and inl[15] == pytest.approx(0.0)
    assert inl[5] < 0 < inl[6]


def test_taps_are_taken_from_tap_zero():
    shifted = [[8.5 + value for value in row] for row in linear_taps()]
    assert model.check_taps(shifted)[4][0] == 0
    assert model.check_taps(shifted)[4][15] == pytest.approx(linear_taps()[4][15])


def test_missing_or_garbled_taps_fail():
    with pytest.raises(model.ModelError):
        model.check_taps(linear_taps()[:15])
    taps = linear_taps()
    taps[2] = taps[2][:15]
    with pytest.raises(model.ModelError):
        model.check_taps(taps)
    taps = linear_taps()
    taps[2][3] = "0.1"
    with pytest.raises(model.ModelError):
        model.check_taps(taps)


# ----------------------------------------------------------------- transitions
def test_transitions_of_a_linear_column_with_an_offset():
    column = ideal_column(step_mv=20.0, offset_mv=2.0)
    column.taps_mv = [[20.0 * code for code in range(16)]] * 16
    places = column.transitions_e(8)
    assert places[0] == pytest.approx(90.0)
    assert places[-1] == pytest.approx(1490.0)
    assert model.gain_e_per_lsb(places) == pytest.approx(100.0)


def test_offset_sign_follows_zero_and_comparator():
    assert model.column_offset_mv(2.0, 0.5) == pytest.approx(2.5)
    assert model.column_offset_mv(2.0, -0.5) == pytest.approx(1.5)


def test_a_smaller_step_gives_a_larger_gain():
    assert model.gain_e_per_lsb(ideal_column(step_mv=11.5).transitions_e(8)) == pytest.approx(200.0)


def test_intercept_moves_every_transition_alike():
    flat = ideal_column()
    low = ideal_column()
    low.intercept_mv = -0.46
    assert low.transition_e(8, 1) == pytest.approx(flat.transition_e(8, 1) + 2.0)
    assert low.transition_e(8, 15) == pytest.approx(flat.transition_e(8, 15) + 2.0)


def test_codes_follow_transitions():
    column = ideal_column()
    assert column.read(8, [50.0, 150.0, 1499.0, 1501.0, 5000.0]) == [0, 1, 14, 15, 15]


def test_a_larger_injection_capacitor_reads_higher():
    assert ideal_column(cinj_ratio=1.1).read(8, [1400.0]) == [15]
    assert ideal_column(cinj_ratio=0.9).read(8, [1400.0]) == [12]


def test_dnl_inl_and_worst_of_a_wide_code():
    places = [100.0 * code for code in range(1, 16)]
    places[4] += 20.0
    dnl = model.dnl_lsb(places)
    assert dnl[3] == pytest.approx(0.2)
    assert dnl[4] == pytest.approx(-0.2)
    assert model.inl_lsb(places)[4] == pytest.approx(0.2)
    assert model.worst([0.1, -0.3]) == -0.3
    assert model.worst([-0.3, 0.1]) == -0.3
    assert model.worst([0.3, -0.1]) == 0.3
    assert model.worst([-0.1, 0.3]) == 0.3


def test_transitions_need_fifteen_places():
    with pytest.raises(model.ModelError):
        model.gain_e_per_lsb([100.0] * 14)


# ----------------------------------------------------------------- noise
def test_ktc_noise():
    assert model.ktc_noise_mv(50.0, 27.0) == pytest.approx(0.2879, abs=1e-4)
    assert model.comparator_input_ktc_mv(50.0, 27.0) == pytest.approx(0.2879 * math.sqrt(2), abs=1e-4)
    assert model.ktc_noise_mv(100.0, 27.0) == pytest.approx(0.2879 / math.sqrt(2), abs=1e-4)
    with pytest.raises(model.ModelError):
        model.ktc_noise_mv(0.0, 27.0)


def test_noise_terms_add_in_quadrature():
    assert model.comparator_noise_mv(16.0, 80.0) == pytest.approx(0.2)
    assert model.noise_e(20.0, [0.23], 23.0) == pytest.approx(math.sqrt(401.0))
    assert model.noise_e(20.0, [0.23], 11.5) == pytest.approx(math.sqrt(404.0))


# ----------------------------------------------------------------- spreads
def test_sigma_of_recorded_samples():
    record = json.loads((CASES / "model_samples.json").read_text())
    assert model.sigma(record["offset_mv"], "offset") == pytest.approx(0.2516, abs=1e-4)
    assert model.relative_sigma(record["cinj_ff"], "Cinj") == pytest.approx(0.004793, abs=1e-5)


def test_sigma_of_equal_samples_fails():
    record = json.loads((CASES / "model_samples.json").read_text())
    with pytest.raises(model.ModelError, match="do not differ"):
        model.sigma(record["unswitched_offset_mv"], "offset")
    with pytest.raises(model.ModelError):
        model.sigma([0.3], "offset")
    with pytest.raises(model.ModelError):
        model.sigma([0.3, float("nan")], "offset")


def test_ladder_spreads_from_samples():
    rng = random.Random(3)
    nominal = linear_taps()
    samples = [model.drawn_taps(nominal, 0.01, [0.002] * 16, rng) for _ in range(200)]
    unit, spans = model.ladder_spreads(samples)
    assert unit == pytest.approx(0.01, rel=0.15)
    assert spans[8] == pytest.approx(0.002, rel=0.15)


def test_drawn_taps_keep_tap_zero():
    taps = model.drawn_taps(linear_taps(), 0.01, [0.002] * 16, random.Random(1))
    assert all(row[0] == 0 for row in taps)


# ----------------------------------------------------------------- the tester on the model
def test_tester_trims_the_model_column():
    assert model.trim_column(ideal_column(step_mv=23.0), 2.6e-15).trim == tester.FIRST_TRIM
    high = model.trim_column(ideal_column(step_mv=25.5), 2.6e-15)
    low = model.trim_column(ideal_column(step_mv=21.0), 2.6e-15)
    assert high.trim > tester.FIRST_TRIM > low.trim
    for trimmed in (high, low):
        assert trimmed.split
        assert 1474 < trimmed.places[-1] <= 1526


def test_reversed_readings_are_rejected():
    column = ideal_column()
    column.read = lambda trim, charges: [15, 14]
    trimmed = model.trim_column(column, 2.6e-15)
    assert trimmed.rejected
    assert not trimmed.meets()


def test_population_is_repeatable_and_spread():
    parameters = model.Parameters("typical", 27.0, 2.6, chain_for(100, 23.0, 0.0), chain_for(1500, 23.0, 0.0),
                                  0.0, 0.0, linear_taps(), 25.0, 0.2, 58.0)
    spreads = model.Spreads(0.002, 0.005, 0.5, 0.3, 0.003, [0.002] * 16)
    first = model.trimmed_population(parameters, spreads, 64, seed=5, noise=False)
    again = model.trimmed_population(parameters, spreads, 64, seed=5, noise=False)
    assert [item.gain for item in first] == [item.gain for item in again]
    assert 0.3 < model.gain_sigma_pct(first) < 2.0
    assert model.array_yield(first) == (1.0, 4)


def test_array_yield_counts_an_array_with_one_bad_column():
    good = model.Trimmed(8, True, [100.0 * code for code in range(1, 16)])
    bad = model.Trimmed(8, True, [110.0 * code for code in range(1, 16)])
    assert bad.gain == pytest.approx(110.0)
    assert model.array_yield([good] * 3 + [bad] + [good] * 4, columns=4) == (0.5, 2)
    with pytest.raises(model.ModelError):
        model.array_yield([good] * 3, columns=4)


# ----------------------------------------------------------------- records
def test_parameter_record_round_trip_and_gaps():
    parameters = model.Parameters("typical", 27.0, 2.6, chain_for(100, 23.0, -0.4), chain_for(1500, 23.0, -0.4),
                                  1.0, 0.2, linear_taps(), 25.0, 0.2, 58.0)
    record = json.loads(json.dumps(model.parameters_to_dict(parameters)))
    again = model.parameters_from_dict(record)
    assert again.column().transitions_e(8) == pytest.approx(parameters.column().transitions_e(8))
    del record["zero_mv"]
    with pytest.raises(model.ModelError):
        model.parameters_from_dict(record)
    with pytest.raises(model.ModelError):
        model.spreads_from_dict({"cinj": 0.1})


# ----------------------------------------------------------------- the bench's helpers
def test_sample_deck_seeds_ahead_of_the_header():
    text = "title\n.include h.spice\n.include n.spice\n"
    lines = bench.sample_deck(text, "h.spice", 7).splitlines()
    assert lines[1] == ".option seed=7"
    assert lines[2] == ".include h.spice"
    assert lines[3] == ".param MC_MM_SWITCH=1"
    with pytest.raises(Exception):
        bench.sample_deck("title\n.include other.spice\n", "h.spice", 7)


def test_search_recovers_from_a_missed_bracket():
    column = ideal_column(offset_mv=-4.6)
    first = column.transition_e(8, 1)
    start = {1: transfer.Transition(1, 30.0, 90.0)}
    found = bench.find_transitions(column, 8, start, [1])
    assert found[1].below_e <= first <= found[1].above_e
    assert found[1].width_e <= bench.RESOLUTION_E


def test_search_keeps_a_good_bracket():
    column = ideal_column(offset_mv=2.3)
    start = {1: transfer.Transition(1, 50.0, 130.0), 15: transfer.Transition(15, 1474.0, 1526.0)}
    found = bench.find_transitions(column, 8, start, [1])
    for code in (1, 15):
        assert found[code].below_e <= column.transition_e(8, code) <= found[code].above_e


# ----------------------------------------------------------------- intervals of sampled sigmas
def test_chi_square_quantiles_of_known_tables():
    assert model.chi_square_quantile(0.05, 5) == pytest.approx(1.145476, abs=1e-6)
    assert model.chi_square_quantile(0.95, 5) == pytest.approx(11.070498, abs=1e-6)
    assert model.chi_square_quantile(0.95, 1) == pytest.approx(3.841459, abs=1e-6)
    assert model.chi_square_quantile(0.95, 84) == pytest.approx(106.395, abs=1e-3)
    assert model.chi_square_quantile(0.9, 2) == pytest.approx(-2 * math.log(0.1), rel=1e-12)


def test_chi_square_quantile_refuses_impossible_requests():
    for probability, dof in ((0.0, 5), (1.0, 5), (0.5, 0)):
        with pytest.raises(model.ModelError):
            model.chi_square_quantile(probability, dof)


def test_sigma_interval_of_six_samples():
    low, high = model.sigma_interval(1.0, 5, 0.9)
    assert low == pytest.approx(0.6720, abs=1e-4)
    assert high == pytest.approx(2.0893, abs=1e-4)
    assert model.sigma_interval(0.3, 5, 0.9) == pytest.approx((0.3 * low, 0.3 * high))
    narrow = model.sigma_interval(1.0, 84, 0.9)
    assert low < narrow[0] < 1 < narrow[1] < high


def test_interval_covers_the_true_sigma_nine_times_in_ten():
    rng = random.Random(21)
    hits = 0
    for _ in range(2000):
        values = [rng.gauss(0.0, 1.0) for _ in range(6)]
        low, high = model.sigma_interval(model.sigma(values, "draw"), 5, 0.9)
        hits += low <= 1.0 <= high
    assert hits / 2000 == pytest.approx(0.9, abs=0.02)


def test_spreads_interval_scales_each_sigma_by_its_own_degrees_of_freedom():
    spreads = model.Spreads(0.002, 0.005, 0.5, 0.3, 0.003, [0.002] * 16)
    low, high = model.spreads_interval(spreads, 6, 0.9)
    assert model.spread_dof(6)["ladder_unit"] == 84
    assert low.zero_mv == pytest.approx(0.5 * 0.6720, abs=1e-4)
    assert high.cinj == pytest.approx(0.002 * 2.0893, abs=1e-6)
    assert high.ladder_span == [pytest.approx(0.002 * 2.0893, abs=1e-6)] * 16
    assert low.ladder_unit / 0.003 == pytest.approx(model.sigma_interval(1.0, 84, 0.9)[0])
    with pytest.raises(model.ModelError):
        model.spread_dof(1)


def test_gain_spread_interval_brackets_the_figure():
    parameters = model.Parameters("typical", 27.0, 2.6, chain_for(100, 23.0, 0.0), chain_for(1500, 23.0, 0.0),
                                  0.0, 0.0, linear_taps(), 25.0, 0.2, 58.0)
    spreads = model.Spreads(0.005, 0.008, 2.5, 0.35, 0.003, [0.003] * 16)
    figure = model.gain_sigma_pct(model.trimmed_population(parameters, spreads, 300, 7))
    low, high = model.gain_sigma_interval(parameters, spreads, 6, 300, 7, 0.9)
    assert low < figure < high


# ----------------------------------------------------------------- transitions side by side
def test_a_failing_transition_search_fails_the_bench():
    column = ideal_column(offset_mv=2.3)
    read = column.read

    def failing(trim, charges):
        if max(charges) > 1000:
            raise bench.simulate.SimulationError("deck of transition 15 failed")
        return read(trim, charges)
    column.read = failing
    start = {1: transfer.Transition(1, 50.0, 130.0), 15: transfer.Transition(15, 1474.0, 1526.0)}
    with pytest.raises(bench.simulate.SimulationError, match="transition 15"):
        bench.find_transitions(column, 8, start, [1])


def test_each_transition_is_searched_in_runs_of_its_own():
    column = ideal_column(offset_mv=2.3)
    read, runs = column.read, []

    def recording(trim, charges):
        runs.append(list(charges))
        return read(trim, charges)
    column.read = recording
    start = {1: transfer.Transition(1, 50.0, 130.0), 15: transfer.Transition(15, 1474.0, 1526.0)}
    bench.find_transitions(column, 8, start, [1, 15])
    assert runs
    assert all(max(charges) < 800 or min(charges) > 800 for charges in runs)
