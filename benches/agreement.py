"""One code transition of the whole channel on transistors, found by bisection, against the model."""
import json
import sys

import blocksim
from blocksim import model

CODE = 155                     # 0.9016 V, inside the band where a slow ramp gate would decide late
WINDOW_STEPS = 16
FIRST_CODE = CODE - 8          # the window of the conversion benches, fixed across the search
RESOLUTION = 0.03e-3           # V


def ideal_transition(code):
    return model.RAMP_BOTTOM + (code - 1) * model.LSB


def converter(corner):
    """Window conversions of the channel at one input each, with the controller in d_cosim."""
    runs = []

    def convert(vin):
        name = f"convert_{len(runs) + 1:02d}"
        values, _ = blocksim.simulate(corner, blocksim.BENCHES / "convert.sp", name, {"first_code": FIRST_CODE},
                                      ["code", "overrange"], given={"vin": vin})
        if values["overrange"]:
            raise blocksim.SimulationError(f"{name}: {vin:.6f} V ran past the window")
        runs.append((vin, int(round(values["code"]))))
        return runs[-1][1]

    return convert, runs


def search(convert, code):
    """The lowest input that converts to the code, between two inputs that bracket it."""
    low = ideal_transition(code) - model.LSB / 2
    high = ideal_transition(code) + model.LSB / 2
    if convert(low) != code - 1 or convert(high) != code:
        raise blocksim.SimulationError(f"mid-step inputs {low:.6f} and {high:.6f} V do not read "
                                       f"{code - 1} and {code}, so they bracket no transition")
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        reading = convert(middle)
        if reading == code:
            high = middle
        elif reading == code - 1:
            low = middle
        else:
            raise blocksim.SimulationError(f"{middle:.6f} V reads {reading}, neither {code - 1} nor {code}")
    return 0.5 * (low + high), high - low


def main():
    try:
        corner = blocksim.Corner()
        record = blocksim.block_parameters(corner)
        convert, runs = converter(corner)
        transistors, width = search(convert, CODE)
    except (blocksim.SimulationError, model.ParameterError) as error:
        raise SystemExit(f"agreement: {error}")
    (corner.folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    try:
        predicted = model.transition(model.parameters(record), CODE, FIRST_CODE, WINDOW_STEPS)
    except model.ParameterError as error:
        raise SystemExit(f"agreement: {error}")

    for vin, code in runs:
        print(f"# {vin:.7f} V reads {code}")
    ideal = ideal_transition(CODE)
    figures = {
        "transistor_transition_v": transistors,
        "model_transition_v": predicted,
        "search_width_mv": width * 1e3,
        "model_shift_mv": (predicted - ideal) * 1e3,
        "transition_shift_mv": (transistors - ideal) * 1e3,
        "transition_error_mv": abs(predicted - transistors) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
