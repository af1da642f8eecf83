# ============================================================================
# tester.py  production gain-trim search for the dulsar column
# ============================================================================
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence

# ---------------------------------------------------------------- constants
ELEMENTARY_CHARGE_C = 1.602176634e-19

THRESHOLD_CODE = 15
TEST_CHARGES_E = (1474.0, 1526.0)
TRIM_CODES = range(16)
FIRST_TRIM = 8
MAX_TRIALS = 5

# One conversion carries about 25 to 30 e- of noise, as much as the distance
# of each test charge from the threshold, so a pair can read 15 then 14 on a
# sound column. A pair that falls is read again, and only a pair that falls
# every time is a polarity error.
FALLING_READS = 3

# For the same reason a pair that reads within one code of the threshold is
# read three times, and the trial takes the verdict of the majority.
NEAR_READS = 3

# A column that the trim can reach reads the lower test charge at code 8 or
# more at every trim. A code below 7 leaves one code of margin and means a
# reversed or dead input.
LOWEST_PLAUSIBLE_CODE = 7

# Injection capacitors are a few femtofarads. A value outside this window is
# a unit slip (farads against femtofarads) and would scale every step.
CINJ_RANGE_F = (0.1e-15, 100e-15)

# A reader returns one code for each injected charge at the given trim. A
# simulation driver sets the trim, applies each charge as the VINJ step that
# injection_step_v() gives, and returns the codes that the column converts.
Reader = Callable[[int, Sequence[float]], Sequence[int]]

# A runner takes independent readings, as calls without arguments, and
# returns their results in order. The default takes them one after the
# other; a simulation driver may run them side by side.
Runner = Callable[[Sequence[Callable[[], tuple[int, ...]]]], Sequence[tuple[int, ...]]]


def in_turn(calls: Sequence[Callable[[], tuple[int, ...]]]) -> list[tuple[int, ...]]:
    return [call() for call in calls]


# ---------------------------------------------------------------- errors
class TesterError(Exception):
    """The procedure cannot choose a trim from what it was given."""


class PolarityError(TesterError):
    """Codes do not rise with injected charge."""


class FallingError(PolarityError):
    """The higher test charge reads a lower code than the lower one."""


class LogError(TesterError):
    """A production log line is garbled, repeated or missing."""


# ---------------------------------------------------------------- records
@dataclass(frozen=True)
class Trial:
    trim: int
    charges_e: tuple[float, ...]
    steps_v: tuple[float, ...]
    codes: tuple[int, ...]
    verdict: str


@dataclass(frozen=True)
class TrimResult:
    trim: int
    trials: tuple[Trial, ...]
    split: bool
    note: str


# ---------------------------------------------------------------- injection
def check_cinj(cinj_f: float) -> float:
    low, high = CINJ_RANGE_F
    if not (isinstance(cinj_f, (int, float)) and math.isfinite(cinj_f) and low <= cinj_f <= high):
        raise TesterError(f"injection capacitance {cinj_f!r} F is outside {low:g} to {high:g} F")
    return float(cinj_f)


def injection_step_v(charge_e: float, cinj_f: float) -> float:
    """VINJ step that injects charge_e electrons through cinj_f (negative)."""
    return -charge_e * ELEMENTARY_CHARGE_C / check_cinj(cinj_f)


def injected_charge_e(step_v: float, cinj_f: float) -> float:
    """Electrons injected by a VINJ step of step_v through cinj_f."""
    return -step_v * check_cinj(cinj_f) / ELEMENTARY_CHARGE_C


