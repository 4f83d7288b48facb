"""Code transitions and DNL of one Legramp column over a ramp, from block parameters of one corner."""
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

# RAMP AND CLOCK
LSB = 1.0 / 256                # V
RAMP_BOTTOM = 0.30             # V, level of step 0
STEP_TIME = 200e-9             # s, one Gray count
SETTLE_TIME = 5 * 50e-9        # s, compare start to ramp start, the controller's SettleClocks
PAIRING_LEAD = 50e-9           # s, the column latch holds the count one clock old at its decision
FULL_RAMP = 256                # steps


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    """A measured curve, x strictly rising."""
    x: np.ndarray
    y: np.ndarray


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    vqp_v: float               # first-stage quiescent point
    alpha: float               # Cs over the total capacitance on x
    gain: float                # first-stage open-loop gain
    margin_mv: float           # M, V_QP less NAND1's threshold
    offset_mv: float           # residual offset at compare start, input-referred, without M/(A alpha)
    cs_f: float                # capacitance from x to bp
    noise_sampled_mv: float
    noise_compare_mv: float
    leakage: Table             # x (V) against the current into x (A), y at its rail
    decision_ramp: Table       # overdrive (mV) against comparator time (ns), y from the rail
    decision_first: Table      # from compare start, y leaving the released quiescent point
    gate: Table                # ramp level (V) against the ramp gate's delay (ns)
    line_delay_ns: float

    @property
    def gain_offset_mv(self):
        """M/(A alpha): the released stage must be pulled past NAND1's threshold."""
        return self.margin_mv / (self.gain * self.alpha)

    @property
    def threshold_mv(self):
        """Ramp above the sample at which y settles exactly on NAND1's threshold, at compare start."""
        return self.offset_mv + self.gain_offset_mv

    @property
    def noise_mv(self):
        return math.hypot(self.noise_sampled_mv, self.noise_compare_mv)


# PARAMETER FILE

SCALARS = ["temp_c", "vqp_v", "alpha", "gain", "margin_mv", "offset_mv", "cs_f", "noise_sampled_mv",
           "noise_compare_mv", "line_delay_ns"]
TABLES = {"leakage": ("x_v", "current_a"), "decision_ramp": ("overdrive_mv", "time_ns"),
          "decision_first": ("overdrive_mv", "time_ns"), "gate": ("level_v", "delay_ns")}


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def table(record, name):
    columns = TABLES[name]
    if not isinstance(record, dict) or set(record) != set(columns):
        raise ParameterError(f"{name} must hold exactly {', '.join(columns)}")
    values = []
    for column in columns:
        if not isinstance(record[column], list):
            raise ParameterError(f"{name}.{column} is not a list")
        values.append(np.array([number(value, f"{name}.{column}") for value in record[column]]))
    x, y = values
    if len(x) != len(y) or len(x) < 2:
        raise ParameterError(f"{name} needs two equal lists of at least two values")
    if np.any(np.diff(x) <= 0):
        raise ParameterError(f"{name}.{columns[0]} must rise strictly")
    return Table(x, y)


def parameters(record):
    if not isinstance(record, dict):
        raise ParameterError("the parameters must be an object")
    missing = [key for key in ["corner", *SCALARS, *TABLES] if key not in record]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")
    values = {key: number(record[key], key) for key in SCALARS}
    values.update({key: table(record[key], key) for key in TABLES})
    if not 0 < values["alpha"] < 1:
        raise ParameterError("alpha must lie between 0 and 1")
    for key in ("gain", "cs_f", "margin_mv"):
        if values[key] <= 0:
            raise ParameterError(f"{key} must be positive")
    for key in ("noise_sampled_mv", "noise_compare_mv", "line_delay_ns"):
        if values[key] < 0:
            raise ParameterError(f"{key} must not be negative")
    for key in ("decision_ramp", "decision_first"):
        if np.any(values[key].x <= 0) or np.any(values[key].y <= 0) or np.any(np.diff(values[key].y) >= 0):
            raise ParameterError(f"{key}: times must be positive and fall as the overdrive rises")
    if np.any(values["gate"].y < 0):
        raise ParameterError("gate delays must not be negative")
    return Parameters(corner=str(record["corner"]), **values)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not readable JSON: {error}") from None
    return parameters(record)


