Design notes
============

Each entry is a failure met while the channel was brought up, with its cause and the fix.

Decision from the rail
----------------------

The first full channel decided 2 mV in 285 to 405 ns and converted vin = 0.35 V up to 2 LSB late at
ss. In a ramp, y sits at a rail until the crossing step, and only gm times the x overdrive pulls it
back, into the y capacitance. NAND1's y input, a replica of the first stage at L = 1 um, put about
210 fF on y. We made the stage input nfet low-threshold (12/0.5) and quadrupled the pfet (3.2/2), so
the stage runs at about 11 uA at tt with V_QP still at 0.48 to 0.62 V, and NAND1's replica nfet
shrank to 4/0.5 for the same margin. The decision is now 12 to 60 ns and every window conversion is
within 1 LSB. The cost is power (48.7 uW at tt against a 20 uW budget, 60 uW limit) and the stage
gain at ff (about 600 against a budget of 1000), which adds about 0.4 mV of M/(A alpha) at ff.

Attenuation against corner
--------------------------

With a 24/1 nfet input (24 um2 of gate) alpha ranged from 0.29 at sf to 0.43 at ss, because the gate
capacitance follows the inversion level. The input is now 12/0.5 (6 um2) and Ca has eight 50 fF
units, and alpha reads 0.333 to 0.357 over the five corners, still a little under the plan's 0.35.

Open-loop gain read too low
---------------------------

The first_stage bench first read the gain at 10 kHz with x held through a 1 GH inductor. Once NAND1
loaded y, the stage's dominant pole fell near 16 kHz and the bench read 4210 at ss where the DC
gain was near 8000. The inductor is now 1 TH and the gain and alpha are read at 1 kHz.

Input gate dead zone
--------------------

At ss 1.62 V and -20 C the standard nfet and pfet of the input gate and of the test mux are both
near cut-off at 0.8 V. The kick that x leaves on bp when az closes had not settled after the 800 ns
auto-zero (bp 50 mV high), so the sampled input was wrong by 50 mV. Both gates now use
low-threshold devices.

Injection between smp and compare
---------------------------------

The input gate's charge, released onto the floating bp when smp opens, moves x by about alpha times
its step. In the clock before compare start y runs towards a rail, and the decision then starts
from there. A 2 um gate moved bp by 3.8 mV and cost about 30 ns of decision time at tt. The gate is
now 1 um.

Noise analysis totals
---------------------

The first noise estimate read 36 mV at x for the auto-zero phase. ngspice's ``onoise_total``
extrapolates a power law over each interval of a sweep that runs from 1 Hz to 100 GHz, and its
total was four orders above the integral of its own spectrum. The bench now sums each spectrum
by trapezoids in the control section.

Held quiescent point in .noise
------------------------------

A 1 TOhm noiseless resistor from y to x, meant to hold x at the quiescent point with the switch
open, left the stage in the rail (gain 0.004 at tt 85 C). Junction leakage of a few pA at x drops
volts across it. An inductor of 1 GH does the same job with no drop and no noise, and opens the
loop above a few hundred hertz.

Compare-phase noise referral
----------------------------

The compare-phase term first referred the y noise to the ramp through the stage's small-signal gain,
which gave 1.06 mV at tt 85 C with the first stage, and 9 to 165 mV once the stage was faster. Past
the stage's second pole the input referral divides by a gain that is falling faster than the noise,
and the sum was dominated by noise within a factor of three of the unity-gain frequency. The bench
now refers y noise through alpha f_u / f, the gain of the stage as an integrator between its two
poles, and averages over the time y takes to move by the smallest NAND1 margin at half an LSB
(6 to 9 ns). This is an estimate, as ngspice has no periodic noise analysis.

Bottom-plate noise counted twice
--------------------------------

The auto-zero noise was first taken as the x voltage at az opening plus the bp voltage at smp
opening. Noise of the input gates reaches x through Cs above the loop bandwidth without changing
the charge on x, and the charge is what the sample keeps. The bench now probes
v(x) - alpha v(bp), which is that charge over the x capacitance, and drops the bp term, because
once x floats nothing on bp can change its charge.

Loop-gain probe
---------------

A single series voltage source at the break misreads the auto-zero loop, because y is a
high-impedance node and x a large capacitance. The stability bench combines voltage and current
injection. Its formula was checked in ngspice on an ideal transconductor loop with a known return
ratio, where it agreed to 1e-11 over 1 kHz to 10 GHz (the loop-probe case in the tests).

Controller timestep
-------------------

With the controller in d_cosim, a transient with a 0.1 ns maximum step stops at a clock edge near
2 us with "Timestep too small" on the supply branch. The same clock, bridges and buf_2 cells run
without d_cosim, and steps of 0.2 ns and more run. The conversion benches use a 1 ns maximum step.

Input bridge thresholds
-----------------------

With separate low and high thresholds on the d_cosim input bridges, a slow clock edge passed
through x, and Icarus counted 0 to x and x to 1 as two rising edges, so auto-zero lasted 8
clocks. The bridges use one threshold at half the supply.

Compare-start glitch
--------------------

With cmp and ramp_en rising together, out can pulse high while NAND1 discharges n1, whatever the
input. The decision bench saw a 1 ns pulse at tt with the first gain stage, and sees 0.55 ns at fs
with the present one, in the run 2 mV below the input. The
controller ignores the decision for the first clock after compare start, and the decision and
offset benches time the last edge of out, not the first.

Ramp gate dead zone
-------------------

The ramp gate was a standard-threshold pair (2/0.15 each side). The ramp_gate bench, which forces bp
1 mV below the ramp and sweeps the ramp over 0.30 to 1.30 V in the compare phase, read 277 kOhm at
0.885 V at ss 1.62 V -20 C and 64.5 kOhm at fs, against 8.9 kOhm at tt. Both devices are near
cut-off there, as they were in the input gate. The gate is now a low-threshold pair (2/0.15 nfet,
2/0.35 pfet) and reads at most 10.7 kOhm at ss (5.6 kOhm at fs, 4.0 kOhm at tt). A 1/1 pair read
23.3 kOhm at ss, too close to the 25 kOhm budget, and a 2/4 pair gained little for twice the
pfet's charge.

Attenuation, noise margin and the hold-node floor
-------------------------------------------------

With six Cs units and eight Ca units alpha read 0.333 to 0.357 over the five corners, and extraction
only lowers it. Seven Cs units gave 0.368 (sf) to 0.394 (fs), but the noise bench then read
0.530 mV at ff 85 C (0.318 mV sampled, 0.424 mV compare phase), with no room for the extracted
wiring on x under the 0.54 mV we hold the drawn core to. The sampled term falls as the square root
of the capacitance on x, so both capacitors had to grow with alpha kept.

Two more limits then showed. The hold bench read x at 0.076 V at sf (vin 1.30 V, ramp at 0.30 V),
under the 0.08 V floor, because x fell 0.41 V for the 1 V step where alpha at V_QP promised 0.37 V.
The stage's input capacitance falls once x leaves the quiescent point, and alpha for the whole step
is about 0.41. The crossings also put alpha at 0.408 at fs 1.62 V 85 C, over the 0.40 ceiling, and
at 0.360 at sf -20 C. So the capacitor ratio must hold alpha inside 0.35 to 0.40 at V_QP while the
large-signal alpha stays under about 0.40, and the transistors' share of x decides how far apart
the two are. Eleven Cs with fourteen Ca units failed both (0.405 at fs 85 C, a floor of 0.079 V).

Cs is now fourteen units and Ca twenty (1.7 pF in all). On the schematic alpha reads 0.364 (sf
-20 C) to 0.387 (fs 85 C), the floor is 0.098 V at sf, and noise is 0.482 mV at ff 85 C (0.227 mV
sampled, 0.425 mV compare phase). The 34 units fill a 5 by 7 common-centroid array with a dummy
unit at the centre, so both capacitors share one centroid.

Kit device procedures in the layout script
------------------------------------------

The first layout script called the kit's device procedures (``sky130::sky130_fd_pr__nfet_01v8_draw``
and the MIM capacitor's) inside the cell and expected the device where the cursor box was. They
paint at the origin of the edit cell and set a fixed bounding box, so every device landed on the
first one and the cell kept the first device's box. The script now draws each device once, through
one ``device`` procedure, into its own cell at the origin, and places that cell where it belongs.

MIM keep-out on the hold node
-----------------------------

The capacitor rule capm.11 keeps met3 1.34 um from a MIM bottom plate that is not its own, so x
could not run on met3 between the units. Both capacitors' top plates are strapped on met4 inside
the array, and x leaves the array on met3 only past the dummy ring, where the grounded ring stands
between it and the phase lines.

Narrow first-stage fingers
--------------------------

The first cut of the first stage folded its devices into 3 um fingers to fit the cell's height.
Extraction then read V_QP 10 mV higher than the schematic at every corner, the narrow-width shift of
the threshold. With 6 um fingers the extracted quiescent point is within 1 mV of the schematic's
(0.5805 V at tt).

Feedback switch in two units
----------------------------

To match the two half dummies device for device, the feedback switch was drawn once as two units of
the dummies' size. The extracted residual offset's mean rose by 0.1 to 0.2 mV, because the two
units' drain area on x doubled the junction that injects onto x when az opens. The switch is back
to the single device, with the half dummies beside it in the same orientation.

Phase coupling into xfb
-----------------------

