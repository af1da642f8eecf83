# ============================================================================
# test_sar_view.py    readers and comparison of the logic view bench
# ============================================================================
import pytest

from benches import sar_view

NAMES = sar_view.OUTPUTS
TIMES = [75, 125, 175]


def rtl_text(samples):
    return "".join(f"sample {time} {''.join(map(str, bits))}\n" for time, bits in samples.items())


def view_text(samples, order=NAMES, carried=None, supply=1.8, step_ns=25):
    """A wrdata file in which each sample's levels hold from 25 ns before it
    to 25 ns after it. The columns named `order` carry the levels of `carried`."""
    carried = carried or order
    header = "time " + " ".join(f"v({sar_view.node(name)})" for name in order)
    lines = [header]
    points = [(time - step_ns, bits) for time, bits in sorted(samples.items())]
    points.append((max(samples) + step_ns, samples[max(samples)]))
    for time, bits in points:
        level = dict(zip(NAMES, bits))
        lines.append(f"{time * 1e-9:.8e} " + " ".join(f"{level[name] * supply:.3f}" for name in carried))
    return "\n".join(lines) + "\n"


@pytest.fixture
def samples():
    pattern = [[(time // 50 + position) % 2 for position in range(len(NAMES))] for time in TIMES]
    return dict(zip(TIMES, pattern))


# ----------------------------------------------------------------- comparison
def test_same_levels_differ_nowhere(samples):
    rtl = sar_view.read_rtl(rtl_text(samples))
    view = sar_view.read_view(view_text(samples), rtl)
    assert sum(sar_view.differences(rtl, view).values()) == 0


def test_one_flipped_bit_names_its_output(samples):
    flipped = {time: list(bits) for time, bits in samples.items()}
    flipped[125][NAMES.index("step_n[2]")] ^= 1
    rtl = sar_view.read_rtl(rtl_text(samples))
    view = sar_view.read_view(view_text(flipped), rtl)
    counts = sar_view.differences(rtl, view)
    assert counts["step_n[2]"] == 1
    assert sum(counts.values()) == 1


def test_two_swapped_lines_differ_both_ways(samples):
    # The view's step_n[2] carries sel's level and sel carries step_n[2]'s.
    order = list(NAMES)
    first, second = order.index("sel"), order.index("step_n[2]")
    order[first], order[second] = order[second], order[first]
    rtl = sar_view.read_rtl(rtl_text(samples))
    view = sar_view.read_view(view_text(samples, carried=order), rtl)
    counts = sar_view.differences(rtl, view)
    assert {name for name, count in counts.items() if count} == {"sel", "step_n[2]"}


def test_column_order_of_the_file_is_read_by_name(samples):
    rtl = sar_view.read_rtl(rtl_text(samples))
    shuffled = sar_view.read_view(view_text(samples, order=list(reversed(NAMES))), rtl)
    assert shuffled == sar_view.read_view(view_text(samples), rtl)


def test_different_sample_times_fail(samples):
    rtl = sar_view.read_rtl(rtl_text(samples))
    view = sar_view.read_view(view_text(samples), TIMES[:2])
    with pytest.raises(sar_view.ViewError, match="different times"):
        sar_view.differences(rtl, view)


# ----------------------------------------------------------------- RTL samples
def test_rtl_garbled_line_fails(samples):
    with pytest.raises(sar_view.ViewError, match="unread"):
        sar_view.read_rtl(rtl_text(samples).replace("sample 125 ", "sample 125 x"))


def test_rtl_short_sample_fails(samples):
    with pytest.raises(sar_view.ViewError, match="unread"):
        lines = rtl_text(samples).splitlines()
        lines[1] = lines[1][:-1]
        sar_view.read_rtl("\n".join(lines))


def test_rtl_without_samples_or_with_an_error_fails():
    with pytest.raises(sar_view.ViewError, match="no samples"):
        sar_view.read_rtl("VCD info: nothing\n")
    with pytest.raises(sar_view.ViewError, match="Icarus"):
        sar_view.read_rtl("error: cannot open events.txt\n")


# ----------------------------------------------------------------- view samples
def test_view_missing_column_fails(samples):
    text = view_text(samples).replace("v(step_n0)", "v(other)")
    with pytest.raises(sar_view.ViewError, match="step_n0"):
        sar_view.read_view(text, TIMES)


def test_view_garbled_value_fails(samples):
    lines = view_text(samples).splitlines()
    lines[2] = lines[2].replace("1.800", "1.8.00", 1)
    with pytest.raises(sar_view.ViewError, match="unread"):
        sar_view.read_view("\n".join(lines), TIMES)


def test_view_level_between_logic_levels_fails(samples):
    lines = view_text(samples).splitlines()
    lines[2] = lines[2].replace("1.800", "0.900", 1)
    with pytest.raises(sar_view.ViewError, match="between levels"):
        sar_view.read_view("\n".join(lines), TIMES)


def test_view_that_ends_early_fails(samples):
    with pytest.raises(sar_view.ViewError, match="does not reach"):
        sar_view.read_view(view_text(samples), TIMES + [400])


def test_empty_view_fails():
    with pytest.raises(sar_view.ViewError, match="empty"):
        sar_view.read_view("", TIMES)


# ----------------------------------------------------------------- inputs
def test_stimulus_holds_both_decisions_in_every_strobed_cycle():
    timing = sar_view.TIMING
    period, cycles = timing["CLOCK_NS"], timing["ROW_CYCLES"]
    strobed = list(range(timing["OFFSET_FIRST"], timing["OFFSET_LAST"] + 1))
    strobed += list(range(timing["SEARCH_FIRST"], timing["SEARCH_LAST"] + 1))
    seen = {cycle: set() for cycle in strobed}
    # A level set 30 ns before a rising edge is taken in the cycle that the edge ends.
    for time, state in sar_view.stimulus():
        edge = time + 30 - timing["FIRST_ROW_NS"]
        cycle = (edge // period - 1) % cycles
        if edge > 0 and edge % period == 0 and cycle in seen:
            seen[cycle].add(state["cmp"])
    assert all(levels == {0, 1} for levels in seen.values())


def test_stimulus_is_ordered_and_resets_once_more():
    events = sar_view.stimulus()
    times = [time for time, _ in events]
    assert times == sorted(times)
    levels = [state["rst_n"] for _, state in events]
    assert levels[0] == 0 and levels[-1] == 1
    assert sum(1 for before, after in zip(levels, levels[1:]) if before and not after) == 1
    assert {state["start"] for _, state in events} == {0, 1}
