# Legramp

Legramp is the column comparator and code latch of an 8-bit single-slope ADC for a column-parallel
CMOS image sensor on SKY130. Each column samples its pixel voltage onto a MIM capacitor by its
bottom plate, auto-zeroes a dual-cascode self-biased inverter, and compares the sample with a shared
ramp of 256 steps of 3.9 mV (0.30 to 1.30 V, 200 ns a step). When the ramp passes the sample, two
NAND gain stages raise the decision and the controller freezes the Gray count into the code register.

The technique that sets the design apart is bottom-plate sampling onto an attenuating MIM divider
(alpha near 0.35), with the first stage's quiescent point held at 0.48 to 0.62 V so that the single
nfet feedback switch stays on at 1.62 V and the hold node stays above ground over a full ramp. NAND1's
y input is a ratioed replica of the first stage, so its threshold follows the quiescent point.

```
 vin ──┐                     ┌────────── legramp_core ────────────┐
       ├─[testmux]── vs ──[TG smp]──┐                             │
 vtest ┘   test             bp ════ Cs ════ x ──[stage1]── y ──[NAND1(cmp) → NAND2(ramp_en) → inv]── out
 ramp ─[10 x RC]───────────[TG cmp]─┘       │   │    ║            │
                                            Ca  └[Sfb + 2 half dummies: az]┘
 ibias ──[bias]── vbn, vbp ──────────────────────────────────────────┘
 clk, gray[7:0] ──[legramp_ctrl]── az, smp, cmp, ramp_en, test ; out → code register
```

## Results

