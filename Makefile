PYTHON ?= python3
VIN ?= 0.80

.PHONY: all logic layout deps convert test clean

all: logic layout

logic:
	$(MAKE) -C logic

# LAYOUT
# Magic draws legramp_sample and legramp_stage1 into build/layout
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/legramp_core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# FULL-RAMP CONVERSION
# One 256-step conversion of VIN at the typical corner, on transistors with the controller in d_cosim.
convert: deps logic
	signoff sim signoff/legramp.toml convert_full --corner tt --at vin=$(VIN)

# TESTS
# Unit tests, then the whole sign-off run of every configuration in signoff/ and the open list.
# Every configuration runs even when one fails; the target fails if any did.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: deps logic layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf build
