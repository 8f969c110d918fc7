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
     - calibrator test (reset case), channel bench, Icarus reset test (``logic_reset`` row)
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
     - One ngspice session per sample, loaded once, with a trim staircase and then a bisection of
       the well level on steady decisions.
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
     - The core is drawn and passes DRC and LVS alone (``signoff/strongarm_core.toml``). Runs of
       the channel, strongarm and threshold benches with its third drawing extracted and a guard of
       8 codes held the threshold means but missed power (88.6 uW at tt), so the channel benches
       still simulate the schematic core.
     - pending (``extracted_rows``)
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
     - Both latches are bisected until each has its own trip point, and each latch is judged on
       its own (``thresh_mv`` is latch A, ``thresh_b_mv`` latch B, both against the same limits).
     - threshold bench (``threshold_mean_b`` and ``threshold_sigma_b`` rows)
   * - DR-10
     - Trip points read at the first decision after the operating point, where latch B still holds
       its operating-point code and the followers have seen no kick, came out up to 11 mV low.
     - wrong figures on the threshold and trim rows
     - Every decision figure reads the fourth decision or later, with codes and well level steady
       from the operating point. A run that reads both is in the design notes (19 mV apart at the
       trip code).
     - strongarm, threshold and noise benches; design notes, steady decisions
   * - DR-11
     - The width trim's step grows with the code, so the guard of 8 codes spread from 54 to 97 mV
       over mismatch.
     - breaks threshold_sigma
     - A main device of 12 units on each side, units of 0.42 by 0.3 um, steps measured on the
       strongarm bench. The bend is cut to about half, but the guard slope row is not met yet.
     - strongarm bench (``guard_slope`` row, pending), threshold_sigma
   * - DR-12
     - Units of minimum area gave a 15 to 16 carry step of 23 mV in one sample.
     - breaks threshold_sigma
     - Units of 0.126 um2 (1.7 times the first cut) with their own drain switch. The unit current
       mismatch is still about 17%, not the 8% the budget wants.
     - threshold_sigma (pending)
   * - DR-13
     - The other latch's reset kick lifted INW about 1 ns before each decision, and the trip point
       moved with the other latch's code.
     - margin risk on threshold_sigma and calibration
     - Evaluation pulses of 3.7 to 5.2 ns from the phase generator, so each kick lands about 8 ns
       before the other latch samples.
     - strongarm bench (``neighbour_kick`` row), phases bench
   * - DR-14
     - mdc counted an alarm up to 2.5 cycles after the strike.
     - wrong figure on min_detect_current
     - A strike run ends two cycles after the pulse start and only an alarm inside that window counts.
     - mdc bench; test of the phase sweep with a fake channel
   * - DR-15
     - A disturbance that covers a trip and its confirm leaves a raised threshold with no flag.
     - security, silent loss of sensitivity
     - Once both searches stop, each latch reads c + G twice (quiet), then c - 1 three times (the
       last must trip), then c + G twice more (quiet); otherwise CAL_ERR. The first decision after a
       code step can trip up to about a code low, so the third read at c - 1 is judged. The quiet
       reads before c - 1 catch a strike that outlasted the confirm, or let it decay before the
       judged read. A strike that passes the confirm one code above the trip passes the check; two
       codes above, it sets CAL_ERR.
     - calibrator test (strikes one and two codes above, no trip at c - 1, a trip in either set of
       quiet reads, both latches); search model against the RTL; logic bench (``logic_bench``, a
       strike of each width at every cycle of the search)
   * - DR-16
     - RST_N and EN reach the flops with no synchroniser, and counters are cast to fixed widths.
     - margin risk on the flow and on reuse
     - RST_N, and RST_N with EN, release through two flops each (asynchronous assertion); counters
       are sized by $clog2 of their parameters, and a parameter out of range stops elaboration in
       Icarus and slang.
     - reset test (``logic_reset``), flow (``flow_setup``, ``flow_hold``), search test with CONFIRM
       8 and SETTLE 16, elaboration test
   * - DR-17
     - leakage drove CLR low while the calibrator holds it high with EN low, and the channel test's
       constant supply current could not catch a wrong power window.
     - wrong state on leakage, weak test on power
     - leakage drives CLR high. The channel test gives calibration, idle and strike different supply
       currents. The calibrator's own leakage, 4.29 uW at ff_100C_1v95 from the flow's power report
       on the final netlist, is printed beside the channel's (``flow.leakage_nw``).
     - leakage bench; channel test; flow bench
   * - DR-18
     - Large units grow the gate load on INW and INR and slow the followers' recovery.
     - breaks neighbour_kick
     - Gate area held to 2.5 times the first cut, and the kick made independent of the other
       latch's code (R3-1), so the recovery only has to reach the same level on both inputs.
     - strongarm bench (``neighbour_kick`` row)
   * - DR-19
     - A high-overdrive pair raises the decision current, the tail and the phase loads past the
       power limit.
     - breaks power
     - Each pair change was run for power. Drain switches of 0.45 by 0.15 um, no switch on the
       main devices and a tail of 6 um bring the channel under 80 uW.
     - power row; design notes, power by part
   * - DR-20
     - In the final check the trip at c - 1 is still held on TRIP when CLR falls.
     - breaks idle_alarms
     - The check reads c - 1 first, then returns to c + G for two quiet decisions, and CLR falls
       with CAL_DONE at the rising edge after both latches finish, so TRIP holds a quiet decision.
     - calibrator test (a model of the alarm latch stays low after every calibration without
       error), channel bench (``idle_alarms``), logic bench (``logic_bench``)
   * - DR-21
     - The whole run would exceed the CPU time that a 2-core CI machine gives in 120 minutes.
     - breaks the CI limit
     - KLU and device bypass in every transient bench, staircases from code 20, steady reads that
       stop at the fourth decision, and a budget per bench in the design notes.
     - CPU seconds by bench in the design notes
   * - DR-22
     - A step held within 12% at the ends of the span does not bound the threshold's sigma.
     - margin risk
     - The row is the slope of the guard sum over trip codes from the balance less 6 to the balance
       plus 6, a least-squares slope over five codes against the simulator's half-millivolt noise.
     - strongarm bench (``guard_slope`` row)
   * - DR-23
     - Probes at 0.25 V of overdrive drew 110 to 117 uW.
     - breaks power
     - The pair was resized in steps with power measured at each, recorded in the design notes.
     - power row; design notes
   * - DR-24
     - With short pulses the step of the first cut fell below the floor, and the neighbour move
       stayed at 5 to 12 mV.
     - breaks trim_lsb and neighbour_kick
     - Followers at 3.75 by 6 um lift INW near 1 V, and drain-leg switches make the other latch's
       load independent of its code.
     - strongarm bench rows at every corner
   * - DR-25
     - Latch B spread more than latch A (9.2 against 4.2 mV).
     - breaks threshold_sigma_b
     - The phase generator's two paths are built alike (skew within 0.02 ns at every corner). Most
       of the spread common to both latches came from the followers (R3-3).
     - threshold rows for both latches
   * - DR-26
     - With the drawn core extracted and the benches' first options (gear, reltol 1e-3, a 0.25 ns
       largest step, trtol 7), latch A in mismatch sample 1 at ss_cold alternated its decision at a
       steady well of 43 and 45 mV, and trip points were about 2 mV off a tight reference.
     - wrong figures on every threshold and step row
     - Every transient bench runs with reltol 5e-4 and trtol 1.5, and the channel deck with
       reltol 5e-4 and xtrtol 1.5, checked against a reference at reltol 1e-5 and a 10 ps largest
       step at every corner. trtol 1 at reltol 1e-3 came first and read 0.3 to 0.5 mV low at tt.
       The option sets tried are in the design notes.
     - ``trip_convergence`` (convergence bench, every corner)
   * - DR-27
     - After a trip the NAND set-reset pair loaded OUTW and OUTR differently (3.71 and 4.40 fF), so
       the output that won last was the lighter one and the drawn core kept at least 2.5 mV of
       hysteresis under converged numerics.
     - breaks threshold rows on the extracted core
     - OUTW and OUTR drive the bottom NMOS of their stacks, with TRIPB and TRIPQ on top. The
       NANDs' PMOS gates still load the outputs by the held state, and 0.52 mV is left at ff_hot
       against 0.5. An inverter between each output and the latch is the next step, once a power
       saving pays for it.
     - ``trip_hysteresis`` (strongarm bench, forced trip and forced quiet history, every corner),
       pending at ff_hot
   * - DR-28
     - The trim step moves from 3.73 mV at fs to 7.01 mV at sf, through the followers' corner
       shift, the width-scaled shift of the pair's main devices and the drain-leg switches that
       start near cut-off.
     - breaks threshold_mean at the skewed crossings
     - Not taken yet. The pair of unit-sized devices, switches in triode from the start and a
       level-tracking follower are the next redesign of the core.
     - pending (``crossings_fs``, ``crossings_sf``)
   * - DR-29
     - Every bit buffer is the same, so BIT4's line with 16 switch gates sags 76 mV at the decision
       at tt against 7 mV on BITB0.
     - margin risk on guard_slope and threshold_sigma
     - Not taken yet. Buffers scaled to fan-out come with the redesign of the core.
     - pending (``guard_slope``)
   * - DR-30
     - The well-side follower's gate couples each latch's own kick into WELL (+1.6 to -6.6 mV at
       the decision at tt) while LGND moves by 33 uV, so the common-mode kick turns partly
       differential.
     - margin risk on threshold_sigma and over corners
     - Not taken yet. A replica of the well's impedance on LGND comes with DR-37.
     - pending (``lgnd_replica``)
   * - DR-31
     - The follower cascode had 3 mV of margin over saturation at ss_cold with the well at rest and
       none with 100 mV on the well.
     - margin risk on min_detect_current at ss_cold
     - Seven offset segments in the bias, at the same follower current.
     - ``cascode_margin`` (frontend bench, every corner)
   * - DR-32
     - A 40 uA strike of 100 ns at calibration cycle 20 passes the confirm and ends calibration at
       codes 29 and 29 with no flag.
     - security: silent loss of sensitivity
     - The calibrator's final check (DR-15). In the logic bench a 100 ns strike at cycles 27 and 28
       still passed a check that read c - 1 right after the stop, so the check reads c + G first.
     - logic bench (``logic_bench``); ``make strike-calibration`` (the channel at tt with a 40 uA
       strike of 100 ns at two cycles of calibration, both flagged)
   * - DR-33
     - Fine steps forced over a window after each edge end before the latch has decided at
       ss_cold, and ngspice cuts the integration order at every breakpoint.
     - breaks every threshold and step row at ss_cold
     - No window breakpoints. One option set over the whole transient (now reltol 5e-4 and
       trtol 1.5), checked at every corner.
     - ``trip_convergence``
   * - DR-34
     - With the extracted core and converged numerics the benches as they were would take 18,000
       to 24,000 CPU seconds.
     - breaks the CI time on 2 cores
     - Each command bench runs one transient that stops at every read. The search follows the
       calibrator read by read, the threshold is read on a slow well ramp in the same transient,
       the strongarm bench reads only the codes that its figures need, and mdc bisects only the
       phases that miss at the worst amplitude so far.
     - CPU seconds of each bench in the design notes
   * - DR-35
     - An NMOS switch with its gate at VDD cannot be in triode while its drain sits at VDD, so no
       NMOS switch conducts the unit's current from the start of integration at every corner.
     - threshold_mean at fs stays broken
     - Not taken yet. The candidate switches are measured with the redesign of the core.
     - pending (``crossings_fs``)
   * - DR-36
     - The power table summed to 74 uW while the drawn core measured 79.3 uW.
     - breaks power at tt
     - The table is rebased on the channel with the extracted core, with the measured split by
       part in the design notes.
     - ``power`` (channel bench with the extracted core)
   * - DR-37
     - With the deep n-well on the chip's VDD a 100 mV supply step in 1 ns lifts WELL by about
       97 mV and leaves about 52 mV at the next decision, while LGND stays put.
     - false alarm on supply noise
     - Not taken yet. LGND gets a replica of the well's impedance returned to the deep n-well's
       supply.
     - pending (``lgnd_replica``)
   * - DR-38
     - The threshold bench took the first trip of its staircase, while the calibrator confirms a
       trip four reads later at the same code. In mismatch sample 6 at ss_cold latch A tripped
       once after the step to code 14 and the bench read 68 mV where the calibrator ends near
       60 mV.
     - wrong figures on threshold_mean and threshold_sigma
     - Every command bench's search is a model of the calibrator applied read by read in the
       transient. A test runs the model and the RTL in Icarus on recorded trip sequences (a trip
       only after a step, a confirm that fails, a trip at 31) and compares the codes read by read.
     - ``tests/test_search.py``; threshold bench
   * - R3-1
     - With source-leg switches the other latch's off units float, so its gate load on INW and INR
       depends on its code, and each latch's own kick turns differential (neighbour move 7.8 mV
       with ideal short pulses at tt).
     - breaks neighbour_kick
     - Each unit's switch sits in its drain leg, so every unit's source stays on the tail. The move
       fell to 0.1 to 2 mV over the attempts.
     - strongarm bench (``neighbour_kick`` row)
   * - R3-2
     - One switch per unit group, with the kit's finger-count junction areas, made the 16-unit group
       weigh more than 16 units (a 7.8 mV step at the 15 to 16 carry, tt).
     - margin risk on threshold_sigma
     - One switch for every unit.
     - strongarm bench (trip point at every code)
   * - R3-3
     - The follower pair's own mismatch, low-threshold PMOS at 1.25 by 2 um and current sources at
       9 by 1 um, gave INW minus INR an offset of about 10 mV sigma, shared by both latches.
     - breaks threshold_sigma through the trip code's spread
     - Follower 3.75 by 6 um and current sources 27 by 3 um (3.4 mV sigma over ten seeds).
     - threshold bench (``untrimmed_mv``, trip codes)
   * - R3-4
     - The bit buffers (0.84/0.35 um PMOS) let the legs' kick pull the switch gates during an
       evaluation, more on a line with sixteen gates, so at ss_cold the sixteen-unit group weighed
       less than sixteen units and the trip point fell from code 15 to 16.
     - breaks trim_lsb and guard_slope at ss_cold
     - Bit buffer PMOS of 4/0.35 um holds the high level, and the NMOS stays 0.42/0.15 um, since the
       kick pulls the gates down. A short-channel cut (2/0.15 and 1/0.15 um) restored the carry but
       leaked 1945 nA at ff_hot. The long-channel PMOS leaks 3.7 nA, with a trim step of 5.43,
       5.14 and 5.52 mV at tt, ss_cold and ff_hot.
     - strongarm bench (trip point at every code), leakage bench
   * - R3-5
     - The first drawn core carries about 33 fF on each drain and 41 fF on each input against the
       schematic's estimates of 5 fF, which raised channel power from 77.6 to 90 uW and the trim step
       from 5.4 to 7.9 mV at tt.
     - breaks power and trim_lsb once the channel simulates the drawn core
     - Narrower tracks took the drains to 28 fF. The third drawing drops the main fingers'
       shorted switches and runs the drain tracks on metal 3 (16 fF a drain), but each drain's
       junction is 15.9 um2 against 6.2 in the schematic, and power stays at 88.6 uW at tt. The
       fourth drawing takes the end dummies off the drains and the tail and puts each main finger's
       drain contact beside its gate (4.9 um2 a drain), and power with it extracted is 79.3 uW.
     - core bench energy per evaluation, channel bench probe with the extracted core
   * - R3-6
     - With the fourth drawing extracted, a latch at a steady well level near its threshold
       alternates its decision from one cycle to the next (sample 1 at ss_cold, latch A, 43 and
       45 mV), and quiet and tripped levels interleave, so the threshold bisection stops in 2 of 30
       samples at ss_cold and 3 at ff_hot.
     - threshold rows not measurable on the extracted core; possible decision memory in the product
     - Found to have two causes, taken as DR-26 (numerics, trtol 1 in every bench) and DR-27 (the
       output latch's state-dependent load, outputs now on the bottom NMOS). Every channel bench now
       simulates the extracted core.
     - ``trip_convergence``, ``trip_hysteresis``; threshold bench with the extracted core
   * - R4-1
     - A latch's code step moves the other latch's next decision by +3.25, +1.75 and +4.75 mV at tt,
       ss_cold and ff_hot (step from 11 to 20, the jump to a final code). During the search that
       decision can be the other latch's confirming read, which then fails or passes one code away
       from the balance.
     - widens threshold_sigma; a threshold one step off in some mismatch samples
     - A latch that has stopped now waits at its trip code until both have stopped, so no guard
       step happens while the other latch searches. The single-code steps of the search remain,
       and the calibrator and every bench read them alike.
     - ``tests/test_search.py`` (codes read by read against the RTL); threshold bench
   * - R4-2
     - Documents left out what the power row covers, and gave the model's agreement at its own
       worst phase only.
     - misleads an integrator
     - Both stated; at the transistors' worst phase the model reads 10.8 to 12.9% low.
     - none (documents)
   * - R4-3
     - On an 8-core machine about 2.3 times slower a cycle, the clean-clone CI took 132 minutes.
       Its faults took 29 of them with most cores idle: the sampler fault ran the model bench at
       three corners on two cores, and the channel deck ran on for 24 minutes after a failed
       calibration.
     - CI past its 120 minutes
     - The channel deck ends two cycles after CAL_ERR rises; the sampler fault reads
       ``model_min_detect_typical``, the model's figure at tt; the noise bench's transients use
       KLU. The run took 118.5 minutes; the CPU budget stays open.
     - clean-clone ``.ci/run`` of 7eb9ca9 (design notes, CPU time per bench); ``cpu_budget``
