Transition model
================

The model (model/legramp_model.py) predicts the input at which every code of a ramp begins, from
block simulations of one corner. The command benches ``model`` and ``agreement`` run those
simulations on the extracted core, write the parameter file ``parameters.json`` into their run
folder and hand it to the model. ``model`` also writes ``transfer.csv`` there, with the ideal and
predicted transition, the shift, DNL and INL of every code and the transition noise, for the
datasheet's transfer and DNL plots.

Transitions
-----------

A ramp step j has the level L(j) = 0.30 V + (first code + j) LSB and leaves the generator at
j T after ramp start (T = 200 ns), which follows compare start by the settle interval S (250 ns,
five clocks). The column's Gray latches close on the decision itself and hold the count one
clock old (the lead P, 50 ns), so a decision whose output settles within [m T + P, (m + 1) T + P)
after ramp start reads count m. The latches close a few gate delays after out crosses the logic
threshold, which the model leaves out against the 200 ns step. The code reaches m only if no step up to
and including m decided by m T + P, which gives the transition into count m as

    T(m) = max over j <= m of  L(j) - threshold(j) - overdrive(m T + P - j T - delay(L(j)))

The term j = m is the lower edge of the window. A comparator that decides within P less the delay
at a large overdrive reads the count below, which moves the transition up.

- threshold(j) = offset + M/(A alpha) - Q(j)/Cs is the ramp above the sample at which y settles on
  NAND1's threshold. Q(j) is the charge leaked onto x by step j, integrated step by step along the
  path of x, which starts alpha times the input's distance above the ramp below V_QP and rises as
  the ramp climbs.
- delay(L) is the line delay plus the ramp gate's delay at that level.
- overdrive(t) is the least overdrive above the threshold that decides within t, read from the
  decision time against overdrive. A ramp step uses the two-step table (y arrives from its rail);
  step 0, from compare start, uses the released table with the whole window and the settle
  interval, because the ramp is already on bp's side of the line there. Q(0) counts the leak over
  the settle interval as well.

DNL and INL are taken against the mean code width from code 1 to code 255, so a gain error from a
constant leakage is no DNL. Zero-mean noise leaves the 50 % transition levels where they are; it
only widens each transition, and the model lists it as the transition noise of every code.

Block simulations
-----------------

.. list-table::
   :header-rows: 1

   * - parameter
     - deck
     - how it is read
   * - V_QP, alpha, A, M
     - benches/first_stage.sp
     - as for its own rows
   * - sampled and compare-phase noise
     - benches/noise.sp
     - .noise estimate at vin 0.80 V
   * - threshold at compare start
     - benches/offset.sp
     - fine-ramp trip at vin 0.80 V, less the charge leaked before the trip; the residual offset
       is that threshold less M/(A alpha)
   * - leakage into x against x, and Cs
     - benches/model/leakage.sp
     - DC sweep of a forced x from V_QP - 1.25 alpha (1.30 V - 0.30 V) - 20 mV to V_QP - 2 mV with
       y at its rail, at the corner's temperature; Cs from the current into x at 1 MHz
   * - line and ramp-gate delay against level
     - benches/model/gate.sp
     - minus phase over omega at 10 kHz, 0.30 to 1.30 V in 50 mV steps
   * - decision time against overdrive
     - benches/model/steps.sp
     - ten columns at 0.1 to 3.5 mV above the threshold; one step below the input for 400 ns,
       then the crossing step (10 ns edge), timed from the step's end at the buffered decision;
       and the same from the released quiescent point at compare start

Each deck is one ngspice run of one thread with the header's fixed seed. A failed simulation, a
missing figure, or a decision table whose times do not fall with the overdrive stops the bench
with a non-zero exit. The model refuses a parameter file that is missing, is not JSON, lacks a
key, holds a value that is not a finite number, or holds a table that does not rise.

Agreement
---------

``agreement`` finds the transition into code 155 (ideal level 0.9016 V) on transistors, by
bisection of window conversions (benches/convert.sp with its window pinned at code 147, the
controller in d_cosim, the loaded ramp line) from the mid-step inputs on either side down to
0.015 mV. It prints the model's transition for the same window, the difference
(``transition_error_mv``) and the transistor transition's shift from its ideal level
(``transition_shift_mv``).

Results
-------

Runs of ``signoff sim signoff/legramp.toml model`` and ``agreement`` at each corner, 2026-12-23,
on the extracted core, with the settle interval and the pairing lead. The dnl row runs at 85 C, the
agreement at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - corner
     - worst DNL at 85 C (code)
     - INL at 85 C
     - transistor shift, code 155
     - model shift
     - model error
   * - tt
     - 0.0002 LSB (254)
     - 0.005 LSB
     - +0.816 mV
     - +0.790 mV
     - 0.026 mV
   * - ss
     - 0.136 LSB (1)
     - 0.136 LSB
     - -0.603 mV
     - -1.231 mV
     - 0.628 mV
   * - ff
     - 0.0000 LSB (231)
     - 0.001 LSB
     - +0.984 mV
     - +1.056 mV
     - 0.072 mV
   * - fs
     - 0.0004 LSB (128)
     - 0.020 LSB
     - +0.679 mV
     - +0.727 mV
     - 0.048 mV
   * - sf
     - 0.0002 LSB (254)
     - 0.010 LSB
     - +0.221 mV
     - +0.142 mV
     - 0.079 mV

Where the shift is positive (tt, ff, fs, sf), the transitions are set by the lower edge of the
pairing window: a decision within one clock of its own count change reads the count below, and that
edge is the same for every code, code 1 included, so the DNL all but vanishes. At ss the upper edge
sets them, and code 1, which decides from the released quiescent point with the settle interval
added, is the widest. The model's error is largest at ss, where its two-step table decides a little
more slowly than the conversions do.

The limits are 0.5 LSB for the DNL, 2 mV for the model's error and 1.953 mV (half an LSB) either
way for the shift, the project's own row. Before the settle interval and the lead, each corner's
``model`` run took 67 to 95 s and each ``agreement`` run 87 to 130 s of wall time, four at a time on
four cores.

Before the pairing lead, the worst code at every corner was code 1. The first step decides from the released quiescent
point, where y has only M to travel, while every later step finds y at its rail, so code 1 is
narrower by the difference of the two overdrives needed. The two transitions were also found on
transistors once, outside the benches, at ss -20 C with the window starting at code 0 (the
bisection of ``agreement`` by hand, against the parameters of the ss ``agreement`` run): code 1 at
-0.404 mV from its ideal level against -0.400 mV from the model, and code 2 at -1.732 mV against
-1.767 mV. Code 1 is then 0.34 LSB narrow at ss -20 C, a temperature at which no row holds the
DNL. That check was made before the settle interval and the lead and was not repeated.
