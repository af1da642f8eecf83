# ============================================================================
# test_transfer.py    transitions, code widths and their search
# ============================================================================
import math

import pytest

from dulsar import transfer


def ideal_column(offset_e=0.0, lsb_e=100.0):
    """Reader of a column whose transition k lies at offset_e + k x lsb_e."""
    def read(charges):
        return [min(15, max(0, int((charge - offset_e) // lsb_e))) for charge in charges]
    return read


def sweep(read, step_e=10.0, top_e=1600.0):
    charges = [step_e * index for index in range(int(top_e / step_e) + 1)]
    return charges, read(charges)


# ----------------------------------------------------------------- sweep
def test_sweep_places_shifted_transitions():
    charges, codes = sweep(ideal_column(offset_e=25.0))
    found = transfer.transitions(charges, codes)
    assert [transition.code for transition in found] == list(range(1, 16))
    assert found[0].charge_e == pytest.approx(125.0)
    assert found[-1].charge_e == pytest.approx(1525.0)
    assert all(transition.width_e == pytest.approx(10.0) for transition in found)


def test_widths_follow_the_gain():
    charges, codes = sweep(ideal_column(lsb_e=90.0), step_e=5.0)
    widths = transfer.code_widths(transfer.transitions(charges, codes))
    assert set(widths) == set(range(1, 15))
    assert all(width == pytest.approx(90.0) for width in widths.values())


def test_missing_code_has_zero_width():
    charges = [50, 150, 250, 350]
    codes = [0, 1, 3, 3]
    readings = transfer.checked_readings(charges, codes)
    two = transfer.bracket(readings, 2)
    three = transfer.bracket(readings, 3)
    assert two.charge_e == three.charge_e == 200


def test_sweep_order_does_not_matter():
    charges, codes = sweep(ideal_column(offset_e=-12.0))
    forward = transfer.transitions(charges, codes)
    backward = transfer.transitions(charges[::-1], codes[::-1])
    assert forward == backward


def test_worst_offset_in_both_orders():
    small = transfer.Transition(1, 95.0, 105.0)
    large = transfer.Transition(2, 225.0, 235.0)
    assert transfer.worst_offset([small, large]) is large
    assert transfer.worst_offset([large, small]) is large
    below = transfer.Transition(3, 250.0, 260.0)
    assert transfer.worst_offset([large, below]) is below
    assert transfer.worst_offset([below, large]) is below


# ----------------------------------------------------------------- bad input
def test_unbracketed_transition_fails():
    with pytest.raises(transfer.TransferError):
        transfer.transitions([0, 10, 20], [0, 0, 0])


def test_a_code_that_falls_back_is_kept_as_a_band():
    charges, codes = sweep(ideal_column())
    codes[charges.index(1340.0)] = 12
    with pytest.raises(transfer.TransferError):
        transfer.transitions(charges, codes)
    found = transfer.transitions(charges, codes, scatter_e=math.inf)
    thirteen = found[12]
    assert thirteen.code == 13
    assert thirteen.scattered
    assert thirteen.below_e == 1300.0
    assert thirteen.above_e == 1340.0
    assert thirteen.width_e == pytest.approx(40.0)


def test_falling_codes_fail():
    charges, codes = sweep(ideal_column())
    with pytest.raises(transfer.TransferError):
        transfer.transitions(charges, codes[::-1])


def test_garbled_codes_fail():
    with pytest.raises(transfer.TransferError):
        transfer.checked_readings([100, 200], [1, 16])
    with pytest.raises(transfer.TransferError):
        transfer.checked_readings([100, 200], [1, "2"])
    with pytest.raises(transfer.TransferError):
        transfer.checked_readings([100, float("nan")], [1, 2])
    with pytest.raises(transfer.TransferError):
        transfer.checked_readings([100, 200], [1])
    with pytest.raises(transfer.TransferError):
        transfer.checked_readings([100, 100], [1, 2])


# ----------------------------------------------------------------- search
def test_search_resolves_to_two_electrons():
    read = ideal_column(offset_e=13.7)
    runs = []

    def counted(charges):
        runs.append(list(charges))
        return read(charges)

    start = {1: transfer.Transition(1, 70.0, 130.0), 15: transfer.Transition(15, 1474.0, 1526.0)}
    found = transfer.search(counted, start, resolution_e=2.0, points=5)
    assert found[1].width_e <= 2.0
    assert found[15].width_e <= 2.0
    assert found[1].charge_e == pytest.approx(113.7, abs=1.0)
    assert found[15].charge_e == pytest.approx(1513.7, abs=1.0)
    assert len(runs) == 2
    assert all(len(charges) <= 12 for charges in runs)


def test_search_leads_each_group_with_its_lower_edge():
    runs = []

    def counted(charges):
        runs.append(list(charges))
        return ideal_column(offset_e=5.0)(charges)

    start = {1: transfer.Transition(1, 70.0, 130.0), 15: transfer.Transition(15, 1474.0, 1526.0)}
    transfer.search(counted, start, points=5)
    first = runs[0]
    assert first[0] == 70.0
    assert first[6] == 1474.0
    assert first[1:6] == sorted(first[1:6])


def test_search_ignores_the_lead_row():
    def lagging(charges):
        # The first row of each group reads one code high, as after a large charge.
        codes = ideal_column()(charges)
        return [code + 1 if index in (0, 6) else code for index, code in enumerate(codes)]

    start = {1: transfer.Transition(1, 70.0, 130.0), 15: transfer.Transition(15, 1474.0, 1526.0)}
    found = transfer.search(lagging, start, points=5, rounds=1, resolution_e=20.0)
    assert found[1].charge_e == pytest.approx(100.0, abs=10.0)


def test_search_of_a_negative_offset():
    found = transfer.search(ideal_column(offset_e=-8.0), {1: transfer.Transition(1, 70.0, 130.0)})
    assert found[1].charge_e == pytest.approx(92.0, abs=1.0)


def test_search_that_cannot_resolve_fails():
    with pytest.raises(transfer.TransferError):
        transfer.search(ideal_column(), {1: transfer.Transition(1, 0.0, 1000.0)}, rounds=1)


def test_search_of_falling_codes_fails():
    def falling(charges):
        return [1 if charge < 100 else 0 for charge in charges]

    with pytest.raises(transfer.TransferError):
        transfer.search(falling, {1: transfer.Transition(1, 70.0, 130.0)})


def test_search_of_a_reader_that_drops_codes_fails():
    with pytest.raises(transfer.TransferError):
        transfer.search(lambda charges: [0] * (len(charges) - 1), {1: transfer.Transition(1, 70.0, 130.0)})


def scattering_column(band_e):
    """Reader whose transition 1 lies at 100 e-, except that 100 + band_e / 2
    reads 0 and 100 - band_e / 2 reads 1, as the front end's scatter does."""
    def read(charges):
        codes = ideal_column()(charges)
        return [0 if abs(charge - (100 + band_e / 2)) < 0.01 else
                1 if abs(charge - (100 - band_e / 2)) < 0.01 else code
                for charge, code in zip(charges, codes)]
    return read


def test_scattered_transition_keeps_its_band():
    readings = transfer.checked_readings([90, 97, 103, 110], [0, 1, 0, 1])
    found = transfer.bracket(readings, 1, scatter_e=10.0)
    assert found.scattered
    assert (found.below_e, found.above_e) == (97, 103)
    assert found.charge_e == pytest.approx(100.0)
    assert found.width_e == pytest.approx(6.0)


def test_scatter_wider_than_allowed_fails():
    readings = transfer.checked_readings([90, 97, 103, 110], [0, 1, 0, 1])
    with pytest.raises(transfer.TransferError):
        transfer.bracket(readings, 1, scatter_e=5.0)
    with pytest.raises(transfer.TransferError):
        transfer.bracket(readings, 1)


def test_search_stops_at_a_scattered_band():
    start = {1: transfer.Transition(1, 70.0, 130.0)}
    read = scattering_column(band_e=10.0)
    found = transfer.search(read, {1: transfer.Transition(1, 90.0, 110.0)}, points=3, scatter_e=12.0)
    assert found[1].scattered
    assert found[1].charge_e == pytest.approx(100.0, abs=3.0)
    assert transfer.search(ideal_column(), start, scatter_e=12.0)[1].scattered is False


def test_search_of_falling_codes_fails_with_scatter_allowed():
    def falling(charges):
        return [1 if charge < 100 else 0 for charge in charges]

    with pytest.raises(transfer.TransferError):
        transfer.search(falling, {1: transfer.Transition(1, 70.0, 130.0)}, scatter_e=10.0)


# ----------------------------------------------------------------- window
def test_window_of_an_ideal_column_is_clean():
    charges = transfer.window_charges(30.0)
    assert len(charges) == 30
    assert charges[:2] == [70.0, 130.0]
    assert transfer.window_misses(charges, ideal_column()(charges), 30.0) == []


def test_window_catches_a_shifted_zero_both_ways():
    charges = transfer.window_charges(30.0)
    late = transfer.window_misses(charges, ideal_column(offset_e=35.0)(charges), 30.0)
    early = transfer.window_misses(charges, ideal_column(offset_e=-35.0)(charges), 30.0)
    assert (130.0, 0, 1) in late
    assert len(late) == 15
    assert (70.0, 1, 0) in early
    assert len(early) == 15


def test_window_with_a_charge_left_out_fails():
    charges = transfer.window_charges(30.0)[:-1]
    with pytest.raises(transfer.TransferError):
        transfer.window_misses(charges, ideal_column()(charges), 30.0)