Once the coupling bench summed the phase coupling over both names of the hold node, the first stage
read 0.0862 fF against the 0.1 fF row (az to xfb 0.023 fF, az_b to xfb 0.054 fF, az and az_b to x
0.0096 fF). Little of it was wiring. On a copy of the cell with the phase lines and risers cut away
above the gate contacts, az_b still reached xfb with 0.051 fF. It was in the devices' own contacts: the kit's
metal1 over each xfb diffusion contact runs 0.03 um from the gate, and its gate contacts face the
diffusion contacts across 0.17 um. The left half dummy has xfb on both sides, so it took twice the
switch's share.

The xfb contacts of the switch and the left dummy are now on li alone, joined by an li strap below
the devices and taken up to metal2 at the cell edge. The three gates are drawn without the kit's
contacts and contacted 0.66 um above the dummies' diffusion, with a vss strip on li between the
two rows of contacts. The grounded metal3 wall beside the x riser now reaches down past the x line.
The devices, their orientation and their order are unchanged. Each step was extracted with the
same Magic extraction as the coupling_stage1 bench (2026-12-23), and the last one is that bench's
figure:

============================================  ==========
Layout                                        Sum (fF)
============================================  ==========
kit contacts with metal1 on xfb               0.0862
xfb contacts on li                            0.0612
gate contacts raised                          0.0489
vss strip on li between the contacts          0.0381
wall extended past the x line                 0.0350
============================================  ==========

The final figure splits into az to xfb 0.0113 fF, az_b to xfb 0.0186 fF and both phases to x
0.0051 fF. DRC (KLayout and Magic) and LVS pass on the core configuration. The half dummy's extra
coupling had cancelled part of the switch's kick, so the residual offset's mean rose a little. The
offset bench (extracted core, ss, 40 samples, 2026-12-23) reads 0.484 mV at 85 C and 0.529 mV at
-20 C for mean plus 3 sigma, against 0.438 mV and 0.468 mV before, with sigma unchanged at 0.030 mV.

Input pfet over the phase lines
-------------------------------

The first stage is drawn from a size table, with the nfet row to the right of the feedback switch
and the pfet row above both. Drawn for the bounded-current sizes (ten cascode copies of the vbp
diode, 0.42/3.6 each), the input pfet came to sit above the az and az_b lines, and the phase
coupling to x rose from 0.005 to 0.024 fF. Magic counts poly-to-poly sidewall coupling across
several microns, and the phase gates and the input pfet's gates faced each other across the open
area between them. The az line also fringed up onto the pfet's poly. A grounded poly bar between
the two, and a grounded metal2 line over the az line, bring the coupling to x back to 0.005 fF.

On the earlier sizes the same drawing first ran the cascode pfet's drains down to y on metal3
within 1.7 um of the x riser, and x to y read 0.30 fF against 0.15 fF in the hand-drawn cell. The
drains now join in the gap between the rows and come down over the cascode nfet's outer ring edge,
and a vss line on metal3 runs beside the riser. x to y then reads 0.22 fF on the earlier sizes and
0.18 fF on the bounded-current sizes. Each figure is from the coupling_stage1 bench or the same
Magic extraction of the cell (2026-12-23).

The channel keeps the earlier sizes (see "Bounded stage set aside"), drawn by the same table. The
cell is 215.7 um2, DRC and LVS pass on the core configuration, and the hold-node coupling reads
0.0350 fF (coupling_stage1, 2026-12-23).

Attenuation read through the Miller capacitance
-----------------------------------------------

