Legramp datasheet
=================

Legramp is the column comparator and code latch of an 8-bit single-slope ADC for a column-parallel
CMOS image sensor on SKY130 (sky130A, 1.8 V devices and cap_mim_m3_1). Each column samples its
pixel voltage onto a MIM capacitor by its bottom plate, auto-zeroes a dual-cascode self-biased
inverter, and compares the sample with a shared ramp of 256 steps of 3.906 mV from 0.30 to 1.30 V,
200 ns a step. When the ramp passes the sample, two NAND gain stages raise the decision and the
controller freezes the Gray count into the code register. In test mode a wafer tester forces a DC
level on the test pin and reads decisions or codes over a serial scan port.

.. code-block:: none

    vin ──┐                     ┌────────── legramp_core ────────────┐
          ├─[testmux]── vs ──[TG smp]──┐                             │
    vtest ┘   test             bp ════ Cs ════ x ──[stage1]── y ──[NAND1(cmp) → NAND2(ramp_en) → inv]── out
    ramp ─[10 x RC]───────────[TG cmp]─┘       │   │    ║            │
                                               Ca  └[Sfb + 2 half dummies: az]┘
    ibias ──[bias]── vbn, vbp ──────────────────────────────────────────┘
    clk, gray[7:0] ──[legramp_ctrl]── az, smp, cmp, ramp_en, test ; out → code register ; scan port

Every figure below names its source: extracted (the six drawn leaves of the column strip from
their layout, with the kit's phase buffers on their schematic), model (the Python model with
parameters from block simulations of the extracted column at the same corner), or flow (the stock
OpenROAD flow of the controller). Unless a row says otherwise the figures come from the clean-clone
run of ``.ci/run`` on 2026-12-23, with fixed seeds, and the plots from
``python3 doc/plot_datasheet.py`` on that run's reports.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one supply for analog and logic
   * - vin
     - analog in
     - column signal, 0.30 to 1.30 V; the figures hold for vin driven through 10 kOhm and 1 pF,
       the column source of every bench that drives vin
   * - vtest
     - analog in
     - test pin, DC from the tester, 0.30 to 1.30 V
   * - ramp
     - analog in
     - the shared ramp at the end of its line (ten RC sections, 2 kOhm and 5 pF in all)
   * - ibias
     - analog in
     - 2 uA into the bias generator
   * - clk
     - in
     - 20 MHz controller clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - a conversion or test cycle begins at the first clk edge that sees it high while idle
   * - steps[8:0]
     - in
     - ramp steps in a conversion window, 1 to 256
   * - gray[7:0]
     - in
     - Gray count of the ramp step, synchronous to clk
   * - test_mode, test_decision
     - in
     - mode select (normal, code test, decision test); stable three clocks before start
   * - scan_clk, scan_en, scan_in
     - in
     - serial scan port, sampled on clk
   * - scan_out
     - out
     - serial frame, header first
   * - code[7:0], overrange
     - out
     - binary code and overrange of the last conversion
   * - done
     - out
     - high from the window end to the next cycle
   * - ramp_start
     - out
     - asks the ramp generator and the Gray counter to start

The analog phases az, smp, cmp, ramp_en and test and the decision out run between the controller
and the channel inside the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typical
     - max
   * - supply vdd
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - input vin and vtest
     - 0.30 V
     -
     - 1.30 V
   * - ramp step (1 LSB)
     -
     - 3.906 mV, 200 ns
     -
   * - clk
     -
     - 20 MHz
     -
   * - ibias
     -
     - 2 uA
     -

The sign-off corners are tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 85 C, fs 1.62 V -20 C and
sf 1.62 V 85 C, with the kit's high and low resistor and capacitor corners at the extremes. The
offset rows run ss at -20 and 85 C, and the noise and DNL rows run every process corner at 85 C.

Electrical characteristics
--------------------------

