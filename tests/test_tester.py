# ============================================================================
# test_tester.py  tests of the gain-trim search and gain figures
# ============================================================================
import math
from pathlib import Path

import pytest

from dulsar import tester
from dulsar.tester import (
    LogError,
    PolarityError,
    ProductionLog,
    gain_from_conversions,
    gain_from_threshold,
    injected_charge_e,
    injection_step_v,
    log_line,
    search_trim,
    threshold_from_readings,
)

CASES = Path(__file__).parent / "cases"
CINJ_F = 2.65e-15
TRIM_STEP = 1.035


# ---------------------------------------------------------------- synthetic column
def column(gain, mirrored=False):
    """Reader for a column whose signal is `gain` times nominal and whose span
    grows by TRIM_STEP a trim code, with code 8 at 100 e-/LSB."""
    def read(trim, charges_e):
        codes = []
        for charge in charges_e:
            level = charge * gain / (100.0 * TRIM_STEP ** (trim - 8))
            code = min(15, max(0, math.floor(level)))
            codes.append(15 - code if mirrored else code)
        return codes
    return read


def direct_trim(gain):
    return min(15, max(0, round(8 + math.log(gain) / math.log(TRIM_STEP))))


def threshold_e(gain, trim):
    return 1500.0 * TRIM_STEP ** (trim - 8) / gain


# ---------------------------------------------------------------- injection
def test_injection_step_scales_with_cinj():
    step = injection_step_v(1500, CINJ_F)
    assert step == pytest.approx(-0.0906892, rel=1e-5)
    assert injection_step_v(1500, 2 * CINJ_F) == pytest.approx(step / 2, rel=1e-12)
    assert injected_charge_e(step, CINJ_F) == pytest.approx(1500, rel=1e-12)


def test_injection_rejects_capacitance_in_wrong_unit():
    with pytest.raises(tester.TesterError):
        injection_step_v(1500, 2.65)


# ---------------------------------------------------------------- known ramp
@pytest.mark.parametrize("gain", [0.85, 1.0, 1.18])
def test_known_ramp_lands_on_direct_trim(gain):
    result = search_trim(column(gain), CINJ_F)

    assert result.split
    assert result.trials[0].trim == 8
    assert len(result.trials) <= 5
    assert abs(result.trim - direct_trim(gain)) <= 1
    assert 1474 < threshold_e(gain, result.trim) <= 1526


def test_known_ramp_visits_expected_trims():
    result = search_trim(column(0.85), CINJ_F)
    assert [trial.trim for trial in result.trials] == [8, 4, 2, 3]
    assert [trial.verdict for trial in result.trials] == ["lower", "lower", "raise", "split"]
    assert result.trim == 3


def test_trials_carry_vinj_steps():
    result = search_trim(column(1.0), CINJ_F)
    steps = result.trials[0].steps_v
    assert steps[0] == pytest.approx(injection_step_v(1474, CINJ_F))
    assert steps[1] == pytest.approx(injection_step_v(1526, CINJ_F))
    assert steps[1] < steps[0] < 0


@pytest.mark.parametrize("gain, end", [(1.6, 15), (0.6, 0)])
def test_ramp_out_of_range_returns_end_and_says_so(gain, end):
    result = search_trim(column(gain), CINJ_F)
    assert not result.split
    assert result.trim == end
    assert "no split" in result.note


def test_gap_between_adjacent_trims_returns_last_trial():
    result = search_trim(lambda trim, charges: [15, 15] if trim <= 9 else [14, 14], CINJ_F)
    assert not result.split
    assert [trial.trim for trial in result.trials] == [8, 12, 10, 9]
    assert result.trim == 9
    assert "between trims 9 and 10" in result.note


# ---------------------------------------------------------------- swapped polarity
@pytest.mark.parametrize("gain", [0.85, 1.0, 1.18])
def test_swapped_polarity_raises(gain):
    with pytest.raises(PolarityError):
        search_trim(column(gain, mirrored=True), CINJ_F)


@pytest.mark.parametrize("gain", [1.0, 1.18])
def test_falling_ramp_near_full_scale_raises(gain):
    def read(trim, charges_e):
        levels = [charge * gain / (100.0 * TRIM_STEP ** (trim - 8)) for charge in charges_e]
        return [min(15, max(0, math.floor(30 - level))) for level in levels]
    with pytest.raises(PolarityError, match="fall"):
        search_trim(read, CINJ_F)


def test_reversed_injection_reading_zero_raises():
    with pytest.raises(PolarityError):
        search_trim(lambda trim, charges: [0, 0], CINJ_F)


@pytest.mark.parametrize("codes", [[14], [14, 15, 15], [14, 16], [-1, 15], [14.0, 15]])
def test_malformed_reader_output_raises(codes):
    with pytest.raises(tester.TesterError):
        search_trim(lambda trim, charges: codes, CINJ_F)


# ---------------------------------------------------------------- production log
def test_log_search_matches_synthetic_column():
    log = ProductionLog.from_file(CASES / "trim_log_good.txt")
    result = search_trim(log.read, CINJ_F)
    assert result.split
    assert result.trim == 3
    assert [trial.trim for trial in result.trials] == [8, 4, 2, 3]


def test_log_line_round_trips():
    log = ProductionLog(log_line(8, 1474, 14) + "\n" + log_line(8, 1526, 15) + "\n")
    assert log.read(8, [1474, 1526]) == [14, 15]


def test_garbled_log_fails():
    with pytest.raises(LogError, match="garbled"):
        ProductionLog.from_file(CASES / "trim_log_garbled.txt")