On the extracted core the attenuation row failed, 0.22 to 0.33 at the five corners, though the
capacitors and transistors were those of the schematic. The first_stage bench read alpha as x over
the ramp at 1 kHz, where the stage's gain is in the thousands, and the extracted 0.3 fF from x to y
(wires and the feedback switch's overlap) then adds up to 1.6 pF of Miller capacitance to x. A ramp
step is not seen that way: y is at a rail until the crossing and the stage is past its unity-gain
frequency within nanoseconds. The bench now reads alpha as x over bp at 100 MHz, where the stage's
gain is about ten, and it reads 0.393 extracted against 0.397 on the schematic at ss.

The noise bench reads its own alpha, x over the ramp at 100 kHz, to refer the sampled charge and
the compare-phase noise to the input. At 100 kHz the extracted Miller term still lowers it (0.334 at
ff 85 C against 0.383 from the first_stage bench), so the noise figure of 0.466 mV is an
overestimate. It is left so, since it errs on the safe side of both noise rows.

Decision records cut at a line boundary
---------------------------------------

The first record format held only a level and a frame a line. A read cut between two lines left
well-formed records, and the search refused it only when the cut took the crossing with it. Every
record file now ends with ``end N``, the number of records above it, and the search refuses a file
without it, with a wrong count, or with a record after it (three cases in tests/cases/trip_records).

Logic power against the analog channel
--------------------------------------

After the split into a shared sequencer and scan port and a per-column capture, the stock flow still
reports 61.9 uW at slow for legramp_column alone, more than the analog channel's 48.6 uW. The figure
uses OpenSTA's default switching activity, which overstates inputs that change a few times a
conversion, but the column's 20 flip-flops take enables and not a gated clock, so their clock pins
toggle at 20 MHz through the whole conversion. A gated column clock is the fix for a bank; it is not
built, and the datasheet's power table says so.

Model benches on shared output
------------------------------

The first run of the model's ramp-gate sweep at ss 85 C lost one of its 21 rows. ngspice wrote a
note on stderr into the middle of an echoed row, and the bench counted 20. The model's runner now
starts ngspice through ``stdbuf -oL``, as signoff does for its own decks.

Paths inside included library files
-----------------------------------

The agreement bench's first window conversion never ended. The runner expanded ``$ROOT`` in the
deck but not in benches/lib/conversion.spice, which it included, so d_cosim was given
``$root/build/logic/legramp_cosim.vvp``, found no controller and waited. The runner now copies each
``$ROOT`` include into the deck, expanded, and a run that takes more than 15 minutes fails.

Ramp-gate delay read at 100 kHz
-------------------------------

The gate sweep first read the delay as minus phase over omega at 100 kHz. With a ramp gate near
cut-off the phase there approaches 90 degrees, so no reading can pass 2.5 us, and a gate that lets
bp fall tens of microseconds behind read as 2.5 us. The model then spread the lost codes over many
steps and printed 0.40 and 0.42 LSB at ss and sf for a gate that loses codes. The sweep now reads at 10 kHz, which is
true to several microseconds; the working gate reads the same (0.3 to 7 ns) at both frequencies.

First step timed net of the gate
--------------------------------

The released decision table was first kept net of the line and gate delay at 0.80 V, like the
ramp table. With a slow gate the net times at compare start came out negative and the bench
stopped, although the first step does not wait on the line: at compare start the ramp is already
there, and for the first codes bp barely moves. That table is now kept as measured from compare
start, and the model gives step 0 the whole window.

Decision table of a slow comparator
-----------------------------------

With the overdrives first set at 0.1 to 2.5 mV and 400 ns after the step, a comparator twice as
slow as the design left two or three columns undecided and the bench stopped instead of printing a
DNL. The columns now reach 3.5 mV, which still keeps the step before the crossing below the
threshold, and are timed to 700 ns after the step.

Code 1 and the hot DNL
----------------------

The model's worst code at every corner is code 1, 0.08 to 0.24 LSB at 85 C: the first step starts
from the released quiescent point and needs almost no overdrive, while every later step finds y at
its rail. Hold-node leakage adds almost nothing. The sweep reads -3.7 to +36 pA into x at 85 C over
the whole range of x, because x never falls under 0.1 V and the open switch sees its gate below its
source, so the drift over a full ramp is about 0.2 mV. We tried single slips of the circuit to see
what moves the 85 C DNL, on edited copies of the extracted netlist with the model bench alone, at
ss and sf. A y load of 30 to 100 fF, a first-stage input pfet of half the width, twice the length
or with width and length swapped, standard-threshold pfet cascodes, a standard-threshold input
nfet, a wider NAND1 pull-down and a 10 pF output load all stayed between 0.15 and 0.498 LSB. Each
of them delays the released decision as well, so code 1 narrows at most by the overdrive the ramp
steps need. A feedback switch of low threshold or ten times the width was only swept for leakage:
they changed the current into x at x = 0.1 V by +12 pA and -2 pA at sf 85 C, too little to show.
A ramp gate that stops passing part of the ramp loses codes, and this is the planted fault
tests/faults/ramp_gate_nfet_only.patch. Without its pfet, drawn and extracted, the model reads
0.965 LSB at ss, 0.990 LSB at fs and 0.500 LSB at sf at 85 C (0.303 at tt, 0.081 at ff, where the
1.98 V gate still passes the whole ramp).

Transition shift at the slow corner
-----------------------------------

On transistors the transition into code 155 lies 1.869 mV below its ideal level at ss -20 C, within
the 1.953 mV row but with 0.08 mV left. The model accounts for it as 0.37 mV of threshold and
1.47 mV of overdrive that a step from the rail needs to decide within the 200 ns count. A decision
from the rail only a little slower at ss would make mid-step inputs read the code above.

Per-column power from one flow run
----------------------------------

To split the controller's power between the column and the shared part in one run, the flow was
first tried with hierarchical synthesis (SYNTH_HIERARCHICAL with the three modules kept). Yosys
stopped with "No such module: legramp_column", because the slang front end leaves no module of that
name to keep, and after flat synthesis only the flip-flops keep their module prefix. The flow script
now runs the stock flow a second time on legramp_column alone and prints its power beside the whole
controller's.

Dark column in a bright row
---------------------------

At compare start every column of a bank ties its sampled bottom plate to the shared ramp line, so
the line takes about 0.59 pF times (vin - ramp bottom) from each column at once. On the bank bench
(benches/bank.sp, 16 channels with the extracted core spread over the ten sections of the
specified line, the victim at the far end at the mid-step of code 3, 0.309766 V, the other 15 at
1.25 V, a 16-step window from code 0) the controller as it was, with the ramp started at compare
start, read code 0 instead of 3 at tt and at ss. The line at the far column, against its bottom
level of 0.300 V, ran as follows (2026-12-23; the last two columns come from the runs with the
ramp held, because with the ramp started at compare start the first step lands at 190 ns).

.. list-table::
   :header-rows: 1

   * - corner
     - at compare start
     - peak
     - 50 ns
     - 100 ns
     - 150 ns
     - 200 ns
     - 300 ns
     - back within 0.39 mV
   * - tt
     - 0 mV
     - +526.1 mV
     - +20.74 mV
     - +0.616 mV
     - +0.036 mV
     - +0.010 mV
     - +0.003 mV
     - 106.9 ns
   * - ss
     - 0 mV
     - +480.4 mV
     - +46.69 mV
     - +2.856 mV
     - +0.190 mV
     - +0.021 mV
     - +0.005 mV
     - 136.4 ns

The victim's output, kicked high with the line, fell back 100.8 ns after compare start at tt and
145.7 ns at ss, after the first sample that the latch took (100 ns), so it froze the start count.

Two fixes were measured on the bank bench at tt and ss, both on 2026-12-23.

- Settle interval. The controller raises ramp_start S clocks after compare start, the ramp
  generator holds the line at its bottom level meanwhile, and the latch takes nothing before the
  same blanking after ramp start as before after compare start. With S = 2, 3, 4, 5 and 6 at ss and
  S = 2, 3 and 4 at tt the victim read exactly code 3. The recovery does not depend on S (136.4 ns
  for the line and 145.7 ns for the output at ss in every run).
- Ramp capacitor and reference, on a scratch copy of the sampling network (schematic): the ramp
  reaches x through its own 14 units (Cr = Cs), Ca drops to six units so that the ramp's
  attenuation stays near 0.4, and the ramp gate returns bp to a 0.30 V reference through 200 Ohm
  with 50 pF of decoupling at the bank. With the ramp started at compare start the victim read
  code 3 at tt and ss. The reference rose by 92.1 mV at tt and 84.8 mV at ss and was back within
  0.39 mV after 86.9 ns and 76.6 ns. The line still moved, now downwards, by 21.1 mV at tt 50 ns
  after compare start, because each bright column's x falls by about alpha (vin - vref) and
  couples through Cr, and it was back within 0.39 mV after 115.4 ns at tt and 91.7 ns at ss.
  With 10 pF of decoupling instead the reference rose by 252.5 mV at ss and the victim read
  code 4.

The second fix removes the settle interval's 5 clocks (0.48% of a full conversion), but it still
disturbs the line and the reference for about 90 to 115 ns, it needs a reference pin with tens of
picofarads of decoupling for each segment (10 pF was not enough), it adds a third capacitor, and it
makes the gain of each column Cs/Cr, so that capacitor mismatch becomes a gain error from column to
column. It did not
measure clearly better, and the controller now has the settle interval. S is 5, because the first
stage is to become slower and the slow corner's recovery of 145.7 ns must stay under 60% of
S x 50 ns (58% at S = 5). The datasheet's "Bank" section gives the segment length against S.

With S = 5 the victim of bank_dark_in_bright read exactly code 3 at every corner (signoff sim of the
bank bench, 2026-12-23). The slow corner is the slowest to recover.

.. list-table::
   :header-rows: 1

   * - corner
     - line peak
     - line back within 0.39 mV
     - victim's output back low
   * - tt
     - +526.2 mV
     - 106.9 ns
     - 100.8 ns
   * - ss
     - +480.7 mV
     - 136.4 ns
     - 145.7 ns
   * - ff
     - +533.1 mV
     - 85.6 ns
     - 83.3 ns
   * - fs
     - +493.4 mV
     - 133.3 ns
     - 126.4 ns
   * - sf
     - +515.0 mV
     - 88.3 ns
     - 93.2 ns

A bank run (16 channels, 4.6 us of transient) took 110 to 160 s of CPU on one thread at every
corner, on a machine shared with other simulations.

Neighbours at the slow corner
-----------------------------

On the bank bench with the victim at the mid-step of code 156 (0.907422 V), the other 15 columns at
the mid-step of code 155 and a window from code 148, the victim read 156 at tt but 157 at ss
(2026-12-23). It read 157 at ss with the ramp started at compare start as well, so the settle
interval is not the cause. The same input on one column (convert bench, ss, with 10 mismatch
samples) reads 156. On one column the transition into code 155 already lies 1.87 mV below its
ideal level at ss, against half an LSB (1.953 mV), and the 16 columns on the line slow each ramp
step at the far column, which moves the transition past half an LSB. The fix belongs to the first
stage, which must decide from the rail faster at ss to keep 20% of margin with a loaded line. Until
then the row stood open for ss. Once the controller paired each decision with the count one clock
before its sample (see "Decisions paired one clock early"), the victim read 156 at tt and ss (bank
bench, extracted core, 2026-12-23), and the row holds.

A copy of the bank bench with 32 channels on the same line shows the same limit at the bottom of the
ramp (ss, 2026-12-23). With the victim at the mid-step of code 3 and the other 31 at 1.25 V it read
code 4 with S = 8 and with S = 12, although the line was back within 0.39 mV 228 ns after compare
start and the victim's output 208 ns after it. Its decision came 812.7 ns after ramp start, 213 ns
after the step of code 3 began, which is past that step's count. A copy with 8 channels read code 3
with S = 4 (line back after 89 ns, output after 111 ns).

Decisions paired one clock early
--------------------------------

The controller first paired each decision with the count present at the edge that sampled it, so a
decision had to land within the rest of its own 200 ns count. A ramp step reaches a column through
the line and the ramp gate (8.8 ns and up to 6.8 ns for one column at ss, more at the far end of a
segment), and a first stage at its rail then needs most of a step at the overdrive that a mid-step
input gives. That is why the transition into code 155 lay 1.87 mV below its ideal level at ss, and
why 16 columns on the line pushed the bank's neighbours case past half an LSB.

The controller now pairs a decision with the count one clock before its sample (a third flop in
the Gray pairing), so a decision lands in its own count from 50 ns to 250 ns after the count
changed. On the extracted core with today's first stage (agreement bench, 2026-12-23), the
transition into code 155 moved from -1.87 mV to -0.82 mV at ss. The lead has a lower edge: a
decision within 50 ns of its count change reads the count below. Today's first stage draws 40 uA
at ff and decides a near-full step fast enough to land there, so its transition now lies 0.97 mV
above its ideal level. The model now carries the step that is its own count in the transition's maximum and predicts
+1.02 mV there (0.05 mV from the transistors). A stage bounded to 10 uA decides more slowly at ff,
which keeps its fast decisions away from the lower edge.

Decision stimulus short of the rail
-----------------------------------

With the pairing lead, the model first put the transition into code 155 at +0.34 mV at ss, where
the transistors read -0.82 mV (agreement bench, 2026-12-23). The model's two-step stimulus held the
ramp one step below the crossing level from compare start, and at ss (8.7 uA, gain 5127) 3.5 mV of
overdrive left only 0.4 mV of drive below the threshold for 400 ns. y had not reached its rail when
the crossing step came, so the table's largest overdrives decided within the lead, which a real
ramp, with y at its rail for steps before, does not. The stimulus now holds the ramp four steps
below from compare start and one step below for the last 200 ns. The model then reads -1.40 mV at
ss, within 0.59 mV of the transistors, and +1.02 mV at ff.

First stage bounded by its cascode bias
---------------------------------------

The first stage drew 23.9 uA at tt and 40.1 uA at ff in auto-zero, because its pfet input in strong
inversion set the current from vdd - V_QP. The pfet cascode is now nine copies of one device of the
bias generator's vbp diode (0.42/3.6 each, one device a copy), and the pfet input (8/1.3
low-threshold) sits in triode, so the stage current is about nine times the diode device's 1 uA at
every corner. The nfet input (5.4/0.6 low-threshold, one finger) in weak inversion alone sets V_QP
and gm. The nfet cascode narrowed to 3/1. On the schematic the first_stage bench reads
(2026-12-23):

======  =========  ==========  ======  =====  ======
corner  current    V_QP        alpha   gain   M
======  =========  ==========  ======  =====  ======
tt      7.80 uA    0.562 V     0.389   1129   56.4 mV
ss      6.66 uA    0.605 V     0.393   1223   43.6 mV
ff      8.34 uA    0.513 V     0.386   904    72.5 mV
fs      7.19 uA    0.619 V     0.392   1230   44.6 mV
sf      7.31 uA    0.495 V     0.387   780    60.8 mV
======  =========  ==========  ======  =====  ======

A stage whose pull-up is a current source has only the nfet's gm, so the decision from the rail at
ss set the current, not the power budget. We searched on the code 155 transition at ss (bisection
of window conversions to 0.06 mV, the agreement bench's method, on the schematic; the earlier
design read -1.549 mV that way). The attempts:

- Six diode copies (4.1 uA at ss) with a 4/1 input and a NAND1 pull-up from two series vbp copies:
  the mid-steps of codes 154 and 155 read one code high, so the shift was beyond -1.95 mV. With the
  pull-up's y switch between the copies and vdd, p1 swung 1.6 V through the copies' gate capacitance
  into vbp, and the column decided 0.8 mV early at x.
