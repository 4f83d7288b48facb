Logic flow
==========

The controller legramp_ctrl goes through the stock OpenROAD flow scripts of the PDK's sky130hd
platform, from synthesis to a routed layout, by one script (flow/run_flow.sh, or ``make flow``).
The script runs the flow in build/flow, leaves the flow's own files where they are installed, and
prints the router's violations, the worst setup and hold slack at the slow and fast corners and the
logic's power at each corner. It is the command bench ``flow`` of the main configuration, whose rows
require no violation and no negative slack.

The controller's files are listed once, in logic/legramp_ctrl.f, which the logic bench also reads.
The script first runs ``make -C logic activity`` into its own folder, one full 256-step conversion
in Icarus that decides mid-ramp and is dumped as a VCD over exactly one cycle. It then runs the
flow on the controller and on legramp_column alone (flow/column.mk), the Gray latches and decision
bit that a bank repeats in every column. Each run's final report reads the VCD with OpenSTA's
read_vcd, scoped to its own instance in the testbench (tb_legramp_activity/dut and
tb_legramp_activity/dut/column). The column's power is the row column_logic_power (at most 1 uW),
and the script also prints the shared logic's power and the column's cell area. A missing activity
file, or one that annotates no pin (for the column, fewer pins than it has ports), fails the
script, so no power figure from a default activity is ever printed.

Latch constraints
-----------------

flow/constraint.sdc constrains the column's latches as follows:

- The gate of the eight Gray latches is open AND NOT decided, and open is a flop on clk's falling
  edge. A generated clock column_open is put on that flop's output (edges 2, 4 and 6 of clk), so
  the latches open and close on falling edges of clk, where they do on the chip, with the real
  clock-to-output and gate delay in the latency. Every close is then checked for setup and hold
  against the counts that the pairing register launches on the rising edges either side.
- A count launched while the latches are open borrows time through them. The code and scan
  registers load the latches at F, two clocks after they close, so the paths from the latches have
  a setup multicycle of 2 and a hold multicycle of 1.
- decision is a false path. It closes the latches at any time by design, and the code then errs by
  at most 1 LSB because only one Gray bit moves per step. It also clocks the decision bit, whose D is
  tied high and whose clear moves only in the pause before compare start, so that flop has no check
  to time and is reported unclocked.
- The power report deletes column_open first, because as a clock the gate net would toggle every
  period. The gate then takes the activity that reaches it.
- legramp_column alone is run for its power and area only. Its latches are left untimed there, so
  that no clock tree is built on their gate, and its ports get no buffers (DONT_BUFFER_PORTS), as
  inside the controller. Its core is set to 4% utilisation because the stock power grid needs a core
  over 30 um wide.

A latch endpoint that borrows time shows a slack of 0 by definition, and the path that continues
from it is timed to its own endpoint. flow/report_corners.tcl therefore passes over such endpoints
when it picks the worst setup slack, while a latch whose borrowing runs past its close would show a
negative slack and count.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - front end
     - Yosys with read_slang (SYNTH_HDL_FRONTEND = slang)
   * - clock
     - clk, 50 ns (20 MHz), 0.25 ns uncertainty
   * - ports
     - input and output delays of 10 ns (20% of the period), inputs driven by buf_2, outputs loaded with 10 fF
   * - derate
     - 0.95 early, 1.05 late, on every path (set_timing_derate in flow/constraint.sdc)
   * - slow corner
     - sky130_fd_sc_hd__ss_n40C_1v60
   * - fast corner
     - sky130_fd_sc_hd__ff_100C_1v95
   * - floorplan
     - 35% core utilisation, square, 4 um core margin, placement density 0.55
   * - timing repair
     - 0.1 ns setup and hold slack margins

The kit has no ss view at 1.62 V and -20 C. At 1.60 V its ss library is slower cold than hot
(inv_1 and dfrtp_1 both), so the -40 C view bounds the specification's slow corner from below in
supply and temperature. The fast view is the kit's nearest to ff 1.98 V 85 C.

The figures are read as follows:

- route_violations is the larger of the router's count after its last iteration (5_2_route.log)
  and the number of violations in its final report (5_route_drc.rpt).
- The slack and power come from flow/report_corners.tcl, which the flow's final report runs on the
  routed design with its extracted parasitics. Slack is the worst path of each corner, and power is
  OpenSTA's total at each corner with its default switching activity and no activity file.
- A missing log, report or figure, or a figure that does not parse, fails the script.

Results
-------

From ``NUM_CORES=2 bash flow/run_flow.sh`` of 2026-12-23 with the Gray latch column, the shared
readout, SettleClocks = 5 and the one-clock pairing lead. The controller's flow ran whole in that
run. The column's final report was run once more by hand (``make -C $FLOW_HOME ... finish`` on the
same work folder, which redid only its last step) after a fix to the report script, which had asked
the untimed column for a slack, and the figures were then read with ``--reports-only``.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - limit
   * - worst setup slack
     - 8.224 ns
     - 12.975 ns
     - 0 ns or more
   * - worst hold slack
     - 0.820 ns
     - 0.087 ns
     - 0 ns or more
   * - column logic power at 20 MHz (column_logic_power is the worse)
     - 0.115 uW
     - 0.382 uW
     - 1 uW
   * - shared logic power at 20 MHz (controller less column)
     - 169.8 uW
     - 272.3 uW
     - printed only
   * - whole controller power at 20 MHz
     - 169.9 uW
     - 272.6 uW
     - printed only
   * - router violations
     - 0
     -
     - 0

The controller synthesised to 513 cells (5,099 um2) with 85 flip-flops, the decision bit among
them, and 8 latches. After placement, clock trees and repair its standard cells come to 6,303.5
um2. The column alone is 168.9 um2 of standard cells. Its power is set by the latches following the
Gray count, one bit a step, up to the decision. The tightest setup path is the half period from an
input port, with its 10 ns input delay, to the falling-edge open flop. The tightest figure is still
the fast corner's hold slack, which the flow's hold repair leaves just under its 0.1 ns margin.

Only the ports of each design are annotated by the VCD (43 of the controller, 21 of the column),
because the flow's netlist is flat and its internal nets carry no hierarchical names. For the
column that is every net but three gate outputs, so its figure comes from the real activity. For
the controller, OpenSTA propagates activity from the ports into its internal nets, so the shared
figure is an estimate, well above what the conversion switches, and about 17% below the flow's
own report_power with its default activity (205 uW at slow, 327 uW at fast). It is printed only,
and a bank pays it once. Before
the latches, the column's capture alone was 61.9 uW at slow by the default activity, with every
one of its 20 flip-flops clocked at 20 MHz.
