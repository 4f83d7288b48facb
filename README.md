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

All figures below are from `signoff run signoff/legramp.toml` on the schematic (transistors, with
estimated wire loads and no layout yet), as run by `.ci/run` in a clean clone on 2026-12-22; the
report is build/signoff/legramp/spec/table.md.
Corners: tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 85 C, fs 1.62 V -20 C, sf 1.62 V 85 C, with the
kit's high and low resistor and capacitor corners at the extremes.

| row | bench | worst | limit | where | source |
|---|---|---|---|---|---|
| full-ramp conversion, vin 0.35 and 1.25 V | convert_full | 0 LSB | 1 LSB | tt | transistors |
| 16-step window conversion, vin 0.35, 0.80, 1.25 V | convert | 1 LSB | 1 LSB | ss and sf, vin 0.35 V | transistors |
| window conversion, 10 mismatch seeds, vin 0.35 and 0.80 V | convert | 1 LSB | 1 LSB (own row) | tt and ss | transistors |
| residual offset, abs mean + 3 sigma, 40 seeds | offset | 0.73 mV | 2.0 mV | ss -20 C | schematic (row asks for extracted) |
| residual offset sigma (stretch) | offset | 0.074 mV | 0.333 mV | ss 85 C | schematic (row asks for extracted) |
| decision time at 2 mV | decision | 59.7 ns | 100 ns | ss | schematic (row asks for extracted) |
| auto-zero settling to 0.5 mV | autozero | 80.4 ns | 400 ns | ss | schematic (row asks for extracted) |
| input-referred noise at 85 C | noise | 0.571 mV | 0.6 mV | ff | estimate from .noise, schematic |
| supply power over auto-zero and one window | convert | 48.7 uW | 60 uW | tt vin 0.80 V | transistors |
| auto-zero loop phase margin | stability | 73.2 deg | 45 deg | fs | transistors |
| bias start-up, 1 us and 100 us supply ramps | startup | 3.26 us | 5 us | sf | transistors |
| first-stage quiescent point | first_stage | 0.485 to 0.617 V | 0.48 to 0.63 V (own row) | sf, fs | transistors |
| NAND1 margin M | first_stage | 58 to 81 mV | 30 to 100 mV (own row) | ss, ff | transistors |

The power figure is the mean current of the channel, its phase buffers, the decision's logic input
and the 2 uA bias current, from az rising to cmp falling. The controller runs in d_cosim and draws
nothing, so its own power is not in the figure.

The first_stage bench also prints the first stage's open-loop gain and alpha. Two budgets of the plan
are missed, though no row of the specification depends on them directly: the gain is 594 at ff
(1551 at tt, 5168 at ss) against 1000, and alpha is 0.333 to 0.357 against 0.35 to 0.40. The
bias generator's vbp is 0.67 V at ff against a 0.55 V target (vdd - vbp = 1.313 V printed by the
startup bench at ff in the same run). See doc/design_notes.rst.

Rows not built yet (DNL and the Python model, model agreement, trip-point search, the controller's
Verilator bench and reset test as sign-off benches, the OpenROAD flow) and the layout, test mode,
planted faults and corner crossings stand in `signoff/pending`, which CI prints.

## Use

The project needs these tools, which the machine image provides: `signoff` (the sign-off command),
ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog, and the sky130A PDK under `PDK_ROOT`.
Python packages (numpy, scipy, pytest, matplotlib) come from PyPI through `requirements.txt`; all
are served, so none is replaced.

Two commands do all set-up:

```
make convert VIN=0.80   # one full-ramp conversion at typical on transistors; prints code and ideal
make test               # unit tests, the controller bench, then signoff run and the open list
```

`make test` is the test command that CI runs (`.ci/run`). Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. While items stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

CI (`.ci/run` in a clean clone with an empty HOME) took 105 s of wall time on 8 cores, of which
`signoff run` was 102 s and about 10 min of CPU. On 2 cores expect about four times as long. The
CI wall time is printed at the end of `.ci/run`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and legramp_core and legramp_channel above them; estimated wire loads in legramp_wires.spice |
| logic | legramp_ctrl (SystemVerilog), its d_cosim top with the bench Gray counter, and its Icarus bench |
| benches | ngspice decks named as the sign-off rows' benches; lib holds the ramp generator, the ramp line and the column source |
| signoff | the configuration, the locked limits copied byte for byte, and the pending list |
| doc | design review table and design notes |
| tests | pytest cases; tests/cases holds inputs the project writes |
