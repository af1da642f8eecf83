# ============================================================================
# model.py    yield model of the dulsar column
# ============================================================================
from __future__ import annotations

import math
import random
import statistics
from dataclasses import dataclass, field, replace
from typing import Mapping, Sequence

from dulsar import tester

# ---------------------------------------------------------------- constants
ELEMENTARY_CHARGE_C = tester.ELEMENTARY_CHARGE_C
BOLTZMANN_J_PER_K = 1.380649e-23
LSB_E = 100.0
CODES = 16
TAPS = 16
TRIMS = 16
FIRST = 1
LAST = CODES - 1

# The specification's rows that a column of an array must meet.
GAIN_WINDOW_E = (95.0, 105.0)
DNL_LIMIT_LSB = 0.5
ARRAY_COLUMNS = 16


class ModelError(ValueError):
    """Parameters or samples from which the model cannot predict a column."""


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


def nonzero(value, name):
    value = finite(value, name)
    if value == 0:
        raise ModelError(f"{name} is zero")
    return value


# ---------------------------------------------------------------- gain chain
def injected_charge_e(cinj_ff: float, step_v: float) -> float:
    """Q = Cinj x dV_INJ / q, in e-; a VINJ step down (dV_INJ < 0) injects electrons."""
    return -nonzero(cinj_ff, "Cinj") * 1e-15 * finite(step_v, "VINJ step") / ELEMENTARY_CHARGE_C


def diode_conversion_mv(diode_mv: float, charge_e: float) -> float:
    """v_D = dV_DIODE / (Q / 100 e-), in mV per 100 e-; negative, as electrons lower DIODE."""
    return finite(diode_mv, "DIODE step") / (nonzero(charge_e, "charge") / LSB_E)


def diode_capacitance_ff(conversion_mv: float) -> float:
    """C_D = 100 q / |v_D|, in fF: the diode, Cinj and M1's Miller capacitance together."""
    return LSB_E * ELEMENTARY_CHARGE_C / abs(nonzero(conversion_mv, "DIODE conversion") * 1e-3) * 1e15


def pixel_gain(out_mv: float, diode_mv: float) -> float:
    """A = -dV_OUT / dV_DIODE, the common-source amplifier's inverting gain."""
    return -finite(out_mv, "OUT step") / nonzero(diode_mv, "DIODE step")


def clamp_division(col_mv: float, out_mv: float) -> float:
    """k = dV_COL / dV_OUT = Cclamp / (Cclamp + Ccol + Cs + Ccln) for ideal capacitors."""
    return finite(col_mv, "COL step") / nonzero(out_mv, "OUT step")


def sample_hold_gain(vsh_mv: float, col_mv: float) -> float:
    """G = dV_SH / dV_COL = (Cs / Cf) / (1 + (1 + (Cs + Cp) / Cf) / A_ota)."""
    return finite(vsh_mv, "VSH step") / nonzero(col_mv, "COL step")


def front_step_mv(conversion_mv: float, gain: float, division: float, sh_gain: float) -> float:
    """s = -v_D x A x k x G, the VSH step in mV per 100 e-."""
    return -conversion_mv * gain * division * sh_gain


@dataclass(frozen=True)
class Chain:
    """The gain chain at one charge, from the front-end readings."""
    charge_e: float
    conversion_mv: float
    pixel_gain: float
    clamp_division: float
    sh_gain: float

    @property
    def diode_capacitance_ff(self) -> float:
        return diode_capacitance_ff(self.conversion_mv)

    @property
    def step_mv(self) -> float:
        return front_step_mv(self.conversion_mv, self.pixel_gain, self.clamp_division, self.sh_gain)


def chain(charge_e: float, diode_mv: float, out_mv: float, col_mv: float, vsh_mv: float) -> Chain:
    return Chain(charge_e, diode_conversion_mv(diode_mv, charge_e), pixel_gain(out_mv, diode_mv),
                 clamp_division(col_mv, out_mv), sample_hold_gain(vsh_mv, col_mv))