- Eight copies (5.3 uA at ss): -2.65 mV with a 5.3/1 input and -2.14 mV with 5.9/0.5. The waveforms
  showed vbp held about 2 mV low for a microsecond after compare start and pulled down again as y
  fell, which the copies multiply into extra pull-up current. A 0.5 pF gate capacitor from vbp to vdd
  in the bias generator brought it to -1.82 mV.
- NAND1's vbp copy steered rather than switched: while y is high its current leaves through a pfet
  on vbn, so the copy's drain hardly moves. With eight copies, -1.37 mV, but M was 25 mV at ss. With
  ten copies the shift follows NAND1's current and M: -1.69 mV (0.33 uA, M 52 mV), -1.46 mV
  (0.5 uA), -1.14 mV (1 uA, M under 30 mV), -1.55 mV (1 uA, 2.1/0.6 y input, M 46 mV), -1.27 mV
  (1.5/0.6, M 26 mV) and -1.41 mV with a 1.8/0.6 input (M 36.6 mV), at 23.7 uW at tt.
- That last design read 371 ns of auto-zero settling at ss against the 400 ns limit, because the
  decoupling capacitor slows vbp's recovery. A 4/4 capacitor gave 194 ns but -1.59 mV. A second diode
  device at 1 uA (2 uA into vbp) halves vbp's impedance: 191 ns and -1.05 mV with ten copies, at
  27.5 uW. Nine copies with the 2/0.6 y input are kept: -1.18 mV and 199 ns at ss.

The power budget of 20 uW at tt is missed. The bias generator now draws 5 uA with its 2 uA input,
NAND1's steered copy 1 uA at every phase, and the stage its 7.8 uA in auto-zero and after the
decision, so the figure is set by what the slow corner's decision needs. The convert bench reads
26.1 uW at tt, vin 0.80 V (schematic, 2026-12-23).

The doubled diode slowed the bias start-up: the startup bench reads 4.5 us at sf and 4.4 us at ss
(schematic) against the 5 us limit, where the earlier bias read 3.4 us; the decoupling capacitor's
size barely moves it (4.46 us with a 5/5 capacitor). The rail bench at tt (schematic) reads a column
current of 5.95 uA with the ramp 0.5 V below the input, 13.7 uA at the trip and 13.3 uA 0.5 V above,
and a trip shift of +1.07 mV per mV of ground step and -0.063 mV per mV of supply step.

The kept sizes fail the noise rows. The noise bench reads 0.859 mV at ff 85 C and 0.828 mV at ss
85 C on the schematic (0.314 mV sampled, 0.799 mV compare phase at ff), against 0.6 mV and the
project's 0.54 mV. The bench refers the y noise through the stage as an integrator and averages it
over the time y takes to move 30 mV at half an LSB, so the compare-phase term scales as the square
root of kT over the y capacitance. The bounded stage decides fast because y is light (about 15 fF
against about 60 fF before), and the same lightness doubles this term. Holding it under the rows
needs roughly the old y capacitance, and the slow corner's transition shift then needs roughly the
old gm, which in weak inversion is about 15 uA, over the 10 uA budget. This conflict is open.

Noise of the bounded stage
--------------------------

On the extracted core the bounded stage read 0.744 to 0.804 mV of input noise at 85 C (0.349 mV
sampled and 0.724 mV compare phase at ff), against 0.6 mV and the project's 0.54 mV (noise bench,
2026-12-23). Two causes were found.

- The compare-phase term goes as the square root of kT over the y capacitance, whatever the stage
  current, and y had been made light so that a decision from the rail would fit its count. With the
  pairing lead the decision has a clock more, so y now carries a 42 fF MIM load in the gain block.
  That brought the compare-phase term to 0.504 mV at ff, but it lengthened the decision at 2 mV to
  93.5 ns at sf.
- The sampled term had risen from 0.245 to 0.345 mV at ff. Two thirds of its variance lay between
  100 kHz and 10 MHz, where the nine cascode copies of each column mirror the noise that the bias
  generator's weak-inversion nfet mirror puts on vbp through the diode's small gm. The vbp
  decoupling grew from 0.5 pF to about 2 pF (a 16/16 pfet gate), which took the sampled term to
  0.288 mV and the compare-phase term to 0.404 mV at ff (0.496 mV in all), and brought the decision
  at sf back to 73.0 ns, because vbp now moves less while y falls. The bias start-up reads 4.64 us at
  sf against 5 us, where 0.5 pF read 4.5 us.

Bounded stage set aside
-----------------------

With the 42 fF load on y and 2 pF on vbp the bounded stage met both noise rows (0.496 mV at ff 85 C)
and the decision time (73.0 ns at sf), but every mid-step input then read one code high at tt, ss,
ff and fs (codes 14, 157 and 245 for 13, 156 and 244), and vin 0.35 V read 14 for 13 at every
corner (convert bench, extracted core, 2026-12-23). The transition had moved 0.5 to 0.8 LSB below
its ideal level even at ff, because a decision from the rail at half an LSB now needs several
hundred nanoseconds. The two figures pull
against each other at a bounded current. The compare-phase noise goes as the square root of kT over
the y capacitance, and the time a decision from the rail takes goes as that capacitance over gm,
which in weak inversion is the stage current over n Ut. Meeting both needs about the old stage's
gm at the slow corner (8.7 uA at ss -20 C, 14.9 to 40.1 uA at the other corners), while the plan bounds
the current to 10 uA at every corner.

After these five designs (eight, ten and nine cascode copies, then the y load, then the vbp
decoupling), the channel keeps the stage, bias generator and gain stages that met every row, with
the pairing lead. The rows stage1_current and supply_power_budget stay open in signoff/pending with
the kept design's figures, and the bounded stage's best figures are given there too. What would
close them is a stage whose y swings less between its rail and NAND1's threshold (a clamp above
V_QP), so that a heavier y still decides from the rail within a count.

Supply step past the rail bench's ramp
--------------------------------------

The rail bench first ran its slow ramp from 3 mV below the input. At ss, fs and sf a -10 mV supply
step after auto-zero moves the trip about 4 mV down, so that column had decided before the ramp
moved, and the bench read the ramp's starting level as its trip (a floor of 0.405 mV per mV at ss
where the trip gives 0.416). The ramp now starts 8 mV below the input, and a trip found before the
ramp moves stops the run (rail bench, extracted core, 2026-12-23).

Unknown-output watch in Icarus
------------------------------

Once the Gray pairing gained its third flop, the controller's Icarus bench counted unknown outputs
after reset, though each output printed known at those edges. Icarus 13 found the inline
concatenation of the outputs unknown where every part of it was known. The watch now reads one wire
assigned from that concatenation, as the reset test already did, and the bench passes (31 checks,
``make -C logic test``, 2026-12-23).

Shared bias lines in a bank
---------------------------

The first bank of strips shared one bias generator, so the sixteen first stages' cascode gates hung
on two bank-wide lines (vbn and vbp) fed by the generator's 1 uA branches. With every column at the
victim's input (the kickback bench's same-step case) the far-end victim never decided in its own
step. At compare start the sixteen y nodes swing together and kick vbn up by 89 mV and vbp by
122 mV through the cascodes' gate overlap, and the lines take microseconds to recover through the
generator's high impedance. As the ramp then nears the columns' inputs, their currents rise together
and pull vbp 56 mV down, which shifts every trip in the bank with the image (kickback bench,
schematic, tt, 2026-12-23). An 8 pF decoupling capacitor on each line was tried as well, but at
1 uA it stretches the generator's start-up far past the bench's 3 us, so that run showed no settled
state and the approach was not pursued.

Each column therefore keeps its own bias generator, fed by its own 2 uA, and vbn and vbp stay inside
the column. A bank distributes the bias as one current per column, and a column's current input
sees only its own diode. With per-column bias the same case moves the victim's transition by
0.036 mV (kickback bench, schematic, tt, 2026-12-23).

Strip leaves and the bank
-------------------------

The test mux, the phase inverters and the gain stage are drawn as 20 um leaves of the column strip
(9.4, 9.0 and 13.2 um tall), each device in its own guard ring with the n row on the vss rail and
the p row under the vdd rail. Three faults were met on the way.

- The test mux first failed LVS with 8 nets against 7. The signal and test pfets were joined to
  each other on metal1 but not to the nfets, so vs had a second piece on the pfet row. vs now runs
  on metal2 from the pfet row down to the nfet row and on to its pin.
- A via stack placed on an nfet's gate pad overhung the pad by 0.045 um and came within 0.115 um of
  the device's drain strips (met1.2). The stack now starts 0.02 um above the pad's lower edge.
  A metal1 line 0.3 um wide beside a 0.32 um via pad left a notch under 0.14 um, so metal1 lines
  are drawn as wide as the pads.
- The bank found no ramp bar in the sampling network, because Magic renames a cell that is saved
  to another folder, and a later load by the old name then opens an empty cell. The strip now
  saves each leaf under its own name inside build/layout before it reads the leaf's labels.

With the sampling network drawn as a strip leaf and the first stage not yet adapted, the 16-column
bank (324 x 195.8 um) passed DRC in 16.5 s and extraction in 8.4 s, and its LVS ran in 8.3 s
(legramp_bank configuration, --only drc,lvs,pex, 2026-12-23). LVS failed only on the nets that the
first stage must carry across the strip (vbn, vbp, az, az_b and the vdd and vss straps).

The az riser beside the input pfet
----------------------------------

