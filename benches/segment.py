"""The bank bench on a segment of drawn strips of any length, each strip on its own tap of the line."""
import math
import os
import sys

import blocksim

DECK = blocksim.BENCHES / "bank.sp"
SECTIONS = 10
ROW_PARAMETERS = ("vin", "vin_others", "first_code")


def tap(column, columns):
    """Line node of a column spread evenly over the ten sections, the last column at the far end."""
    section = math.ceil((column + 1) * SECTIONS / columns)
    return "far" if section == SECTIONS else f"line{section}"


def segment(columns):
    """Subcircuit of the segment with the victim in the last column, ports as the bank bench's."""
    lines = [
        ".subckt legramp_segment_bench ramp_source victim_source other_source vtest az smp cmp ramp_en test",
        "+ far decision vdd vss",
        "XLINE ramp_source line1 line2 line3 line4 line5 line6 line7 line8 line9 far vss legramp_ramp_line_tapped",
    ]
    for column in range(columns):
        victim = column == columns - 1
        source = "victim_source" if victim else "other_source"
        decision = "decision" if victim else f"decision{column}"
        lines += [
            "",
            f"XSOURCE{column} {source} vin{column} vss legramp_column_source",
            f"IBIAS{column} vdd ibias{column} 2u",
            f"XSTRIP{column} vin{column} vtest {tap(column, columns)} ibias{column} az smp cmp ramp_en test "
            f"out{column} vdd vss legramp_strip",
            f"XLOAD{column} out{column} {decision} vdd vss legramp_decision_load",
        ]
    lines.append(".ends")
    return "\n".join(lines)


def deck(columns):
    """The bank deck with its sixteen columns replaced by the segment."""
    text = DECK.read_text()
    for old, new in ((".include $ROOT/circuits/legramp_bank.spice\n", ""),
                     ("legramp_bank_bench\n", "legramp_segment_bench\n")):
        if text.count(old) != 1:
            raise blocksim.SimulationError(f"the bank deck no longer holds {old.strip()!r} once")
        text = text.replace(old, new)
    include = ".include $ROOT/benches/lib/bank.spice\n"
    if text.count(include) != 1:
        raise blocksim.SimulationError("the bank deck no longer includes the bank bench once")
    return text.replace(include, include + segment(columns) + "\n")


def main():
    if len(sys.argv) != 2 or not sys.argv[1].isdigit() or int(sys.argv[1]) < 2:
        raise SystemExit("usage: segment.py COLUMNS (at least 2)")
    columns = int(sys.argv[1])
    try:
        corner = blocksim.Corner()
        missing = [name for name in ROW_PARAMETERS if f"SIGNOFF_{name.upper()}" not in os.environ]
        if missing:
            raise blocksim.SimulationError(f"the row sets no {', '.join(missing)}")
        given = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ROW_PARAMETERS}
        path = corner.folder / f"segment{columns}.sp"
        path.write_text(deck(columns))
        values, _ = blocksim.simulate(corner, path, f"segment{columns}", given=given,
                                      expect=("code", "code_error_lsb", "line_settle_ns"))
    except blocksim.SimulationError as error:
        raise SystemExit(f"segment: {error}")

    for name in ("code", "ideal", "code_error_lsb", "line_peak_mv", "line_settle_ns", "victim_quiet_ns"):
        if name in values:
            print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    sys.exit(main())
