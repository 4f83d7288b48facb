* legramp_bias start-up from a ramping supply

* SUPPLIES
* same circuit twice, one copy per ramp, so one transient covers both ramps without reset
Vramp1 s1 0 PWL(0 0 1u {vdd})
Rsrc1 s1 vdd1 10
Vramp2 s2 0 PWL(0 0 100u {vdd})
Rsrc2 s2 vdd2 10

* BENCH CURRENT
* The 2 uA comes through a pfet mirror on the ramping supply, so it cannot lift ibias above the supply.
* Its reference sink needs about 0.15 V of compliance, like a real current source, and never pulls dref below ground.
Bref1 dref1 0 I = 2u*(1 - exp(-max(v(dref1), 0)/0.05))
XPR1 dref1 dref1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO1 ibias1 dref1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bref2 dref2 0 I = 2u*(1 - exp(-max(v(dref2), 0)/0.05))
XPR2 dref2 dref2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO2 ibias2 dref2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS UNDER TEST
Xbias1 ibias1 vbn1 vbp1 y1 vdd1 0 legramp_bias
Xbias2 ibias2 vbn2 vbp2 y2 vdd2 0 legramp_bias

* LOAD
* one first stage in auto-zero per copy, plus wire
Xstage1 x1 x1 y1 vdd1 0 vbn1 vbp1 vdd1 0 legramp_stage1
Xstage2 x2 x2 y2 vdd2 0 vbn2 vbp2 vdd2 0 legramp_stage1
Cwn1 vbn1 0 5f
Cwp1 vbp1 0 5f
Cwn2 vbn2 0 5f
Cwp2 vbp2 0 5f

.control
save v(vdd1) v(vbn1) v(vbp1) v(x1) v(vdd2) v(vbn2) v(vbp2) v(x2)
tran 10n 130u 0 20n
let last = length(time) - 1
let worst = 0
let stage1_worst = 0

* SETTLING PER RAMP
* Settling is the last time either vbn or vdd - vbp is outside 1% of its final value, counted from 90% of the final supply.
let supply = v(vdd1)
let bn = v(vbn1)
let drive = v(vdd1) - v(vbp1)
let quiescent = v(x1)
let run = 1
while run < 3
  if run = 2
    let supply = v(vdd2)
    let bn = v(vbn2)
    let drive = v(vdd2) - v(vbp2)
    let quiescent = v(x2)
  end
  let supply_final = supply[last]
  let bn_final = bn[last]
  let drive_final = drive[last]
  let rising = supply lt 0.9*supply_final
  let t90 = vecmax(rising*time)
  let outside = (abs(bn - bn_final) gt 0.01*bn_final) + (abs(drive - drive_final) gt 0.01*drive_final)
  let t_out = vecmax((outside gt 0)*time)
  if t90 >= time[last] - 10u
    echo "supply of ramp $&run never settled at 90%"
    quit 1
  end
  if t_out >= time[last] - 10u
    echo "ramp $&run still moving at the end of the run"
    quit 1
  end
  if bn_final < 0.5 or bn_final > 1.3 or drive_final < 0.9 or drive_final > 1.9
    echo "ramp $&run ended at a wrong point: vbn $&bn_final, vdd - vbp $&drive_final"
    quit 1
  end
  let settle = (t_out - t90)*1e6
  if settle < 0
    let settle = 0
  end
  echo "ramp $&run: supply 90% at $&t90 s, last outside 1% at $&t_out s, settle $&settle us"
  if settle > worst
    let worst = settle
  end

  * first stage in auto-zero, within 1 mV of its quiescent point
  let quiescent_final = quiescent[last]
  let t_stage1_out = vecmax((abs(quiescent - quiescent_final) gt 1m)*time)
  if t_stage1_out >= time[last] - 10u
    echo "ramp $&run: first stage still moving at the end of the run"
    quit 1
  end
  if quiescent_final < 0.3 or quiescent_final > 0.9
    echo "ramp $&run: first stage ended at a wrong point: x $&quiescent_final"
    quit 1
  end
  let stage1_settle = (t_stage1_out - t90)*1e6
  if stage1_settle < 0
    let stage1_settle = 0
  end
  echo "ramp $&run: first stage within 1 mV of $&quiescent_final V at $&t_stage1_out s, settle $&stage1_settle us"
  if stage1_settle > stage1_worst
    let stage1_worst = stage1_settle
  end
  let run = run + 1
end

echo "settle_us = $&worst"
echo "vbn_v = $&bn_final"
echo "vbp_drive_v = $&drive_final"
echo "stage1_settle_us = $&stage1_worst"
.endc

.end