Once the first stage was placed in the strip, az and az_b leave it on metal2 risers at its right,
and the az riser runs up beside the input pfet over its whole height. The first extraction read
0.059 fF from az to x in the stage and 0.096 fF on the hold node in all, against the 0.1 fF of the
coupling_stage1_x row. Shortening the riser showed the coupling along the pfet, and metal1 over the
pfet's ring did not lower it. A vss wall on metal2 between the pfet and the riser, off the grounded
line that caps the az line, brings az to x down to 0.004 fF and the row to 0.042 fF (coupling_stage1,
extracted, 2026-12-23).

cmp joins beside the end columns
--------------------------------

cmp lies in two leaves of the strip (the phase inverters and the gain stage), and the bank joins the
two buses with a metal3 post beyond each end column. With the posts 1 um off the strips the far-end
column's hold node took 0.082 fF from cmp, and the phase nets summed 0.135 fF on it against the
0.1 fF limit (coupling_bank, 2026-12-23). The posts now stand 5 um off the end columns, and the sum
is 0.070 fF.

Neighbour's bottom plate beside the hold node
---------------------------------------------

In the extracted bank the far-end column's hold node sees 0.555 fF from its neighbour's bottom plate
(bp), along the two capacitor columns that face each other across the strip edge. That plate
follows the neighbour's input through sampling and the ramp in compare, so it adds a fraction
0.555 fF / 0.7 pF, about 8e-4, of the difference of the two inputs to the victim's trip: 0.74 mV
for a dark column beside a full-scale one, which the dark-in-bright row absorbs within its half LSB
(coupling_bank, 2026-12-23). A grounded metal4 wall along each strip edge over the capacitor columns
would cut it. It is now drawn along the strip's right edge (see "Neighbour's bottom plate behind a
wall").

Decision time on the drawn strip
--------------------------------

With every leaf of the strip extracted, the decision at 2 mV of overdrive takes 90.4 ns at ss,
against 42.0 ns for the two-cell core with the other blocks on their schematics and estimated wire
loads (decision bench, clean-clone CI runs of 2026-12-23). The row's limit is 100 ns, so it keeps
only 9.6% margin. The extracted load on y grew from 6.8 fF in the first stage plus a 3 fF estimate
to 8.9 fF in the first stage, 2.2 fF in the bias generator that y passes through and 4.1 fF in the
gain stage, and the x-to-y coupling is 0.24 fF against 0.22 fF. Neither accounts for a doubling at
every corner. 10 fF added on vbn and on vbp changed the decision time by nothing (decision bench,
ss, 2026-12-23), so the column's bias lines are not the cause. The cause was found later with the leaf swap: az
coupled 0.786 fF onto bp in the sampling leaf (see "Phase coupling onto the sampled bottom plate").

Bias generator leaf
-------------------

The first drawing of the column's bias generator had seven DRC errors. The kit's guard rings reach
about 0.29 um past the outline that their draw procedure reports, so rings placed by that outline
came within 0.07 um of each other (diff/tap.3). A metal3 pad of one via was under the minimum area,
and two metal3 routes with via pads left a notch under 0.3 um. The devices now sit 0.3 um further
apart and the long bottom device has a row of its own, the pad is enlarged, and the notched route is
one bar. Magic's via3 must be drawn 0.32 um square, the cut with its enclosure, which the first
stage's metal4 risers met as a via3.1 error until they were.

Planted faults on the drawn strip
---------------------------------

Once every leaf was simulated extracted, two planted faults stopped being caught (clean-clone CI
run, 2026-12-23). The NAND1 fault patched only the schematic, which no bench simulates any more,
so it now changes the drawing and the schematic alike. The Gray-order fault made the activity
conversion stop with a fatal error, which voided the logic bench instead of failing it. The
activity bench now prints a wrong code as one more bench_failures figure and removes its dump, so
the flow cannot use it. All three faults were caught in the next run.

Kickback window at the slow corner
----------------------------------

The kickback bench first ended each run 200 ns after the victim's step. At ss the far-end victim of
the drawn bank flips later than that, which the controller's pairing lead still reads as the same
code, so all three runs found no flip and the row gave no value (clean-clone CI run, 2026-12-23).
The runs now cover two steps. The bench then read 0.0026 mV at ss and 0.0020 mV at tt
(``signoff sim``, kickback bench, 2026-12-23).

End dummies of the bank
-----------------------

Each inner column's outer capacitor units face a neighbour's units across the strip edge, while the
two end columns faced the bank's edge. The bank now has a column of nineteen 5 um MIM units beyond
each end column, at the rows of the sampling network and where the missing neighbour's facing column
would stand (8.01 um left of column 0 and 3.93 um right of column 15's strip edge, as device
centres). Both plates of every unit are on vss, through a metal2 line down to the vss bar. The
procedure probes the sampling network for each unit it mirrors and stops the layout if a row has
moved.

The cmp joins stood 5 um off the end columns, where the dummies now go, so the posts moved to 14 um,
beyond the dummies. The bank grew from 332 to 348 um wide. The phase nets now sum 0.053 fF on the
far-end column's hold node, against 0.070 fF before (coupling_bank, extracted, 2026-12-23), and the
bank passes DRC (28 s) and LVS (8 s) in the legramp_bank configuration (--only drc,lvs, 2026-12-23).
With the dummies the bank bench still reads code 3 in a bright row at every corner and code 156
beside its neighbours at tt and ss. The far column's output is back low after 97.6 ns at tt,
141.0 ns at ss, 80.4 ns at ff, 122.2 ns at fs and 90.3 ns at sf (``signoff sim`` of the bank
bench, 2026-12-23, 271 s on two cores).

Segment length on the drawn strip
---------------------------------

The segment lengths that the datasheet offered beyond 16 columns came from copies of the bank bench
made with the two-cell core, before decisions were paired one clock early. The segments sweep
(``make segments``, sweeps/legramp_segments.toml) now runs the bank bench with its sixteen columns
replaced by 8 or 32 drawn strips, spread evenly over the ten sections of the specified line with
the victim at the far end. Each strip's six leaves are extracted and joined by the strip's
schematic. The strips stand apart, so the coupling between neighbours that the drawn bank extracts
is left out (0.56 fF on the victim's hold node, see "Neighbour's bottom plate beside the hold
node"). The phase lines keep the bank bench's one buf_8 each at 32 columns too.

The sweep ran at ss with today's controller (S = 5) on 2026-12-23 and took 199 s of wall time on
two cores. The 16-column figures are the drawn bank's (bank bench, ``signoff sim``, ss, with its
end dummies, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - columns
     - dark in bright, code (ideal 3)
     - neighbours, code (ideal 156)
     - line peak
     - line back within 0.39 mV
     - far column's output back low
     - recovery in the 250 ns interval
   * - 8
     - 3
     - 156
     - +336.7 mV
     - 88.1 ns
     - 109.9 ns
     - 44%
   * - 16
     - 3
     - 156
     - +478.1 mV
     - 135.0 ns
     - 141.0 ns
     - 56%
   * - 32
     - 3
     - 156
     - +632.5 mV
     - 225.6 ns
     - 206.1 ns
     - 90%

Every length reads both codes exactly. The 32-column segment misses the 60% rule, because its line
needs 225.6 ns, and the rule asks for S = 8 there, which was not run. The earlier copy with 32
columns read code 4 for 3 with its decision 213 ns after its step, before the controller paired
decisions one clock early; the decision time was not printed in this sweep. In the neighbours case the
line at 32 columns moves by 17.4 mV and is back after 141.5 ns, inside the interval.

Transitions along a segment
---------------------------

The line delays each ramp step more at the far end of a segment than at the near end, so columns at
one input decide at different times along it, and with the pairing lead's 50 ns lower edge it was
estimated that the transition shift at ff might run from about +1.1 mV near the driver to +0.1 mV
at the far end. The transitions sweep (``make transitions``, benches/transition.py on the drawn
bank with its end dummies, 2026-12-23) measures it instead. Every column sits at the mid-step of
code 156, and one run gives the flip times of column 0 (on the first section node) and column 15
(at the far end). A second run with every input 0.39 mV higher gives each column's flip-time slope,
and the far column's slope turns the difference of the two flip times into millivolts of input.

.. list-table::
   :header-rows: 1

   * - corner
     - near flip
     - far flip
     - near slope
     - far slope
     - far transition against near
   * - tt
     - 114.8 ns
     - 130.4 ns
     - 61.5 ns/mV
     - 63.1 ns/mV
     - -0.246 mV
   * - ss
     - 203.0 ns
     - 222.5 ns
     - 69.3 ns/mV
     - 57.6 ns/mV
     - -0.337 mV
   * - ff
     - 121.4 ns
     - 133.3 ns
     - 79.5 ns/mV
     - 80.3 ns/mV
     - -0.148 mV

A second point puts every column a quarter LSB above the transition into code 156, where the step's
overdrive is largest and the decision comes soonest, at ff only.

.. list-table::
   :header-rows: 1

   * - corner
     - near flip
     - far flip
     - near slope
     - far slope
     - far transition against near
   * - ff, quarter LSB above the transition
     - 72.4 ns
     - 83.9 ns
     - 43.0 ns/mV
     - 43.2 ns/mV
     - -0.267 mV

The far column flips 12 to 19 ns after the near one, and its transition lies 0.15 to 0.34 mV below
the near column's, the most at ss. The spread is a step of the same size at every segment boundary,
under 0.1 LSB. The count that code 156 is paired with spans 60 to 260 ns after the eighth edge at the
ramp source (the controller's 50 ns lead, and the ramp's first edge 190 ns after ramp start), so
every flip measured lies in it. The nearest to an edge are the near column's fast decision at ff,
12.4 ns above the lower edge, and the far column at ss, 37.5 ns below the upper one. The estimate's
1 mV spread at ff did not appear. The sweep took 221 s of wall time on two cores (one corner at a
time, its two runs together), about 8 minutes of simulation in all, more than CI can absorb in two
minutes, so it runs outside CI.

Settle interval over the first window
-------------------------------------

The settle interval's rule (the line at the far column back within 0.39 mV and the far column's
output back low, both under 60% of the 250 ns interval at ss) was set with the bright columns at
1.25 V and the victim at code 3. The settle sweep (``make settle``, sweeps/legramp_settle.toml)
runs the bank bench on the drawn 16-column bank with its end dummies at ss at fixed points: the
victim at the mid-step of every code from 0 to 15 of a window from code 0 with the other 15 columns
at 1.30 V, and the victim at the mid-step of code 1 with them at its own input, 0.55, 0.80 and
1.05 V. The 20 runs took 604 s of wall time on two cores (2026-12-23).

