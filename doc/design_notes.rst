Design notes
============

The channel is a first cut at transistor level in SKY130. Each note below is a failure we met, with
its cause and its fix. Figures are from schematic simulations with ngspice 45, through
``signoff sim`` unless another run is named.

Trim step below plan
--------------------

The first channel calibrated, but the well-referred threshold at tt came out at 40.9 mV (latch A)
and 38.6 mV (latch B) in the threshold bench, and 42.7 mV and 38.6 mV at ff_hot. The trim step was
about 5.3 mV, not 6.5 mV. The latch was sized against a follower gain of 0.85, but the followers
give 0.99, and each side carried two unit widths of main device that diluted the step.

- Attempt 1: the main devices were held off as drain-load dummies and the follower's source device
  was narrowed from 4 um to 2.5 um, to lift INW and INR and with them the pair's overdrive. The
  step grew too much and became uneven over the code range, since the well side keeps few active
  units at high codes. The nominal thresholds were 74.6 and 52.2 mV at tt, 64.3 and 59.1 mV at
  ss_cold, and 67.1 and 54.0 mV at ff_hot (latch A and latch B).
- Attempt 2, kept: the main devices are active again and the follower stays at 2.5 um. The nominal
  thresholds are 56.4 and 44.4 mV at tt, 39.9 and 44.4 mV at ss_cold, and 47.4 and 45.9 mV at
  ff_hot, from one threshold bench run without mismatch at each corner. Where the means over
  mismatch miss 40 to 60 mV, the row stays in ``signoff/pending``.

The two latches differ by more than one step at the same corner because each one samples about
1 ns after the other has started its reset, and the reset kick on INW and INR depends on the other
latch's code. The strongarm bench measures this as ``neighbour_shift_mv``.

The step tracks well over corners because both the follower and the input pair are low-threshold
devices (DR-1). The follower overdrive against the pair's threshold was 0.31, 0.33 and 0.30 V at
tt, ss_cold and ff_hot in the follower's own test deck.

Well junction conducts in ngspice
---------------------------------

The kit's p-well to deep n-well diode at the full 7700 um2 showed a linear conductance of about
240 uS from the well to ground in a DC sweep, with almost none of that current in the junction
itself. It loaded the 10 kOhm sampler to about 4 kOhm and turned the well current's sign in the
first threshold runs. The junction is now kept at its perimeter only, for its leakage, and a kit
MIM capacitor of 30.7 um by 30.7 um gives the 2.0 pF (1.997 pF measured at 1 MHz with the well at
0 V and the deep n-well at 1.8 V).

Simulation time
---------------

- With ``.tran 20p``, ngspice took the step as its largest time step, which gave about 1250 points a
  cycle and 12 s of CPU a cycle. The benches now give a largest step of 1 ns, and the channel takes
  about 2 s a cycle at tt.
- With trapezoidal integration the trim staircase stopped with "Timestep too small" on a code
  edge. Gear integration runs it through.
- The session wrapper did not treat "Timestep too small" as a failure, so a cut-off transient
  was read. It now fails on any aborted analysis.
- A 100 ps strike could be stepped over entirely, so the strike edges are marked by a pulse
  source that is connected to no circuit node.
- Reloading the deck for each run cost about 1.7 s of parsing. Sources are now altered in place,
  and every run starts from the operating point.

Calibration length
------------------

The plan's 40 cycles leave out the settle count after EN and the register before CAL_DONE. The
calibrator's longest case, both latches tripping only at code 0, takes 50 cycles in its Icarus
test, against 64. The channel at tt calibrates in about 38 cycles.

Co-simulation
-------------

- ivlng maps the first bit of a d_cosim vector to its most significant bit, so both vectors of
  the wrapper are wired from the top bit down.
- A wrong path to the compiled calibrator is not an ngspice error. The co-simulation then drives
  every output low, which clears CLR and arms the alarm. The channel bench requires CLR to be high
  during reset, so such a run reports ``works = 0``.
- XSPICE cuts ``trtol`` to 1 for the whole circuit. The channel deck sets ``xtrtol=7`` for the
  analog part.

Front end and phases
--------------------

- A low-threshold current mirror in the bias leaked 47 nA per follower at ff_hot, so the mirror
  devices are regular-threshold PMOS and only the cascodes are low-threshold.
- The follower's recovery from one latch's kick takes 4.5 to 8.4 ns to 1 mV on each output alone,
  against the 3 ns budget. INW minus INR recovers within 0.5 ns because both sides see the same
  kick, which is what the latches compare.
- The phase generator draws 19.8 uW at tt against its 12 uW budget, since charging the two phase
  loads alone takes 10.4 uW. The channel stays within the power limit.
- The phase gap is 1.04 ns at tt and 0.73 ns at ff_hot, against about 1 ns.

Trim does not reduce the spread
-------------------------------

In the ``signoff run`` of ``.ci/run`` (30 mismatch samples a corner, schematic), the threshold
after calibration has a mean and sigma of 48.9 and 12.5 mV (latch A) and 55.9 and 12.0 mV (latch B)
at tt, 41.2 and 29.5 mV and 53.3 and 13.3 mV at ss_cold, and 47.2 and 13.1 mV and 56.7 and 10.9 mV
at ff_hot. Latch A at the fixed code 20 without calibration has a sigma of 11.8 mV at tt. The trip
codes run from 8 to 15, so the search itself stays well inside 1 to 23. One ss_cold sample ends
with latch A's threshold at -67.5 mV, which would alarm on an idle well. The trim search and
The trim search and
the threshold are taken under different conditions: during the search both codes step together,
while the threshold is taken with the other latch at its final code. The other latch's reset kick
lands on INW and INR about 1 ns before each decision, its size depends on that latch's code, and
the followers take 4.5 to 8 ns to recover from it. The next steps are a longer non-overlap or a
reset that draws no charge from the inputs, and more follower current against the real kick; both
come back through review with the strongarm bench's ``neighbour_kick`` row. The threshold rows
stay in ``signoff/pending`` until then.

CPU time per bench
------------------

One run of each bench at tt, on one thread, from the ``signoff run`` of ``.ci/run`` on a clean
clone with all 8 cores busy (wall time of the run's folder, which is its CPU time on a loaded core):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - Time of one run
   * - channel (about 224 cycles, calibrator in the loop)
     - 1
     - 587 s
   * - mdc (trim staircase, 62 strike transients)
     - 1
     - 1173 s
   * - threshold (trim staircase and 17 short transients)
     - 30 samples
     - about 195 s a sample
   * - strongarm (trim staircase and about 220 short transients)
     - 1
     - about 600 s, from a ``signoff sim`` run beside other work
   * - noise (two short transients, a trim step and two .noise runs)
     - 1
     - about 120 s, from a ``signoff sim`` run
   * - picosecond (as mdc, with a 100 ps strike)
     - 1
     - about as long as mdc
   * - leakage (ff_hot only, 3 us transient)
     - 1
     - under 60 s

The threshold bench dominates the whole run, with 90 samples over the three corners.

Trim step over corners
----------------------

The strongarm bench in the CI run reads a well-referred step over the guard of 6.84 mV at tt,
12.4 mV at ss_cold and 5.73 mV at ff_hot. The ss_cold figure disagrees with the noise bench, whose
eight-code step from code 12 gives 60.25 mV (7.5 mV a code) at the same corner, so one of the two
measurements is wrong there. Until that is found, ``trim_lsb`` stays in ``signoff/pending``.
