Design review
=============

The plan was reviewed before design work, and a second set of cases was read against it later. Each
finding below keeps its failing case, how bad it is, what we did about it, and the bench that covers
it. Where no bench covers a finding yet, the table says so and the open item is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - The offset of a width skew follows the input pair's Id/gm, which moves by 1.3 to 1.9 between
       ss_cold and ff_hot with naive sizing, so the threshold mean leaves 40 to 60 mV.
     - breaks threshold_mean
     - Input device flavour and follower overdrive chosen so that the follower's level shift tracks
       the input pair's threshold. Replica-biased follower current held back as the next step.
     - strongarm bench (``trim_lsb`` row at every corner), threshold_mean
   * - DR-2
     - A one-sided width trim is logarithmic, so the step at the trip code is far from the step over
       the guard.
     - breaks threshold_mean
     - Complementary trim with a switch in each unit group's source leg. Code c puts c units on the
       reference side and 31 - c on the well side.
     - strongarm bench (offset at every code), threshold rows
   * - DR-3
     - Both latches share INW and INR, and a code change in one latch kicks the inputs while the
       other decides.
     - margin risk
     - Five transparent trim latches per latch, open only while the other latch's VALID is high.
     - strongarm bench (``neighbour_kick`` row), channel bench (INW and INR saved during calibration)
   * - DR-4
     - Codes loaded at a clock edge after reset release land on a decision at code 0 and read as a
       trip at 31.
     - breaks function
     - Codes reset to 31 and CLR to 1 asynchronously, and the first two reads of each latch are
       discarded.
     - calibrator test (reset case), channel bench; the Icarus reset test is not built yet
   * - DR-5
     - A strike during the search trips both latches and raises the threshold with no flag.
     - security margin
     - A trip counts only when it repeats at the same code four cycles later.
     - calibrator test (single false trip); the channel variant with a strike during calibration is
       not built yet
   * - DR-6
     - The kick charge of the latches' input gates slews INW and lowers the sensitivity.
     - margin risk on min_detect_current
     - Follower current set against the kick of its real load, input gate area kept to what
       mismatch needs.
     - mdc, picosecond, channel bench (``cal_input_spread_mv``)
   * - DR-7
     - Fifty short transients per threshold sample break the 30-minute CI aim.
     - breaks CI time
     - One ngspice session per sample with a trim staircase and well ramps, loaded once and rerun
       with alterparam.
     - CPU time per bench in doc/design_notes.rst
   * - DR-8
     - Trimmed sigma of 4.1 to 4.6 mV from quantisation and unit mismatch, not 2.5 to 3 mV.
     - margin risk on threshold_sigma
     - Budget rewritten at 3.5 to 4 mV with the complementary trim.
     - threshold_sigma, threshold_sigma_b
   * - DR-9
     - The latches, phase generator and cascode bias draw more than budgeted.
     - margin risk on power
     - Power budget rewritten at 66 uW, by part.
     - power
   * - R2-1
     - After calibration, EN low and back high with the clock running restarts the phases while
       the followers still climb from VSS, so a latch can trip and set ALARM with no strike.
     - breaks idle_alarms
     - The calibrator takes EN. CLR is held high while EN is low and for 8 counted cycles after it
       rises, and any calibration waits for the same count.
     - calibrator test (EN cycle), channel bench (``wake_alarms`` row)
   * - R2-2
     - Minimum detected current and threshold rows are required on extracted latches, but the
       benches simulate schematics.
     - rows judged on the wrong netlist
     - Not built yet. Once the latches are drawn, mdc and threshold instantiate the extracted
       strongarm with per-unit mismatch and label their figures extracted.
     - pending (``latch_layout``, ``extracted_rows``)
   * - R2-3
     - A fixed extra width on the well side puts the balance at code 15.5 or above, so calibration
       ends near code 19 with little range left.
     - margin risk, CAL_ERR in the tail
     - The 7 fixed units sit on the reference side, so the balance is at code 12.
     - threshold bench (``trip_code_low`` and ``trip_code_high`` rows, 1 to 23)
   * - R2-4
     - A well staircase that stops at the first alarm reads the lower of the two latches, which
       shrinks sigma and hides a weak latch.
     - hides a failing threshold_sigma
     - The well ramp runs until both TRIPA and TRIPB have risen, and each latch is judged on its
       own (``thresh_mv`` is latch A, ``thresh_b_mv`` latch B, both against the same limits).
     - threshold bench (``threshold_mean_b`` and ``threshold_sigma_b`` rows)
