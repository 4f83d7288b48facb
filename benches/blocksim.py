"""Block simulations of one corner, run through the header and cell netlist that signoff prepares."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import legramp_model as model  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff set for this command, with the files it prepared."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.name = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])


def set_parameters(text, values):
    """Gives each named .param of a deck a new value; a name the deck lacks is an error."""
    left = dict(values)

    def assign(match):
        name = match.group(1)
        if name in left:
            return f"{name}={left.pop(name):.10g}"
        return match.group(0)

    lines = []
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            line = re.sub(r"(\w+)=(\{[^}]*\}|\S+)", assign, line)
        lines.append(line)
    if left:
        raise SimulationError(f"the deck has no parameter {', '.join(left)}")
    return "\n".join(lines)


def inline(text):
    """Copies each .include under $ROOT into the text, because ngspice does not expand $ROOT itself."""
    lines = []
    for line in text.split("\n"):
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
            lines.append(inline(path.read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def figures(text):
    values = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def simulate(corner, deck, name, parameters=None, expect=(), given=None):
    """Runs a deck at the corner in its own folder and returns the figures it printed.

    The deck's title line is replaced, the corner's header and cell netlist are included ahead of
    its body, and $ROOT names the project. parameters replace the deck's own .param values; given
    are those a deck takes from its row, which are defined ahead of the body. Any simulator error,
    a non-zero exit or a missing or non-finite expected figure raises SimulationError.
    """
    body = set_parameters(inline(Path(deck).read_text().split("\n", 1)[1]), parameters or {})
    defined = "".join(f".param {key}={value:.10g}\n" for key, value in (given or {}).items())
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(f"* {name} at {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n{defined}{body}\n")
    log = folder / "run.log"
    # stdout line-buffered, so that no message on stderr lands inside a printed number
    try:
        with log.open("w") as output:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=900)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: no end after 15 minutes; see {log}") from None
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: {reason}; see {log}")
    values = figures(text)
    for key in expect:
        if key not in values or not math.isfinite(values[key]):
            raise SimulationError(f"{name}: no figure {key}; see {log}")
    return values, folder


def read_table(path, columns):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames into named columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no table")
    names = lines[0]
    rows = []
    for fields in lines[1:]:
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}: unreadable row {' '.join(fields)}") from None
        if len(fields) != len(names):
            raise SimulationError(f"{path}: a row of {len(fields)} values under {len(names)} names")
    table = {}
    for column in columns:
        if column not in names:
            raise SimulationError(f"{path} has no column {column}")
        table[column] = [row[names.index(column)] for row in rows]
    return table


# BLOCK PARAMETERS OF THE MODEL

BENCHES = ROOT / "benches"
DECKS = BENCHES / "model"

VIN = 0.80                     # V, input of the offset and decision runs
VIN_TOP = 1.30                 # V, the input that takes x lowest over a full ramp
COMPARE_START = 950e-9         # s, cmp edge in the offset, decision and steps decks
STEP_END = 1350e-9             # s, end of the crossing step in the steps deck
FINE_RAMP = {"vin": VIN, "span": 4e-3, "slope": 0.6e3, "ramp_begin": 1e-6}
OVERDRIVES_MV = [0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.4, 2.0, 2.7, 3.5]


def fine_ramp_charge(leakage, vqp, alpha, threshold):
    """Charge leaked onto x from compare start to the trip of the fine ramp in the offset deck."""
    span, slope, begin = FINE_RAMP["span"], FINE_RAMP["slope"], FINE_RAMP["ramp_begin"]
    trip = begin + (span + threshold) / slope
    times = np.arange(COMPARE_START, trip, 10e-9)
    ramp = VIN - span + slope * np.clip(times - begin, 0, None)
    x = vqp + alpha * (ramp - VIN - threshold)
    return float(np.sum(model.leakage_current(leakage, x)) * 10e-9)


def step_charge(leakage, vqp, alpha, below):
    """Charge leaked onto x while the steps deck holds the ramp below the threshold before the step."""
    x = np.full(int(round((STEP_END - COMPARE_START) / 10e-9)), vqp - alpha * below)
    return float(np.sum(model.leakage_current(leakage, x)) * 10e-9)


def decision_table(values, overdrives_mv, reference, delay_ns, supply, name):
    """Comparator time of each column that decided, net of the line and gate delay.

    A column may fail to decide only below the smallest overdrive that decides, and with a step
    (reference STEP_END) it must not have decided before the step.
    """
    half = 0.5 * supply
    overdrive, time = [], []
    for column, od in enumerate(overdrives_mv, start=1):
        end, last_low = values.get(f"end_{column}"), values.get(f"last_low_{column}")
        if end is None or last_low is None:
            raise SimulationError(f"{name}: column {column} printed no decision")
        if end < half:
            if time:
                raise SimulationError(f"{name}: {od} mV never decided, though a smaller overdrive did")
            continue
        before = values.get(f"before_{column}")
        if reference == STEP_END and (before is None or before > half):
            raise SimulationError(f"{name}: {od} mV decided before its step")
        overdrive.append(od)
        time.append((last_low - reference) * 1e9 - delay_ns)
    if len(time) < 3 or min(time) <= 0 or np.any(np.diff(time) >= 0):
        raise SimulationError(f"{name}: times {np.round(time, 2)} ns do not fall with the overdrive")
    return {"overdrive_mv": overdrive, "time_ns": time}


def gate_rows(folder):
    rows = []
    for line in (folder / "run.log").read_text().split("\n"):
        if line.startswith("gate_row"):
            try:
                rows.append([float(field) for field in line.split()[1:]])
            except ValueError:
                raise SimulationError(f"gate: unreadable row {line!r}") from None
    if len(rows) < 21 or any(len(row) != 3 for row in rows):
        raise SimulationError(f"gate: {len(rows)} rows, not 21")
    level, line_ns, gate_ns = np.array(rows).T
    return level, line_ns, gate_ns


def block_parameters(corner, report=print):
    """Runs the block simulations of the corner and returns the model's parameter record."""
    stage, _ = simulate(corner, BENCHES / "first_stage.sp", "first_stage", {"vin": VIN},
                        ["vqp_v", "alpha", "gain", "margin_mv"])
    vqp, alpha = stage["vqp_v"], stage["alpha"]
    noise, _ = simulate(corner, BENCHES / "noise.sp", "noise", {"vin": VIN}, ["sampled_mv", "compare_mv"])

    # hold node
    x_low = vqp - 1.25 * alpha * (VIN_TOP - model.RAMP_BOTTOM) - 0.02
    held, folder = simulate(corner, DECKS / "leakage.sp", "leakage", {"x_low": x_low, "x_high": vqp - 0.002},
                            ["cs_f"])
    sweep = read_table(folder / "leakage.txt", ["x_v", "leakage_a"])
    leakage = model.Table(np.array(sweep["x_v"]), np.array(sweep["leakage_a"]))
    cs = held["cs_f"]

    # line and gate
    _, folder = simulate(corner, DECKS / "gate.sp", "gate", {"x_held": vqp - 0.1})
    level, line_ns, gate_ns = gate_rows(folder)
    line_delay = float(np.mean(line_ns))

    # threshold at compare start
    fine, _ = simulate(corner, BENCHES / "offset.sp", "offset", FINE_RAMP, ["offset_mv"])
    fine_mv = fine["offset_mv"]
    threshold_mv = fine_mv + fine_ramp_charge(leakage, vqp, alpha, fine_mv * 1e-3) / cs * 1e3
    gain_offset_mv = stage["margin_mv"] / (stage["gain"] * alpha)

    # decision against overdrive
    # A ramp step reaches bp through the line and the gate, so its time is kept net of both. At
    # compare start the ramp is already on the line, so the first step's time is kept as measured.
    tables = {}
    below = model.LSB - 1e-3 * np.mean(OVERDRIVES_MV)
    for name, prior, reference in (("decision_ramp", 1, STEP_END), ("decision_first", 0, COMPARE_START)):
        threshold = threshold_mv - prior * step_charge(leakage, vqp, alpha, below) / cs * 1e3
        overs = {f"over_{column}": (threshold + od) * 1e-3 for column, od in enumerate(OVERDRIVES_MV, start=1)}
        values, _ = simulate(corner, DECKS / "steps.sp", f"steps_{name}", {"vin": VIN, "prior": prior, **overs})
        delay = line_delay + float(np.interp(VIN + threshold * 1e-3, level, gate_ns)) if prior else 0.0
        tables[name] = decision_table(values, OVERDRIVES_MV, reference, delay, corner.vdd, name)

    record = {
        "corner": corner.name,
        "temp_c": corner.temp,
        "vqp_v": vqp,
        "alpha": alpha,
        "gain": stage["gain"],
        "margin_mv": stage["margin_mv"],
        "offset_mv": threshold_mv - gain_offset_mv,
        "cs_f": cs,
        "noise_sampled_mv": noise["sampled_mv"],
        "noise_compare_mv": noise["compare_mv"],
        "leakage": {"x_v": sweep["x_v"], "current_a": sweep["leakage_a"]},
        "gate": {"level_v": list(level), "delay_ns": list(gate_ns)},
        "line_delay_ns": line_delay,
        **tables,
    }
    printed = {
        "vqp_v": vqp, "alpha": alpha, "gain": stage["gain"], "margin_mv": stage["margin_mv"],
        "fine_ramp_trip_mv": fine_mv, "residual_offset_mv": record["offset_mv"], "cs_ff": cs * 1e15,
        "leakage_min_pa": min(sweep["leakage_a"]) * 1e12, "leakage_max_pa": max(sweep["leakage_a"]) * 1e12,
        "line_delay_ns": line_delay, "gate_delay_max_ns": float(np.max(gate_ns)),
    }
    for name, value in printed.items():
        report(f"{name} = {value:.6g}")
    return record
