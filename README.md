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

All figures below are from `signoff sim` of every bench of signoff/legramp.toml on 2026-12-23,
which the whole `signoff run` of `.ci/run` repeats in a clean clone with the same fixed seeds
(report in build/signoff/legramp/spec/table.md); the clean-clone run of 2026-12-23 gave the same
values, row for row. The two cells of the drawn core, legramp_sample
and legramp_stage1, are simulated extracted from their layout (Magic, with parasitic capacitance);
the bias generator, the gain stages, the test mux and the phase buffers stay on their schematic,
and the routes from the core to them keep an estimated wire load. signoff labels a row "met on the
schematic" whenever any block of the netlist is a schematic, so the table's "source" column says
what each row simulated.
Corners: tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 85 C, fs 1.62 V -20 C, sf 1.62 V 85 C, with the
kit's high and low resistor and capacitor corners at the extremes.

| row | bench | worst | limit | where | source |
|---|---|---|---|---|---|
| full-ramp conversion, vin 0.35 and 1.25 V | convert_full | 0 LSB | 1 LSB | tt | extracted core |
| 16-step window conversion, vin 0.35, 0.80, 1.25 V | convert | 1 LSB | 1 LSB | vin 0.80 V, on a ramp level | extracted core |
| window conversion, 10 mismatch seeds, vin 0.35 and 0.80 V | convert | 1 LSB | 1 LSB (own row) | tt, vin 0.80 V | extracted core |
| mid-step conversion, codes 13, 156 and 244 | convert | 0 LSB | 0 LSB (own row) | every corner | extracted core |
| residual offset, abs mean + 3 sigma, 40 seeds | offset | 0.481 mV | 2.0 mV | ss -20 C | extracted core |
| residual offset sigma (stretch) | offset | 0.030 mV | 0.333 mV | ss 85 C | extracted core |
| decision time at 2 mV | decision | 42.0 ns | 100 ns | ss | extracted core |
| auto-zero settling to 0.5 mV | autozero | 186.7 ns | 400 ns | ss | extracted core |
| input-referred noise at 85 C | noise | 0.485 mV | 0.6 mV, and 0.54 mV (own row) | ff | .noise estimate, extracted core |
| supply power over auto-zero and one window | convert | 48.3 uW | 60 uW | tt vin 0.80 V | extracted core |
| supply power against the plan's budget | convert | 48.3 uW | 20 uW (own row, open) | tt vin 0.80 V | extracted core |
| first-stage current in auto-zero | first_stage | 8.74 to 40.1 uA | 2 to 10 uA (own row, open) | ss, ff | extracted core |
| auto-zero loop phase margin | stability | 83.4 deg | 45 deg | fs | extracted core |
| bias start-up, 1 us and 100 us supply ramps | startup | 3.26 us | 5 us | sf | extracted core |
| ramp gate worst on-resistance, 0.30 to 1.30 V | ramp_gate | 10.7 kOhm | 25 kOhm (own row) | ss | extracted core |
| hold-node floor, vin 1.30 V, full ramp | hold | 0.103 V | 0.08 V (own row) | sf | extracted core |
| first-stage quiescent point | first_stage | 0.487 to 0.620 V | 0.48 to 0.63 V (own row) | sf, fs | extracted core |
| attenuation alpha | first_stage | 0.383 to 0.393 | 0.35 to 0.40 (own row) | ff, ss | extracted core |
| NAND1 margin M | first_stage | 60.6 to 82.8 mV | 30 to 100 mV (own row) | ss, ff | extracted core |
| phase nets to x, sampling network | coupling_sample | 0.0066 fF | 0.1 fF (own row) | layout | extracted |
| phase nets to the hold node (x and xfb), first stage | coupling_stage1 | 0.0350 fF | 0.1 fF (own row) | layout | extracted |
| 16-column bank, dark column in a bright row | bank | 0 LSB | 0 LSB (own row) | every corner | extracted core |
| 16-column bank, victim one code above its neighbours | bank | 0 LSB | 0 LSB (own row) | tt and ss | extracted core |
| DNL over a full ramp at 85 C | model | 0.136 LSB | 0.5 LSB | ss | model, extracted-core parameters |
| model transition against transistors, code 155 | agreement | 0.628 mV | 2 mV | ss | model and extracted core |
| code 155 transition shift from its ideal level | agreement | -0.60 to +0.98 mV | +/-1.95 mV (own row) | ss, ff | extracted core |
| test mode: decisions, frames and code over the scan port | testmode | 0 errors | 0 (own rows) | tt and ss | extracted core |
| trip-point search, offset recovered | trip_search | 0.040 LSB | 0.25 LSB | | model records |
| trip-point search, bad records accepted | trip_search | 0 of 35 | 0 | | model records |
| controller bench against its reference model | logic | 0 failures | 0 | | Verilator |
| unknown outputs after reset | logic | 0 | 0 | | Icarus |
| controller routed, violations | flow | 0 | 0 | | OpenROAD flow |
| setup and hold slack, 5% derate | flow | 31.71 / 0.80 ns slow, 37.47 / 0.09 ns fast | 0 ns | | OpenROAD flow |

The noise splits into 0.243 mV sampled (kT/C on x, referred through alpha) and 0.420 mV in the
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