def front_transfer(low: Chain, high: Chain) -> tuple[float, float]:
    """VSH - VZ - V_zero = V_int + s x with x = Q / 100 e-, the line through both charges.

    s is the step in mV per 100 e- between the charges, and V_int the line's
    level at zero charge in mV, where the front end reads slightly low.
    """
    x_low, x_high = low.charge_e / LSB_E, high.charge_e / LSB_E
    if not 0 < x_low < x_high:
        raise ModelError(f"charges {low.charge_e:g} and {high.charge_e:g} e- must rise from zero")
    v_low, v_high = low.step_mv * x_low, high.step_mv * x_high
    step = (v_high - v_low) / (x_high - x_low)
    if step <= 0:
        raise ModelError(f"VSH falls with charge ({step:g} mV per 100 e-)")
    return step, v_low - step * x_low


# ---------------------------------------------------------------- ladder
def check_taps(taps_mv: Sequence[Sequence[float]]) -> list[list[float]]:
    """Tap voltages less tap 0 (the VZ pin), one list of 16 for each trim."""
    if len(taps_mv) != TRIMS:
        raise ModelError(f"{len(taps_mv)} trims of taps, {TRIMS} expected")
    checked = []
    for trim, row in enumerate(taps_mv):
        if len(row) != TAPS:
            raise ModelError(f"trim {trim}: {len(row)} taps, {TAPS} expected")
        row = [finite(value, f"tap {code} at trim {trim}") for code, value in enumerate(row)]
        checked.append([value - row[0] for value in row])
    return checked


def dac_lsb_mv(taps: Sequence[float]) -> float:
    """LSB_DAC = (V_tap15 - V_tap0) / 15, in mV."""
    return (taps[-1] - taps[0]) / (TAPS - 1)


def trim_steps_pct(taps_mv: Sequence[Sequence[float]]) -> list[float]:
    """Step of the span from trim t to t + 1: 100 (LSB(t + 1) / LSB(t) - 1), in %."""
    lsb = [dac_lsb_mv(row) for row in taps_mv]
    return [100 * (lsb[trim + 1] / lsb[trim] - 1) for trim in range(len(lsb) - 1)]


def ladder_dnl_lsb(taps: Sequence[float]) -> list[float]:
    """DNL_c = (V_tap(c+1) - V_tap(c)) / LSB_DAC - 1, for c = 0 to 14."""
    lsb = dac_lsb_mv(taps)
    return [(taps[code + 1] - taps[code]) / lsb - 1 for code in range(TAPS - 1)]


def ladder_inl_lsb(taps: Sequence[float]) -> list[float]:
    """INL_c = (V_tap(c) - V_tap0) / LSB_DAC - c, end points fitted."""
    lsb = dac_lsb_mv(taps)
    return [(taps[code] - taps[0]) / lsb - code for code in range(TAPS)]


# ---------------------------------------------------------------- offset
def column_offset_mv(zero_mv: float, comparator_mv: float) -> float:
    """V_os = V_zero + V_cmp, in mV.

    V_zero is VSH less VZ at zero charge. V_cmp is the comparator's trip point
    less its input (offset bench), so a 1 is decided when VSH > V_tap - V_cmp.
    """
    return finite(zero_mv, "zero") + finite(comparator_mv, "comparator offset")


# ---------------------------------------------------------------- noise
def ktc_noise_mv(capacitance_ff: float, temp_c: float) -> float:
    """v_n = sqrt(kT / C), in mV rms."""
    kelvin = finite(temp_c, "temperature") + 273.15
    capacitance = nonzero(capacitance_ff, "capacitance") * 1e-15
    if capacitance < 0 or kelvin <= 0:
        raise ModelError("kT/C needs a positive capacitance and temperature")
    return 1e3 * math.sqrt(BOLTZMANN_J_PER_K * kelvin / capacitance)


def comparator_input_ktc_mv(input_ff: float, temp_c: float) -> float:
    """v_n = sqrt(2 kT / C_in): both input capacitors are sampled when the input clamps open."""
    return math.sqrt(2) * ktc_noise_mv(input_ff, temp_c)


def comparator_noise_mv(output_noise_mv: float, gain: float) -> float:
    """v_n,in = v_n,out / A_pre, the preamplifier's .noise at the latch inputs over its gain."""
    return finite(output_noise_mv, "output noise") / abs(nonzero(gain, "preamplifier gain"))


def noise_e(front_enc_e: float, comparator_mv: Sequence[float], step_mv: float) -> float:
    """ENC = sqrt(ENC_front^2 + sum (100 v_n / s)^2), in e- rms; comparator terms referred through s."""
    step = nonzero(step_mv, "front-end step")
    total = finite(front_enc_e, "front-end ENC") ** 2
    for term in comparator_mv:
        total += (LSB_E * finite(term, "comparator noise") / step) ** 2
    return math.sqrt(total)


