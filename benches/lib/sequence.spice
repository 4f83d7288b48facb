* CONVERSION TIMELINE
* Rising clock edges at 25 ns + n 50 ns and rst_n released at 60 ns, so az rises on the edge at
* 75 ns and compare starts 18 edges later at 975 ns. The ramp and the bench count start
* settle_clocks later, which must equal the controller's SettleClocks.
.param compare_start=975n settle_clocks=5 ramp_start_time={compare_start + settle_clocks*50n}
.csparam settle_time={settle_clocks*50n}