.. list-table::
   :header-rows: 1

   * - victim's code
     - other columns
     - line peak
     - line back within 0.39 mV
     - output back low
     - code read
   * - 0
     - 1.30 V
     - +493.0 mV
     - 136.2 ns
     - stays high (decides)
     - 0
   * - 1
     - 1.30 V
     - +493.3 mV
     - 136.3 ns
     - 257.4 ns
     - 1
   * - 2
     - 1.30 V
     - +493.8 mV
     - 136.3 ns
     - 172.5 ns
     - 2
   * - 3
     - 1.30 V
     - +493.9 mV
     - 136.1 ns
     - 142.0 ns
     - 3
   * - 4
     - 1.30 V
     - +494.0 mV
     - 136.2 ns
     - 125.1 ns
     - 4
   * - 8
     - 1.30 V
     - +494.2 mV
     - 136.0 ns
     - 93.7 ns
     - 8
   * - 15
     - 1.30 V
     - +496.0 mV
     - 136.2 ns
     - 72.0 ns
     - 15
   * - 1
     - 1.05 V
     - +402.5 mV
     - 130.7 ns
     - 258.9 ns
     - 1
   * - 1
     - 0.80 V
     - +275.0 mV
     - 123.6 ns
     - 258.4 ns
     - 1
   * - 1
     - 0.55 V
     - +139.6 mV
     - 111.8 ns
     - 253.3 ns
     - 1
   * - 1
     - 0.301953 V (own input)
     - +3.2 mV
     - 41.0 ns
     - not kicked high
     - 1

The codes not listed (5 to 7 and 9 to 14) fall in between, with the line back after 136.0 to
136.2 ns and the output after 113.7 ns (code 5) down to 74.2 ns (code 14). Every run read exactly
its ideal code.

The line's part of the rule holds everywhere. Its worst is 136.3 ns (55% of the interval), with the
bright columns at 1.30 V, and the victim's code makes no difference to it. The output's part fails
at codes 1 and 2. The worst case is the victim at the mid-step of code 1 with the other columns at
1.05 V, whose output is back low 258.9 ns after compare start (104% of the interval, 9 ns after ramp
start), with the line back after 130.7 ns. At code 2 it takes 172.5 ns (69%).

The cause is the victim's own overdrive, not the size of the kick. A victim half an LSB above the
bottom level holds x only about 0.76 mV (alpha times 1.95 mV) from its trip once the
line is back, and the kick has driven its first stage to the other rail, so it returns at the pace
of a decision at that overdrive. Its output time hardly changes from a 140 mV kick to a 493 mV one
(253 to 259 ns), and without a kick it never rises. The output still falls before the latch's first
sample, 100 ns after ramp start (350 ns after compare start), so no code was wrong; the margin left
there at code 1 is 91 ns at ss.

The controller was not changed. The rule at codes 1 and 2 would ask for S = 9 (the output's time
under 60% of S x 50 ns). Alternatively the rule could be stated against the latch's first sample
rather than the interval, or the first stage made to leave the rail faster at a small overdrive.
The miss is listed in signoff/pending as settle_rule_dark_codes.

The sweep was run again once az, the n1 wiring and both transmission gates had been redrawn around
bp (``make settle``, 2026-12-23, 776 s on two cores). The line still recovers in 136.8 to 137.1 ns
at every dark code and in 131.4 ns with the others at 1.05 V, but the victim at code 1 now returns
low after 292.2 ns with the others at 1.30 V (286.1 ns at 1.05 V), code 2 after 180.3 ns and code 3
after 146.1 ns, just under the 150 ns of the rule. The victim decides slower from the far rail at
half an LSB now that the phase nets no longer pull bp at compare start. Every code still reads
exactly, and the code 1 output falls 58 ns before the latch's first sample. The code 0 point reads
437.3 ns, which is the end of the bench's window for a victim that stays high, and is no recovery.

Phase coupling onto the sampled bottom plate
--------------------------------------------

With every leaf of the strip extracted, the decision at 2 mV took 90.4 ns at ss, and the sampling
network alone extracted took 76.9 ns against 37.5 ns with every leaf on its schematic (leaf swap
below). The extracted sampling network held 0.786 fF from az to bp. The az pin came down the
device row 0.43 um from the ramp gate's bp ear, and the az line then ran the length of the
capacitor columns 0.43 um from the edge of their bottom plates. The coupling rows read the phase
nets onto x only, so none of them saw it.

A phase edge on bp matters twice. When az falls, x is held while bp is pulled down, and bp's
return to vin through the input gate is carried onto x as offset (see "Mean offset on the drawn
strip"). When smp falls, bp moves again after x is held, so x sits off V_QP by alpha times that
step at compare start, and y starts A times further away from NAND1's threshold. At ss the first
stage then decides from 0.650 V on y against V_QP at 0.581 V. smp and smp_b pull bp in opposite
directions, so only their difference counts. On the decision bench at ss, with one capacitor
deleted at a time from the extracted netlist of the sampling network, removing smp to bp took the
decision from 62.8 to 53.6 ns, removing smp_b to bp took it to 70.0 ns, and removing az to bp
(0.130 fF at that step) took it to 57.4 ns.

The coupling bench now sums every phase net onto bp as well as onto x, and the coupling_sample_bp
row holds the sum to 0.1 fF. The steps, each extracted with the coupling_sample bench's Magic
extraction and timed on the decision bench at ss with every leaf extracted:

===================================================  =========  ==========  =========  ========
Layout                                               az to bp   az_b to bp  Sum (fF)   Decision
===================================================  =========  ==========  =========  ========
as drawn                                             0.786      0.028       1.206      90.4 ns
az over az_b at its pin, then its own line at right  0.569      0.065       1.025      80.2 ns
right column's vss line widened past the plate edge  0.130      0.028       0.549      63.6 ns
vss walls joined past the top plates, metal3 piece   0.006      0.024       0.421      57.6 ns
vdd wall between the smp pin and the input gate      0.006      0.024       0.406      56.6 ns
===================================================  =========  ==========  =========  ========

The last two rows include the gain stage of "n1 in the gain stage". Running az on metal1 under the
lid, below the plates' level, read 0.500 fF from az to bp and was dropped. The remaining
0.376 fF is smp 0.123, smp_b 0.109, cmp 0.065 and cmp_b 0.079 fF. On a copy with the smp line cut
beside the input gate, 0.098 fF stayed on the gate's side, so most of it lies in the two
transmission gates' own contacts, where each gate pad faces a bp diffusion contact. Both gates
were then redrawn around bp, which meets the row (see "Transmission gates around bp").

The decision bench then reads, with every leaf extracted:

======  ==========  ==========
corner  before      after
======  ==========  ==========
tt      45.9 ns     31.9 ns
ss      90.4 ns     56.6 ns
ff      62.7 ns     51.2 ns
fs      51.1 ns     24.9 ns
sf      70.3 ns     55.8 ns
======  ==========  ==========

The decision_time_budget row holds the plan's 60 ns at every corner at vin 0.80 V, the only input
its bench runs. DRC (KLayout and Magic) and LVS of every leaf pass on the core configuration, and
the strip stays 20 um wide.

n1 in the gain stage
--------------------

n1 is NAND1's output, pulled up by two series 0.42/2 pfets gated by y near threshold. In the first
drawing it crossed the gap between the device rows three times: from the cmp nfet's drain up to a
metal2 line between the rows, from the cmp pfet's drain down to it, and on NAND2's gate line. The
first rise ran 0.6 um beside the cmp gate line for 5.4 um, and n2 came down 0.6 um from NAND2's
gate line on both sides. The extracted leaf held 3.91 fF on n1 (0.81 fF to n2, 0.55 fF to cmp,
1.15 fF to vss, 0.89 fF to vdd).

n1 now crosses only on NAND2's gate line, with a metal2 hop to it from the pfet row and a metal3
hop from the nfet row, and n2 crosses on its own metal2 line 1.2 um right of that gate line. n1
reads 3.26 fF (0.31 fF to n2, 0.43 fF to cmp), and the decision bench at ss moved from 63.6 to
62.8 ns (every leaf extracted), a smaller gain than the wiring suggested. With one net's
capacitors deleted at a time from the extracted leaf, the decision at ss read 59.4 ns without
n1's, 59.0 ns without y's, 60.8 ns without m1's (the node between NAND1's two nfets, 2.1 fF, which
n1 charges through the cmp nfet) and 61.1 ns without n2's, against 62.8 ns. The wiring of the leaf
is spread over its nodes, and no one of them sets the time. NAND1's devices were not resized, so
nand1_threshold and nand1_margin hold as before.

