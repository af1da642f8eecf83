# ============================================================================
# simulate.py    the transistor column as the tester's reader
# ============================================================================
"""Drives ngspice decks of the whole column for the trim search."""
import heapq
import itertools
import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import row_timing
from dulsar import tester

# ----------------------------------------------------------------- row timing
# The first row only brings the pixel from its power-up state to its reset
# level. The calibration step of Cinj is made in the row after it.
TIMING = row_timing.read()
FIRST_ROW_NS = TIMING["FIRST_ROW_NS"]
ROW_NS = TIMING["ROW_NS"]
INJECT_NS = TIMING["INJECT_NS"]
RETURN_NS = TIMING["RETURN_NS"]
READ_NS = TIMING["READ_NS"]
HOLD_NS = TIMING["HOLD_NS"]
EDGE_NS = 10
SETTLE_ROWS = 1
CALIBRATION_ROW = SETTLE_ROWS
CALIBRATION_NS = 250
VINJ_BASE = 1.0

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ROOT_INCLUDE = re.compile(r'^\.include "\$ROOT/([^"]+)"\s*$', re.M)


class SimulationError(RuntimeError):
    pass


def row_start(row):
    return FIRST_ROW_NS + ROW_NS * row


def parse_figures(text):
    """Figures printed as 'name = value'; a value that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise SimulationError(f"figure {name} has no numeric value: {value!r}") from error
        if math.isnan(number):
            raise SimulationError(f"figure {name} is not a number")
        figures[name] = number
    return figures


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


# ----------------------------------------------------------------- decks
def injection_source(steps_v, calibration_v=0.0):
    """VINJ steps down by steps_v[i] in row SETTLE_ROWS + i and back while RST
    is high in the row after.

    A calibration step is made in the second row, before its reset, and taken
    back while RST holds DIODE, so its current integral measures Cinj. The
    first row is left out because DIODE starts far from its reset level.
    """
    points = [(0, VINJ_BASE)]
    if calibration_v:
        start = row_start(CALIBRATION_ROW)
        points += [(start + 100, VINJ_BASE), (start + 100 + EDGE_NS, VINJ_BASE - calibration_v),
                   (start + CALIBRATION_NS, VINJ_BASE - calibration_v),
                   (start + CALIBRATION_NS + EDGE_NS, VINJ_BASE)]
    for row, step in enumerate(steps_v, start=SETTLE_ROWS):
        down = row_start(row) + INJECT_NS
        back = row_start(row + 1) + RETURN_NS
        points += [(down, VINJ_BASE), (down + EDGE_NS, VINJ_BASE - step),
                   (back, VINJ_BASE - step), (back + 2 * EDGE_NS, VINJ_BASE)]
    text = " ".join(f"{time}n {level:.6f}" for time, level in points)
    return f"Vinj_src vinj_src 0 pwl({text})\nRinj vinj_src vinj 1k\n"


def prologue(title, header, netlist):
    return (f"{title}\n.include {header}\n.include {netlist}\n.option num_threads=1\n")


def trial_deck(header, netlist, trim, steps_v, calibration_v=0.0, held=()):
    """Converts each step in its own row; `held` lists the steps whose VSH
    in hold is printed as vsh_<index>."""
    rows = SETTLE_ROWS + len(steps_v) + 1
    stop = row_start(rows - 1) + READ_NS + 40
    lines = [prologue("dulsar trim trial", header, netlist),
             f".param trim={trim}\n",
             # Trapezoidal integration rings in the injection current after
             # the reset edge, enough to spoil its integral; Gear does not.
             ".option method=gear\n" if calibration_v else "",
             '.include "$ROOT/benches/fixture.sp"\n',
             injection_source(steps_v, calibration_v),
             ".control\nset num_threads=1\n",
             "save v(valid) v(dout3) v(dout2) v(dout1) v(dout0) v(vdd) v(vinj_src) i(vinj_src)"
             + (" v(xcol.vsh)\n" if held else "\n"),
             f"tran 1n {stop}n 0 2n\n",
             "meas tran supply find v(vdd) at=100n\n",
             "let half = supply / 2\nlet valid_last = -1\n",
             f"meas tran valid_last when v(valid)=$&half rise={rows}\n",
             "if valid_last lt 0\n  echo \"error: the SAR logic did not raise VALID in every row\"\n"
             "  quit 1\nend\n"]
    if calibration_v:
        start = row_start(CALIBRATION_ROW) + CALIBRATION_NS
        lines.append(f"meas tran low find v(vinj_src) at={start - 5}n\n")
        lines.append(f"meas tran high find v(vinj_src) at={start + 40}n\n")
        lines.append(f"meas tran charge integ i(vinj_src) from={start - 5}n to={start + 48}n\n")
        lines.append('let cinj = abs(charge) / (high - low)\necho "cinj_f = $&cinj"\n')
    for index in range(len(steps_v)):
        at = row_start(SETTLE_ROWS + index + 1) + READ_NS
        for bit in range(4):
            lines.append(f"let bit{bit} = -1\nmeas tran bit{bit} find v(dout{bit}) at={at}n\n")
        lines.append("if (bit3 lt 0) or (bit2 lt 0) or (bit1 lt 0) or (bit0 lt 0)\n"
                     f"  echo \"error: code {index} was not read\"\n  quit 1\nend\n")
        lines.append("let code = 8 * (bit3 gt supply / 2) + 4 * (bit2 gt supply / 2)"
                     " + 2 * (bit1 gt supply / 2) + (bit0 gt supply / 2)\n")
        lines.append(f'echo "code_{index} = $&code"\n')
    for index in held:
        at = row_start(SETTLE_ROWS + index + 1) + HOLD_NS
        lines.append(f"let vsh = -1\nmeas tran vsh find v(xcol.vsh) at={at}n\n"
                     f"if vsh lt 0\n  echo \"error: VSH of conversion {index} was not read\"\n  quit 1\nend\n"
                     f'echo "vsh_{index} = $&vsh"\n')
    lines.append(".endc\n.end\n")
    return "".join(lines)


def bench_deck(root, bench, header, netlist, **values):
    """A bench deck of benches/ with the corner's models and some parameters replaced."""
    text = (Path(root) / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    for name, value in values.items():
        body, count = re.subn(rf"\b{name}=[0-9.]+[a-z]*\b", f"{name}={value}", body)
        if count != 1:
            raise SimulationError(f"benches/{bench}.sp has {count} settings of {name}, not one")
    return prologue(title, header, netlist) + body


def convert_deck(root, header, netlist, trim, cinj_f):
    """The convert bench at another trim, with charges scaled to the measured Cinj."""
    return bench_deck(root, "convert", header, netlist, trim=trim, cinj=f"{cinj_f:.6e}")


# ----------------------------------------------------------------- decks side by side
# signoff counts a command bench as one job, so its decks share a few cores
# of their own. A deck of the transistor column asks with priority 0 and
# goes ahead of the waiting term decks, because the column's runs are the
# bench's longest chain.
DECKS = int(os.environ.get("DULSAR_DECKS", "3"))
COLUMN_PRIORITY = 0
TERM_PRIORITY = 1


class Slots:
    """At most `count` decks at once; a waiting deck of lower priority number goes first."""

    def __init__(self, count):
        if count < 1:
            raise SimulationError(f"{count} decks at once")
        self.count = count
        self.busy = 0
        self.waiting = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()

    def acquire(self, priority):
        with self.condition:
            ticket = (priority, next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            while self.busy >= self.count or self.waiting[0] != ticket:
                self.condition.wait()
            heapq.heappop(self.waiting)
            self.busy += 1
            self.condition.notify_all()

    def release(self):
        with self.condition:
            self.busy -= 1
            self.condition.notify_all()


SLOTS = Slots(DECKS)


def side_by_side(calls):
    """Runs each call of `calls` (functions without arguments) in its own
    thread and returns their results in order. Every call is waited for, and
    the first failure is then raised, so no deck is left running or unread."""
    calls = list(calls)
    if not calls:
        return []
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
    for future in futures:
        if future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]


# ----------------------------------------------------------------- runs
def expand(text, root):
    """Inlines the project's includes and fills in $ROOT, which ngspice
    leaves alone in a model card such as d_cosim's library path."""
    def inline(match):
        return expand((Path(root) / match.group(1)).read_text(), root)

    return ROOT_INCLUDE.sub(inline, text).replace("$ROOT", str(root))


def run_deck(text, folder, name, root=None, timeout=None, priority=TERM_PRIORITY):
    """Runs one deck and returns its figures. A deck has no time limit of its
    own, because a run of the whole column took over 30 min of wall time on a
    loaded machine; the bench's minutes in the configuration bound it."""
    folder = Path(folder)
    text = expand(text, Path(root or Path(__file__).resolve().parent.parent))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    SLOTS.acquire(priority)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} timed out after {timeout} s") from error
    finally:
        SLOTS.release()
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name} failed (exit {result.returncode}), see {log}")
    for line in result.stdout.splitlines():
        if line.startswith("error:"):
            raise SimulationError(f"{name}: {line}")
    return parse_figures(result.stdout)


