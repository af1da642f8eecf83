# ============================================================================
# test_sar_flow.py    figures read from the flow's reports
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sar_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def corners_text():
    return (CASES / "sar_corners.rpt").read_text()


# ----------------------------------------------------------------- corners
def test_corners_known_answer():
    figures = sar_flow.read_corners(corners_text())
    assert figures[("slow", "setup_slack_ns")] == pytest.approx(0.052)
    assert figures[("fast", "setup_slack_ns")] == pytest.approx(1.6628)
    assert figures[("slow", "hold_slack_ns")] == pytest.approx(0.7177)
    assert figures[("fast", "hold_slack_ns")] == pytest.approx(-0.093)
    assert figures[("slow", "power_uw")] == pytest.approx(44.8)
    assert figures[("fast", "power_uw")] == pytest.approx(66.5)


def test_power_takes_the_larger_corner_in_either_order(tmp_path):
    swapped = corners_text().replace("power slow", "power swap").replace("power fast", "power slow")
    swapped = swapped.replace("power swap", "power fast")
    for text, expected in ((corners_text(), 66.5), (swapped, 66.5)):
        report = tmp_path / "reports" / sar_flow.STAGE / "6_corners.rpt"
        logs = tmp_path / "logs" / sar_flow.STAGE
        report.parent.mkdir(parents=True, exist_ok=True)
        logs.mkdir(parents=True, exist_ok=True)
        report.write_text(text)
        (logs / "5_2_route.json").write_text((CASES / "sar_route.json").read_text())
        (logs / "6_report.json").write_text((CASES / "sar_final.json").read_text())
        assert sar_flow.figures(tmp_path)["power_uw"] == pytest.approx(expected)
    assert sar_flow.read_corners(swapped)[("slow", "power_uw")] == pytest.approx(66.5)


def test_corner_missing_fails():
    text = corners_text().replace("hold_slack_ns -0.0930\n", "")
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_corners(text)


def test_corner_garbled_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_corners(corners_text().replace("1.6628", "1.66.28"))
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_corners(corners_text().replace("Total                  4.25e-05", "Total"))


# ----------------------------------------------------------------- route and cells
def test_route_adds_drc_errors_and_antenna_nets():
    assert sar_flow.read_route((CASES / "sar_route.json").read_text()) == 5


def test_route_missing_or_garbled_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_route('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_route('{"detailedroute__route__drc_errors": 0,')


def test_cells_leave_out_fill_and_taps():
    cells, area = sar_flow.read_cells((CASES / "sar_final.json").read_text())
    assert cells == 40
    assert area == pytest.approx(927.14)


def test_report_missing_fails(tmp_path):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.figures(tmp_path)
