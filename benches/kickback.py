"""Kickback of neighbours deciding in the victim's own step, read through the victim's flip-time slope."""
import sys
from concurrent.futures import ThreadPoolExecutor

import blocksim

DECK = blocksim.BENCHES / "kickback.sp"
VIN = 0.907422          # V, mid-step of code 156
AWAY = 0.923047         # V, mid-step of code 160: neighbours decide four steps after the victim
NUDGE = 0.39e-3         # V, the row's limit, so the slope is taken over the span it judges

# RUNS
# The away and nudged runs give the flip time's slope against the victim's input; the same-step run
# differs from the away run only in the neighbours' input, by four steps, so the neighbours' inputs
# coupled through the drawing move the victim by microvolts and their decisions account for the rest.
RUNS = {
    "away": {"vin": VIN, "vin_others": AWAY},
    "nudged": {"vin": VIN + NUDGE, "vin_others": AWAY},
    "same": {"vin": VIN, "vin_others": VIN},
}


def main():
    try:
        corner = blocksim.Corner()
        with ThreadPoolExecutor(len(RUNS)) as pool:
            jobs = {name: pool.submit(blocksim.simulate, corner, DECK, name, values, ("flip_ns", "victim_v"))
                    for name, values in RUNS.items()}
            flips = {name: job.result()[0] for name, job in jobs.items()}
    except blocksim.SimulationError as error:
        raise SystemExit(f"kickback: {error}")

    slope_ns = flips["nudged"]["flip_ns"] - flips["away"]["flip_ns"]
    nudge_mv = (flips["nudged"]["victim_v"] - flips["away"]["victim_v"]) * 1e3
    if slope_ns <= 0 or nudge_mv <= 0:
        raise SystemExit(f"kickback: the flip moved {slope_ns:.4g} ns for {nudge_mv:.4g} mV more input")
    ns_per_mv = slope_ns / nudge_mv
    shift_mv = (flips["same"]["flip_ns"] - flips["away"]["flip_ns"]) / ns_per_mv

    for name in RUNS:
        print(f"flip_{name}_ns = {flips[name]['flip_ns']:.5g}")
    print(f"flip_slope_ns_per_mv = {ns_per_mv:.5g}")
    print(f"kickback_signed_mv = {shift_mv:.5g}")
    print(f"kickback_mv = {abs(shift_mv):.5g}")


if __name__ == "__main__":
    sys.exit(main())