All figures below are from the clean-clone run of `.ci/run` on 2026-12-23 (reports in
build/signoff/*/spec/table.md), with fixed seeds. Every leaf of the column strip (test mux, phase
inverters, sampling network, first stage, bias generator, gain stages) is simulated extracted from
its layout (Magic, with parasitic capacitance), and the bank rows simulate the drawn bank of 16
strips extracted as one. Only the kit's standard cells (the phase buffers and the decision's
capture buffer) enter as their schematics, which is why signoff labels most transistor rows "met on
the schematic".
Corners: tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 85 C, fs 1.62 V -20 C, sf 1.62 V 85 C, with the
kit's high and low resistor and capacitor corners at the extremes.

| row | bench | worst | limit | where | source |
|---|---|---|---|---|---|
| full-ramp conversion, vin 0.35 and 1.25 V | convert_full | 0 LSB | 1 LSB | tt | extracted column |
| 16-step window conversion, vin 0.35, 0.80, 1.25 V | convert | 1 LSB | 1 LSB | vin 0.80 V, on a ramp level | extracted column |
| window conversion, 10 mismatch seeds, vin 0.35 and 0.80 V | convert | 1 LSB | 1 LSB (own row) | tt, vin 0.80 V | extracted column |
| mid-step conversion, codes 13, 156 and 244 | convert | 0 LSB | 0 LSB (own row) | every corner | extracted column |
| residual offset, abs mean + 3 sigma, 40 seeds | offset | 0.490 mV | 2.0 mV, and 0.5 mV (own row) | ss -20 C | extracted column |
| residual offset sigma (stretch) | offset | 0.028 mV | 0.333 mV | ss 85 C | extracted column |
| decision time at 2 mV, vin 0.80 V | decision | 57.4 ns | 100 ns, and 60 ns (own row) | ss | extracted column |
| auto-zero settling to 0.5 mV | autozero | 184.7 ns | 400 ns | ss | extracted column |
| input-referred noise at 85 C | noise | 0.458 mV | 0.6 mV, and 0.54 mV (own row) | ff | .noise estimate, extracted column |
| supply power over auto-zero and one window | convert | 48.4 uW | 60 uW | tt vin 0.80 V | extracted column |
| supply power against the plan's budget | convert | 48.4 uW | 20 uW (own row, open) | tt vin 0.80 V | extracted column |
| first-stage current in auto-zero | first_stage | 8.74 to 40.1 uA | 2 to 10 uA (own row, open) | ss, ff | extracted column |
| auto-zero loop phase margin | stability | 82.7 deg | 45 deg | fs | extracted column |
| bias start-up, 1 us and 100 us supply ramps | startup | 3.26 us | 5 us | sf | extracted column |
| ramp gate worst on-resistance, 0.30 to 1.30 V | ramp_gate | 10.7 kOhm | 25 kOhm (own row) | ss | extracted column |
| hold-node floor, vin 1.30 V, full ramp | hold | 0.102 V | 0.08 V (own row) | sf | extracted column |
| first-stage quiescent point | first_stage | 0.487 to 0.620 V | 0.48 to 0.63 V (own row) | sf, fs | extracted column |
| attenuation alpha | first_stage | 0.383 to 0.393 | 0.35 to 0.40 (own row) | ff, ss | extracted column |
| NAND1 margin M | first_stage | 60.6 to 82.8 mV | 30 to 100 mV (own row) | ss, ff | extracted column |
| phase nets to x, sampling network | coupling_sample | 0.0089 fF | 0.1 fF (own row) | layout | extracted |
| phase nets to bp, sampling network | coupling_sample | 0.0720 fF | 0.1 fF (own row) | layout | extracted |
| phase nets to the hold node (x and xfb), first stage | coupling_stage1 | 0.0418 fF | 0.1 fF (own row) | layout | extracted |
| drawn 16-column bank, dark column in a bright row | bank | 0 LSB | 0 LSB (own row) | every corner | extracted bank |
| drawn 16-column bank, victim one code above its neighbours | bank | 0 LSB | 0 LSB (own row) | tt and ss | extracted bank |
| drawn bank, kickback of 15 neighbours deciding in the victim's step | kickback | 0.0124 mV | 0.39 mV (own row) | ss | extracted bank |
| phase nets to the far column's hold node, drawn bank | coupling_bank | 0.0513 fF | 0.1 fF (own row) | layout | extracted |
| column strip width | strip_size | 20.000 um | 20 um (own row) | layout | GDS |
| DNL over a full ramp at 85 C | model | 0.167 LSB | 0.5 LSB | sf | model, extracted-column parameters |
| model transition against transistors, code 155 | agreement | 0.939 mV | 2 mV | sf | model and extracted column |
| code 155 transition shift from its ideal level | agreement | -0.88 to +0.69 mV | +/-1.95 mV (own row) | ss, ff | extracted column |
| test mode: decisions, frames and code over the scan port | testmode | 0 errors | 0 (own rows) | tt and ss | extracted column |
| trip-point search, offset recovered | trip_search | 0.040 LSB | 0.25 LSB | | model records |
| trip-point search, bad records accepted | trip_search | 0 of 35 | 0 | | model records |
| controller bench against its reference model | logic | 0 failures | 0 | | Verilator |
| unknown outputs after reset | logic | 0 | 0 | | Icarus |
| controller routed, violations | flow | 0 | 0 | | OpenROAD flow |
| setup and hold slack, 5% derate | flow | 8.22 / 0.82 ns slow, 12.98 / 0.09 ns fast | 0 ns | | OpenROAD flow |
| per-column logic power at 20 MHz, real activity | flow | 0.382 uW | 1 uW (own row) | fast | OpenROAD flow, VCD |

The decision bench runs vin 0.80 V only. Lower inputs decide more slowly, because smp's opening
throws y towards its far rail: at vin 0.30 to 0.55 V the decision misses the plan's 60 ns at ff and
sf, and at 0.30 and 0.35 V at ss as well, 81.5 ns at worst (vin 0.30 V at ff), within the 100 ns
limit (`signoff sim` of the decision bench with `--at vin`, every leaf extracted, 2026-12-24; the
datasheet gives the figures).

The noise splits into 0.247 mV sampled (kT/C on x, referred through alpha) and 0.386 mV in the
compare phase, at ff 85 C. The power figure is the mean current of the channel, its phase buffers,
the decision's logic input and the 2 uA bias current, from az rising to cmp falling. The controller
runs in d_cosim and draws nothing, so its own power is not in the figure.

The column works as one of 16 on one ramp line segment. At compare start each column ties its
sampled bottom plate to the shared line, which a bright row kicks by about 0.5 V, so the controller
holds the ramp at its bottom level for a settle interval of five clocks with decisions blanked.
Each decision is paired with the Gray count one clock before its sample, because a ramp step
reaches a far column late and the first stage then needs most of a step to decide from its rail.
The datasheet gives the settle clocks against the columns per segment and the rail budget of a
bank.

The startup bench also shows the first stage, with az high, within 1 mV of its quiescent point
during a 100 us supply ramp 9.5 to 9.7 us after the 90% point, as the ramp ends.

The decision time at ss had doubled when every leaf of the strip was first drawn and extracted
(decision bench: 37.5 ns with every leaf on its schematic, 90.4 ns extracted). The leaf swap (`make leaf-swap`, one
bench at one corner with each leaf alone extracted) traced it to 0.786 fF from az onto the sampled
bottom plate in the sampling network, which also raised the mean offset at ss -20 C from 0.42 to
0.68 mV. az now runs on its own line behind grounded walls, and both transmission gates are drawn
with their gate contacts behind shields and bp turned away from the phase lines, so the phase nets
reach bp with 0.072 fF against 1.206 fF (coupling_sample bench, extracted; doc/design_notes.rst, "Phase coupling onto the sampled
bottom plate" and "Transmission gates around bp").

Besides the decision budget at low inputs (above), two budgets of the plan are missed. The
first-stage current is 8.74 to 40.1 uA in auto-zero against 2 to 10 uA, and the power 48.4 uW at tt
against 20 uW (the specification's limit is 60 uW). The first-stage gain is 582 at ff against the
plan's 1000, which has no row. A bounded stage (ten copies of the bias generator's vbp diode, with a
y load that a gated switch joins only near the trip) drew 7.60 to 9.38 uA extracted at 25.4 uW, but
decided 2 mV in 102.2 ns at ss on the repaired strip (first_stage, convert and decision benches,
extracted, 2026-12-23), read the mid-step inputs one code high at ss and ff and settled auto-zero in
411 ns at ff, so the channel keeps the stage that meets every locked row. A clamp on y, as the plan
first proposed, was reviewed before it was built and set aside (doc/design_review.rst, R28 to R36).
The two budget rows stand in signoff/pending and every attempt is in doc/design_notes.rst.

The datasheet is doc/datasheet.rst, with its plots drawn by doc/plot_datasheet.py from the run
above.

`make crossings` runs each block's shortest bench at five crossings of process, supply, temperature
and passives outside the sign-off corners. Its run of 2026-12-23 on the drawn strip with every leaf
extracted, repeated after the bp repairs, met all nine rows (doc/crossings.rst). The decision at
2 mV is 60.4 ns at ss with low passives, 0.4 ns over the plan's budget at that crossing.

### The drawn column

The column is drawn as a strip 20 um wide and 207.2 um tall (4144 um2), in six leaves that
abut from the pixel side down: the test mux, the phase inverters, the sampling network, the first
stage, the column's own bias generator and the gain stages. The sampling network holds its 14 Cs
and 20 Ca units in two columns along the strip with dummy units at their ends only. Every leaf is
simulated extracted by every bench, and signoff/legramp_core.toml holds each one to zero DRC errors
(KLayout and Magic), an LVS match and one row on the leaf alone. The per-column logic adds
168.9 um2 of standard cells (flow bench).

| cell | size | area |
|---|---|---|
| legramp_testmux | 20 x 9.4 um | 188 um2 |
| legramp_phases | 20 x 9.0 um | 180 um2 |
| legramp_sample | 19.0 x 138.0 um | 2622 um2 |
| legramp_stage1 | 18.8 x 18.6 um | 350 um2 |
| legramp_bias | 20 x 19.0 um | 380 um2 |
| legramp_gain | 20 x 13.2 um | 264 um2 |
| legramp_strip | 20 x 207.2 um | 4144 um2 |
| legramp_bank, 16 strips and end dummies | 348 x 215.2 um | 74890 um2 |

The strip carries no pins of its own and is placed only inside legramp_bank, which joins its two
cmp lines (in the phase inverters and in the gain stages) and holds its pins.

signoff/legramp_bank.toml holds the bank of 16 strips to DRC and LVS against its subcircuit and
simulates it extracted as one netlist, so neighbouring columns couple in it. The line's ten sections
stay the bench's resistors and capacitors. The sizes and areas are signoff's and the strip_size
bench's figures from the clean-clone CI run of 2026-12-23.

![legramp_strip](doc/figures/legramp_strip.png)

![legramp_bank](doc/figures/legramp_bank.png)

The plots are drawn by layout/plot_layout.py from build/layout/*.gds.

The model (model/legramp_model.py) predicts every code transition of a full ramp from block
simulations of the extracted core made by the model bench at the same corner: residual offset,
M/(A alpha), noise, hold-node leakage against x, decision time against overdrive from a two-step
stimulus, the ramp gate's delay against the ramp level and the line delay. The agreement bench
finds the code 155 transition of the whole channel on transistors by bisection of window
conversions and compares it with the model's. The controller's logic power, per column and shared,
is in the datasheet (doc/datasheet.rst) and doc/flow.rst.

Four items stand in `signoff/pending`, which `make test` prints: the first-stage current and the
power budget, each with its best figure, the plan's decision budget at low inputs, and the settle
interval's 60% rule for the far column's output at dark codes 1 and 2 of the first window (292.2
and 180.3 ns against 150 ns at ss, `make settle`; every code reads exactly). While they stand, the
verdict of signoff/legramp.toml is `SIGNOFF OPEN`.

### Scan frame

In test mode a tester reads each column over the scan port, one 27-bit frame a read, header first
(doc/controller.rst gives the port timing):

| bits in shift order | field | value |
|---|---|---|
| 4 | header | 1010 |
| 1 | mode | 1 in decision test mode, 0 for a code |
| 5 | count | decisions held, 1 to 16, or 1 for a code |
| 16 | data | decisions with the newest last, unused bits 0; or 7 zeros, overrange, code[7:0] MSB first |
| 1 | parity | even over mode, count, data and parity |

A tester rejects a frame whose header, parity, mode or count is wrong. The trip-point search
(model/trip_search.py) reads one frame per vtest level, closed by an end mark `end N`, refuses any
missing or garbled record, and fits the fraction of ones against vtest to place the column's trip
point (doc/trip_search.rst).

## Use

The project needs these tools, which the machine image provides: `signoff` (the sign-off command),
ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog of the bridge's version, Verilator,
Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, Magic, Netgen and KLayout (signoff's DRC,
LVS and extraction use them), and the sky130A PDK under `PDK_ROOT`. Python packages (numpy, scipy,
pytest, matplotlib, klayout) come from PyPI through `requirements.txt`; all are served, so none is
replaced. Every make target that runs Python takes it from a virtual environment under build/venv,
which the Makefile makes and fills when it is missing. Where the system's python3 lacks its venv
module, `make` stops and names the package (python3-venv), which `.ci/run` installs from apt.

The controller runs inside ngspice through d_cosim, whose Icarus bridge refuses a file compiled by
another Icarus version. The logic build takes the `iverilog` whose version matches the bridge's
libvvp, from PATH or beside the bridge's install, and stops with both versions named when none
matches.

```
make layout             # Magic draws the six leaves of the column, the strip and the bank into build/layout/*.gds
make convert VIN=0.80   # one full-ramp conversion at typical on transistors; prints code and ideal
make crossings          # each block's shortest bench at the corner crossings, outside CI
make leaf-swap BENCH=decision CORNER=ss   # one bench with each leaf alone extracted, as a table
make segments           # bank benches of 8 and 32 drawn strips at ss, outside CI
make settle             # the settle interval over the first window's dark codes, outside CI
make transitions        # near and far column transitions of the drawn bank at tt, ss and ff, outside CI
make flow               # the stock OpenROAD flow of the controller, and of legramp_column alone, into build/flow
make test               # unit tests, the controller bench, the layout, then signoff run on every configuration and the open list
```

`make test` is the test command that CI runs (`.ci/run`). It runs `signoff run` on every
configuration in signoff/: legramp_core.toml (DRC, LVS and one row on each drawn leaf),
legramp.toml (every row on the extracted strip and the planted faults) and legramp_bank.toml (DRC,
LVS and the rows of the drawn bank of 16 strips). Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. While items stand in `signoff/pending` the verdict of
signoff/legramp.toml is `SIGNOFF OPEN`.

On 8 cores the whole `signoff run signoff/legramp.toml` of `.ci/run` took 435 s for the rows and
309 s for the three planted faults on 2026-12-23, the bank configuration 196 s for its rows, and the
CI wall time, printed at the end of `.ci/run`, was 978 s in a clean clone with an empty HOME. On 2
cores expect about four times as long.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and legramp_core, legramp_strip, legramp_channel and legramp_bank above them |
| layout | legramp_core.tcl, the Magic script that draws the two core cells, and plot_layout.py, which draws their PNGs |
| logic | legramp_ctrl in four SystemVerilog modules (legramp_ctrl.f), its d_cosim top with the bench Gray counter, the Verilator bench with its reference model, and the Icarus benches |
| benches | ngspice decks named as the sign-off rows' benches; lib holds the ramp generator, the ramp line, the column source, the conversion timeline and the 16-column bank |
| signoff | the configuration, the locked limits copied byte for byte, and the pending list |
| doc | datasheet and its plot script, design review table, design notes, model, controller, flow, trip search, the corner crossings, and the figures |
| tests | pytest cases; tests/cases holds inputs the project writes, tests/faults the planted faults |
| model | the Python model of the code transitions, the trip-point search and its record generator |
| flow | the OpenROAD flow script of the controller, its settings and constraints |
| crossings | the configuration of the corner crossings, outside signoff/ so CI does not run it |
