import argparse
import re
import sys

import numpy as np
from scipy import optimize, stats

LSB = 1.0 / 256
LEVEL_MIN = 0.30
LEVEL_MAX = 1.30

FRAME_BITS = 27
HEADER = "1010"
DATA_BITS = 16
DECIMAL = re.compile(r"\d+(\.\d*)?|\.\d+")

# A fit must beat a level-independent fraction of ones by this much deviance (chi-square, one degree
# of freedom, p below 1e-4) before its trip point is believed.
MIN_DEVIANCE_GAIN = 15.1


class RecordError(ValueError):
    pass


# FRAME
def decode_frame(bits):
    if len(bits) != FRAME_BITS:
        raise RecordError(f"frame of {len(bits)} bits, not {FRAME_BITS}")
    for position, char in enumerate(bits):
        if char not in "01":
            field = "a decision" if 10 <= position < 10 + DATA_BITS else "a frame field"
            raise RecordError(f"bit {position}, {field}, is {char!r}, not 0 or 1")
    if bits[:4] != HEADER:
        raise RecordError(f"header {bits[:4]}, not {HEADER}")
    if sum(int(char) for char in bits[4:]) % 2:
        raise RecordError("parity error")
    if bits[4] != "1":
        raise RecordError("code-mode frame, not a decision-mode frame")

    count = int(bits[5:10], 2)
    if not 1 <= count <= DATA_BITS:
        raise RecordError(f"decision count {count}, not 1 to {DATA_BITS}")
    data = bits[10:10 + DATA_BITS]
    if "1" in data[:DATA_BITS - count]:
        raise RecordError(f"a data bit beyond the {count} valid decisions is set")
    return np.array([int(char) for char in data[DATA_BITS - count:]])


# RECORD FILE
def parse_level(text):
    if not DECIMAL.fullmatch(text):
        raise RecordError(f"level {text!r} is not a decimal number")
    level = float(text)
    if not LEVEL_MIN <= level <= LEVEL_MAX:
        raise RecordError(f"level {text} V outside {LEVEL_MIN:.2f} to {LEVEL_MAX:.2f} V")
    return level


def read_records(path):
    try:
        with open(path, encoding="ascii") as records:
            lines = records.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read: {error}") from error

    levels = []
    texts = []
    frames = []
    seen = {}
    end_line = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        if end_line is not None:
            raise RecordError(f"{where}: a record follows the end mark of line {end_line}")
        fields = text.split()
        if fields[0] == "end":
            check_end(fields, len(levels), where)
            end_line = number
            continue
        if len(fields) == 1:
            missing = "frame" if "." in fields[0] else "level"
            raise RecordError(f"{where}: the line has no {missing}")
        if len(fields) != 2:
            raise RecordError(f"{where}: expected a level and a frame, found {len(fields)} fields")
        try:
            level = parse_level(fields[0])
            decisions = decode_frame(fields[1])
        except RecordError as error:
            raise RecordError(f"{where}: {error}") from None
        if level in seen:
            raise RecordError(f"{where}: level {fields[0]} V repeats line {seen[level]}")
        if levels and level <= levels[-1]:
            raise RecordError(f"{where}: level {fields[0]} V not above the previous level, {texts[-1]} V")
        seen[level] = number
        texts.append(fields[0])
        levels.append(level)
        frames.append(decisions)

    if not levels:
        raise RecordError(f"{path}: no decision records")
    if end_line is None:
        raise RecordError(f"{path}: no end mark after {len(levels)} records, so the read was cut")
    return np.array(levels), frames


# A read cut at a line boundary leaves well-formed records, so the tester closes every file with
# the number of records it wrote.
def check_end(fields, records, where):
    if len(fields) != 2 or not fields[1].isdigit():
        raise RecordError(f"{where}: the end mark must read 'end N'")
    if int(fields[1]) != records:
        raise RecordError(f"{where}: the end mark counts {fields[1]} records, the file holds {records}")


# PROBIT FIT
# The fraction of ones is Phi((trip - vtest)/sigma). The fit runs in a + b x with x the level in
# units of the finest level step about the mean level, where the likelihood is convex, and b is
# bounded so that a clean step (no level with mixed decisions) still converges, to the gap's middle.
def negative_log_likelihood(params, x, ones, totals):
    a, b = params
    z = a + b * x
    return -np.sum(ones * stats.norm.logcdf(z) + (totals - ones) * stats.norm.logsf(z))


def fit_trip(levels, ones, totals):
    if len(levels) < 2:
        raise RecordError("at least two levels are needed to place a trip point")
    if ones.sum() == 0 or ones.sum() == totals.sum():
        value = "one" if ones.sum() == 0 else "zero"
        raise RecordError(f"the records hold no {value} decision, so no trip point lies within them")

    center = levels.mean()
    scale = np.min(np.diff(levels))
    x = (levels - center) / scale
    steepest = 20.0
    widest = steepest * np.abs(x).max() + 10.0

    result = optimize.minimize(negative_log_likelihood, x0=[0.0, -1.0], args=(x, ones, totals),
                               method="L-BFGS-B", bounds=[(-widest, widest), (-steepest, steepest)])
    if not result.success:
        raise RecordError(f"the trip-point fit did not converge: {result.message}")
    a, b = result.x

    fraction = ones.sum() / totals.sum()
    flat = -np.sum(ones * np.log(fraction) + (totals - ones) * np.log1p(-fraction))
    if b >= 0:
        raise RecordError("the fraction of ones rises with vtest, against the decision law")
    gain = 2 * (flat - result.fun)
    if gain < MIN_DEVIANCE_GAIN:
        raise RecordError(f"the fraction of ones falls too little with vtest to place a trip point "
                          f"(deviance gain {max(gain, 0.0):.1f}, {MIN_DEVIANCE_GAIN} needed)")

    trip = center - a / b * scale
    sigma = -scale / b
    if not levels[0] <= trip <= levels[-1]:
        raise RecordError(f"trip point {trip:.6f} V lies outside the levels read")
    return trip, sigma


def search(path, ramp):
    levels, frames = read_records(path)
    ones = np.array([decisions.sum() for decisions in frames])
    totals = np.array([decisions.size for decisions in frames])
    try:
        trip, sigma = fit_trip(levels, ones, totals)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    return {"trip_v": trip, "offset_v": ramp - trip, "noise_v": sigma,
            "levels": len(levels), "decisions": int(totals.sum())}


def main(argv=None):
    parser = argparse.ArgumentParser(description="trip point and offset of one column from its decision records")
    parser.add_argument("records")
    parser.add_argument("--ramp", type=float, required=True, help="DC level held on the ramp line, V")
    args = parser.parse_args(argv)

    try:
        result = search(args.records, args.ramp)
    except RecordError as error:
        print(f"trip_search: {error}", file=sys.stderr)
        return 1
    print(f"levels = {result['levels']}")
    print(f"decisions = {result['decisions']}")
    print(f"trip_v = {result['trip_v']:.6f}")
    print(f"offset_mv = {result['offset_v'] * 1e3:.4f}")
    print(f"noise_mv = {result['noise_v'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
