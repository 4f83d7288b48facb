Logic flow
==========

The controller legramp_ctrl goes through the stock OpenROAD flow scripts of the PDK's sky130hd
platform, from synthesis to a routed layout, by one script (flow/run_flow.sh, or ``make flow``).
The script runs the flow in build/flow, leaves the flow's own files where they are installed, and
prints the router's violations, the worst setup and hold slack at the slow and fast corners and the
logic's power at each corner. It is the command bench ``flow`` of the main configuration, whose rows
require no violation and no negative slack.

The logic's files are listed once, in ``LOGIC_SOURCES`` at the top of flow/config.mk, relative to
logic/. A new module file is added there, or the list is given on the command line
(``make flow LOGIC_SOURCES="legramp_ctrl.sv other.sv"``).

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

From ``signoff sim signoff/legramp.toml flow`` of 2026-12-23, on two CPUs (NUM_CORES=2), with
logic/legramp_ctrl.sv as the only source. The flow took 88 s of wall time (103 s in an earlier run of
the same files, with the same figures).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - limit
   * - worst setup slack
     - 36.664 ns
     - 38.912 ns
     - 0 ns or more
   * - worst hold slack
     - 0.799 ns
     - 0.087 ns
     - 0 ns or more
   * - logic power at 20 MHz
     - 98.2 uW
     - 158.3 uW
     - printed only
   * - router violations
     - 0
     -
     - 0

The controller synthesised to 211 cells (2,534 um2) with 58 flip-flops. The routed block has 387
instances with taps, buffers and fill on a die of 93.08 x 93.08 um, and the cells cover 52% of the
core. The tightest figure is the fast corner's hold slack, which the flow's hold repair leaves just
under its 0.1 ns margin after routing. Timing the same routed design again without the derate gave
0.104 ns of hold slack at fast and 36.849 ns of setup slack at slow.

The power is that of one column's whole controller, sequencer and synchroniser included. It is
larger than the analog channel's (48.6 uW at typical), so a bank must share the sequencer, the test
mode and the scan port and keep in each column only its decision capture and code.
