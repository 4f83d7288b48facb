Design review
=============

The plan was reviewed before design work by reviewers who read only the specification and the
plan, and later by a second reading of the plan (R1 to R8, S1, S2). The first cut of the channel
was then reviewed on its schematic (R9 to R13), and the drawn core as one column of a bank (R14 to
R18). The changed plan for a bank (a settle interval after compare start, a first stage bounded
by its cascode bias, a 16-column bank bench) was reviewed from the specification and the plan
alone, with hand calculations and small decks of the reviewer's own (R19 to R23). The drawn strip
and bank were reviewed next, with the decision bench run at ss on each leaf in turn (R24 to R27).
The first stage at a bounded current, with a clamp on y, was reviewed from the specification and
the plan alone before it was built, with single kit devices run at the five corners and a stand-in
stage of the reviewer's own (R28 to R36). R37 came from runs of the decision bench at lower inputs.

Each finding below is a failing case the reviewers showed, how the plan or the design answers it,
and the bench or run that covers it. "Run" means the bench ran in the sign-off configuration, with
the drawn strip extracted; "open" means the item stands in ``signoff/pending``. The runs are
``signoff run`` of signoff/legramp.toml, signoff/legramp_core.toml and signoff/legramp_bank.toml
in the clean-clone CI run of 2026-12-23, ``make crossings`` of the same day on the drawn strip with
every leaf extracted, the bank sweeps outside CI (``make segments``, ``make settle`` and
``make transitions``) and the leaf swap (``make leaf-swap``), all of 2026-12-23, and ``signoff sim``
of the decision bench at five more inputs on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - NAND1's margin M is an offset nobody counted: at ss 1.62 V with A = 300, alpha = 0.45 and
       M of 100 to 140 mV, M/(A alpha) adds 0.7 to 0.9 mV and the offset row reads 2.0 to 2.4 mV
     - blocks residual offset
     - gain of 1000 or more at every corner, M of 30 to 100 mV with NAND1's y input a ratioed
       replica of the first stage; the offset bench measures the trip point, so M/(A alpha) is
       inside its figure
     - offset bench at ss, -20 and 85 C (run); first-stage bench prints V_QP, alpha, A and M at
       every corner with own rows (run)
   * - R2
     - dropping ramp_en at the end of the window forces out low and reopens the code latch, so
       the code reads about 8 LSB high and every decision reads 0
     - blocks conversion and test mode
     - the latch holds from the first decision until the next auto-zero, the code register loads
       before cmp and ramp_en fall
     - controller bench case with out falling after capture (run); convert reads the code
       register after the window (run); decision test mode samples out before cmp falls, in
       the logic bench and on transistors in the testmode bench at tt and ss (run)
   * - R3
     - the 100 us supply ramp: vbp follows vdd, so it settles 9.4 us after the 90 % point
     - blocks bias start-up
     - the row judges vbn and vdd - vbp, the drive the cascodes see
     - startup bench with 1 us and 100 us ramps at every corner (run)
   * - R4
     - the feedback switch was budgeted at the wrong corner: at fs 1.62 V -20 C with V_QP of
       0.70 to 0.75 V it has 0.03 to 0.12 V of overdrive and about 38 degrees of margin
     - blocks auto-zero stability
     - fs cold and sf hot are corners; V_QP at most 0.63 V at fs; a single 0.84/0.15 switch
     - stability and autozero benches at fs (run); quiescent-point row (run)
   * - R5
     - a high quiescent point floor with a large alpha puts x at or below ground at sf 85 C with
       vin 1.30 V and the ramp at 0.30 V, so the off switch leaks for most of 51.2 us
     - degrades DNL and full-ramp margins
     - alpha 0.35 to 0.40, V_QP 0.48 to 0.63 V, x above 0.08 V
     - convert_full at vin 1.25 V (run at tt); the hold bench holds x over 51.2 us at vin 1.30 V with
       the ramp at 0.30 V, with the own row hold_floor at every corner (run); the model bench
       measures leakage against x at 85 C down to the lowest x of a full ramp, and the dnl row
       holds its effect (0.237 LSB at ss 85 C, run)
   * - R6
     - series feedback switches leave a middle node that refills through leakage when hot and
       moves the trip point by 0.33 mV
     - degrades residual offset
     - one switch with a half-size dummy at each end
     - offset bench at 85 C (run)
   * - R7
     - model decision data taken from the released quiescent point: in a ramp y arrives from the
       rail, so the model's transition is 1.9 mV off at A = 1000
     - blocks model agreement
     - a two-step stimulus for the model's decision data, capture against the 200 ns step with
       the line delay
     - model bench takes decision time against overdrive from a two-step stimulus, with y from
       the rail; agreement bench at every corner, code 155 on transistors against the model within
       0.043 mV (run)
   * - R8
     - 80 extracted offset runs with a 100 us fine ramp cost 40 to 130 CPU minutes
     - degrades the CI time
     - a fine ramp of 0.6 mV/us over +/-4 mV, 15 us a run, both offset rows on the same runs
     - CI wall time in the README (run)
   * - S1
     - cmp and ramp_en rise together while n1 is still high from reset, so out pulses high and a
       latch that freezes on the first edge returns the starting code; a column left high by
       injection holds out high until the ramp gate pulls x down
     - blocks conversion
     - the controller ignores the decision for the first clock after compare start and then
       freezes on its level; the decision and offset benches take the last edge of out
     - controller bench case with a glitch in the blanked clock (run); decision bench shows the
       short pulse in its run below the input (run); the own row conversion_window_mismatch,
       10 fixed seeds of device mismatch at tt and ss for vin 0.35 and 0.80 V (run); which seeds
       leave x high is not selected, the seeds are spread both ways
   * - S2
     - the decision row can time NAND2's reset state: out rises two gate delays after ramp_en
       whatever the input, and a -2 mV input reads the same
     - blocks decision time
     - the bench runs +2 mV and -2 mV together and times compare start until out is high for good
       above and low for good below, and fails if the run below ends high or the run above ends
       low
     - decision bench at every corner (run)
   * - R9
     - the standard-threshold ramp gate sits in the dead zone at ss 1.62 V -20 C (261 kOhm at
       0.90 V), so codes in the 0.80 to 0.95 V band decide late; no bench input landed there
     - degrades DNL and conversion margins
     - low-threshold ramp gate (2/0.15 nfet, 2/0.35 pfet), at most 10.7 kOhm over 0.30 to 1.30 V
       at every corner and crossing
     - ramp_gate bench with the own row ramp_gate_resistance at every corner, extracted (run), and
       on legramp_sample alone in the core configuration (run); conversion_midstep at 0.907422 V
       (run); crossings (run)
   * - R10
     - the window rows cannot see a transition shift of up to 1 LSB, because 0.80 V lies exactly on
       a ramp level
     - degrades margin, hides the shift the model must predict
     - own row conversion_midstep: the mid-steps of codes 13, 156 and 244 (0.30 V + (code - 0.5)
       LSB, that is 0.348828, 0.907422 and 1.251172 V) must return exactly the ideal code at every corner
     - conversion_midstep at every corner, extracted (run); the agreement bench prints the
       transistor transition's shift, held by the own row transition_shift within half an LSB
       (-0.71 to -1.87 mV, run)
   * - R11
     - noise had 5% margin on the schematic (0.571 mV at ff 85 C) and scales as 1/alpha, which
       extraction lowers; alpha was 0.325 at sf -20 C
     - blocks input noise once extracted
     - Cs and Ca grown to 14 and 20 units; on the extracted core alpha reads 0.383 to 0.393 at the
       corners and 0.385 to 0.392 at the crossings (x over bp at 100 MHz); the hold-node floor is
       held by its own row (0.103 V at sf), because alpha for a full 1 V step is larger than at
       V_QP; noise is 0.466 mV at ff 85 C extracted, under the own row's 0.54 mV
     - own rows attenuation, hold_floor and input_noise_margin at every corner, extracted (run);
       first_stage, hold and noise at the crossings (run)
   * - R12
     - the power row counts the analog channel only, while the controller clocks 57 flip-flops per
       column at 20 MHz
     - degrades the column's real power
     - controller split into a shared sequencer and scan port and a per-column capture of 20
       enabled flip-flops; logic power from the flow, and a power table in the datasheet
     - flow bench runs the controller and legramp_column alone (run): 61.9 uW a column and about
       171 uW shared at slow with OpenSTA's default activity (after the pairing lead); the column's clock is not gated, so
       its clock pins still toggle through the conversion
   * - R13
     - phase lines coupled onto the floating x move the trip point directly, about 0.6 mV for each
       0.1 fF
     - blocks residual offset once extracted
     - x on metal4 over the array and on shielded metal2 stubs between grounded strips; the phase
       inverters and gates sit away from the array
     - coupling benches read the extracted coupling from every phase net to x, held by the own
       rows coupling_sample_x and coupling_stage1_x at 0.1 fF (0.0066 fF, and 0.0350 fF summed over
       both names of the hold node, R18, run);
       residual_offset on the extracted core (0.468 mV, run); the planted layout fault
       dummy_gate_open is caught by LVS (run)
   * - R14
     - every column dumps its sample onto the shared ramp line at compare start: with 16 channels of
       the extracted core spread along the specified line, a dark victim at the far end (mid-step of
       code 3, 0.309766 V) and 15 columns at 1.25 V, the line rises 526 mV at tt and 481 mV at ss
       and the victim reads code 0 at tt and ss
     - blocks any bank of more than about ten columns
     - a settle interval of five clocks after compare start, decisions blanked and the ramp held at
       its bottom level, chosen on the bank bench over a ramp capacitor with a DC reference (which
       read 3 only with 50 pF of decoupling and kicked the reference by 85 to 92 mV); the datasheet
       gives the settle clocks against the columns per segment
     - bank bench with the own rows bank_dark_in_bright at every corner and bank_neighbours at tt
       and ss, 0 LSB (run)
   * - R15
     - the drawn core cannot sit in a column: 104.5 x 45 um before the gain stages, test mux, bias
       and logic, with 29 of 63 capacitor units dummies
     - blocks a column-parallel bank
     - the column drawn as a strip 20 um wide in six leaves (the sampling network's units in two
       columns with end dummies only, each column with its own bias generator), and a bank of 16
       strips drawn and extracted together, with a column of dummy capacitor units beyond each end
       column where a neighbour's units would stand
     - column_pitch; bank_dark_in_bright, bank_neighbours, bank_kickback and coupling_bank_x on the
       drawn bank; DRC, LVS and one row on every leaf (run, clean-clone CI of 2026-12-23); the
       bank's DRC and LVS with its end dummies (run, legramp_bank configuration, 2026-12-23)
   * - R16
     - the first stage draws twice its stated current and the current follows the image: 23.9 uA in
       auto-zero at tt and 40.1 uA at ff against the plan's 2 to 10 uA
     - degrades power; misleading comment
     - a stage bounded by nine copies of the vbp diode drew 6.62 to 8.32 uA, but could not meet the
       noise rows and the mid-step rows together (see R19 and the design notes); the channel keeps
       the earlier stage, whose current the first-stage bench now prints at every corner
     - own rows stage1_current and supply_power_budget (run, open, 8.74 to 40.1 uA and 48.3 uW)
   * - R17
     - the trip point moves with the column's ground: +2 mV of ground after auto-zero moves it by
       +1.44 mV at tt, -10 mV of vdd by -2.87 mV
     - degrades a bank's accuracy
     - the sensitivities and the column current against the ramp are printed by the rail bench and
       given in the datasheet as the rail budget of a bank; Ca and the stage are not yet referred to
       a separate quiet ground
     - rail bench at every corner, printed figures with no row: +0.72 mV/mV of ground and
       +0.29 mV/mV of supply at tt (run)
   * - R18
     - the first stage's coupling row read x only, while az and az_b reach the hold node mostly
       through its other name xfb: 0.0862 fF summed against 0.1 fF
     - misleading figure
     - the coupling bench sums every name of the hold node and the row judges the sum; xfb
       contacts on li, the gate contacts raised over a grounded li strip and the x wall extended
     - coupling_stage1_x at 0.0350 fF (run)
   * - R19
     - a first stage cut to about 5 uA decides from the rail in about 1 us at 2 mV, five ramp steps
     - blocks conversion
     - the controller pairs each decision with the count one clock before its sample, so a
       decision has from 50 to 250 ns after its count changes; the bounded stage was made light on
       y to decide in time, which then failed the noise rows, and a heavier y failed the mid-step
       rows, so the channel keeps the earlier stage
     - transition_shift at every corner, -0.60 to +0.98 mV, and conversion_midstep at every
       corner (run); controller bench cases for the lead (run)
   * - R20
     - the stage current is not N times the diode's current: the copies' sources sit below vdd and
       one device N times wider is not N copies in this kit
     - degrades a figure
     - N separate copies of one diode device; measured rather than assumed
     - stage1_current (run, open)
   * - R21
     - with the pfet input in triode the gain falls under 1000 when hot and fast (95 to 925 on the
       reviewer's decks)
     - degrades a figure
     - long copies (3.6 um); the bounded stage still read 783 to 1240 (schematic); the kept stage
       reads 582 at ff against the plan's 1000, within the offset row
     - residual_offset and first_stage (run)
   * - R22
     - NAND1's margin no longer tracks a stage whose pull-up is a bias-set current: 50 to 106 mV
       over supply and temperature
     - degrades offset, risks a negative margin
     - in the bounded design NAND1's pull-up was a steered copy of the vbp diode (43 to 72 mV);
       the kept stage keeps its ratioed replica
     - nand1_margin, 60.6 to 82.8 mV (run)
   * - R23
     - the settle interval's estimate counted 7 time constants where 0.04 LSB needs 8
     - misleading
     - the interval was set on the bank bench at ss: the far column recovers in 146 ns, 58% of
       the five clocks
     - bank_dark_in_bright at every corner (run)
   * - R24
     - the az line coupled 0.786 fF onto the sampled bottom plate in the sampling leaf, where the
       az pin ran beside the ramp gate's bp ear; at ss the decision at 2 mV took 90.4 ns with every
       leaf extracted against 37.5 ns with every leaf on its schematic, and the mean offset at
       ss -20 C rose from 0.42 to 0.68 mV
     - degrades decision time (9.6% margin) and offset
     - az runs down its own line at the strip's right behind vss walls; the coupling bench sums
       every phase net onto bp as well as onto x; the offset's rise had the same cause (the offset
       leaf swap at ss -20 C raised the mean only with the sampling leaf extracted)
     - decision_time_budget at every corner, 57.4 ns at worst at vin 0.80 V (run); offset_budget
       at ss -20 and 85 C, 0.490 mV at worst (run); coupling_sample_bp, 0.072 fF with both transmission gates
       redrawn around bp (run); leaf swap of the decision bench at ss before and after (run, design
       notes)
   * - R25
     - NAND1's weak pull-up drove about 4.7 fF of n1 wiring in the gain leaf, about 10 ns of the
       decision at ss
     - degrades decision time
     - n1 crosses between the rows only on NAND2's gate line and n2 has its own line 1.2 um off
       it; n1 fell from 3.91 to 3.26 fF, which bought 0.8 ns, because the rest of the leaf's load
       is spread over y, n1, m1 and n2; NAND1 was not resized, so its margin rows are unchanged
     - leaf swap of the decision bench at ss (run, gain leaf alone 47.7 then 46.8 ns);
       decision_time_budget (run)
   * - R26
     - the datasheet's segment table promised 32 and 64 columns that nothing measured on the drawn
       strip supports, and its recovery figures came from the two-cell core
     - misleading
     - the table lists only lengths run on the drawn strip with today's controller, each with its
       far column's dark-in-bright and neighbours codes (8, 16 and 32 columns: 3 and 156 at ss);
       4 and 64 columns are marked unverified, and 32 columns recover in 90% of the interval,
       over the 60% rule
     - segments sweep at ss, 8 and 32 strips (run, two rows over the rule); bank bench at ss on
       the drawn bank (run)
   * - R27
     - the pairing lead's lower edge might leave a sawtooth of up to about 1 mV along each segment
       at ff (estimate)
     - degrades fixed-pattern noise
     - measured: the far column's transition lies 0.246 mV (tt), 0.337 mV (ss) and 0.148 mV (ff)
       below the near column's at the mid-step of code 156, and 0.267 mV at ff a quarter LSB above
       the transition into it; every flip lies inside the window that reads its own count
     - transitions sweep at tt, ss and ff, 0.1 LSB at most (run, outside CI)
   * - R28
     - a clamp at a fixed level 0.1 to 0.2 V above the trip cannot hold the stage's full current and
       keep the gain: at sf 1.62 V 85 C and 2 uA it carries about 100 nA at the trip and A is at
       most 24; a clamp that keeps A at 1000 climbs with its held current, 0.25 to 0.37 V above the
       trip for a bright input
     - blocks the clamp as planned
     - no clamp was built; the stage was tried with a y load that a gated switch joins only within
       about 0.2 V of V_QP, which draws no current and leaves the gain alone
     - first_stage prints the gain at every corner (run); the gated-load attempts in the design
       notes (schematic and extracted)
   * - R29
     - the band in which a clamp keeps A at 1000 and the swing under 0.2 V is 61 to 96 mV wide,
       while M alone spans 30 to 100 mV and the clamp device's Vgs drifts 217 mV against V_QP over
       the corners
     - blocks a V_QP-referenced clamp
     - the gated load's switch reference is a per-column diode stack of the stage input's kind and
       the switch's kind, so it follows V_QP plus the switch's own threshold
     - first_stage at every corner on the gated-load stage (design notes, extracted)
   * - R30
     - a clamp left on in auto-zero stores x where the stage balances the clamp's current, and
       adds up to 1.66 mV of offset at ss -20 C with M of 100 mV
     - blocks residual offset
     - the gated load carries no DC current, so it adds no offset term
     - residual_offset and offset_budget (run on the landed stage)
   * - R31
     - a clamp that returns its current into a reference node makes that node carry the bank's
       image-dependent current, about 320 uA for 16 bright columns
     - blocks a shared current-returning clamp
     - the gated load's reference carries only its own diode current and sits in each column
     - bank_dark_in_bright and bank_neighbours (run on the landed stage)
   * - R32
     - a gate reference shared by a bank is kicked by every column's y step, 26 mV on 1 pF for a
       flat field deciding together
     - degrades to blocks
     - one reference per column, in the column's bias leaf
     - kickback bench (run on the landed stage)
   * - R33
     - the plan's 60 ns at 2 mV does not hold with M near 100 mV and a 42 fF y at the low end of the
       current bound: 99 ns for y alone at sf 85 C and 2 uA
     - blocks the decision budget
     - measured: the extracted gated-load stage, with M of 38 to 93 mV, took 132.6 ns at ss and
       117.6 ns at sf, and was set aside; the landed stage meets 60 ns at every corner at
       vin 0.80 V after R24 (R37 for lower inputs)
     - decision_time_budget (run); gated-load figures in the design notes (extracted)
   * - R34
     - a fivefold spread of the stage current becomes a fivefold spread of the decision time from
       the clamp, which cannot sit inside the pairing window at both ends, and fails at gain x4
     - blocks the x4 mode, degrades x1
     - the stage current is set by copies of the bias diode (7.6 to 9.4 uA extracted for the gated
       load), not allowed its fivefold spread; the x4 mode is not built yet
     - transition_shift at every corner (run on the landed stage)
   * - R35
     - a clamp turns the state before the trip from leakage into conduction: up to 4.5 times the
       stage current in the clamp, and a full ramp at vin 1.25 V averages 20 uW for the stage alone
     - degrades power
     - no clamp; the gated load draws nothing
     - supply_power_budget (run, open)
   * - R36
     - no single clamp device reaches every corner from the rails: the pfet with its well at vdd
       needs its gate below ground at -20 C, and the own-well pfet has the worst slope and 2 to
       2.9 fF of coupling into its reference
     - blocks the clamp as planned
     - the plan's alternative was taken, a topology chosen by measurement (the gated y load)
     - the gated-load attempts in the design notes
   * - R37
     - the decision bench runs vin 0.80 V only; at 0.30 to 0.55 V the decision misses the plan's
       60 ns at ss, ff or sf
     - degrades decision time
     - documents narrowed to vin 0.80 V; open
     - decision bench, five inputs (run)
