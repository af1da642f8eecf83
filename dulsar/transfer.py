# ============================================================================
# transfer.py    code transitions and widths from column conversions
# ============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Mapping, Sequence

# ---------------------------------------------------------------- constants
CODES = 16
LSB_E = 100.0
FIRST = 1
LAST = CODES - 1

# A reader converts each charge in its own row of one column run and
# returns the codes in the same order.
Reader = Callable[[Sequence[float]], Sequence[int]]


class TransferError(Exception):
    """Conversions that cannot place a transition."""


@dataclass(frozen=True)
class Transition:
    code: int
    below_e: float
    above_e: float

    @property
    def charge_e(self) -> float:
        return (self.below_e + self.above_e) / 2

    @property
    def width_e(self) -> float:
        return self.above_e - self.below_e


# ---------------------------------------------------------------- readings
def checked_readings(charges_e: Sequence[float], codes: Sequence[int]) -> list[tuple[float, int]]:
    charges_e, codes = list(charges_e), list(codes)
    if len(charges_e) != len(codes):
        raise TransferError(f"{len(charges_e)} charges against {len(codes)} codes")
    if not charges_e:
        raise TransferError("no conversions")
    readings = []
    for charge, code in zip(charges_e, codes):
        if isinstance(charge, bool) or not isinstance(charge, (int, float)) or not math.isfinite(charge):
            raise TransferError(f"charge {charge!r} is not a number")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise TransferError(f"code {code!r} is not a 4-bit code")
        readings.append((float(charge), code))
    readings.sort()
    for (charge, code), (next_charge, next_code) in zip(readings, readings[1:]):
        if next_charge == charge and next_code != code:
            raise TransferError(f"{charge:g} e- reads both {code} and {next_code}")
    return readings


def bracket(readings: Sequence[tuple[float, int]], code: int, strict: bool = True) -> Transition:
    """The closest charges either side of the change to `code` or above.

    Unless strict, a code that falls back is returned as a negative width."""
    below = [charge for charge, reading in readings if reading < code]
    above = [charge for charge, reading in readings if reading >= code]
    if not below or not above:
        raise TransferError(f"the conversions do not bracket transition {code}")
    low, high = max(below), min(above)
    if low > high and strict:
        raise TransferError(f"transition {code} is not monotonic: {low:g} e- reads below {code} "
                            f"and {high:g} e- reads {code} or more")
    return Transition(code, low, high)


# ---------------------------------------------------------------- sweep
def transitions(charges_e: Sequence[float], codes: Sequence[int], strict: bool = True) -> list[Transition]:
    """Transitions 1 to 15 of a sweep that covers every code."""
    readings = checked_readings(charges_e, codes)
    return [bracket(readings, code, strict) for code in range(FIRST, LAST + 1)]


def code_widths(found: Sequence[Transition]) -> dict[int, float]:
    """Width of codes 1 to 14 in electrons, from consecutive transitions."""
    places = {transition.code: transition.charge_e for transition in found}
    missing = [code for code in range(FIRST, LAST + 1) if code not in places]
    if missing:
        raise TransferError("no transition for codes " + ", ".join(map(str, missing)))
    return {code: places[code + 1] - places[code] for code in range(FIRST, LAST)}


def worst_offset(found: Sequence[Transition]) -> Transition:
    """The transition farthest from its ideal charge, code x 100 e-."""
    if not found:
        raise TransferError("no transitions")
    return max(found, key=lambda transition: abs(transition.charge_e - transition.code * LSB_E))


# ---------------------------------------------------------------- search
def search(read: Reader, start: Mapping[int, Transition], resolution_e: float = 2.0,
           points: int = 5, rounds: int = 4) -> dict[int, Transition]:
    """Narrows each bracket to resolution_e by converting `points` charges
    spread evenly inside it, all transitions in one run a round.

    Each group of charges follows a lead row at its bracket's lower edge, whose
    code is not used, so that every reading follows a charge close to its own
    and the front end's memory of the row before is the same for all of them.
    """
    if points < 1 or resolution_e <= 0:
        raise TransferError("a search needs at least one point and a positive resolution")
    found = dict(start)
    for code, transition in found.items():
        if transition.code != code or transition.width_e < 0:
            raise TransferError(f"bracket of transition {code} is malformed")

    for _ in range(rounds):
        open_codes = [code for code, transition in sorted(found.items()) if transition.width_e > resolution_e]
        if not open_codes:
            return found
        charges, leads = [], []
        for code in open_codes:
            low, high = found[code].below_e, found[code].above_e
            leads.append(len(charges))
            charges += [low] + [low + (high - low) * index / (points + 1) for index in range(1, points + 1)]
        codes = list(read(charges))
        if len(codes) != len(charges):
            raise TransferError(f"{len(codes)} codes for {len(charges)} charges")
        kept = [index for index in range(len(charges)) if index not in leads]
        readings = checked_readings([charges[index] for index in kept], [codes[index] for index in kept])
        for code in open_codes:
            inside = [(charge, reading) for charge, reading in readings
                      if found[code].below_e < charge < found[code].above_e]
            edges = [(found[code].below_e, code - 1), (found[code].above_e, code)]
            found[code] = bracket(sorted(inside + edges), code)

    unresolved = [code for code, transition in found.items() if transition.width_e > resolution_e]
    if unresolved:
        raise TransferError(f"transitions {unresolved} are not resolved to {resolution_e:g} e- "
                            f"after {rounds} rounds")
    return found


# ---------------------------------------------------------------- window
def window_charges(margin_e: float) -> list[float]:
    """Charges margin_e either side of transitions 1 to 15, in rising order."""
    charges = []
    for code in range(FIRST, LAST + 1):
        charges += [code * LSB_E - margin_e, code * LSB_E + margin_e]
    return charges


def window_misses(charges_e: Sequence[float], codes: Sequence[int], margin_e: float) -> list[tuple[float, int, int]]:
    """Window charges that convert to another code than the ideal one,
    as (charge, code read, code due)."""
    readings = dict(checked_readings(charges_e, codes))
    misses = []
    for charge in window_charges(margin_e):
        if charge not in readings:
            raise TransferError(f"window charge {charge:g} e- was not converted")
        due = int(charge // LSB_E)
        if readings[charge] != due:
            misses.append((charge, readings[charge], due))
    return misses