Typical is tt 1.8 V 27 C (tt 85 C for the rows at 85 C); min and max are over the five corners.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typical
     - max
     - unit
     - source
     - note
   * - resolution
     -
     - 8
     -
     - bit
     -
     -
   * - conversion error, full ramp, vin 0.35 and 1.25 V
     -
     - 0
     - 0
     - LSB
     - extracted
     - tt only
   * - conversion error, 16-step window, vin 0.35, 0.80, 1.25 V
     - 0
     - 0
     - 1
     - LSB
     - extracted
     - 1 LSB at vin 0.80 V, which lies on a ramp level
   * - conversion error at mid-step inputs (codes 13, 156, 244)
     - 0
     - 0
     - 0
     - LSB
     - extracted
     - every corner
   * - transition shift of code 155 from its ideal level
     - -0.88
     - +0.53
     - +0.69
     - mV
     - extracted
     - ss to ff
   * - DNL over a full ramp at 85 C
     - 0.0000
     - 0.0002
     - 0.167
     - LSB
     - model
     - worst at sf; limit 0.5
   * - model transition against transistors, code 155
     - 0.010
     - 0.010
     - 0.939
     - mV
     - model and extracted
     - worst at sf; limit 2
   * - residual offset, abs mean + 3 sigma, 40 seeds
     -
     -
     - 0.490
     - mV
     - extracted
     - ss -20 C; 0.475 at ss 85 C; the plan's 0.5 mV is held by its own row
   * - residual offset sigma, 40 seeds
     -
     -
     - 0.028
     - mV
     - extracted
     - ss 85 C; 0.026 at ss -20 C
   * - input-referred noise at 85 C, sampled and compare phase
     - 0.399
     - 0.442
     - 0.458
     - mV rms
     - extracted, .noise estimate
     - worst at ff
   * - decision time at 2 mV overdrive, vin 0.80 V
     - 25.1
     - 31.5
     - 57.4
     - ns
     - extracted
     - from the released point; worst at ss, best at fs; the plan's 60 ns is held by its own row at
       vin 0.80 V. Lower inputs decide more slowly, because smp's opening throws y towards its far
       rail: at vin 0.35 V 46.5 / 60.2 / 79.7 / 42.9 / 69.5 ns at tt / ss / ff / fs / sf, over the
       plan's 60 ns at ss, ff and sf and within the 100 ns limit; at 0.55 V still over at ff and sf
       (67.9 and 64.8 ns); 81.5 ns at worst, vin 0.30 V at ff (``signoff sim`` of the decision bench
       at each corner with ``--at vin`` 0.30, 0.35, 0.55, 1.05 and 1.25 V, 2026-12-24)
   * - auto-zero settling to 0.5 mV
     - 87.9
     - 117.6
     - 184.7
     - ns
     - extracted
     - auto-zero lasts 800 ns
   * - auto-zero loop phase margin
     - 82.7
     - 89.7
     - 90.8
     - deg
     - extracted
     - 
   * - bias start-up, 1 us and 100 us supply ramps
     - 0.00
     - 0.00
     - 3.26
     - us
     - extracted
     - worst at sf
   * - first-stage quiescent point V_QP
     - 0.487
     - 0.581
     - 0.620
     - V
     - extracted
     -
   * - attenuation alpha
     - 0.383
     - 0.389
     - 0.393
     -
     - extracted
     - x over bp at 100 MHz
   * - NAND1 margin M
     - 60.6
     - 72.9
     - 82.8
     - mV
     - extracted
     -
   * - hold-node floor, vin 1.30 V, full ramp
     - 0.102
     - 0.193
     - 0.228
     - V
     - extracted
     - lowest at sf
   * - ramp gate on-resistance, 0.30 to 1.30 V
     - 2.32
     - 4.02
     - 10.67
     - kOhm
     - extracted
     - worst at ss
   * - phase-net coupling to the hold node, first stage
     -
     -
     - 0.0418
     - fF
     - extracted
     - x and xfb summed; 0.0089 onto x and 0.0720 onto bp in the sampling network, 0.0513 on the far column of the drawn bank
   * - first-stage current in auto-zero
     - 8.74
     - 23.9
     - 40.1
     - uA
     - extracted
     - ss to ff; the plan's 2 to 10 uA is open
   * - bank of 16 columns, dark column in a bright row
     - 0
     - 0
     - 0
     - LSB
     - extracted
     - every corner, far-end victim
   * - bank of 16 columns, victim one code above its neighbours
     - 0
     - 0
     - 0
     - LSB
     - extracted
     - tt and ss

Phase timing
------------

All edges are on clk, 50 ns apart. Let az rise at edge e0.

.. list-table::
   :header-rows: 1

   * - edge
     - event
   * - e0
     - az and smp rise; the first stage settles to its quiescent point and bp follows the input
   * - e0 + 16
     - az falls; the half dummies take the released channel charge
   * - e0 + 17
     - smp falls, after x is isolated (bottom-plate sampling)
   * - C0 = e0 + 18
     - cmp and ramp_en rise (compare start); the ramp holds its bottom level while the line settles
   * - R = C0 + 5
     - ramp_start rises and the ramp and Gray count start (ramp start); samples of out before R + 2
       are ignored
   * - R + 2 to R + 4 steps
     - the column's Gray latches follow the paired count, one edge old, until out rises past the
       blanking and then hold, four clocks a ramp step
   * - F = R + 4 steps + 2
     - the shared readout converts the latched code to binary, moves it to the code and scan
       registers, and done rises
   * - F + 1
     - cmp, ramp_en and ramp_start fall

