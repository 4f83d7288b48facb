Controller
==========

legramp_ctrl sequences the phases of the channel, latches the Gray count at the decision and runs
the two test modes and the scan port. It is synthesisable SystemVerilog in five modules, one a
file, listed top first in ``logic/legramp_ctrl.f``:

.. list-table::
   :header-rows: 1

   * - module
     - owner
     - contents
   * - legramp_ctrl
     - top
     - the shared parts and one column, wired together
   * - legramp_sequencer
     - bank
     - phase sequencer, window count, mode pins, Gray pairing register, column latch control
   * - legramp_readout
     - bank
     - decision synchroniser of the test mode, Gray to binary, code register
   * - legramp_scan
     - bank
     - scan port synchronisers and the 27-bit frame register
   * - legramp_column
     - column
     - eight Gray latches and the decision bit, with no clock

A bank of columns would keep one sequencer, one readout and one scan port and repeat
legramp_column. We carry one column in the top, because the channel is one column, so there is no
column select in front of the readout yet.

The split
---------

Each column owns only its code store: eight transparent Gray latches and a decision bit. Neither is
clocked by clk. The latches follow the bank's paired Gray count from compare start and close on the
decision itself, and the decision bit remembers that they did. The sequencer drives three levels to
every column:

.. list-table::
   :header-rows: 1

   * - signal
     - high from
     - to
     - effect
   * - clear
     - C0 - 1
     - C0
     - decision bit cleared (also in reset)
   * - open
     - C0 - 25 ns
     - R + W - 25 ns
     - latches follow gray_paired while the decision bit is clear
   * - watch
     - R + 2
     - R + W
     - a high out sets the decision bit and closes the latches

The decision bit is a flip-flop with its D tied high, clocked by out AND watch and cleared by
clear, so it holds whatever out does later. We use a flop rather than a latch with a reset because
Yosys folds a latch's reset into its gate, and the gate and D then move together as clear falls.
The latches' gate is open AND NOT decided. overrange is the decision bit inverted. open is the
only flop of the controller on clk's falling edge, so the latches open and close half a period
away from every change of the pairing register.

The Gray to binary conversion, the code register and the decision test mode's synchroniser are in
legramp_readout, which reads the column's latched Gray code and overrange. The window count, the
phases, the pairing register, the mode pins and the scan frame register are in the sequencer and
the scan module. A column therefore has no clock load, and between its decision and the next
conversion it switches nothing at all.

Two properties of the latch matter for the code:

- Only one Gray bit changes per step, so a latch that closes while the count changes errs by at
  most 1 LSB.
- A decision that only grazes the threshold can leave the decision bit or a latch metastable. The
  latches close by R + W at the latest and are read at F = R + W + 2, so they have two clocks to
  resolve in one column, and the whole readout in a bank.

Normal operation
----------------

All edges are on the 20 MHz clk. Let az rise at edge e0. Auto-zero lasts 16 clocks, smp falls one
clock after az, and cmp and ramp_en rise at compare start C0 = e0 + 18. At C0 every column of the
bank ties its sampled bottom plate to the shared ramp line, and a bright row kicks the line by
hundreds of millivolts. The ramp generator holds the line at its bottom level for a settle interval
of S clocks (the RTL parameter SettleClocks, 5), and ramp_start, which starts the ramp and the Gray
count, rises at ramp start R = C0 + S.

watch rises at R + 2, so a decision before it is never taken. The two clocks after R are blanked as
well, because out can pulse while NAND1 discharges. A decision already high at R + 2 closes the
latches at that edge. From then on the first time that out is high closes them, between clock
edges or not, and a pulse of a few nanoseconds is enough. watch falls at R + W, where W is four
clocks a ramp step (64 for the 16-step window, 1024 for the full ramp). If out never rose, the
latches close half a clock earlier, when open falls, on the last count, and overrange is set. A
decision in that last half clock sets the decision bit and leaves the same count in the latches.

The pairing register gray_paired loads the bench's Gray count at every edge from C0 to R + W - 1,
except at R + 2, so the latches hold the count one clock old at the instant of the decision. A
decision t after R reads count m for m T + 50 ns <= t < (m + 1) T + 50 ns (T = 200 ns). The
register holds at R + 2, where watch rises, so a decision already high closes the latches on a
settled count rather than racing the register, and it holds from R + W. With the bench's counter
the count does not move at either edge anyway.