# ---------------------------------------------------------------- column
@dataclass
class Column:
    """One column at one corner: its front end, comparator, ladder and noise.

    offset_mv is V_os of column_offset_mv.
    cinj_ratio is the column's Cinj over the value that the tester assumes.
    """
    step_mv: float
    intercept_mv: float
    offset_mv: float
    taps_mv: list[list[float]]
    cinj_ratio: float = 1.0
    noise_e: float = 0.0
    rng: random.Random | None = field(default=None, repr=False)

    def transition_e(self, trim: int, code: int) -> float:
        """T_k = 100 e- x (V_tap(k) - V_os - V_int) / s."""
        if not FIRST <= code <= LAST:
            raise ModelError(f"code {code} has no transition")
        return LSB_E * (self.taps_mv[trim][code] - self.offset_mv - self.intercept_mv) / self.step_mv

    def transitions_e(self, trim: int) -> list[float]:
        return [self.transition_e(trim, code) for code in range(FIRST, LAST + 1)]

    def code(self, trim: int, charge_e: float) -> int:
        return sum(charge_e >= place for place in self.transitions_e(trim))

    def read(self, trim: int, charges_e: Sequence[float]) -> list[int]:
        """The tester's reader: each charge is the tester's, scaled by Cinj's error,
        plus the noise of one conversion when the column has a generator."""
        codes = []
        for charge in charges_e:
            charge = charge * self.cinj_ratio
            if self.noise_e and self.rng is not None:
                charge += self.rng.gauss(0.0, self.noise_e)
            codes.append(self.code(trim, charge))
        return codes


def gain_e_per_lsb(places: Sequence[float]) -> float:
    """Conversion gain (T15 - T1) / 14, in e-/LSB."""
    if len(places) != LAST:
        raise ModelError(f"{len(places)} transitions, {LAST} expected")
    return (places[-1] - places[0]) / (LAST - FIRST)


def dnl_lsb(places: Sequence[float]) -> list[float]:
    """DNL_k = (T(k+1) - T(k)) / gain - 1 for codes 1 to 14."""
    gain = gain_e_per_lsb(places)
    return [(places[index + 1] - places[index]) / gain - 1 for index in range(len(places) - 1)]


def inl_lsb(places: Sequence[float]) -> list[float]:
    """INL_k = (T_k - T1) / gain - (k - 1), on the line through T1 and T15."""
    gain = gain_e_per_lsb(places)
    return [(place - places[0]) / gain - index for index, place in enumerate(places)]


def worst(values: Sequence[float]) -> float:
    """The value farthest from zero, with its sign."""
    if not values:
        raise ModelError("no values")
    return max(values, key=abs)


# ---------------------------------------------------------------- parameters of a corner
@dataclass(frozen=True)
class Parameters:
    """Nominal terms of one corner, as the model bench measures them."""
    corner: str
    temp_c: float
    cinj_ff: float
    low: Chain
    high: Chain
    zero_mv: float
    comparator_offset_mv: float
    taps_mv: list[list[float]]
    front_enc_e: float
    comparator_noise_mv: float
    comparator_input_ff: float

    def column(self) -> Column:
        step, intercept = front_transfer(self.low, self.high)
        return Column(step, intercept, column_offset_mv(self.zero_mv, self.comparator_offset_mv),
                      check_taps(self.taps_mv))

    def noise_e(self) -> float:
        step, _ = front_transfer(self.low, self.high)
        return noise_e(self.front_enc_e,
                       (self.comparator_noise_mv,
                        comparator_input_ktc_mv(self.comparator_input_ff, self.temp_c)), step)


@dataclass(frozen=True)
class Spreads:
    """Mismatch sigmas from the bench's own samples (relative ones as fractions)."""
    cinj: float
    front_step: float
    zero_mv: float
    comparator_offset_mv: float
    ladder_unit: float
    ladder_span: list[float]


def sigma(values: Sequence[float], name: str) -> float:
    """Sample standard deviation; fewer than two samples, or a spread of exactly
    zero (mismatch that never reached the devices), fail."""
    values = [finite(value, name) for value in values]
    if len(values) < 2:
        raise ModelError(f"{name}: {len(values)} samples, at least 2 needed")
    spread = statistics.stdev(values)
    if spread == 0:
        raise ModelError(f"{name}: the samples do not differ, so mismatch was not applied")
    return spread