Three budgets of the plan are missed. The first-stage current is 8.74 to 40.1 uA in auto-zero
against 2 to 10 uA, the power 48.3 uW at tt against 20 uW (the specification's limit is 60 uW),
and the first-stage gain 582 at ff against 1000. A first stage bounded by its cascode bias met the
current but not, at the same time, the noise rows and the mid-step rows; the two budget rows stand
in signoff/pending and the attempts are in doc/design_notes.rst.

The datasheet is doc/datasheet.rst, with its plots drawn by doc/plot_datasheet.py from the run
above.

`make crossings` runs each block's shortest bench at five crossings of process, supply, temperature
and passives outside the sign-off corners, on the same extracted core. Its run of 2026-12-23, after
the settle interval and the pairing lead, met all nine rows (doc/crossings.rst).

### The drawn core

| cell | size | area | wiring capacitance |
|---|---|---|---|
| legramp_sample | 92.44 x 45.00 um | 4159.8 um2 | 264.9 fF |
| legramp_stage1 | 11.85 x 18.20 um | 215.7 um2 | 33.60 fF |

The two cells abut at x and y into a core of 104.29 x 45.00 um. Fourteen Cs and twenty Ca MIM units
of 5 x 5 um fill the inner 5 x 7 places of a common-centroid array with a ring of dummy units (9 x
7 in all); the feedback switch sits between its two half dummies in the same orientation; x leaves
the array on met3 past the dummy ring and runs between grounded strips. signoff/legramp_core.toml
holds both cells to zero DRC errors (KLayout and Magic), an LVS match and one row on each cell
alone: the ramp gate's on-resistance on legramp_sample and the first stage's quiescent point on
legramp_stage1 (0.487 to 0.620 V extracted). The sizes and wiring capacitances are signoff's own
figures from that run.

![legramp_sample](doc/figures/legramp_sample.png)

![legramp_stage1](doc/figures/legramp_stage1.png)

The plots are drawn by layout/plot_layout.py from build/layout/*.gds.

The model (model/legramp_model.py) predicts every code transition of a full ramp from block
simulations of the extracted core made by the model bench at the same corner: residual offset,
M/(A alpha), noise, hold-node leakage against x, decision time against overdrive from a two-step
stimulus, the ramp gate's delay against the ramp level and the line delay. The agreement bench
finds the code 155 transition of the whole channel on transistors by bisection of window
conversions and compares it with the model's. The controller's logic power, per column and shared,
is in the datasheet (doc/datasheet.rst) and doc/flow.rst.

Three items stand in `signoff/pending`, which `make test` prints: the first-stage current and the
power budget, each with its best figure, and the kickback of a drawn bank of columns, which is not
built yet. While they stand, the verdict of signoff/legramp.toml is `SIGNOFF OPEN`.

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
ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog, Verilator, Yosys, OpenROAD with its
flow scripts under `FLOW_HOME`, Magic, Netgen and KLayout (signoff's DRC, LVS and extraction use
them), and the sky130A PDK under `PDK_ROOT`. Python packages (numpy,
scipy, pytest, matplotlib) come from PyPI through `requirements.txt`; all are served, so none is
replaced. `.ci/run` installs them into a virtual environment under build/venv, taking python3-venv
from apt where the system's python3 lacks it, and puts that environment first on PATH.

```
make layout             # Magic draws legramp_sample and legramp_stage1 into build/layout/*.gds
make convert VIN=0.80   # one full-ramp conversion at typical on transistors; prints code and ideal
make crossings          # each block's shortest bench at the corner crossings, outside CI
make flow               # the stock OpenROAD flow of the controller, and of legramp_column alone, into build/flow
make test               # unit tests, the controller bench, the layout, then signoff run on every configuration and the open list
```

`make test` is the test command that CI runs (`.ci/run`). It runs `signoff run` on
signoff/legramp_core.toml (DRC, LVS and the two cell rows) and on signoff/legramp.toml (every row on
the extracted core and the planted faults). Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. While items stand in `signoff/pending` the verdict of signoff/legramp.toml is
`SIGNOFF OPEN`.

On 8 cores the whole `signoff run signoff/legramp.toml` of `.ci/run` took 836 s for the rows and
477 s for the three planted faults on 2026-12-23, and the CI wall time, printed at the end of
`.ci/run`, was 1360 s in a clean clone with an empty HOME. The 16-column bank runs make up much of
the rows' time. On 2 cores expect about four times as long, which is past the plan's 60 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and legramp_core and legramp_channel above them; estimated wire loads of the routes from the core to the undrawn blocks in legramp_wires.spice |
| layout | legramp_core.tcl, the Magic script that draws the two core cells, and plot_layout.py, which draws their PNGs |
| logic | legramp_ctrl in four SystemVerilog modules (legramp_ctrl.f), its d_cosim top with the bench Gray counter, the Verilator bench with its reference model, and the Icarus benches |
| benches | ngspice decks named as the sign-off rows' benches; lib holds the ramp generator, the ramp line, the column source, the conversion timeline and the 16-column bank |
| signoff | the configuration, the locked limits copied byte for byte, and the pending list |
| doc | datasheet and its plot script, design review table, design notes, model, controller, flow, trip search, the corner crossings, and the figures |
| tests | pytest cases; tests/cases holds inputs the project writes, tests/faults the planted faults |
| model | the Python model of the code transitions, the trip-point search and its record generator |
| flow | the OpenROAD flow script of the controller, its settings and constraints |
| crossings | the configuration of the corner crossings, outside signoff/ so CI does not run it |