This is the same pairing as the earlier capture, which sampled out on clk through a two-flop
synchroniser and paired each sample with the count one clock before the edge that took it. That
gave a decision in (m T + 50 ns, (m + 1) T + 50 ns] the count m, so the lead P = 50 ns is unchanged
and the model's pairing term stays as it was. The latches now close a few gate delays after out
crosses the input threshold of the controller (an AND gate, the decision bit's clock-to-output
delay, the gate's AND and the clock buffers that the flow puts on it), well under a nanosecond
against the 200 ns step.

The lead is there because a step reaches a column late and a first stage at its rail is slow to
leave it. The step crosses the line and the ramp gate (8.8 ns and up to 6.8 ns for one column at
ss, by the agreement bench's block runs, and more at the far end of a loaded segment), and the stage
then needs well over a clock to pull y back to NAND1's threshold at the overdrive that half an LSB
gives. Without the lead, the decision must land within the rest of its 200 ns count. With it, the
decision has from one clock after its count began to one clock after the count ended. A decision
that lands within the first clock of its count reads the count below, so the lead holds only while
the fastest decision from the rail takes longer than one clock after the count changes. The model
and the mid-step and transition-shift rows check that at every corner.

At the window end F = R + W + 2 the readout converts the latched Gray code to binary and loads it
into the code register and the scan register, and done rises. cmp, ramp_en and ramp_start fall at
F + 1, since dropping them forces out low. The column keeps its code until clear, so a bank's
readout can read the columns in turn through the next auto-zero. With start held high the next
cycle begins at F + 2. A 16-step conversion takes 90 clocks from e0 to F + 1 and a full ramp 1050.

S is set by the bank's line segment at the slow corner. With 16 columns on the specified line the
line and the far column's output are back within 0.1 LSB about 146 ns after C0 at ss, and S = 5
keeps that under 60% of the interval, so a slower first stage still fits. The datasheet gives S
against the columns per segment.

Test modes
----------

The mode is set by two pins, test_mode and test_decision. Each passes through a two-flop
synchroniser and is taken only while the sequencer is idle, so a pin that moves during a cycle acts
on the next one. The pins must be stable for three clocks before the edge that takes start.

.. list-table::
   :header-rows: 1

   * - test_mode
     - test_decision
     - mode
     - test mux
     - window
   * - 0
     - x
     - normal
     - vin
     - steps x 4 clocks from R, ramp started
   * - 1
     - 0
     - code test
     - vtest
     - steps x 4 clocks from R, ramp started
   * - 1
     - 1
     - decision test
     - vtest
     - 16 clocks from C0, ramp not started

In code test mode vtest is converted as in normal operation, settle interval included. In decision
test mode the bench holds the ramp line at a DC level, ramp_start stays low and there is no settle
interval (R = C0). The readout's synchroniser samples out at C0 + 16, while cmp is still high,
and that sample is shifted into the scan register at F = C0 + 18. The column's latches are neither
cleared nor opened in a decision cycle. A decision is 1
when out was high, which means the ramp level is above the sampled vtest plus the column's offset.
The code register keeps the last conversion through decision cycles.

Scan frame
----------

A frame is 27 bits, shifted out header first:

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
     - 1 in decision test mode, 0 for a code (normal or code test mode)
   * - 5
     - count
     - decisions held, 1 to 16, or 1 for a code
   * - 16
     - data
     - decisions with the newest last, unused bits 0; or 7 zeros, overrange, code[7:0] MSB first
   * - 1
     - parity
     - even: mode, count, data and parity XOR to 0

Each decision cycle extends the record in the frame register. After 16 decisions the oldest is
dropped and the count stays at 16. A read, even a partial one, or a code frame ends the record,
and the next decision starts a new one with a count of 1. For example, a decision of 1 followed by
a decision of 0 reads ``101010001000000000000000101``, and code 46 reads
``101000000100000000001011101``. After reset the register holds zeros, which no tester accepts as
a frame.

Scan port
---------

We sample the port on clk rather than clock the frame register from scan_clk, so the whole
controller stays in one clock domain. scan_clk, scan_en and scan_in each pass through two flops,
and the frame shifts one place, taking the synchronised scan_in, at the clk edge after a rising
scan_clk has passed the synchroniser. scan_out is a flop output that moves only after a shift. The
frame register loads only while the synchronised scan_en is low, so a frame never changes under a
read. A cycle that ends while scan_en is high loads nothing, and the count then shows the missing
decision. scan_clk and scan_in do nothing while scan_en is low.

.. list-table::
   :header-rows: 1

   * - timing
     - value
   * - scan_clk high and low time
     - at least 100 ns each (two clk periods)
   * - scan_en set-up before the first rising scan_clk of a read
     - at least 150 ns
   * - scan_en hold after the last rising scan_clk, and set-up before any further one
     - at least 100 ns
   * - scan_in stable around each rising scan_clk
     - 100 ns before to 100 ns after (change it at falling edges)
   * - scan_out after a rising scan_clk
     - holds for at least 100 ns, shows the next bit within 150 ns

A tester takes scan_out at each rising scan_clk, before the shift. The bits shifted in come out
again, in order, on the next read.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - in
     - 20 MHz controller clock
   * - rst_n
     - in
     - asynchronous reset, active low; every output goes low
   * - start
     - in
     - a cycle begins at the first clk edge that sees it high while idle
   * - steps[8:0]
     - in
     - ramp steps in a conversion window, 1 to 256, held through the compare phase
   * - test_mode
     - in
     - test mux selects vtest; asynchronous
   * - test_decision
     - in
     - with test_mode, decision test mode, else code test mode; asynchronous
   * - decision
     - in
     - channel out; asynchronous
   * - gray[7:0]
     - in
     - Gray count of the ramp step from the bench, synchronous to clk
   * - scan_clk, scan_en, scan_in
     - in
     - scan port; asynchronous, as timed above
   * - az, smp, cmp, ramp_en
     - out
     - channel phases
   * - test
     - out
     - test mux select, fixed for each cycle
   * - ramp_start
     - out
     - asks the bench to start the ramp and the Gray count; high from R to F + 1 in a conversion
   * - code[7:0], overrange
     - out
     - binary code and overrange of the last conversion
   * - done
     - out
     - high from the window end to the next cycle
   * - scan_out
     - out
     - serial frame, header first

In the transistor benches the controller runs in d_cosim inside ``logic/legramp_cosim.spice``.
Its subcircuit legramp_cosim_scan brings out the mode pins and the scan port, and legramp_cosim
keeps the ports of the conversion benches, with test_decision and the scan inputs tied low.

Verification
------------

The logic bench (``make -s -C logic bench``, the sign-off bench logic) builds the controller with
Verilator and runs it against a reference model in C++ (``logic/legramp_model.h``). The model is
written from the timing above, not from the RTL: it keeps each pin as sampled at every edge, and
whether out was high at any tick from each edge to the next, and works out each output from e0, C0,
R and F, the code from the first clock period from R + 2 in which out was high, and the frame from
the scan contract. Every output is compared at every 1 ns tick, so an output that moves away from a
clock edge fails as well. A decision that would move exactly on a rising clock edge is moved to the
next tick, because there the latches race the pairing register, which the design accepts as 1 LSB.
The stimulus, from a fixed seed, covers:

- directed conversions, the cases of the Icarus bench ``logic/tb_legramp_ctrl.sv`` among them:
  capture with a glitch in the blanking, out falling after capture, out high through the blanking,
  out kicked high at compare start and back low within the settle interval or at the blanked edge,
  pulses seen only by the blanked edge or only by the first valid edge, a 20 ns pulse between two
  edges, the last step, the full ramp, overrange, back-to-back cycles;
- random conversions with random windows, start codes, glitches and bounces, with the bench's Gray
  counter or with random Gray values at every edge;
- code and decision test mode with reads at the fastest timing above and at random slower timing,
  records of 1 to 20 decisions, reads during a cycle and over a window end, partial reads;
- shifted-in patterns read back, scan_clk pulses with scan_en low, mode pins moved during a cycle,
  and reset in the middle of a cycle and of a read;
- two frames spelled out bit by bit from the contract.

The Icarus reset test (``logic/tb_legramp_reset.sv``) asserts reset with every input unknown, runs
the clock in reset, then a conversion, a code test cycle, a decision test cycle and two reads, and
counts the output bits that are ever x or z. The command prints bench_failures and
unknown_outputs, and fails if a tool is missing, a build fails or a simulation stops early.
``make -s -C logic bench`` printed bench_failures = 0 over 1170 cycles and 208 frames, and
unknown_outputs = 0, on 2026-12-23 with the Gray latch column. ``signoff sim`` of the bench was not
run on this version.

The bench target also runs ``logic/tb_legramp_activity.sv`` in Icarus, one full 256-step
conversion deciding 120 ns into step 128, which must return code 128. It dumps the controller's
signals over exactly one cycle, from the edge at which az rises to the edge after cmp falls, into
``build/logic/activity.vcd`` (``make -C logic activity``). The flow script runs the same target
into its own folder and reads the dump for its power figures.

The planted fault ``tests/faults/gray_chain_order.patch`` runs the readout's Gray-to-binary chain
from the LSB up. With it applied to a copy, ``make -C logic bench`` printed bench_failures =
193839.

The testmode bench runs the channel on transistors with the controller in d_cosim. It holds the
ramp line 1 LSB above the sampled vtest for one decision cycle and 1 LSB below for a second, then
converts vtest at mid-step for code 129 in code test mode, and reads both frames over the scan
port as a tester does. vin is 0.40 V, so a mux that passed vin would show. ``signoff sim
signoff/legramp.toml testmode`` at tt and at ss read the decisions 1 then 0, code 129 in a sound
frame, the same code on the code port, and no frame errors. Those runs were made with the earlier
clocked capture and have not been repeated with the Gray latch column.
