"""DNL over a full ramp from the model, with its parameters from block simulations of this corner."""
import json
import sys

import blocksim
from blocksim import model


def main():
    try:
        corner = blocksim.Corner()
        record = blocksim.block_parameters(corner)
    except (blocksim.SimulationError, model.ParameterError) as error:
        raise SystemExit(f"model: {error}")
    path = corner.folder / "parameters.json"
    path.write_text(json.dumps(record, indent=1) + "\n")

    # the model reads back the file it is given, so the run checks the file as well
    try:
        parameters = model.load(path)
        result = model.full_ramp(parameters)
    except model.ParameterError as error:
        raise SystemExit(f"model: {error}")
    model.write_csv(result, corner.folder / "transfer.csv")
    print(model.report(parameters, result))


if __name__ == "__main__":
    sys.exit(main())
