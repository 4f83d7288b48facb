VIN ?= 0.80

# PYTHON
# Every target that runs Python, signoff's command benches included, takes it from a virtual
# environment under build/, made when missing, because a distribution's python3 can refuse pip
# ("externally-managed-environment").
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all logic layout deps convert crossings segments settle transitions flow leaf-swap test clean

all: logic layout

logic:
	$(MAKE) -C logic

# LAYOUT
# Magic draws every leaf of the column strip, the strip and the bank into build/layout. It exits
# cleanly after a Tcl error in the script, so the old GDS is removed first and the target fails
# unless every cell is written.
LAYOUT_CELLS := legramp_testmux legramp_phases legramp_sample legramp_stage1 legramp_bias legramp_gain legramp_strip legramp_bank

layout:
	mkdir -p build/layout
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/legramp_core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@for cell in $(LAYOUT_CELLS); do test -f build/layout/$$cell.gds || { tail -20 build/layout/magic.log; exit 1; }; done

deps: $(VENV)/installed

$(VENV)/bin/python:
	python3 -m venv $(VENV) || { rm -rf $(VENV); echo "python3 cannot make a virtual environment here: install its venv module (Debian: apt-get install python3-venv)"; exit 1; }

$(VENV)/installed: requirements.txt | $(VENV)/bin/python
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# FULL-RAMP CONVERSION
# One 256-step conversion of VIN at the typical corner, on transistors with the controller in d_cosim.
convert: deps logic layout
	signoff sim signoff/legramp.toml convert_full --corner tt --at vin=$(VIN)

# LOGIC FLOW
# The stock OpenROAD flow of legramp_ctrl into build/flow. It prints violations, slack and power by corner.
flow: deps
	bash flow/run_flow.sh

# CORNER CROSSINGS
# Each block's shortest bench at the crossings outside CI. signoff writes its table before it judges,
# so a failed row still leaves build/signoff/legramp_crossings/spec/table.md; the target then fails.
crossings: deps logic layout
	@status=0; signoff run crossings/legramp_crossings.toml || status=$$?; \
	if [ -f build/signoff/legramp_crossings/spec/table.md ]; then cat build/signoff/legramp_crossings/spec/table.md; \
	else echo "CROSSINGS: no table was written"; status=1; fi; \
	if [ $$status -ne 0 ]; then echo "CROSSINGS: rows failed (signoff exit $$status), see the table above"; fi; \
	exit $$status

# BANK SWEEPS
# Runs on the drawn strip and bank outside CI, each printing its table as the crossings do: segments
# of 8 and 32 strips, the settle interval over the first window's dark codes and the bright level,
# and the near and far column's transitions. SWEEP_FLAGS passes options to signoff, such as -j 1 to
# run one bench at a time on a shared machine.
SWEEP_FLAGS ?=

define sweep
	@status=0; signoff run $(SWEEP_FLAGS) sweeps/legramp_$(1).toml || status=$$?; \
	if [ -f build/signoff/legramp_$(1)/spec/table.md ]; then cat build/signoff/legramp_$(1)/spec/table.md; \
	else echo "$(1): no table was written"; status=1; fi; \
	if [ $$status -ne 0 ]; then echo "$(1): rows failed (signoff exit $$status), see the table above"; fi; \
	exit $$status
endef

segments: deps logic layout
	$(call sweep,segments)

settle: deps logic layout
	$(call sweep,settle)

transitions: deps logic layout
	$(call sweep,transitions)

# LEAF SWAP
# One bench at one corner with every leaf extracted, with every leaf on its schematic, and with each
# leaf alone extracted, through the leaf layout variables of signoff/legramp.toml. The table gives
# FIGURE as the bench printed it and, for a row over samples, the mean and sigma of its 3sigma row.
# A missed row still gives its figure; a run that prints none fails the target.
# Example: make leaf-swap BENCH=offset FIGURE=offset_mv AT=temp=-20 SAMPLES=40
LEAVES := legramp_testmux legramp_phases legramp_sample legramp_stage1 legramp_bias legramp_gain
BENCH ?= decision
FIGURE ?= decision_ns
CORNER ?= ss
AT ?=
SAMPLES ?=
JOBS ?= 2
comma := ,
SWAP = build/leaf_swap/$(BENCH)_$(CORNER)$(if $(AT),_$(subst =,,$(subst $(comma),_,$(AT))))

leaf-swap: deps logic layout
	@rm -rf $(SWAP); mkdir -p $(SWAP); status=0; \
	printf '%-18s %-34s %s\n' "extracted" "$(FIGURE)" "3sigma row: mean, sigma" | tee $(SWAP)/table.txt; \
	for case in every none $(LEAVES); do \
	  defines=""; \
	  for leaf in $(LEAVES); do \
	    if [ $$case = none ] || { [ $$case != every ] && [ $$case != $$leaf ]; }; then defines="$$defines -D $$leaf="; fi; \
	  done; \
	  signoff sim signoff/legramp.toml $(BENCH) -j $(JOBS) --corner $(CORNER) $(if $(AT),--at $(AT)) \
	    $(if $(SAMPLES),--samples $(SAMPLES)) $$defines > $(SWAP)/$$case.log 2>&1; \
	  cp build/signoff/legramp.sim.$(BENCH)/spec/values.csv $(SWAP)/$$case.csv 2>/dev/null; \
	  figure=$$(sed -n 's/^$(BENCH) .*[:,] $(FIGURE)=\([^,]*\).*/\1/p' $(SWAP)/$$case.log | head -1); \
	  [ -n "$$figure" ] || status=1; \
	  spread=$$(awk -F, '/3sigma/ {value[++n] = $$(NF-2)} END {if (n >= 2) printf "%.4g, %.4g", (value[1] + value[2]) / 2, (value[2] - value[1]) / 6}' $(SWAP)/$$case.csv 2>/dev/null); \
	  printf '%-18s %-34s %s\n' "$$case" "$${figure:-no figure}" "$$spread" | tee -a $(SWAP)/table.txt; \
	done; \
	if [ $$status -ne 0 ]; then echo "LEAF SWAP: a run failed, see $(SWAP)/*.log"; fi; exit $$status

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