A full conversion takes 16 + 2 + 5 + 1024 + 3 clocks, 52.5 us. The one-edge lead in the pairing
gives a decision from 50 to 250 ns after its count changed, because a step reaches the far column
late and a first stage at its rail needs most of a step at half an LSB of overdrive. A decision
within 50 ns of its count change reads the count below, which at ff moves the transitions up by
about 1 mV. In decision test mode there is no
settle interval and the window is 16 clocks with the ramp held at a DC level, out is sampled at
C0 + 16 while cmp is still high, and the decision is shifted into the scan register at C0 + 18.

Column strip
------------

The column is drawn as a strip 20 um wide, so one column can sit under each pixel column at a
20 um pitch, or under two to four narrower ones. Its six leaves abut from the pixel side down, and
each is held by signoff/legramp_core.toml to zero DRC errors, an LVS match and one row of its own.
The strip carries no pins of its own and is placed only inside legramp_bank, which joins its two
cmp lines (in the phase inverters and in the gain stages) and holds its pins.

.. list-table::
   :header-rows: 1

   * - leaf
     - height
     - row on the leaf alone
   * - legramp_testmux
     - 9.4 um
     - signal gate's worst on-resistance, 0.30 to 1.30 V
   * - legramp_phases
     - 9.0 um
     - lag of smp_b, cmp_b and az_b behind their phases
   * - legramp_sample
     - 138.0 um
     - ramp gate's worst on-resistance
   * - legramp_stage1
     - 18.6 um
     - quiescent point
   * - legramp_bias
     - 19.0 um
     - start-up after a supply ramp
   * - legramp_gain
     - 13.2 um
     - NAND1's threshold

The sampling network holds its 14 Cs and 20 Ca units of 5 x 5 um in two columns along the strip,
interleaved so that both capacitors share one centroid, with a dummy unit at each end of each
column; the neighbouring strips stand in for side dummies. y passes through the bias generator on
its way to the gain stage, and vbn and vbp rise to the first stage on metal4.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - strip width (column_pitch row, at most 20 um)
     - 20.000 um
   * - strip height
     - 207.2 um
   * - column area
     - 4144 um2
   * - per-column logic, standard-cell area
     - 168.9 um2

The strip's size is read from its GDS by the strip_size bench and the logic's cell area by the flow
bench, both in the clean-clone CI run of 2026-12-23.

Bank
----

A bank shares one ramp line segment among its columns. At compare start every column ties its
sampled bottom plate to the line, so the line takes about 0.59 pF times (vin - ramp bottom) from
each column at once. With 15 columns at 1.25 V the far end of the specified line (ten sections of
200 Ohm and 0.5 pF) rises by 478 mV at ss on the drawn bank (bank bench, 2026-12-23), and a dark
column there would decide on the disturbance. The ramp therefore holds its bottom level for a settle interval of S clocks after
compare start, with decisions blanked, and the controller is built with S = 5 (SettleClocks).

S must cover the later of two times at the slow corner, the line at the far column back within
0.1 LSB (0.39 mV) of its bottom level and the far column's output back low, with the recovery
under 60% of S x 50 ns so that a slower first stage still fits.

The table lists the segment lengths that have been run on the drawn strip with today's controller
(S = 5, decisions paired one clock early), at ss. In the dark-in-bright case the far-end victim sits
at the mid-step of code 3 with every other column at 1.25 V, and in the neighbours case at the
mid-step of code 156 with the others at the mid-step of code 155. The recovery is the later of the
two times in the dark-in-bright case.

.. list-table::
   :header-rows: 1

   * - columns per segment
     - dark in bright, far column's code (ideal 3)
     - neighbours, far column's code (ideal 156)
     - recovery at ss
     - share of the 250 ns interval
     - source
   * - 4
     - unverified
     - unverified
     - unverified
     -
     - not run on the drawn strip
   * - 8
     - 3
     - 156
     - 109.9 ns
     - 44%
     - segments sweep, 8 strips
   * - 16
     - 3
     - 156
     - 141.0 ns
     - 56%
     - bank bench, drawn bank
   * - 32
     - 3
     - 156
     - 225.6 ns
     - 90%, over the rule
     - segments sweep, 32 strips
   * - 64
     - unverified
     - unverified
     - unverified
     -
     - not run on the drawn strip

