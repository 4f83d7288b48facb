Logic flow
==========

The controller legramp_ctrl goes through the stock OpenROAD flow scripts of the PDK's sky130hd
platform, from synthesis to a routed layout, by one script (flow/run_flow.sh, or ``make flow``).
The script runs the flow in build/flow, leaves the flow's own files where they are installed, and
prints the router's violations, the worst setup and hold slack at the slow and fast corners and the
logic's power at each corner. It is the command bench ``flow`` of the main configuration, whose rows
require no violation and no negative slack.

The controller's files are listed once, in logic/legramp_ctrl.f, which the logic bench also reads.
The script then runs the same flow on legramp_column alone (flow/column.mk), the capture that a bank
repeats in every column, and prints its power beside the whole controller's.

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

From the flow bench (``signoff sim signoff/legramp.toml flow``, which runs ``bash flow/run_flow.sh``)
of 2026-12-23, with the four files of logic/legramp_ctrl.f, the sequencer's settle interval
(SettleClocks = 5) and the one-clock pairing lead. Both flows took 447 s of wall time on a shared
machine.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - limit
   * - worst setup slack
     - 31.709 ns
     - 37.473 ns
     - 0 ns or more
   * - worst hold slack
     - 0.805 ns
     - 0.089 ns
     - 0 ns or more
   * - power of the whole controller at 20 MHz
     - 233.3 uW
     - 374.5 uW
     - printed only
   * - power of legramp_column alone at 20 MHz
     - 61.9 uW
     - 99.8 uW
     - printed only
   * - router violations
     - 0
     -
     - 0

The controller synthesised to 444 cells (5,041 um2) with 107 flip-flops, eight more than before for
the pairing lead. The tightest figure is the fast corner's hold slack, which the flow's hold repair
leaves just under its 0.1 ns margin after routing.

The power figures use OpenSTA's default switching activity on every input, with no activity file
from a simulation. Most column inputs change a few times a conversion, so the figures are upper
estimates. The flip-flops take enables, not a gated clock, so every clock pin still toggles at
20 MHz and sets a floor under the column's power. The shared part (sequencer, Gray pairing, test
mode and scan) is the difference of the two runs, about 171 uW at slow, and a bank pays it once.