# BLOCK BEHAVIOUR

def leakage_current(leakage, x):
    """Current into the hold node (A) at x, interpolated in the measured sweep.

    The sweep ends just below V_QP, where y leaves its rail; x above that is held at the top value.
    Below the sweep nothing is known, so an x there is an error.
    """
    x = np.asarray(x, dtype=float)
    if np.any(x < leakage.x[0]):
        raise ParameterError(f"x falls to {x.min():.4f} V, below the leakage sweep from {leakage.x[0]:.4f} V")
    return np.interp(x, leakage.x, leakage.y)


def delay_ns(p, level):
    """Line plus ramp gate: the time by which a step reaches bp after it leaves the generator."""
    level = np.clip(level, p.gate.x[0], p.gate.x[-1])
    return p.line_delay_ns + np.interp(level, p.gate.x, p.gate.y)


def overdrive_needed_mv(decision, available_ns):
    """Least overdrive above the threshold that decides within the time available.

    The comparator integrates its overdrive, so the time goes as one over the overdrive, and it is
    interpolated as the overdrive against the rate 1/t through the origin. A time shorter than the
    fastest measured decision needs more than any measured overdrive, which counts as never.
    """
    available_ns = np.asarray(available_ns, dtype=float)
    rate = np.concatenate([[0.0], 1.0 / decision.y])
    overdrive = np.concatenate([[0.0], decision.x])
    needed = PchipInterpolator(rate, overdrive, extrapolate=False)(1.0 / np.maximum(available_ns, 1e-6))
    return np.where((available_ns > 0) & np.isfinite(needed), needed, np.inf)


