# ============================================================================
# test_simulate.py    deck writing and figure reading for the trim search
# ============================================================================
import re
from pathlib import Path

import pytest

from benches import simulate
from dulsar import tester

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


# ----------------------------------------------------------------- figures
def test_figures_read_from_log():
    figures = simulate.parse_figures((CASES / "trial_log.txt").read_text())
    assert figures["code_0"] == 14
    assert figures["code_1"] == 15
    assert figures["cinj_f"] == pytest.approx(2.645e-15)


def test_garbled_figure_fails():
    with pytest.raises(simulate.SimulationError):
        simulate.parse_figures((CASES / "trial_log_garbled.txt").read_text())


def test_missing_figure_fails():
    figures = simulate.parse_figures("code_0 = 3\n")
    with pytest.raises(simulate.SimulationError):
        simulate.require(figures, "code_0", "code_1")


def test_nan_fails():
    with pytest.raises(simulate.SimulationError):
        simulate.parse_figures("cinj_f = nan\n")


# ----------------------------------------------------------------- injection
def pwl_points(text):
    body = re.search(r"pwl\((.*)\)", text).group(1).split()
    return [(float(body[index].rstrip("n")), float(body[index + 1])) for index in range(0, len(body), 2)]


def test_steps_go_down_in_their_row_and_back_in_reset():
    points = pwl_points(simulate.injection_source([0.05, 0.02]))
    levels = dict(points)
    first = simulate.row_start(simulate.SETTLE_ROWS)
    second = simulate.row_start(simulate.SETTLE_ROWS + 1)
    assert levels[first + simulate.INJECT_NS + simulate.EDGE_NS] == pytest.approx(simulate.VINJ_BASE - 0.05)
    assert levels[second + simulate.INJECT_NS + simulate.EDGE_NS] == pytest.approx(simulate.VINJ_BASE - 0.02)
    back = second + simulate.RETURN_NS + 2 * simulate.EDGE_NS
    assert levels[back] == pytest.approx(simulate.VINJ_BASE)
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_steps_scale_with_measured_capacitance():
    column = simulate.Column("header", "netlist", "/tmp", cinj_f=2.0e-15)
    small, = column.steps([1000])
    column.cinj_f = 4.0e-15
    large, = column.steps([1000])
    assert small == pytest.approx(1000 * tester.ELEMENTARY_CHARGE_C / 2.0e-15)
    assert small == pytest.approx(2 * large)


def test_charges_need_a_measured_capacitance():
    with pytest.raises(simulate.SimulationError):
        simulate.Column("header", "netlist", "/tmp").steps([1500])


# ----------------------------------------------------------------- decks
def test_convert_deck_takes_trim_and_capacitance():
    text = simulate.convert_deck(ROOT, "h.spice", "n.spice", 11, 3.1e-15)
    assert ".param trim=11" in text
    assert "cinj=3.100000e-15" in text
    assert text.splitlines()[1] == ".include h.spice"


def test_convert_deck_refuses_a_changed_bench(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/convert.sp").write_text("title\n.param trim=8\n")
    with pytest.raises(simulate.SimulationError):
        simulate.convert_deck(tmp_path, "h", "n", 3, 2e-15)


# ----------------------------------------------------------------- includes
def test_expand_inlines_includes_and_fills_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/inner.sp").write_text('.model sar_logic d_cosim simulation="$ROOT/build/sar_cosim.so"\n')
    text = simulate.expand('title\n.include "$ROOT/benches/inner.sp"\n.end\n', tmp_path)
    assert f'simulation="{tmp_path}/build/sar_cosim.so"' in text
    assert ".include" not in text
    assert "$ROOT" not in text


def test_expand_fails_on_a_missing_include(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulate.expand('.include "$ROOT/benches/none.sp"\n', tmp_path)


# ----------------------------------------------------------------- decks side by side
def fake_ngspice(folder, body):
    """An ngspice on PATH that runs `body` as a shell script in the deck's folder."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    return f"{tool.parent}:/usr/bin:/bin"


def test_side_by_side_keeps_the_order():
    assert simulate.side_by_side([lambda index=index: index * index for index in range(5)]) == [0, 1, 4, 9, 16]
    assert simulate.side_by_side([]) == []


def test_side_by_side_waits_for_every_call_and_raises_the_failure():
    finished = []

    def slow():
        import time
        time.sleep(0.2)
        finished.append("slow")
        return 1

    def failing():
        raise simulate.SimulationError("deck failed")
    with pytest.raises(simulate.SimulationError, match="deck failed"):
        simulate.side_by_side([failing, slow])
    assert finished == ["slow"]


def test_decks_run_side_by_side_and_a_failing_one_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'grep -q broken "$2" && exit 1\necho "code_0 = 7"\n'))
    good = simulate.side_by_side([lambda: simulate.run_deck("title\n", tmp_path, "first", tmp_path),
                                  lambda: simulate.run_deck("title\n", tmp_path, "second", tmp_path)])
    assert good == [{"code_0": 7}, {"code_0": 7}]
    with pytest.raises(simulate.SimulationError, match="broken"):
        simulate.side_by_side([lambda: simulate.run_deck("title\n", tmp_path, "third", tmp_path),
                               lambda: simulate.run_deck("broken\n", tmp_path, "broken", tmp_path)])


def test_deck_whose_figure_is_not_printed_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'echo "code_0 = 7"\n'))
    column = simulate.Column("h.spice", "n.spice", tmp_path, cinj_f=2.6e-15)
    with pytest.raises(simulate.SimulationError, match="code_1"):
        simulate.side_by_side([lambda: column.read(8, [1474.0, 1526.0])])


def test_slots_hold_the_count_and_serve_priority_first():
    import threading
    import time
    slots = simulate.Slots(1)
    order, running, most = [], [0], [0]
    lock = threading.Lock()

    def deck(name, priority):
        slots.acquire(priority)
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        order.append(name)
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        slots.release()

    slots.acquire(simulate.TERM_PRIORITY)
    threads = [threading.Thread(target=deck, args=("term", simulate.TERM_PRIORITY))]
    threads[0].start()
    time.sleep(0.05)
    threads.append(threading.Thread(target=deck, args=("column", simulate.COLUMN_PRIORITY)))
    threads[1].start()
    time.sleep(0.05)
    slots.release()
    for thread in threads:
        thread.join()
    assert order == ["column", "term"]
    assert most[0] == 1
    with pytest.raises(simulate.SimulationError):
        simulate.Slots(0)