With the victim at code 3, segments of 8 and 16 columns meet the rule with S = 5. A 32-column segment reads both codes exactly
at ss, but its line takes 90% of the interval to recover, which leaves no room for a slower first
stage; by the rule it needs S = 8, which has not been run. Every other length, and every length
with S other than 5, is unverified.

The 16-column figures come from the bank bench on the drawn bank, extracted as one with its end
dummies (``signoff sim``, ss, 2026-12-23). The 8- and 32-column figures come from the segments sweep
(``make segments``, ss, 2026-12-23), which spreads 8 or 32 strips, each with its six leaves
extracted, over the ten sections of the same line. Its strips stand apart, so it leaves out the
coupling between neighbouring strips that the drawn bank extracts.

Over the first window the line is the same for every dark code. With the other 15 columns at
1.30 V it is back within 0.39 mV 136.0 to 136.3 ns after compare start for a victim at the mid-step
of any code from 0 to 15, and sooner with them lower (111.8 ns at 0.55 V). The far column's own
output is slower near the bottom of the window. At the mid-step of code 1 it falls 253 to 259 ns
after compare start whatever the bright level, at code 2 after 172.5 ns and at code 3 after
142.0 ns, so the 60% rule is missed at codes 1 and 2. Every code read exactly, because the latch
takes its first sample 100 ns after ramp start, 350 ns after compare start (settle sweep,
``make settle``, drawn bank with its end dummies, ss, 2026-12-23; see the design notes).

The settle interval costs S clocks of every conversion (0.48% of a full ramp at S = 5), and the
first stage draws its current through it.

Drawn bank
~~~~~~~~~~

The bank rows run on a drawn bank of 16 column strips at the 20 um pitch (legramp_bank, 348 x
215.2 um with its supply bars, end dummies and joins), extracted together with Magic, so the
coupling between neighbouring columns is in the netlist. A column of dummy capacitor units stands
beyond each end column, where a neighbour's units would be. The line's ten sections stay the bench's resistors and
capacitors; the bank bridges the metal4 ramp bars of the columns on one section node. Every column
keeps its own bias generator, fed by its own 2 uA, because a pair of bank-wide bias lines was kicked
by about 100 mV when the columns' first stages swung together (design notes, "Shared bias lines in
a bank").

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - where
   * - dark column in a bright row, code error
     - 0 LSB
     - every corner
   * - victim one code above its 15 neighbours, code error
     - 0 LSB
     - tt and ss
   * - kickback: victim's transition shift with 15 neighbours deciding in its step, against
       deciding four steps later
     - 0.0074 mV tt, 0.0124 mV ss (limit 0.39 mV)
     - tt and ss
   * - far column's transition against the near column's, every column at the mid-step of code 156
     - -0.246 mV tt, -0.337 mV ss, -0.148 mV ff
     - transitions sweep, outside CI
   * - phase nets to the far column's hold node, leaves abutted
     - 0.0531 fF (limit 0.1 fF), with the end dummies and the cmp joins 14 um off the end columns
       (``signoff sim`` of coupling_bank, 2026-12-23)
     - extracted bank
   * - neighbour's nets to the far column's hold node
     - 0.562 fF, of which 0.555 fF from its bottom plate
     - extracted bank

The kickback is read through the victim's flip time. The victim's flip moves 61.9 ns per mV
of input at tt, so a difference of a few picoseconds between the two cases resolves microvolts.
The neighbour's bottom plate follows that column's input, so it adds about 8e-4 of the difference
of the two inputs to the victim's trip (0.74 mV for a dark column beside a full-scale one).

The line reaches the far column later than the near one, so at one input the far column decides
later and reads as a slightly higher input. Its transition lies 0.15 to 0.34 mV (0.04 to 0.09 LSB)
below the near column's, and the pattern repeats with every segment. Every flip lies inside the
60 to 260 ns after the step at the source in which a decision reads its own count. The transitions
sweep (``make transitions``, sweeps/legramp_transitions.toml, 2026-12-23) reads both columns' flip times
in one run of the drawn bank and each column's flip-time slope from a second run with every input
0.39 mV higher, and holds the spread to 0.1 LSB.

.. list-table::
   :header-rows: 1

   * - corner
     - near column's flip after its step
     - far column's flip after its step
     - far column's slope
     - far column's transition against the near column's
   * - tt
     - 114.8 ns
     - 130.4 ns
     - 63.1 ns/mV
     - -0.246 mV
   * - ss
     - 203.0 ns
     - 222.5 ns
     - 57.6 ns/mV
     - -0.337 mV
   * - ff
     - 121.4 ns
     - 133.3 ns
     - 80.3 ns/mV
     - -0.148 mV
   * - ff, every column a quarter LSB above the transition into code 156
     - 72.4 ns
     - 83.9 ns
     - 43.2 ns/mV
     - -0.267 mV