# ---------------------------------------------------------------- trim search
def search_trim(read: Reader, cinj_f: float, runner: Runner = in_turn) -> TrimResult:
    """Binary-search the trim so that the code-15 threshold splits the test charges.
    Each trial follows from the last; only the repeated readings of one trial
    go to the runner."""
    steps = tuple(injection_step_v(charge, cinj_f) for charge in TEST_CHARGES_E)
    low, high = TRIM_CODES[0], TRIM_CODES[-1]
    trim = FIRST_TRIM
    trials: list[Trial] = []

    for _ in range(MAX_TRIALS):
        codes, verdict = read_trial(read, trim, runner)
        trials.append(Trial(trim, TEST_CHARGES_E, steps, codes, verdict))
        if verdict == "split":
            return TrimResult(trim, tuple(trials), True, f"split at trim {trim}")
        if verdict == "raise":
            low = trim + 1
        else:
            high = trim - 1
        if low > high:
            break
        trim = (low + high + 1) // 2

    # Every trial fell on one side. The last trim tried lies next to the
    # crossing, or at the end of the range that the column needs beyond.
    closest = trials[-1].trim
    if low > TRIM_CODES[-1]:
        note = f"no split: span too small even at trim {closest}, which is the closest"
    elif high < TRIM_CODES[0]:
        note = f"no split: span too large even at trim {closest}, which is the closest"
    else:
        note = f"no split: crossing lies between trims {high} and {low}, trim {closest} returned"
    return TrimResult(closest, tuple(trials), False, note)


def read_trial(read: Reader, trim: int, runner: Runner = in_turn) -> tuple[tuple[int, ...], str]:
    """Codes and verdict of one trial. Near the threshold the verdict is the
    majority of NEAR_READS readings, and a three-way tie is a split."""
    codes = read_pair(read, trim)
    if not any(THRESHOLD_CODE - 1 <= code <= THRESHOLD_CODE for code in codes):
        return codes, trial_verdict(codes)
    again = runner([lambda: read_pair(read, trim)] * (NEAR_READS - 1))
    if len(again) != NEAR_READS - 1:
        raise TesterError(f"trim {trim}: {len(again)} repeated readings, {NEAR_READS - 1} expected")
    readings = [codes] + [tuple(pair) for pair in again]
    verdicts = [trial_verdict(pair) for pair in readings]
    verdict = max(set(verdicts), key=verdicts.count)
    if verdicts.count(verdict) == 1:
        verdict = "split"
    return readings[verdicts.index(verdict)], verdict


def read_pair(read: Reader, trim: int) -> tuple[int, ...]:
    """Codes of the test charges at one trim, read again while they fall."""
    for attempt in range(1, FALLING_READS + 1):
        try:
            return checked_codes(read(trim, TEST_CHARGES_E), trim)
        except FallingError:
            if attempt == FALLING_READS:
                raise


def checked_codes(codes: Sequence[int], trim: int) -> tuple[int, ...]:
    codes = tuple(codes)
    if len(codes) != len(TEST_CHARGES_E):
        raise TesterError(f"trim {trim}: {len(codes)} codes for {len(TEST_CHARGES_E)} charges")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
            raise TesterError(f"trim {trim}: code {code!r} is not a 4-bit code")

    lower, upper = codes
    if upper < lower:
        raise FallingError(f"trim {trim}: codes fall with charge ({lower} then {upper})")
    if lower < LOWEST_PLAUSIBLE_CODE:
        raise PolarityError(
            f"trim {trim}: {TEST_CHARGES_E[0]:g} e- reads code {lower}, far below "
            f"{THRESHOLD_CODE}; the injection is reversed or the column is dead")
    return codes


def trial_verdict(codes: tuple[int, ...]) -> str:
    lower, upper = codes
    if lower >= THRESHOLD_CODE:
        return "raise"
    if upper < THRESHOLD_CODE:
        return "lower"
    return "split"


# ---------------------------------------------------------------- production log
LOG_LINE = re.compile(r"trim=(\d{1,2}) charge_e=(\d{1,5}(?:\.\d+)?) code=(\d{1,2})")


def log_line(trim: int, charge_e: float, code: int) -> str:
    return f"trim={trim} charge_e={charge_e:g} code={code}"


def charge_key(charge_e: float) -> float:
    return round(float(charge_e), 3)


