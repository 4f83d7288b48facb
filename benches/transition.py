"""Transitions of the near and the far column of the bank at one input, read through their flip-time slopes."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import blocksim

DECK = blocksim.BENCHES / "transition.sp"
VIN = 0.907422          # V, mid-step of code 156
NUDGE = 0.39e-3         # V, 0.1 LSB

RUNS = {"base": {"vin": VIN}, "nudged": {"vin": VIN + NUDGE}}
COLUMNS = {"near": "near_flip_ns", "far": "far_flip_ns"}


def main():
    try:
        corner = blocksim.Corner()
        workers = max(1, min(len(RUNS), len(os.sched_getaffinity(0))))
        with ThreadPoolExecutor(workers) as pool:
            jobs = {name: pool.submit(blocksim.simulate, corner, DECK, name, values,
                                      ("near_flip_ns", "far_flip_ns", "input_v"))
                    for name, values in RUNS.items()}
            flips = {name: job.result()[0] for name, job in jobs.items()}
    except blocksim.SimulationError as error:
        raise SystemExit(f"transition: {error}")

    # slope of each column
    # A higher input meets a smaller overdrive in its step and flips later, so the flip time rises
    # with the input, and a later flip at one input is a lower transition.
    nudge_mv = (flips["nudged"]["input_v"] - flips["base"]["input_v"]) * 1e3
    slopes = {}
    for column, figure in COLUMNS.items():
        moved_ns = flips["nudged"][figure] - flips["base"][figure]
        if moved_ns <= 0 or nudge_mv <= 0:
            raise SystemExit(f"transition: the {column} column's flip moved {moved_ns:.4g} ns for {nudge_mv:.4g} mV more input")
        slopes[column] = moved_ns / nudge_mv
    near_ns, far_ns = flips["base"]["near_flip_ns"], flips["base"]["far_flip_ns"]
    far_shift_mv = -(far_ns - near_ns) / slopes["far"]

    print(f"near_flip_ns = {near_ns:.5g}")
    print(f"far_flip_ns = {far_ns:.5g}")
    print(f"near_slope_ns_per_mv = {slopes['near']:.5g}")
    print(f"far_slope_ns_per_mv = {slopes['far']:.5g}")
    print(f"far_transition_shift_mv = {far_shift_mv:.5g}")
    print(f"transition_spread_mv = {abs(far_shift_mv):.5g}")


if __name__ == "__main__":
    sys.exit(main())
