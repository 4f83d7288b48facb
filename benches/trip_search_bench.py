import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import decision_records  # noqa: E402
import trip_search  # noqa: E402

NOISE = 0.47e-3
BAD_CASES = ROOT / "tests" / "cases" / "trip_records"

# held ramp level (V), set offset (V), seed
COLUMNS = [
    (0.35, -4.6e-3, 1),
    (0.35, 2.2e-3, 2),
    (0.80, -2.9e-3, 3),
    (0.80, 0.0, 4),
    (0.80, 3.4e-3, 5),
    (1.25, -1.3e-3, 6),
    (1.25, 5.0e-3, 7),
]


def worst_error_lsb(pairs):
    return max(abs(found - offset) for offset, found in pairs) / trip_search.LSB


def recovery(folder):
    pairs = []
    for ramp, offset, seed in COLUMNS:
        path = folder / f"records_{ramp:.2f}V_{offset * 1e3:+.1f}mV.txt"
        levels = decision_records.sweep(ramp)
        decision_records.write(path, decision_records.records(ramp, offset, NOISE, levels, seed))
        found = trip_search.search(path, ramp)
        pairs.append((offset, found["offset_v"]))
        error = abs(found["offset_v"] - offset) / trip_search.LSB
        print(f"ramp {ramp:.2f} V, offset {offset * 1e3:+.2f} mV: found {found['offset_v'] * 1e3:+.3f} mV, "
              f"noise {found['noise_v'] * 1e3:.3f} mV, error {error:.4f} LSB")
    return worst_error_lsb(pairs)


# A case counts as accepted unless the search refuses it with its own error.
def bad_records():
    cases = sorted(BAD_CASES.glob("bad_*.txt"))
    if not cases:
        raise SystemExit(f"trip_search: no bad-record cases in {BAD_CASES}")
    accepted = 0
    for case in cases:
        try:
            found = trip_search.search(case, 0.80)
        except trip_search.RecordError as error:
            print(f"{case.name}: refused: {str(error).replace(str(BAD_CASES) + '/', '')}")
            continue
        except Exception as error:
            accepted += 1
            print(f"{case.name}: not refused cleanly: {type(error).__name__}: {error}")
            continue
        accepted += 1
        print(f"{case.name}: ACCEPTED, trip {found['trip_v']:.6f} V")
    return accepted


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        worst = recovery(Path(folder) if folder else Path(scratch))
    print(f"offset_error_lsb = {worst:.4f}")
    print(f"bad_records_accepted = {bad_records()}")


if __name__ == "__main__":
    main()
