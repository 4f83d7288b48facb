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

Every figure below names its source: extracted (the drawn legramp_sample and legramp_stage1 from
their layout, with the bias generator, gain stages, test mux and phase buffers on their schematic),
schematic, model (the Python model with parameters from block simulations of the extracted core at
the same corner), or flow (the stock OpenROAD flow of the controller). Unless a row says otherwise
the figures come from ``signoff run signoff/legramp.toml`` of RUN_DATE, as run by ``.ci/run``
in a clean clone, and the plots from ``python3 doc/plot_datasheet.py`` on that run.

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
     - column signal, 0.30 to 1.30 V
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

ELECTRICAL_TABLE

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
     - cmp, ramp_en and ramp_start rise (compare start); samples of out at C0 and C0 + 1 are ignored
   * - C0 + 2 to C0 + 4 steps
     - the first edge that saw out high freezes the Gray count, four clocks a ramp step
   * - F = C0 + 4 steps + 2
     - the code moves to the code and scan registers and done rises
   * - F + 1
     - cmp, ramp_en and ramp_start fall

A full conversion takes 16 + 2 + 1024 + 3 clocks, 52.3 us. In decision test mode the window is 16
clocks with the ramp held at a DC level, out is sampled at C0 + 16 while cmp is still high, and the
decision is shifted into the scan register at C0 + 18.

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

POWER_TABLE

Plots
-----

PLOTS