def relative_sigma(values: Sequence[float], name: str) -> float:
    """sigma(x) / |mean(x)|."""
    return sigma(values, name) / abs(nonzero(statistics.fmean(values), f"{name} mean"))


def ladder_spreads(samples: Sequence[Sequence[Sequence[float]]]) -> tuple[float, list[float]]:
    """Unit sigma from the tap steps at the centre trim, pooled over the samples,
    and the span's relative sigma at each trim."""
    samples = [check_taps(taps) for taps in samples]
    units = []
    for taps in samples:
        units += ladder_dnl_lsb(taps[tester.FIRST_TRIM])
    unit = sigma(units, "ladder unit")
    spans = [relative_sigma([dac_lsb_mv(taps[trim]) for taps in samples], f"ladder span at trim {trim}")
             for trim in range(TRIMS)]
    return unit, spans


# ---------------------------------------------------------------- columns drawn from the spreads
def drawn_taps(nominal: Sequence[Sequence[float]], unit: float, spans: Sequence[float],
               rng: random.Random) -> list[list[float]]:
    """Taps of one column: V(t, c) = (1 + e_t) (V0(t, c) + LSB0(t) (D_c - c D_15 / 15)),
    with unit errors d_j ~ N(0, unit), D_c = sum of d_j below c, and e_t = span_t z
    from one draw z, because every trim shares the same resistors."""
    units = [rng.gauss(0.0, unit) for _ in range(TAPS - 1)]
    drift = [0.0]
    for error in units:
        drift.append(drift[-1] + error)
    span_draw = rng.gauss(0.0, 1.0)
    taps = []
    for trim, row in enumerate(nominal):
        lsb = dac_lsb_mv(row)
        scale = 1 + spans[trim] * span_draw
        taps.append([scale * (row[code] + lsb * (drift[code] - code * drift[-1] / (TAPS - 1)))
                     for code in range(TAPS)])
    return taps


def draw_column(nominal: Column, spreads: Spreads, rng: random.Random, noise: float = 0.0,
                readings: random.Random | None = None) -> Column:
    scale = 1 + spreads.front_step * rng.gauss(0.0, 1.0)
    offset = (nominal.offset_mv + spreads.zero_mv * rng.gauss(0.0, 1.0)
              + spreads.comparator_offset_mv * rng.gauss(0.0, 1.0))
    return replace(nominal, step_mv=nominal.step_mv * scale, intercept_mv=nominal.intercept_mv * scale, offset_mv=offset,
                   taps_mv=drawn_taps(nominal.taps_mv, spreads.ladder_unit, spreads.ladder_span, rng),
                   cinj_ratio=1 + spreads.cinj * rng.gauss(0.0, 1.0), noise_e=noise, rng=readings)


@dataclass(frozen=True)
class Trimmed:
    """A column after the tester's search, or the reason the tester rejected it."""
    trim: int
    split: bool
    places: list[float]
    rejected: str = ""

    @property
    def gain(self) -> float:
        return gain_e_per_lsb(self.places)

    @property
    def dnl_worst(self) -> float:
        return worst(dnl_lsb(self.places))

    def meets(self) -> bool:
        if self.rejected:
            return False
        low, high = GAIN_WINDOW_E
        return low <= self.gain <= high and abs(self.dnl_worst) <= DNL_LIMIT_LSB


def trim_column(column: Column, cinj_f: float) -> Trimmed:
    """The tester's own search run on the model, then its transitions at that trim.

    A pair that reads in falling order at every reading is rejected by the
    tester as a reversed input, so the column stays untrimmed.
    """
    try:
        result = tester.search_trim(column.read, cinj_f)
    except tester.TesterError as error:
        return Trimmed(tester.FIRST_TRIM, False, column.transitions_e(tester.FIRST_TRIM), str(error))
    return Trimmed(result.trim, result.split, column.transitions_e(result.trim))


def trimmed_population(parameters: Parameters, spreads: Spreads, count: int, seed: int,
                       noise: bool = True) -> list[Trimmed]:
    """Columns drawn from one generator and read with the noise of another, so
    the same seed gives the same columns with noise and without."""
    draws, readings = random.Random(seed), random.Random(seed + 1)
    nominal = parameters.column()
    level = parameters.noise_e() if noise else 0.0
    return [trim_column(draw_column(nominal, spreads, draws, level, readings), parameters.cinj_ff * 1e-15)
            for _ in range(count)]