class Column:
    """The transistor column at one corner, read as the tester reads a die."""

    def __init__(self, header, netlist, folder, cinj_f=None):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.cinj_f = cinj_f
        self.runs = 0
        self.counting = threading.Lock()

    def measure_cinj(self, step_v=0.1):
        deck = trial_deck(self.header, self.netlist, 8, [], calibration_v=step_v)
        (self.cinj_f,) = require(run_deck(deck, self.folder, "calibrate", priority=COLUMN_PRIORITY), "cinj_f")
        return self.cinj_f

    def steps(self, charges_e):
        if not self.cinj_f:
            raise SimulationError("Cinj must be measured before charges are injected")
        return [-tester.injection_step_v(charge, self.cinj_f) for charge in charges_e]

    def read(self, trim, charges_e):
        return self.convert(trim, charges_e)[0]

    def convert(self, trim, charges_e, held_e=()):
        """Codes of the charges, converted in their order, and VSH in hold
        for the charges in held_e."""
        held = [list(charges_e).index(charge) for charge in held_e]
        with self.counting:
            self.runs += 1
            number = self.runs
        deck = trial_deck(self.header, self.netlist, trim, self.steps(charges_e), held=held)
        figures = run_deck(deck, self.folder, f"trial{number}_trim{trim}", priority=COLUMN_PRIORITY)
        codes = require(figures, *(f"code_{index}" for index in range(len(charges_e))))
        levels = require(figures, *(f"vsh_{index}" for index in held))
        return [int(code) for code in codes], dict(zip(held_e, levels))
