Controller
==========

legramp_ctrl sequences the phases of the channel, captures the decision with the Gray count and
runs the two test modes and the scan port. It is synthesisable SystemVerilog in four modules, one a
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
     - phase sequencer, window count, mode pins, Gray pairing
   * - legramp_scan
     - bank
     - scan port synchronisers and the 27-bit frame register
   * - legramp_column
     - column
     - decision synchroniser, code latch, code register

A bank of columns would keep one sequencer and one scan port and repeat legramp_column. We carry
one column in the top, because the channel is one column, so there is no column select in front of
the scan register yet.

The split
---------

Each column owns only what it cannot share: two synchroniser flops on out, the latch-open flag,
the 8-bit Gray latch and the binary code register with its overrange bit. These are 20 flops, all
with enables:

- the synchroniser runs only while the latch is open, or through a decision window, so a column
  that has decided clocks nothing more in the window;
- the Gray latch loads once, at the first valid decision;
- the code register loads once, at the window end.

The window count, the phases, the three flops that delay the bank's Gray count by one clock more
than each decision is delayed (the Gray pairing), the mode pins and the scan frame register are
shared. The
pairing runs only in the compare phase of a conversion. Yosys' generic synthesis of each module
(``synth`` after ``read_slang``) counts 20 flops in legramp_column, 44 in legramp_sequencer and 35
in legramp_scan, 99 in legramp_ctrl. The RTL writes the enables as enables, and that synthesis maps
them to enable flip-flops, so their clock pins still toggle unless the flow gates the clock.

Normal operation
----------------

All edges are on the 20 MHz clk. Let az rise at edge e0. Auto-zero lasts 16 clocks, smp falls one
clock after az, and cmp and ramp_en rise at compare start C0 = e0 + 18. At C0 every column of the
bank ties its sampled bottom plate to the shared ramp line, and a bright row kicks the line by
hundreds of millivolts. The ramp generator holds the line at its bottom level for a settle interval
of S clocks (the RTL parameter SettleClocks, 5), and ramp_start, which starts the ramp and the Gray
count, rises at ramp start R = C0 + S. No decision sampled before R is taken.

A decision is sampled at each edge and reaches the latch two edges later. The samples at R and
R + 1 are ignored as well, because out can pulse while NAND1 discharges, and the blanking also
flushes what the synchroniser held from the cycle before. The code is the Gray count present one
edge before the first edge from R + 2 to R + W that saw out high, where W is four clocks a ramp
step (64 for the 16-step window, 1024 for the full ramp). After that the latch holds, whatever out
does.

The one-edge lead in the pairing is there because a step reaches a column late and a first stage
at its rail is slow to leave it. The step crosses the line and the ramp gate (8.8 ns and up to
6.8 ns for one column at ss, by the agreement bench's block runs, and more at the far end of a
loaded segment), and the stage then needs well over a clock to pull y back to
NAND1's threshold at the overdrive that half an LSB gives. Without the lead, the decision must land
within the rest of its 200 ns count. With it, the decision has from one clock after its count
began to one clock after the count ended. A decision that lands within the first clock of its
count reads the count below, so the lead holds only while the fastest decision from the rail takes
longer than one clock after the count changes. The model and the mid-step and transition-shift rows
check that at every corner.

At the window end F = R + W + 2 the code moves to the code register and to the scan register, and
done rises. cmp, ramp_en and ramp_start fall at F + 1, since dropping them forces out low. If no
edge saw out high, the code is the count at R + W and overrange is set. With start held high the
next cycle begins at F + 2. A 16-step conversion takes 90 clocks from e0 to F + 1 and a full ramp
1050.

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
interval (R = C0). The column samples out at C0 + 16, while cmp
is still high, and that sample is shifted into the scan register at F = C0 + 18. A decision is 1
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
written from the timing above, not from the RTL: it keeps each pin as sampled at every edge and
works out each output from e0, C0, R and F, the code from the first sample that saw out high, and the
frame from the scan contract. Every output is compared at every 1 ns tick, so an output that moves
away from a clock edge fails as well. The stimulus, from a fixed seed, covers:

- directed conversions, the cases of the Icarus bench ``logic/tb_legramp_ctrl.sv`` among them:
  capture with a glitch in the blanking, out falling after capture, out high through the blanking,
  out kicked high at compare start and back low within the settle interval or at the blanked edge,
  pulses seen only by the blanked edge or only by the first valid edge, the last step, the full
  ramp, overrange, back-to-back cycles;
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
``signoff sim signoff/legramp.toml logic --corner tt`` printed bench_failures = 0 over 1168 cycles
and 208 frames, and unknown_outputs = 0.

The planted fault ``tests/faults/gray_chain_order.patch`` runs the column's Gray-to-binary chain
from the LSB up. With it applied to a copy, the bench printed bench_failures = 176729.

The testmode bench runs the channel on transistors with the controller in d_cosim. It holds the
ramp line 1 LSB above the sampled vtest for one decision cycle and 1 LSB below for a second, then
converts vtest at mid-step for code 129 in code test mode, and reads both frames over the scan
port as a tester does. vin is 0.40 V, so a mux that passed vin would show. ``signoff sim
signoff/legramp.toml testmode`` at tt and at ss read the decisions 1 then 0, code 129 in a sound
frame, the same code on the code port, and no frame errors.