def gain_sigma_pct(population: Sequence[Trimmed]) -> float:
    """100 sigma(gain) / mean(gain) over the columns that the tester trimmed."""
    return 100 * relative_sigma([column.gain for column in population if not column.rejected],
                                "gain after trim")


def rejected_share(population: Sequence[Trimmed]) -> float:
    if not population:
        raise ModelError("no columns")
    return sum(bool(column.rejected) for column in population) / len(population)


def array_yield(population: Sequence[Trimmed], columns: int = ARRAY_COLUMNS) -> tuple[float, int]:
    """Share of arrays, each `columns` consecutive trimmed columns, whose every
    column meets the gain and DNL rows; the arrays are counted too."""
    arrays = len(population) // columns
    if arrays < 1:
        raise ModelError(f"{len(population)} columns make no array of {columns}")
    good = sum(all(column.meets() for column in population[index * columns:(index + 1) * columns])
               for index in range(arrays))
    return good / arrays, arrays


# ---------------------------------------------------------------- intervals of sampled sigmas
# The sigmas of Spreads that a column draws independently, for the joint
# interval of the gain spread.
SPREAD_TERMS = 6


def regularized_gamma(a: float, x: float) -> float:
    """P(a, x), the regularized lower incomplete gamma function: a series below
    x = a + 1, the continued fraction of 1 - P above."""
    if a <= 0:
        raise ModelError(f"gamma function of order {a}")
    if x <= 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        order = a
        while abs(term) > abs(total) * 1e-16:
            order += 1
            term *= x / order
            total += term
        return scale * total
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    fraction = d
    for index in range(1, 10000):
        numerator = -index * (index - a)
        b += 2
        d = numerator * d + b
        d = 1 / (d if abs(d) > tiny else tiny)
        c = b + numerator / c
        c = c if abs(c) > tiny else tiny
        fraction *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return 1 - scale * fraction


