"""Datasheet plots from one sign-off run of the main configuration."""
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = Path("build/signoff/legramp/spec")
FIGURES = Path("doc/figures")
CORNERS = ["tt", "ss", "ff", "fs", "sf"]
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


def printed(log):
    """Figures a bench printed as NAME = VALUE, the last of each name."""
    if not log.is_file():
        raise SystemExit(f"missing {log}: run signoff run signoff/legramp.toml first")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def save(fig, name):
    fig.tight_layout()
    fig.savefig(FIGURES / name, dpi=110)
    plt.close(fig)


def needed(figures, name, where):
    if name not in figures:
        raise SystemExit(f"{where} printed no {name}")
    return figures[name]


# OFFSET HISTOGRAM
def offset_histogram():
    groups = {}
    for folder in sorted((RUN / "offset").glob("*_sample_*")):
        temperature = re.search(r"temp_(-?\d+)", folder.name)
        if not temperature:
            raise SystemExit(f"unreadable offset run {folder.name}")
        value = needed(printed(folder / "run.log"), "offset_mv", folder)
        groups.setdefault(int(temperature.group(1)), []).append(value)
    if not groups or any(len(values) != 40 for values in groups.values()):
        raise SystemExit(f"offset runs: expected 40 seeds at each temperature, found {[len(v) for v in groups.values()]}")

    fig, axis = plt.subplots(figsize=(6, 3.4))
    bins = np.linspace(min(map(min, groups.values())) - 0.02, max(map(max, groups.values())) + 0.02, 25)
    for temperature, values in sorted(groups.items()):
        values = np.array(values)
        label = f"ss 1.62 V {temperature} C: mean {values.mean():.3f} mV, sigma {values.std(ddof=1):.3f} mV"
        axis.hist(values, bins=bins, alpha=0.6, label=label)
    axis.set_xlabel("residual offset (mV)")
    axis.set_ylabel("seeds")
    axis.set_title("Residual offset, 40 mismatch seeds (extracted core)")
    axis.legend(fontsize=7)
    save(fig, "datasheet_offset.png")


# NOISE SPLIT
def noise_split():
    sampled, compare = [], []
    for corner in CORNERS:
        figures = printed(RUN / "noise" / f"{corner}_temp_85" / "run.log")
        sampled.append(needed(figures, "sampled_mv", f"noise {corner}"))
        compare.append(needed(figures, "compare_mv", f"noise {corner}"))
    total = np.hypot(sampled, compare)

    fig, axis = plt.subplots(figsize=(6, 3.2))
    positions = np.arange(len(CORNERS))
    axis.bar(positions - 0.25, sampled, 0.25, label="sampled kT/C")
    axis.bar(positions, compare, 0.25, label="compare phase")
    axis.bar(positions + 0.25, total, 0.25, label="total (rms sum)")
    axis.axhline(0.54, color="k", linestyle="--", linewidth=0.8)
    axis.set_xticks(positions, [f"{corner} 85 C" for corner in CORNERS])
    axis.set_ylabel("input-referred noise (mV rms)")
    axis.set_title("Noise split, .noise estimate (extracted core)")
    axis.legend(fontsize=7)
    save(fig, "datasheet_noise.png")


# MODEL: TRANSFER CURVE AND DNL
def model_runs():
    runs = {}
    for corner in CORNERS:
        folder = RUN / "model" / f"{corner}_temp_85"
        transfer = folder / "transfer.csv"
        parameters = folder / "parameters.json"
        if not transfer.is_file() or not parameters.is_file():
            raise SystemExit(f"missing model output in {folder}")
        with transfer.open() as table:
            rows = list(csv.DictReader(table))
        if len(rows) != 255:
            raise SystemExit(f"{transfer}: {len(rows)} transitions, not 255")
        runs[corner] = (rows, json.loads(parameters.read_text()))
    return runs


def transfer_and_dnl(runs):
    # the last transition has no step above it, so no DNL
    worst = max(runs, key=lambda corner: max(abs(float(row["dnl_lsb"])) for row in runs[corner][0] if row["dnl_lsb"]))
    rows = runs[worst][0]
    code = np.array([int(row["code"]) for row in rows])
    transition = np.array([float(row["transition_v"]) for row in rows])
    shift = np.array([float(row["shift_mv"]) for row in rows])
    dnl = np.array([float(row["dnl_lsb"]) if row["dnl_lsb"] else np.nan for row in rows])

    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(code, shift, linewidth=1)
    upper.set_ylabel("transition shift (mV)")
    upper.set_title(f"Model, full ramp at {worst} 85 C (worst DNL)")
    lower.plot(code, dnl, linewidth=1)
    lower.axhline(0.5, color="k", linestyle="--", linewidth=0.8)
    lower.axhline(-0.5, color="k", linestyle="--", linewidth=0.8)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    save(fig, "datasheet_dnl.png")

    fig, axis = plt.subplots(figsize=(6, 3.4))
    axis.step(transition, code, where="post", linewidth=1)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("code")
    axis.set_title(f"Transfer curve, model at {worst} 85 C")
    save(fig, "datasheet_transfer.png")
    return worst


# MODEL: DECISION TIME AGAINST OVERDRIVE
def decision_time(runs):
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for corner, (_, parameters) in runs.items():
        table = parameters["decision_ramp"]
        axis.loglog(table["overdrive_mv"], table["time_ns"], marker="o", markersize=3, label=f"{corner} 85 C")
    axis.set_xlabel("overdrive at the crossing step (mV)")
    axis.set_ylabel("decision time (ns)")
    axis.set_title("Decision time, two-step stimulus, y from the rail (extracted core)")
    axis.legend(fontsize=7)
    save(fig, "datasheet_decision.png")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    offset_histogram()
    noise_split()
    runs = model_runs()
    print(f"worst DNL at {transfer_and_dnl(runs)} 85 C")
    decision_time(runs)


if __name__ == "__main__":
    sys.exit(main())