def test_missing_log_line_fails():
    log = ProductionLog.from_file(CASES / "trim_log_missing.txt")
    with pytest.raises(LogError, match="no line for trim=2 charge_e=1526"):
        search_trim(log.read, CINJ_F)


@pytest.mark.parametrize("text", [
    "trim=8 charge_e=1474 code=14\ntrim=8 charge_e=1474 code=15\n",
    "trim=16 charge_e=1474 code=14\n",
    "trim=8 charge_e=1474 code=16\n",
    "trim=8 charge_e=1474 code=14 extra\n",
    "trim=8 charge_e=1474\n",
    "",
])
def test_bad_log_text_fails(text):
    with pytest.raises(LogError):
        ProductionLog(text)


def test_missing_log_file_fails(tmp_path):
    with pytest.raises(LogError):
        ProductionLog.from_file(tmp_path / "absent.txt")


# ---------------------------------------------------------------- conversion gain
CENTRES_E = [100.0 * code + 50.0 for code in range(16)]


def conversions(lsb_e, charges):
    return [min(15, math.floor(charge / lsb_e)) for charge in charges]


def test_gain_from_code_centres_nominal():
    assert gain_from_conversions(CENTRES_E, conversions(100, CENTRES_E)) == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("lsb_e", [85.0, 118.0])
def test_gain_from_code_centres_follows_lsb(lsb_e):
    gain = gain_from_conversions(CENTRES_E, conversions(lsb_e, CENTRES_E))
    assert gain == pytest.approx(lsb_e, rel=0.03)


def test_gain_from_dense_ramp_is_exact():
    charges = [5.0 + 10.0 * index for index in range(140)]
    assert gain_from_conversions(charges, conversions(107, charges)) == pytest.approx(107, rel=0.005)


def test_gain_from_conversions_ignores_order():
    codes = conversions(118, CENTRES_E)
    forward = gain_from_conversions(CENTRES_E, codes)
    backward = gain_from_conversions(CENTRES_E[::-1], codes[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_gain_from_falling_codes_raises():
    with pytest.raises(PolarityError):
        gain_from_conversions(CENTRES_E, [15 - code for code in conversions(100, CENTRES_E)])


def test_threshold_brackets_in_both_orders():
    charges = [1440.0, 1474.0, 1526.0, 1560.0]
    codes = [14, 14, 15, 15]
    assert threshold_from_readings(charges, codes) == pytest.approx(1500)
    assert threshold_from_readings(charges[::-1], codes[::-1]) == pytest.approx(1500)
    assert gain_from_threshold(1500) == pytest.approx(100)
    assert gain_from_threshold(1770) == pytest.approx(118)


def test_threshold_not_bracketed_raises():
    with pytest.raises(tester.TesterError):
        threshold_from_readings([1474.0, 1526.0], [15, 15])


# ---------------------------------------------------------------- reading noise
def test_pair_falling_once_is_read_again():
    readings = iter([[15, 14], [14, 15], [14, 15], [14, 15]])
    result = search_trim(lambda trim, charges: next(readings), CINJ_F)
    assert result.split
    assert result.trim == 8


def test_verdict_near_threshold_is_the_majority():
    readings = iter([[14, 15], [15, 15], [15, 15]] + [[13, 14]] * 9)
    result = search_trim(lambda trim, charges: next(readings), CINJ_F)
    assert result.trials[0].verdict == "raise"
    assert result.trials[0].codes == (15, 15)
    assert result.trials[1].trim == 12


def test_split_reading_outvoted_in_the_other_order():
    readings = iter([[15, 15], [14, 15], [14, 15]])
    result = search_trim(lambda trim, charges: next(readings), CINJ_F)
    assert result.split and result.trim == 8
    assert result.trials[0].codes == (14, 15)


def test_three_way_tie_near_threshold_is_a_split():
    readings = iter([[15, 15], [14, 14], [14, 15]])
    result = search_trim(lambda trim, charges: next(readings), CINJ_F)
    assert result.split and result.trim == 8
    assert len(result.trials) == 1


def test_pair_far_from_threshold_is_read_once():
    calls = []

    def read(trim, charges):
        calls.append(trim)
        return [11, 12] if trim == 8 else [14, 15]
    search_trim(read, CINJ_F)
    assert calls[:2] == [8, 4]


def test_pair_falling_every_time_raises():
    calls = []

    def read(trim, charges):
        calls.append(trim)
        return [15, 14]
    with pytest.raises(PolarityError, match="fall"):
        search_trim(read, CINJ_F)
    assert calls == [8] * tester.FALLING_READS


# ---------------------------------------------------------------- repeated readings side by side
def test_runner_takes_the_repeated_readings_of_one_trial():
    batches = []

    def runner(calls):
        batches.append(len(calls))
        return [call() for call in reversed(calls)][::-1]
    readings = iter([[14, 15], [15, 15], [15, 15]] + [[13, 14]] * 9)
    result = search_trim(lambda trim, charges: next(readings), CINJ_F, runner)
    assert batches[0] == tester.NEAR_READS - 1
    assert result.trials[0].verdict == "raise"
    assert result.trials[1].trim == 12


def test_runner_gives_the_same_trim_as_readings_in_turn():
    def threaded(calls):
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(len(calls)) as pool:
            return list(pool.map(lambda call: call(), calls))
    for gain in (0.85, 0.97, 1.0, 1.12):
        assert search_trim(column(gain), CINJ_F, threaded) == search_trim(column(gain), CINJ_F)


def test_runner_that_drops_a_reading_fails():
    readings = iter([[14, 15]] * 3)
    with pytest.raises(tester.TesterError, match="repeated readings"):
        search_trim(lambda trim, charges: next(readings), CINJ_F, lambda calls: [calls[0]()])