def chi_square_quantile(probability: float, dof: float) -> float:
    """x with P(chi2 of dof degrees of freedom < x) = probability, by bisection."""
    if not 0 < probability < 1 or dof <= 0:
        raise ModelError(f"no chi-square quantile at {probability} with {dof} degrees of freedom")
    low, high = 0.0, max(1.0, 2.0 * dof)
    while regularized_gamma(dof / 2, high / 2) < probability:
        low, high = high, 2 * high
    while high - low > 1e-13 * high:
        middle = (low + high) / 2
        if regularized_gamma(dof / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(value: float, dof: float, confidence: float = 0.9) -> tuple[float, float]:
    """Two-sided interval of a normal sigma from a sample sigma s with dof degrees
    of freedom: s sqrt(dof / chi2((1 + c) / 2)) to s sqrt(dof / chi2((1 - c) / 2))."""
    if not 0 < confidence < 1:
        raise ModelError(f"confidence {confidence} is not between 0 and 1")
    tail = (1 - confidence) / 2
    return (value * math.sqrt(dof / chi_square_quantile(1 - tail, dof)),
            value * math.sqrt(dof / chi_square_quantile(tail, dof)))


def spread_dof(samples: int) -> dict[str, int]:
    """Degrees of freedom of each sigma of Spreads from `samples` mismatch samples.
    The ladder unit pools the 15 DNL steps of every sample, which sum to zero."""
    if samples < 2:
        raise ModelError(f"{samples} samples give no sigma")
    single = samples - 1
    return {"cinj": single, "front_step": single, "zero_mv": single, "comparator_offset_mv": single,
            "ladder_unit": samples * (TAPS - 2), "ladder_span": single}


def spreads_interval(spreads: Spreads, samples: int, confidence: float = 0.9) -> tuple[Spreads, Spreads]:
    """Spreads with every sigma at the low end of its interval, and at the high end."""
    dof = spread_dof(samples)
    ends = []
    for end in (0, 1):
        def bound(name):
            return sigma_interval(1.0, dof[name], confidence)[end]

        ends.append(Spreads(cinj=spreads.cinj * bound("cinj"),
                            front_step=spreads.front_step * bound("front_step"),
                            zero_mv=spreads.zero_mv * bound("zero_mv"),
                            comparator_offset_mv=spreads.comparator_offset_mv * bound("comparator_offset_mv"),
                            ladder_unit=spreads.ladder_unit * bound("ladder_unit"),
                            ladder_span=[span * bound("ladder_span") for span in spreads.ladder_span]))
    return ends[0], ends[1]


def gain_sigma_interval(parameters: Parameters, spreads: Spreads, samples: int, count: int, seed: int,
                        confidence: float = 0.9) -> tuple[float, float]:
    """Range of the gain spread after trim, in %, while every sampled sigma lies
    inside its interval at 1 - (1 - c) / SPREAD_TERMS, so that all of them lie
    inside together with at least the confidence c.

    The range is taken over three points of that box: every sigma at its low
    end, as sampled, and at its high end. The spread rises with the sigmas of
    the zero, Cinj and front-end step, which set its upper end. Its lower end
    is held up by the trim's step and the reading noise, which no sample
    moves, so there the spread varies by no more than the drawn columns' own
    sampling error.
    """
    each = 1 - (1 - confidence) / SPREAD_TERMS
    low, high = spreads_interval(spreads, samples, each)
    values = [gain_sigma_pct(trimmed_population(parameters, item, count, seed)) for item in (low, spreads, high)]
    return min(values), max(values)


# ---------------------------------------------------------------- records
def parameters_to_dict(parameters: Parameters) -> dict:
    def chain_dict(item: Chain) -> dict:
        return {"charge_e": item.charge_e, "conversion_mv": item.conversion_mv,
                "pixel_gain": item.pixel_gain, "clamp_division": item.clamp_division,
                "sh_gain": item.sh_gain}

    return {"corner": parameters.corner, "temp_c": parameters.temp_c, "cinj_ff": parameters.cinj_ff,
            "low": chain_dict(parameters.low), "high": chain_dict(parameters.high),
            "zero_mv": parameters.zero_mv, "comparator_offset_mv": parameters.comparator_offset_mv,
            "taps_mv": parameters.taps_mv, "front_enc_e": parameters.front_enc_e,
            "comparator_noise_mv": parameters.comparator_noise_mv,
            "comparator_input_ff": parameters.comparator_input_ff}


def parameters_from_dict(record: Mapping) -> Parameters:
    try:
        return Parameters(
            corner=str(record["corner"]), temp_c=finite(record["temp_c"], "temp_c"),
            cinj_ff=nonzero(record["cinj_ff"], "cinj_ff"),
            low=Chain(**{key: finite(value, key) for key, value in record["low"].items()}),
            high=Chain(**{key: finite(value, key) for key, value in record["high"].items()}),
            zero_mv=finite(record["zero_mv"], "zero_mv"),
            comparator_offset_mv=finite(record["comparator_offset_mv"], "comparator_offset_mv"),
            taps_mv=check_taps(record["taps_mv"]), front_enc_e=finite(record["front_enc_e"], "front_enc_e"),
            comparator_noise_mv=finite(record["comparator_noise_mv"], "comparator_noise_mv"),
            comparator_input_ff=nonzero(record["comparator_input_ff"], "comparator_input_ff"))
    except (KeyError, TypeError) as error:
        raise ModelError(f"parameter record is incomplete: {error}") from error


def spreads_to_dict(spreads: Spreads) -> dict:
    return {"cinj": spreads.cinj, "front_step": spreads.front_step, "zero_mv": spreads.zero_mv,
            "comparator_offset_mv": spreads.comparator_offset_mv, "ladder_unit": spreads.ladder_unit,
            "ladder_span": list(spreads.ladder_span)}


def spreads_from_dict(record: Mapping) -> Spreads:
    try:
        spans = [finite(value, "ladder_span") for value in record["ladder_span"]]
        if len(spans) != TRIMS:
            raise ModelError(f"{len(spans)} span sigmas, {TRIMS} expected")
        return Spreads(cinj=finite(record["cinj"], "cinj"), front_step=finite(record["front_step"], "front_step"),
                       zero_mv=finite(record["zero_mv"], "zero_mv"),
                       comparator_offset_mv=finite(record["comparator_offset_mv"], "comparator_offset_mv"),
                       ladder_unit=finite(record["ladder_unit"], "ladder_unit"), ladder_span=spans)
    except (KeyError, TypeError) as error:
        raise ModelError(f"spread record is incomplete: {error}") from error
