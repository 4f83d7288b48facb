"""Transitions of the near and the far column of the bank at one input, read through their flip-time slopes."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import blocksim

DECK = blocksim.BENCHES / "transition.sp"
VIN = 0.907422          # V, mid-step of code 156, unless given
NUDGE = 0.39e-3         # V, 0.1 LSB

COLUMNS = {"near": "near_flip_ns", "far": "far_flip_ns"}


def main():
    if len(sys.argv) > 2:
        raise SystemExit("usage: transition.py [VIN]")
    vin = float(sys.argv[1]) if len(sys.argv) == 2 else VIN
    runs = {"base": {"vin": vin}, "nudged": {"vin": vin + NUDGE}}
    try:
        corner = blocksim.Corner()
        workers = max(1, min(len(runs), len(os.sched_getaffinity(0))))
        with ThreadPoolExecutor(workers) as pool:
            jobs = {name: pool.submit(blocksim.simulate, corner, DECK, name, values,
                                      ("near_flip_ns", "far_flip_ns", "input_v"))
                    for name, values in runs.items()}
            flips = {name: job.result()[0] for name, job in jobs.items()}
    except blocksim.SimulationError as error:
        raise SystemExit(f"transition: {error}")

    try:
        figures = spread(flips)
    except ValueError as error:
        raise SystemExit(f"transition: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def spread(flips):
    """Flip times, slopes and the far column's transition against the near column's, from the two runs.

    A higher input meets a smaller overdrive in its step and flips later, so the flip time rises with
    the input, and a later flip at one input is a lower transition.
    """
    nudge_mv = (flips["nudged"]["input_v"] - flips["base"]["input_v"]) * 1e3
    slopes = {}
    for column, figure in COLUMNS.items():
        moved_ns = flips["nudged"][figure] - flips["base"][figure]
        if moved_ns <= 0 or nudge_mv <= 0:
            raise ValueError(f"the {column} column's flip moved {moved_ns:.4g} ns for {nudge_mv:.4g} mV more input")
        slopes[column] = moved_ns / nudge_mv
    near_ns, far_ns = flips["base"]["near_flip_ns"], flips["base"]["far_flip_ns"]
    shift_mv = -(far_ns - near_ns) / slopes["far"]
    return {
        "near_flip_ns": near_ns,
        "far_flip_ns": far_ns,
        "near_slope_ns_per_mv": slopes["near"],
        "far_slope_ns_per_mv": slopes["far"],
        "far_transition_shift_mv": shift_mv,
        "transition_spread_mv": abs(shift_mv),
    }


if __name__ == "__main__":
    sys.exit(main())