Leaf swap
---------

``make leaf-swap BENCH=decision CORNER=ss`` runs one bench at one corner with every leaf extracted,
with every leaf on its schematic, and with each leaf alone extracted, and prints a table (FIGURE,
AT and SAMPLES select the figure, a parameter and mismatch runs). Each leaf's layout in
signoff/legramp.toml is a variable, and an empty one puts that leaf back on its schematic.
The decision bench at ss, before and after the changes above:

=================  ==========  ==========
leaf extracted     before      after
=================  ==========  ==========
every leaf         90.4 ns     56.6 ns
none               37.5 ns     37.5 ns
legramp_testmux    37.7 ns     37.7 ns
legramp_phases     45.3 ns     45.3 ns
legramp_sample     76.9 ns     42.6 ns
legramp_stage1     40.5 ns     40.5 ns
legramp_bias       38.5 ns     38.5 ns
legramp_gain       47.7 ns     46.8 ns
=================  ==========  ==========

The phase inverters alone still add 7.8 ns and the gain stage 9.4 ns.

Mean offset on the drawn strip
------------------------------

The mean offset at ss -20 C read 0.675 mV with every leaf of the strip extracted, against 0.424 mV
with every leaf on its schematic. The leaf swap on the offset bench (ss, -20 C, 40 samples, means
of the 40 runs) found the rise in the sampling network alone:

=================  ==========  ==========
leaf extracted     before      after
=================  ==========  ==========
every leaf         0.675 mV    0.403 mV
none               0.424 mV    0.424 mV
legramp_testmux    0.424 mV    0.424 mV
legramp_phases     0.433 mV    0.433 mV
legramp_sample     0.678 mV    0.398 mV
legramp_stage1     0.397 mV    0.397 mV
legramp_bias       0.436 mV    not run
legramp_gain       0.453 mV    not run
=================  ==========  ==========

The "after" column was run before the metal4 wall of the next section, and the swap was stopped
after six cases. The cause was the az coupling to bp of "Phase coupling onto the sampled bottom
plate". az falls while smp still conducts, and by charge sharing 0.786 fF against about 0.83 pF on
bp pulls it down by about 1.5 mV as the feedback switch opens. bp then returns to vin through the input gate while x is held, and
that return stays on x as offset. With az on its own line behind the walls and the metal4 wall
drawn, the offset bench (every leaf extracted, ss, 40 samples) reads:

======  =============================  =============================
temp    before: mean, sigma, worst     after: mean, sigma, worst
======  =============================  =============================
-20 C   0.675, 0.043, 0.805 mV         0.403, 0.027, 0.483 mV
85 C    0.570, 0.030, 0.660 mV         0.389, 0.031, 0.482 mV
======  =============================  =============================

Worst is the absolute mean plus 3 sigma, which the offset_budget row holds to 0.5 mV. The rest of
the mean is the strip's own: every leaf on its schematic reads 0.424 mV at -20 C.

Neighbour's bottom plate behind a wall
--------------------------------------

A vss wall on metal4, 0.3 um wide, now runs along the right edge of the sampling network over the
capacitor columns, inside the strip's 0.5 um side margin, and joins the vss lid over the az channel
at the top dummies. The strips of a bank are placed unmirrored, so each edge between two columns
has one wall. The coupling_bank bench on the drawn bank reads no extracted capacitance left between
the far-end column's hold node and its neighbour, against 0.562 fF before (0.555 fF of it from the
neighbour's bp), and 0.066 fF from the phase nets to the hold node, against 0.068 fF. The hold
node gains 1.7 fF to vss. The sampling network's outline grows from 18.9 to 19.0 um, and the strip
stays 20 um wide (strip_size bench). DRC and LVS of the bank pass on the bank configuration.

First stage with a gated y load
-------------------------------

A bounded stage must meet two figures that pull against each other. The compare-phase noise goes as
the square root of kT over the y capacitance at the quiescent point, and a decision from the rail
goes as the y capacitance over gm. We kept the bounded stage of "First stage bounded by its cascode
bias" (triode pfet input on x, copies of the bias generator's vbp diode as the current source, a
5.4/0.6 low-threshold nfet input in weak inversion) and made y heavy only near the trip. A short
nfet joins a MIM load to y, and its gate sits on a per-column reference. While y rises towards its
rail the switch carries the load up to its own threshold and then leaves it behind. Once y falls
back within about 0.2 V of V_QP the switch joins the load again, so the approach to NAND1's
threshold and the .noise operating point see the whole load. The load draws no DC current, adds no
offset and does not lower the gain. That is why it was tried before the clamp, which would have
needed its current at the trip held to a few nA, its release in auto-zero and a cap on its held
current.

The reference is a long copy of the vbp diode feeding two diodes in series: a low-threshold nfet of
the stage input's kind near its current density, which sits 9 to 18 mV under V_QP, and above it an
nfet of the switch's kind and length at eight times the switch's current density. The switch's
gate then sits at V_QP plus its own threshold plus about 50 mV, and the switch is firmly on at V_QP.

Attempts
~~~~~~~~

All on the schematic with ``signoff sim --schematic``, unless marked extracted. The bias generator
had the doubled vbp diode and about 2 pF of vbp decoupling of the earlier bounded stage, and the
gain stage was the landed one.

- A pfet varactor from y to a diode-stack reference. Its capacitance changed only from 28 fF at
  y = 0.5 V to 15 fF at 0.9 V at tt (an AC sweep of the stage with y forced), because the inversion
  charge grows slowly in weak inversion. Its reference moved 0.22 V between tt and ss where V_QP
  moved 0.04 V. It was dropped.
- Nine copies and a 0.42/0.5 switch onto a 42 fF MIM. The y capacitance read 51 fF at 0.5 V, 13 fF
  at 0.7 V and 7.5 fF at 0.9 V at tt. Noise 0.423 mV at ff 85 C, but 88.3 ns of decision time at
  2 mV at ss. A 3.4 um MIM gave 37.4, 72.9, 4.1, 35.7 and 69.7 ns at tt, ss, ff, fs and sf with
  0.436 to 0.453 mV of noise.
- Ten copies (7.40 to 9.42 uA, M 36.6 to 91.0 mV) and a 2.8 um MIM. At ss the transition into code
  155 lay -0.954 mV from its ideal level (agreement bench) and the mid-steps of codes 13, 156 and 244
  converted exactly (convert bench). At ff the agreement bench stopped, because from compare start
  the columns at 1.0 mV of overdrive and above read out high within 0.24 ns and never low again.
  The decision waveform showed why. When cmp rises, n1 falls by 1 V and its pfet pair on y kicks y
  down 50 mV at once, and the weak switch (c lagging y by 50 mV for 5 ns) left only y's own 8 fF to
  take the kick, against an M of 37 mV. The switch is now 4/0.15 with the reference above, and the
  same case took 1 ns to spread the kick onto the load. The agreement bench then read -1.396 mV at
  ff (model within 0.573 mV).
- The same with a 2 um MIM (about 9.5 fF): 34.9, 64.3, 9.9, 31.3 and 63.1 ns of decision time and
  0.461 to 0.485 mV of noise at 85 C over the five corners. The ss and sf figures stay over the
  plan's 60 ns because y must fall about 105 mV there, M of 88 to 91 mV plus what NAND1's weak
  pull-up needs. M runs from 37 mV at ff to 91 mV at sf, since NAND1's pull-up is a
  strong-inversion pfet pair that follows vdd while this stage's current is set by the bias.
- Without the vbp decoupling and the second diode the noise bench read 0.71 to 0.76 mV at 85 C
  (ss, sf, ff), so both stay.

Drawn and extracted
~~~~~~~~~~~~~~~~~~~

The stage leaf was drawn from its size table with ten copies in rows of two beside an 8 um triode
pfet of one finger. With L = 1.3 the frame was 13.15 um wide, 0.15 um more than leaves room for the
vbn riser, and a narrower gap between the pfet rings broke the tap spacing rule, so the triode pfet
became 8/1. Its gate hop on metal2 then met a cascode source line (met2.2) and moved to metal3. The
y load and its reference went into the bias leaf, which y already crosses, and the leaf grew to
39.8 um for the second diode, the 16/16 decoupling pfet with the MIM over it, the switch and the
reference. The MIM was first drawn after the other devices, and the selection that moved it from
the origin took the rails and the input mirror with it, so it is now drawn first. The bank's DRC
then found the bias leaf's nwell 1.0 um from its neighbour's (nwell.2a), so it stops 0.64 um inside
each side edge. Both leaves passed DRC, LVS and extraction in the core and bank configurations, and
the strip stayed 20 um wide (strip_size bench, 229.4 um tall).

Extracted, the stage drew 7.60 to 9.38 uA and the supply power was 25.4 uW at tt (convert bench,
vin 0.80 V), but several rows failed.

======  =======  =====  =======  ========  ========
corner  current  gain   M        decision  noise
======  =======  =====  =======  ========  ========
tt      8.80 uA  1034   61.9 mV  70.3 ns   0.433 mV
ss      7.60 uA  1129   90.9 mV  132.6 ns  0.409 mV
ff      9.38 uA  813    38.1 mV  57.1 ns   0.445 mV
fs      8.18 uA  1128   66.9 mV  81.9 ns   0.415 mV
sf      8.28 uA  716    93.5 mV  117.6 ns  0.435 mV
======  =======  =====  =======  ========  ========

- The decision at 2 mV took 132.6 ns at ss and 117.6 ns at sf, over the specification's 100 ns.
- The mid-steps of codes 13, 156 and 244 read one code high at ss and ff, so the agreement bench found
  no transition to measure there.
