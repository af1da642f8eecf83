# ============================================================================
# test_benches.py    benches that carry a copy of a block
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def devices(path, skip=()):
    lines = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "XC" and words[0] not in skip and not line.startswith("*"):
            lines[words[0]] = words[1:]
    return lines


def test_loop_bench_copies_the_sample_and_hold():
    """sh_loop opens the OTA's loop inside a drawn-out copy of the S/H network."""
    block = devices("blocks/sample_hold.sp", skip=("Xamp",))
    bench = devices("benches/sh_loop.sp")
    assert block
    for name, words in block.items():
        assert bench.get(name) == words, f"{name} differs between sample_hold.sp and sh_loop.sp"
