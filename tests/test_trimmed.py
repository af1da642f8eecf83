# ============================================================================
# test_trimmed.py    centres and windows of the trimmed bench in parts
# ============================================================================
import pytest

from benches import trimmed


def test_parts_keep_the_order_and_lead_with_the_charge_before():
    pieces = trimmed.split([10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0], 3)
    assert pieces == [([], [10.0, 20.0, 30.0]), ([30.0], [40.0, 50.0, 60.0]), ([60.0], [70.0])]
    assert trimmed.split([10.0, 20.0], 1) == [([], [10.0, 20.0])]


class PartColumn:
    """Codes of charge // 100, the lead rows' too; fails on a charge it is told to."""

    def __init__(self, failing=None):
        self.failing = failing
        self.runs = []

    def convert(self, trim, charges, held_e=()):
        self.runs.append(list(charges))
        if self.failing in charges:
            raise RuntimeError(f"run with {self.failing} e- failed")
        return [int(charge // 100) for charge in charges], {charge: charge / 1000 for charge in held_e}


def test_parts_give_the_codes_of_one_run():
    charges = sorted(trimmed.CENTRES_E + [70.0, 130.0, 1470.0, 1530.0])
    column = PartColumn()
    codes, held = trimmed.convert_parts(column, 8, charges, (50.0, 1550.0))
    assert codes == [int(charge // 100) for charge in charges]
    assert held == {50.0: 0.05, 1550.0: 1.55}
    assert len(column.runs) == trimmed.PARTS
    assert [run[0] for run in column.runs[1:]] == [run[-1] for run in column.runs[:-1]]


def test_a_failing_part_fails_the_bench():
    with pytest.raises(RuntimeError, match="1050"):
        trimmed.convert_parts(PartColumn(failing=1050.0), 8, sorted(trimmed.CENTRES_E), (50.0, 1550.0))