- Auto-zero settled in 411 ns at ff, over the 400 ns limit (329 ns at ss).

The extraction adds about 18 fF to y where the swing from the rail is decided: the sweep with y
forced read 29 fF at 0.9 V extracted against 11 fF on the schematic at ss, and 51 fF against 29 fF
at 0.6 V. Most of it is wiring beside vss, vbp and vbn in the stage and bias leaves. At ss the
extracted decision also started 70 mV above V_QP, because x fell 0.45 mV when az opened and y
climbed for the 100 ns before compare start, as in the landed stage's R24 case.

The channel therefore keeps the landed stage and bias generator, which meet every locked row, and
stage1_current and supply_power_budget stay open. The bounded stage with its gated load, its
drawing and its extraction are in the history of the channel. What would close the rows is an M
that follows the bias rather than vdd (NAND1's pull-up from a copy of vbp, a gain-stage change,
which took M to 44 to 72 mV in the earlier bounded stage), and a y that swings less from the rail
or carries less wiring.

Bounded stage on the repaired strip
-----------------------------------

The bounded stage of "First stage with a gated y load" was run again, with its stage and bias
leaves as drawn there, over the sampling network of "Phase coupling onto the sampled bottom plate"
and the gain stage of "n1 in the gain stage". With every leaf extracted the benches read:

======  =======  =====  =======  ========
corner  current  gain   M        decision
======  =======  =====  =======  ========
tt      8.80 uA  1034   61.9 mV  not run
ss      7.60 uA  1129   90.9 mV  102.2 ns
ff      9.38 uA  813    38.1 mV  not run
fs      8.18 uA  1128   66.9 mV  not run
sf      8.28 uA  716    93.5 mV  103.6 ns
======  =======  =====  =======  ========

Current, gain and M are from the first_stage bench and did not change. The decision is at 2 mV on
the decision bench.

- The repair took the decision from 132.6 to 102.2 ns at ss and from 117.6 to 103.6 ns at sf, still
  over the specification's 100 ns and the plan's 60 ns.
- The mid-steps of codes 13, 156 and 244 still read 14, 157 and 245 at ss and at ff (convert bench).
  Over the mismatch runs only code 13 at ss read right in some samples.
- Auto-zero still settled in 411 ns at ff and 328 ns at ss (autozero bench).
- The supply power read 25.4 uW at tt, vin 0.80 V (convert bench), 20.2 uW at ss and 29.9 uW at ff
  at the mid-steps.

With the stage and bias leaves on their schematics and every other leaf extracted, the decision
read 85.0 ns at ss and 84.3 ns at sf. The drawn stage and bias leaves thus add about 17 to 19 ns,
and the rest lies in the stage itself.

We then took NAND1's pull-up from a copy of vbp, the steered copy of "First stage bounded by its
cascode bias". A 0.42/3.6 copy of one vbp diode device feeds a 0.42/0.35 low-threshold pfet on y
and, beside it, a 0.42/0.35 pfet on vbn that takes the copy's current while y is high, against a
low-threshold y pull-down of L = 0.6. The gain stage gains vbn and vbp as ports. It was run with the
gain leaf on its schematic and every other leaf extracted (M from the first_stage bench, decision at
2 mV from the decision bench):

===========  =======  =======  =======  ===========  ===========
y pull-down  M at ss  M at sf  M at ff  decision ss  decision sf
===========  =======  =======  =======  ===========  ===========
2/0.6        51.4 mV  69.0 mV  80.4 mV  60.6 ns      77.9 ns
1.5/0.6      35.5 mV  53.4 mV  65.1 mV  49.8 ns      63.5 ns
1.2/0.6      21.8 mV  40.7 mV  52.8 mV  41.4 ns      53.7 ns
===========  =======  =======  =======  ===========  ===========

The landed gain stage on its schematic read 87.8 ns at ss and 90.2 ns at sf in the same setup, so
the copy removes most of the excess at ss. M now spreads from 35 mV at ss to 65 mV at ff, and sf
sets the decision. Only 1.5/0.6 holds nand1_margin's 30 to 100 mV, and it reads 63.5 ns at sf
before the gain leaf's own wiring, which added 13.4 ns at sf and 14.4 ns at ss to the landed gain
stage with this first stage. The steered gain stage was therefore not drawn, and its noise,
conversion and agreement figures were not run.

The channel keeps the landed stage, bias generator and gain stage, whose decision bench reads
56.6 ns at ss and 55.8 ns at sf (every leaf extracted). stage1_current and supply_power_budget stay
open in signoff/pending with these figures. Closing them still needs M at sf near the 35 mV that
the steered copy gives at ss, together with a y that carries less wiring, and an auto-zero that
settles within 400 ns at ff.

Transmission gates around bp
----------------------------

The input gate and the ramp gate of the sampling network are drawn from the kit's devices without
guard rings or gate contacts, with the body taps under the rails. The bp terminal is turned away
from the phase pins (to the left of the input gate, to the right of the ramp gate), so that no
phase line crosses a bp riser, and the vdd wall beside the smp pin was dropped, since that pin now
faces vs. The device sizes are unchanged.

Each step was extracted with the coupling_sample bench's Magic extraction (2026-12-23), in fF from
each phase net to bp. The last row is the bench's figure.

===========================================================  =====  =====  =====  =====  =====  =====  =====
Layout                                                       smp    smp_b  cmp    cmp_b  az     az_b   Sum
===========================================================  =====  =====  =====  =====  =====  =====  =====
kit gates with guard rings                                   0.123  0.109  0.065  0.079  0.006  0.024  0.406
gates bare, contacts raised behind li shields, bp on li      0.038  0.036  0.043  0.082  0.009  0.030  0.237
bp contacted at the far end only, strapped 0.45 um past it   0.031  0.024  0.027  0.052  0.008  0.025  0.166
vdd plate on metal2 over each gate                           0.016  0.015  0.015  0.018  0.008  0.025  0.098
vss wall on metal3 beside the ramp gate's bp riser           0.017  0.015  0.016  0.019  0.004  0.003  0.072
===========================================================  =====  =====  =====  =====  =====  =====  =====

The gate contacts sit 0.54 um past the diffusion, with a grounded li strip between them and the
diffusion contacts, as for xfb in the first stage. The kit's contact strip on bp ran beside the
gate over the whole width 0.06 um away and held 0.036 fF from cmp_b on the ramp pfet alone. Each bp
diffusion now has one contact at the end away from its gate contact, on li alone, strapped out
beyond the diffusion to a riser 1.2 um (input gate) or 1.0 um (ramp gate) from the gate.

After the second step most of what was left lay on the bp risers and not in the devices. On copies
with a riser cut above the nfet, cmp_b to bp fell from 0.052 to 0.005 fF. Magic counts fringe from a
metal edge onto any conductor below it within its 8 um side halo that no intervening metal covers,
so the metal3 riser reached each gate, gate pad and phase line in the row. Moving the ramp gate
0.4 um further from its riser changed the sum by less than 0.001 fF. The grounded metal2 plate
over each gate, from its outer stacks to its riser, covers them. The metal3 wall, vss from the
existing metal2 wall up to the az crossing, takes az_b's pin off the ramp gate's riser.

smp and smp_b now differ by 0.0014 fF, against 0.014 fF before. The single bp contact leaves the
ramp gate at 10.7 kOhm worst at ss over 0.30 to 1.30 V (ramp_gate bench, extracted sampling
network). The hold node's phase coupling stays at 0.0089 fF (coupling_sample_x). DRC (KLayout and
Magic) and LVS of every leaf pass on the core configuration, and the strip stays 20 um wide
(strip_size bench). The decision bench with every leaf extracted:

======  ==========  ==========
corner  before      after
======  ==========  ==========
tt      31.9 ns     31.5 ns
ss      56.6 ns     57.4 ns
ff      51.2 ns     50.8 ns
fs      24.9 ns     25.1 ns
sf      55.8 ns     55.6 ns
======  ==========  ==========

The ss decision lost 0.8 ns because the excess of smp over smp_b on bp, which had shortened it
(see "Phase coupling onto the sampled bottom plate"), is gone.

The offset bench (every leaf extracted, ss, 40 samples) reads, for the absolute mean plus 3 sigma
that offset_budget holds to 0.5 mV:

======  ==========  ==========  ==========
temp    before      after       sigma
======  ==========  ==========  ==========
-20 C   0.483 mV    0.490 mV    0.026 mV
85 C    0.482 mV    0.475 mV    0.028 mV
======  ==========  ==========  ==========

On the drawn bank the phase nets reach the far-end column's hold node with 0.051 fF against
0.066 fF (coupling_bank, extracted), and DRC and LVS pass on the bank configuration.

Decision budget at low inputs
-----------------------------

The decision bench runs vin 0.80 V only. Run at every corner with ``--at vin`` (``signoff sim``,
every leaf extracted, 2026-12-24), it misses the plan's 60 ns at low inputs: 60.2 / 79.7 /
69.5 ns at ss / ff / sf at vin 0.35 V, 81.5 ns at worst (vin 0.30 V, ff), and 67.9 and 64.8 ns at
ff and sf at 0.55 V. The 100 ns limit holds at every input run. Cause: as smp opens, the charge
that its gate releases moves bp before cmp closes, and at low inputs this throws y towards its far
rail, so the decision starts from further away; at 1.25 V y is thrown the other way. Fix: none
yet. The documents name vin 0.80 V for the decision rows, and the miss stands in the open list.
