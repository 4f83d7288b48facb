PYTHON ?= python3
VIN ?= 0.80

.PHONY: all logic deps convert test clean

all: logic

logic:
	$(MAKE) -C logic

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# FULL-RAMP CONVERSION
# One 256-step conversion of VIN at the typical corner, on transistors with the controller in d_cosim.
convert: deps logic
	signoff sim signoff/legramp.toml convert_full --corner tt --at vin=$(VIN)

# TESTS
# Unit tests and the controller's Icarus bench, then the whole sign-off run and the open list.
test: deps logic
	$(PYTHON) -m pytest -q tests
	signoff run signoff/legramp.toml
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
