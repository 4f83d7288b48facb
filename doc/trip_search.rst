Trip-point search
=================

In decision test mode the tester holds the ramp line at a known DC level, forces vtest, and reads
each column's decisions over the scan port. The search (model/trip_search.py) reads one column's
decision records, checks them, and fits the fraction of ones against vtest with a normal
cumulative distribution by maximum likelihood:

.. math::

   P(\text{one} \mid v_{test}) = \Phi\left(\frac{v_{trip} - v_{test}}{\sigma}\right)

The column's offset is the ramp level less the trip point, and sigma is its input-referred noise.
The fit runs in the form a + b x, where the likelihood is convex, so it has one optimum. The slope is
bounded so that a column read without any mixed level still converges, to the middle of its gap.

::

   python3 model/trip_search.py RECORDS --ramp 0.80

prints the trip point, the offset in mV and the fitted noise, or exits non-zero with the file, the
line and the fault.

Checks
------

Every frame and every level is checked before the fit, and the first fault stops the search:

- a line must hold exactly a level and a 27-bit frame, and the file at least one such line;
- the last line must be the end mark ``end N``, with N the number of records above it, and no
  record may follow it;
- a frame must hold only 0 and 1, the header 1010, even parity, the decision mode, a count of 1
  to 16, and zeros in the data bits beyond its count;
- a level must be a plain decimal number within 0.30 to 1.30 V, above the level before it, and
  appear once.

The fit itself refuses records that hold fewer than two levels, no zero or no one, ones that rise
with vtest, a trip point outside the levels read, or a fall in the fraction of ones too weak to
trust. The last test needs the fit to beat a level-independent fraction by 15.1 in deviance (p below
1e-4 for one degree of freedom). Ten decisions a level at 8, 5 and 2 ones is refused by it, while
sixteen at 14, 8 and 2 passes.

The end mark is there because a read cut at a line boundary leaves well-formed records, and the fit
alone finds such a cut only when it leaves the crossing unbracketed.

Bench
-----

model/decision_records.py writes records from the decision law: a decision is one when the ramp
level is above vtest plus the column's offset and a normal noise sample of 0.47 mV rms, with a fixed
seed. The command bench trip_search writes records for seven columns (offsets of -4.6 to +5.0 mV at
ramp levels of 0.35, 0.80 and 1.25 V, vtest over the ramp level +/-8 mV in 0.25 mV steps, sixteen
decisions a level), searches each, and prints the worst offset error. It then runs the search on
every bad_*.txt case in tests/cases/trip_records and prints how many it accepted.

From ``signoff sim signoff/legramp.toml trip_search`` of 2026-12-23 (about 1.5 s):

.. list-table::
   :header-rows: 1

   * - figure
     - result
     - limit
   * - offset_error_lsb
     - 0.0403 LSB (ramp 0.80 V, +3.40 mV set, +3.242 mV found)
     - 0.25 LSB
   * - bad_records_accepted
     - 0 of 35 cases
     - 0

The fitted noise of the seven columns lay between 0.411 and 0.546 mV.