class ProductionLog:
    """Codes recorded by the tester, one line a reading (trim=8 charge_e=1474 code=14)."""

    def __init__(self, text: str, source: str = "log"):
        self.source = source
        self.codes: dict[tuple[int, float], int] = {}

        for number, line in enumerate(text.splitlines(), start=1):
            content = line.strip()
            if not content or content.startswith("#"):
                continue
            where = f"{source}:{number}"
            match = LOG_LINE.fullmatch(content)
            if match is None:
                raise LogError(f"{where}: garbled line {line!r}")

            trim, charge, code = int(match[1]), float(match[2]), int(match[3])
            if trim not in TRIM_CODES:
                raise LogError(f"{where}: trim {trim} out of range")
            if code > 15:
                raise LogError(f"{where}: code {code} out of range")
            key = (trim, charge_key(charge))
            if key in self.codes:
                raise LogError(f"{where}: second reading of trim {trim} at {charge:g} e-")
            self.codes[key] = code

        if not self.codes:
            raise LogError(f"{source}: no readings")

    @classmethod
    def from_file(cls, path: str | Path) -> ProductionLog:
        path = Path(path)
        try:
            text = path.read_text(encoding="ascii")
        except (OSError, UnicodeDecodeError) as error:
            raise LogError(f"{path}: {error}") from error
        return cls(text, source=str(path))

    def read(self, trim: int, charges_e: Sequence[float]) -> list[int]:
        codes = []
        for charge in charges_e:
            key = (trim, charge_key(charge))
            if key not in self.codes:
                raise LogError(f"{self.source}: no line for trim={trim} charge_e={charge:g}")
            codes.append(self.codes[key])
        return codes


# ---------------------------------------------------------------- conversion gain
def ordered_readings(charges_e: Sequence[float], codes: Sequence[int]) -> list[tuple[float, int]]:
    if len(charges_e) != len(codes):
        raise TesterError(f"{len(charges_e)} charges against {len(codes)} codes")
    readings = sorted(zip((float(charge) for charge in charges_e), codes))
    for (charge, code), (next_charge, next_code) in zip(readings, readings[1:]):
        if next_charge == charge:
            raise TesterError(f"charge {charge:g} e- appears twice")
        if next_code < code:
            raise PolarityError(f"code falls from {code} at {charge:g} e- to {next_code} at {next_charge:g} e-")
    return readings


def gain_from_conversions(charges_e: Sequence[float], codes: Sequence[int]) -> float:
    """Conversion gain in e-/LSB, the slope of injected charge against code."""
    # Code 15 has no upper edge, so its readings are left out of the fit.
    readings = [reading for reading in ordered_readings(charges_e, codes) if reading[1] < 15]
    if len({code for _, code in readings}) < 2:
        raise TesterError("conversions cover fewer than two codes below 15")

    # Charge is regressed on code: the mean charge that reads code c is
    # (c + 1/2) LSB, so the slope is the LSB in electrons.
    count = len(readings)
    mean_charge = sum(charge for charge, _ in readings) / count
    mean_code = sum(code for _, code in readings) / count
    covariance = sum((code - mean_code) * (charge - mean_charge) for charge, code in readings)
    spread = sum((code - mean_code) ** 2 for _, code in readings)
    return covariance / spread


def threshold_from_readings(charges_e: Sequence[float], codes: Sequence[int],
                            code: int = THRESHOLD_CODE) -> float:
    """Charge at which code `code` begins, midway between the readings that bracket it."""
    readings = ordered_readings(charges_e, codes)
    below = [charge for charge, reading in readings if reading < code]
    above = [charge for charge, reading in readings if reading >= code]
    if not below or not above:
        raise TesterError(f"the readings do not bracket the code-{code} threshold")
    return (max(below) + min(above)) / 2


def gain_from_threshold(threshold_e: float, code: int = THRESHOLD_CODE) -> float:
    """Conversion gain in e-/LSB from the charge at which code `code` begins."""
    if not 0 < code <= 15:
        raise TesterError(f"code {code} has no threshold above zero charge")
    return threshold_e / code
