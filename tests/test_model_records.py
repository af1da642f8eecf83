# ============================================================================
# test_model_records.py    the planted fault's record against the model
# ============================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from benches import model_records  # noqa: E402
from dulsar import model  # noqa: E402
from test_model import chain_for, linear_taps  # noqa: E402

SPREADS = model.Spreads(0.002, 0.005, 0.5, 0.3, 0.003, [0.002] * 16)


def parameters(corner, step_mv):
    return model.Parameters(corner, 27.0, 2.6, chain_for(100, step_mv, 0.0), chain_for(1500, step_mv, 0.0),
                            0.0, 0.0, linear_taps(), 25.0, 0.2, 58.0)


def write_runs(folder, name, step_mv, log=None):
    for corner in model_records.CORNERS:
        place = folder / corner
        place.mkdir(parents=True)
        record = {"parameters": model.parameters_to_dict(parameters(corner, step_mv)),
                  "spreads": model.spreads_to_dict(SPREADS), "column": {"trim": 8}}
        (place / name).write_text(json.dumps(record))
        if log is not None:
            (place / "command.log").write_text(log)


def test_doubled_cf_halves_the_step_and_moves_the_model(tmp_path):
    write_runs(tmp_path / "drawn", "model_parameters.json", 23.0)
    write_runs(tmp_path / "patched", "model_terms.json", 11.5,
               "cinj_ff = 2.6\nTraceback (most recent call last):\n"
               "dulsar.tester.PolarityError: trim 8: 1474 e- reads code 6\n")
    runs = model_records.load_runs(tmp_path / "drawn")
    lines = model_records.fault_record(runs, "drawn", model_records.load_terms(tmp_path / "patched"),
                                       "patched", "tests/faults/cf_doubled.patch")
    typical = [line.split() for line in lines if line.startswith("typical ")]
    assert typical[0][2:7] == ["drawn", "23.00", "8", "1", "100.00"]
    assert typical[1][2] == "11.50"
    assert float(typical[1][6]) > 150
    assert any("bench stopped: dulsar.tester.PolarityError" in line for line in lines)


def test_fault_record_needs_every_corner(tmp_path):
    write_runs(tmp_path / "patched", "model_terms.json", 11.5)
    (tmp_path / "patched" / "fast_hot" / "model_terms.json").unlink()
    with pytest.raises(model_records.RecordError, match="fast_hot"):
        model_records.load_terms(tmp_path / "patched")


def test_bench_outcome_reads_the_column_figure(tmp_path):
    (tmp_path / "command.log").write_text("first_transition_e = 101.25\nsimulation_cpu_s = 900\n")
    assert model_records.bench_outcome(tmp_path) == "column's first transition 101.2 e-"