Figures other than the transitions and the phase nets are from ``signoff run
signoff/legramp_bank.toml`` in the clean-clone CI run of 2026-12-23.

Rail budget
-----------

A bank's columns share the supply and the ground, and each column's current depends on where the
ramp stands against its input. The rail bench holds the ramp 0.5 V below a 0.80 V input, at it and
0.5 V above, and reads the column's supply current in each case, with the 2 uA bias current and the
bias generator included. It also reads the shift of the trip for a step of the column's ground or
supply applied after auto-zero (extracted two-cell core, 2026-12-23). No row judges the bench, and
it was not repeated after the column was drawn as a strip.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.5 V below
     - at the trip
     - 0.5 V above
     - trip per mV of ground
     - trip per mV of supply
   * - tt
     - 4.09 uA
     - 29.1 uA
     - 17.0 uA
     - +0.72 mV
     - +0.29 mV
   * - ss
     - 3.62 uA
     - 12.3 uA
     - 6.10 uA
     - +0.59 mV
     - +0.42 mV
   * - ff
     - 5.53 uA
     - 47.8 uA
     - 33.5 uA
     - +0.80 mV
     - +0.20 mV
   * - fs
     - 3.70 uA
     - 20.0 uA
     - 10.4 uA
     - +0.66 mV
     - +0.35 mV
   * - sf
     - 4.11 uA
     - 19.7 uA
     - 11.1 uA
     - +0.67 mV
     - +0.34 mV

With 1000 columns on a shared ground, each 0.1 Ohm of return carries the image-dependent part of
about 25 uA a column at tt, so a bright row against a dark one moves every trip by up to about
1.8 mV. The ground return of a bank must therefore be budgeted against a fraction of an LSB.

Scan frame
----------

A read shifts out one 27-bit frame, header first, one bit for each rising scan_clk while scan_en is
high (scan_clk high and low for at least 100 ns each).

.. list-table::
   :header-rows: 1

   * - bits in shift order
     - field
     - value
   * - 4
     - header
     - 1010
   * - 1
     - mode
     - 1 in decision test mode, 0 for a code
   * - 5
     - count
     - decisions held, 1 to 16, or 1 for a code
   * - 16
     - data
     - decisions with the newest last, unused bits 0; or 7 zeros, overrange, code[7:0] MSB first
   * - 1
     - parity
     - even over mode, count, data and parity

A tester rejects a frame whose header, parity, mode or count is wrong. The trip-point search
(model/trip_search.py) reads a column's decision records, one frame per vtest level closed by an
end mark, refuses a missing or garbled record, and fits the fraction of ones against vtest to find
the trip point.

Power
-----

.. list-table::
   :header-rows: 1

   * - part
     - figure
     - conditions
     - source
   * - analog column, with its own bias generator, phase buffers and the 2 uA bias
     - 48.4 uW
     - tt 1.8 V 27 C, mean over auto-zero and one 16-step window (supply_power row)
     - extracted
   * - per-column logic (legramp_column: Gray latches and decision bit, no clock)
     - 0.115 uW slow, 0.382 uW fast
     - 20 MHz, activity of a full 256-step conversion deciding mid-ramp (column_logic_power row)
     - flow
   * - shared logic (sequencer, Gray pairing, readout, test mode, scan), once a bank
     - 169.8 uW slow, 272.3 uW fast
     - the whole controller less legramp_column, activity from the same conversion
     - flow

The logic figures come from the flow bench of the clean-clone CI run of 2026-12-23. The column's
activity is read from a VCD that the logic bench writes of a real conversion, on every port of the
column's netlist; the shared figure propagates the same file's port activity inward and is an
estimate. The column's latches have no clock, so its logic now draws a fraction of a microwatt
beside the analog column's 48.4 uW.

Plots
-----

The plots are drawn by doc/plot_datasheet.py from the run named above. The model's plots are at
the corner with the worst DNL.

.. image:: figures/datasheet_transfer.png

.. image:: figures/datasheet_dnl.png

The first transition sits closer to the ideal level than the rest, because at compare start y
leaves the released quiescent point and not the rail, so the first step's decision is faster.

.. image:: figures/datasheet_offset.png

.. image:: figures/datasheet_decision.png

.. image:: figures/datasheet_noise.png

Column strip (20 x 207.2 um) and the 16-column bank (348 x 215.2 um), drawn by
layout/plot_layout.py from build/layout:

.. image:: figures/legramp_strip.png

.. image:: figures/legramp_bank.png