def held_charge(p, vin, first_code, steps):
    """Charge leaked onto x (C) by the start of each ramp step, for each input.

    x falls alpha times the distance of the ramp below the threshold from V_QP, and rises again as the
    ramp climbs; the leaked charge adds to it over the capacitance Cs/alpha.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    threshold = p.threshold_mv * 1e-3
    charge = np.zeros((len(vin), steps + 1))
    for n in range(steps):
        level = RAMP_BOTTOM + (first_code + n) * LSB
        x = p.vqp_v + p.alpha * (level - vin - threshold) + charge[:, n] * p.alpha / p.cs_f
        held = STEP_TIME + (SETTLE_TIME if n == 0 else 0.0)
        charge[:, n + 1] = charge[:, n] + leakage_current(p.leakage, x) * held
    return charge


# TRANSITIONS

def transitions(p, first_code=0, steps=FULL_RAMP):
    """Input at which the code steps from c - 1 to c, for c = first_code + 1 to first_code + steps - 1.

    The column latch closes on the decision itself and holds the count one clock old (the lead P), so a
    decision that reaches the latch within [m T + P, (m + 1) T + P) after ramp start reads count m. The code therefore reaches first_code + m only if no earlier step
    j decided by m T + P:

        T(m) = max over j <= m of  L(j) - threshold(j) - overdrive_needed(m T + P - j T - delay(L(j)))

    where threshold(j) = offset + M/(A alpha) - Q(j)/Cs, with Q(j) the charge leaked onto x by step j.
    Step 0 begins at compare start, where y leaves the released quiescent point with the ramp already
    on bp's side of the gate, and the ramp holds it through the settle interval S, so its time is
    counted from compare start and is S longer; later steps find y at its rail and reach bp through
    the line and the gate. Step m itself is in the maximum because a decision within P of its own
    count change reads the count below, which a fast comparator does at large overdrive.
    """
    m = np.arange(1, steps)
    levels = RAMP_BOTTOM + (first_code + np.arange(steps)) * LSB
    delays = delay_ns(p, levels)
    lead = PAIRING_LEAD * 1e9
    guess = levels[m - 1] - p.threshold_mv * 1e-3
    for _ in range(3):
        charge = held_charge(p, guess, first_code, steps)
        found = np.full(len(m), -np.inf)
        for j in range(steps):
            if j == 0:
                available, decision = (m * STEP_TIME + SETTLE_TIME) * 1e9 + lead, p.decision_first
            else:
                available, decision = (m - j) * STEP_TIME * 1e9 + lead - delays[j], p.decision_ramp
            needed = overdrive_needed_mv(decision, available)
            threshold = p.threshold_mv * 1e-3 - charge[:, j] / p.cs_f
            candidate = levels[j] - threshold - needed * 1e-3
            found = np.where(m >= j, np.maximum(found, candidate), found)
        if not np.all(np.isfinite(found)):
            raise ParameterError("some code is never reached: no step decides in time")
        guess = found
    return first_code + m, found


def linearity(levels):
    """Code widths against their mean, as DNL and end-point INL, in LSB of the mean width."""
    widths = np.diff(levels)
    mean_width = (levels[-1] - levels[0]) / len(widths)
    dnl = widths / mean_width - 1
    inl = (levels - levels[0]) / mean_width - np.arange(len(levels))
    return dnl, inl, mean_width


@dataclass(frozen=True)
class Result:
    codes: np.ndarray          # code entered at each transition
    ideal_v: np.ndarray
    transition_v: np.ndarray
    dnl_lsb: np.ndarray        # one fewer: the width of each code but the last
    inl_lsb: np.ndarray
    mean_width_v: float
    noise_mv: float

    @property
    def worst_dnl(self):
        index = int(np.argmax(np.abs(self.dnl_lsb)))
        return abs(float(self.dnl_lsb[index])), int(self.codes[index])


def full_ramp(p):
    codes, levels = transitions(p)
    dnl, inl, mean_width = linearity(levels)
    ideal = RAMP_BOTTOM + (codes - 1) * LSB
    return Result(codes, ideal, levels, dnl, inl, mean_width, p.noise_mv)


def transition(p, code, first_code, steps):
    """The input at which a conversion of the given ramp window steps into the code."""
    codes, levels = transitions(p, first_code, steps)
    if code not in codes:
        raise ParameterError(f"code {code} has no transition in a window from {first_code} of {steps} steps")
    return float(levels[list(codes).index(code)])


def write_csv(result, path):
    with Path(path).open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["code", "ideal_transition_v", "transition_v", "shift_mv", "dnl_lsb", "inl_lsb", "noise_mv"])
        for index, code in enumerate(result.codes):
            dnl = f"{result.dnl_lsb[index]:.5f}" if index < len(result.dnl_lsb) else ""
            writer.writerow([int(code), f"{result.ideal_v[index]:.6f}", f"{result.transition_v[index]:.7f}",
                             f"{(result.transition_v[index] - result.ideal_v[index]) * 1e3:.4f}", dnl,
                             f"{result.inl_lsb[index]:.5f}", f"{result.noise_mv:.4f}"])


def report(p, result):
    worst, code = result.worst_dnl
    shifts = (result.transition_v - result.ideal_v) * 1e3
    lines = {
        "threshold_mv": p.threshold_mv,
        "gain_offset_mv": p.gain_offset_mv,
        "noise_mv": p.noise_mv,
        "shift_min_mv": shifts.min(),
        "shift_max_mv": shifts.max(),
        "mean_width_lsb": result.mean_width_v / LSB,
        "inl_lsb": float(np.max(np.abs(result.inl_lsb))),
        "dnl_code": code,
        "dnl_lsb": worst,
    }
    return "\n".join(f"{name} = {value:.6g}" for name, value in lines.items())


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: legramp_model.py PARAMETERS.json TRANSFER.csv")
    try:
        p = load(arguments[0])
        result = full_ramp(p)
    except ParameterError as error:
        raise SystemExit(f"legramp_model: {error}")
    write_csv(result, arguments[1])
    print(report(p, result))


if __name__ == "__main__":
    main(sys.argv[1:])
