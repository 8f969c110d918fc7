Doowell datasheet
=================

Doowell is a laser-fault detector channel for the deep-n-well-isolated p-well of a crypto core, in
SKY130 at transistor level. A laser strike drives photocurrent into the well. A res_high_po sampling
resistor of about 10 kOhm from the well tap to ground turns that current into well voltage, two
matched PMOS source followers shift the well and its local ground up to the input common mode of
two interleaved StrongARM latches, and a set-reset latch holds the alarm. The latches evaluate on
opposite halves of a 40 MHz clock, each for a 4 ns pulse, so the well is sampled every 12.5 ns.

Each latch has a deliberately skewed input pair, so an idle evaluation resolves to no alarm. The
skew carries a complementary 5-bit trim of unit devices, each with its own switch in its drain leg.
At start-up a calibration engine in SystemVerilog (``rtl/calibrator.sv``) steps each trim down until
its latch trips with the well idle, and backs off by a guard of 9 codes. The threshold is then the
sum of the 9 trim steps above the trip code, and any later trip sets the alarm.

::

                  VDD (deep n-well)                      IBIAS   EN
                       |                                    |     |
      strike ->  p-well, 2 pF --100 Ohm tap-- WELL      +---+-----+---+
                                               |        |    bias     |-- VBP, VBPC
                                          sampler, 10 k +-------------+
                                               |
                                             LGND -- VSS
      WELL -> follower -> INW --+------------------+
      LGND -> follower -> INR --+------------+     |
                                |            |     |
      CLK, EN -> phasegen -PHIA-> strongarm A <----+---- TRIMA[4:0]
                          -PHIB-> strongarm B <----+---- TRIMB[4:0]
                                   VALIDA -> take of B, VALIDB -> take of A
                                   TRIPA, TRIPB -> alarm <- CLR
                                                     |
                                                   ALARM
      CLK, RST_N, EN, TRIPA, TRIPB -> calibrator (RTL) -> TRIMA, TRIMB, CLR, CAL_DONE, CAL_ERR

The protected well in every testbench is a model of 2 pF to the deep n-well with a 100 Ohm tap,
struck by a double-exponential current pulse. The channel is the subcircuit ``channel`` in
``spice/channel.spice`` and the calibrator is the module ``calibrator``.

Pins
----

The channel and the calibrator are placed side by side. The nets between them (TRIMA, TRIMB, TRIPA,
TRIPB and CLR) are internal, and the rest are the pins of the pair.

.. list-table::
   :header-rows: 1
   :widths: 2 2 3 6

   * - Name
     - Direction
     - Domain
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Channel and calibrator supply.
   * - VSS
     - supply
     - ground
     - Ground. The sampling resistor returns the well to it through the local ground LGND.
   * - WELL
     - analog input
     - protected p-well
     - Tap of the protected well. Must connect to the well alone, since the sampling resistor is the
       well's only path to ground.
   * - IBIAS
     - analog input
     - bias current
     - Reference of the followers' cascode mirror. The testbenches sink 2 uA from this pin through a
       long-channel kit NMOS mirror.
   * - CLK
     - input
     - 40 MHz clock
     - Latch A decides at the rising edge and latch B at the falling edge. The calibrator runs on the
       same clock.
   * - RST_N
     - input
     - asserted asynchronously, released through two flops
     - Low holds both codes at 31 and CLR high, and clears CAL_DONE and CAL_ERR. The clock must run
       for at least two cycles while RST_N is low. Its release starts calibration.
   * - EN
     - input
     - asserted asynchronously, released through two flops
     - Goes to the bias, the followers and the phase generator. Low raises CLR at once, powers the
       front end down and keeps the codes.
   * - ALARM
     - output
     - set by either latch's decision
     - High once a latch trips while CLR is low. It stays high until CLR rises.
   * - CAL_DONE
     - output
     - CLK rising
     - High once calibration has finished. It stays high through EN low and falls only with RST_N.
   * - CAL_ERR
     - output
     - CLK rising, valid with CAL_DONE
     - High when a latch found no trip code in range or failed the final check.
   * - TRIMA[4:0]
     - internal, calibrator to channel
     - CLK falling
     - Latch A's code. Latch A takes it while latch B holds its decision.
   * - TRIMB[4:0]
     - internal, calibrator to channel
     - CLK rising
     - Latch B's code. Latch B takes it while latch A holds its decision.
   * - TRIPA
     - internal, channel to calibrator
     - decided at CLK rising, read at CLK falling
     - Latch A's last decision, high for a trip.
   * - TRIPB
     - internal, channel to calibrator
     - decided at CLK falling, read at CLK rising
     - Latch B's last decision, high for a trip.
   * - CLR
     - internal, calibrator to channel
     - CLK rising, asserted at once by RST_N or EN low
     - High clears the alarm latch and holds ALARM low.

Normal operation
----------------

At power-up the crypto core's logic holds RST_N low with CLK running and EN high, then releases it.
Calibration needs the well idle, so the core must not start a protected operation before CAL_DONE
rises. Once CAL_DONE is high with CAL_ERR low, CLR is low and the channel watches the well on every
half cycle. A trip sets ALARM within one sample interval after the well crosses the threshold. The
alarm stays set until the core clears it, by taking EN low (the codes are kept) or RST_N low (the
channel calibrates again).

Taking EN low powers down the bias and the followers and raises CLR at once. When EN rises again the codes are still in force, and CLR falls 11 rising edges later (two
for the synchroniser, eight for the settle count and one for the register), with no new
calibration. If EN falls before CAL_DONE has risen, calibration starts again from code 31 when EN
returns.

A high CAL_ERR means that the threshold is not trustworthy. A latch that never tripped keeps code 9,
a latch that tripped above code 22 keeps code 31, and a latch that failed its final check keeps its
c + G, so the codes under CAL_ERR are not calibrated codes. The integrator should treat the channel
as failed, or run the calibration again with EN.

Calibration sequence
--------------------

The calibrator reads TRIPA and updates TRIMA at each falling edge, and reads TRIPB and updates TRIMB
at each rising edge, so every read judges the decision made at the code in force. Each latch goes
through these steps on its own reads:

- Reset. While RST_N is low both codes are 31 and CLR is high.
- Synchroniser. The release of RST_N and EN reaches the calibrator's flops through two flops,
  clocked on the rising edge.
- Settle. Reads start counting 8 cycles after the synchronised release, so the front end has
  settled from its power-up.
- Search. The first 2 counted reads are discarded. A quiet read steps the code down by one. A trip
  holds the code, and the read 4 cycles later at the same code must trip again to confirm it.
  Otherwise the search steps on. A confirmed trip at code c stops the search.
- Wait. A stopped latch stays at its trip code c until the other latch has stopped too, because a
  guard step would kick the other latch's next decision by several millivolts while it still
  searches.
- Final check. Each latch then reads twice at c + G, where both reads must be quiet, three times at
  c - 1 (code 0 for a trip at 0), where only the third read is judged and must trip, and twice more
  at c + G, where both must be quiet. The first reads at c + G catch a strike that lasted through
  the confirm, and the last two clear the check's own trip from the output latch.
- Done. At the rising edge after both latches have finished, CLR falls and CAL_DONE rises, with
  CAL_ERR set if any check failed.

A latch that reaches code 0 without a confirmed trip, or confirms a trip above code 31 - G, skips the
check and ends in error at code G or 31. A short strike during the search is rejected by the confirm.
A strike long enough to pass the confirm leaves a trip code that fails the final check, so no single
strike raises the threshold by more than one code without CAL_ERR. In the channel at tt a 40 uA
strike of 100 ns during calibration set CAL_ERR at both cycles tried (design notes, strike during
calibration).

.. list-table:: Calibrator parameters
   :header-rows: 1

   * - Parameter
     - Value
     - Range
     - Use
   * - GUARD
     - 9
     - 1 to 31
     - codes added to a confirmed trip (G)
   * - CONFIRM
     - 4
     - 1 to 15
     - reads from a trip to its confirming read
   * - DISCARD
     - 2
     - 0 to 15
     - counted reads dropped before the search
   * - SETTLE
     - 8
     - 0 to 255
     - cycles from the synchronised release to the first counted read
   * - CHECK
     - 3
     - 1 to 7
     - reads at c - 1, of which the last is judged

A parameter outside its range stops elaboration. With these values the longest calibration without
error, both latches tripping only at code 0, ends 57 rising edges after the release of RST_N in the
calibrator's Python model (``doowell/calibrator.py`` at commit 3d0c26a), against the
specification's 64 cycles.

.. figure:: calibration_trace.png

   One calibration of the real-number model with ``rtl/calibrator.sv`` in its loop, drawn by
   ``scripts/plot_calibration.py`` from a run of ``model/trace_tb.sv`` in Icarus (model, not
   transistors). The model has its default parameters, trip points of 6.4 mV a code through zero
   between codes 12 and 13, and latch B carries an extra offset of 20 mV. Filled markers are trips
   and open markers quiet reads. The channel deck saves no trim codes, so no transistor trace is
   drawn. The codes agree read by read with the calibrator's Python model, which the plot script
   checks.

Results
-------

The table below comes from the ``signoff run`` of ``signoff/doowell.toml`` in the clean-clone CI
of commit d6f5375, at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors) and
ff_hot (1.98 V, 105 C, low resistors and capacitors). Every bench that holds a strongarm simulates
the drawn core from its extracted netlist (capacitance only), and the other leaves from their
schematics with estimated wire loads. ``signoff`` labels these rows "on the schematic" for that
reason. The front-end bench holds no strongarm and is schematic only. Threshold rows use 30
fixed-seed mismatch samples a corner, and the trip-code rows give the worst sample. Every decision
figure reads steady operation, and every trim search in the command benches follows the
calibrator's algorithm read by read.

.. include:: results.rst

The model, logic, reset and flow rows come from the same run. The model rows compare the
real-number model with the transistors (extracted core) at each corner, the logic bench runs the
calibrator's RTL with the model, and the flow rows time the calibrator's routed netlist.

The model agreement row (5.0, 8.1 and 1.6% at tt, ss_cold and ff_hot) compares the transistors at
the model's own worst phase, the only phase at which the model bench bisects them. The
specification's minimum detected current is the worst over the pulse's phase, the mdc row of the
same run (25.75, 25.13 and 25.50 uA). Against it the model's 22.97, 22.30 and 22.21 uA read 10.8,
11.2 and 12.9% low (from the run's unrounded figures): the model is optimistic, and within the
specification's 15%.

Trim brings latch A's threshold sigma down by a factor of about two against the untrimmed latch at
code 20. Latch B's spread stays larger than latch A's and misses the specification's 6 mV, and the
guard sum's slope with the trip code misses its 2 mV a code. Both rows are open (below).

.. figure:: threshold.png

   Well-referred threshold of each of the 30 mismatch samples a corner, latch A and B after trim
   and latch A at the fixed code 20, from the threshold bench's samples in the same run (extracted
   core). Bars give mean and sigma. Drawn by ``scripts/plot_threshold.py``.

.. figure:: detection_map.png

   Minimum detected current over pulse width, worst over the pulse's phase against the clock. The
   lines and the best-phase bands come from the real-number model with its parameters from block
   runs at each corner of the CI run of d6f5375 (``make detection-map``, model). The circles are the
   transistor figures of the same CI run as the table (extracted core), the mdc bench at 10 ns and
   the picosecond bench at 100 ps. Drawn by ``scripts/plot_detection.py``. A detection in the model
   counts when ALARM rises within the pulse and two cycles after it.

Below about 2 ns the charge decides detection, and above about 200 ns the current does, at the
threshold over the sampling resistor. The model reads 100 ps strikes about a fifth lower than the
picosecond bench, since its follower lag is fitted on a 10 ns strike.

Power and leakage
-----------------

The channel's power is the table's row at tt, with both latches running at 40 MHz after calibration.
The power is what the channel's VDD pin draws, including the 2 uA sunk at IBIAS. It leaves out the
reference that sets IBIAS, the drivers of the logic inputs and the calibrator, which the channel
bench supplies from a separate source. Leakage is read at ff_hot with CLK low, EN low, CLR high, the
bias current off and the well idle, and covers the channel only. The calibrator is synthesised logic
beside the channel, and its leakage at the fast corner (ff_100C_1v95) is 4,410 nW, about 2.3 uA at
1.95 V, from the OpenROAD flow's ``report_power`` on the routed netlist with the kit's Liberty
figures (flow bench in the clean-clone CI of d6f5375). That is about eleven times the channel's
whole leakage limit. The calibrator holds the codes, so it must stay powered while the channel
watches the well.

Figures from other runs
-----------------------

The strongarm core's own sign-off runs in the same clean-clone CI as the results above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - strongarm core regeneration, PHI to a 0.9 V output split, tt, ss_cold, ff_hot
     - 1.14, 2.04, 0.80 ns
     - at most 3.5 ns
     - ``signoff run`` of ``signoff/strongarm_core.toml`` in the clean-clone CI of d6f5375
       (extracted core)
   * - calibration with a 40 uA, 100 ns strike during calibration, at two cycles, tt
     - CAL_ERR both times
     - CAL_ERR, or codes within one of the undisturbed ones
     - ``make strike-calibration`` (extracted core, design notes)

Layout
------

The strongarm core, with its skewed pair and its trim array in common centroid and dummies at the
array's edges, is drawn by one Magic script (``layout/strongarm_core.tcl``) and covers 1,088 um2
by its own sign-off's area figure. Its own sign-off in the clean-clone CI of d6f5375 passed DRC, LVS and extraction. The
rest of the channel is not drawn.

.. figure:: strongarm_core_layout.png

   The drawn strongarm core from ``make layout``, rendered by KLayout in batch mode with the kit's
   layer colours (``scripts/plot_layout.py``).

Limits of the figures
---------------------

- The channel figures come from the extracted strongarm core with the other leaves as schematics
  and estimated wire loads. No other block is drawn or extracted.
- The guard-over-noise figure is an estimate from .noise, since ngspice has no periodic noise
  analysis. It holds the front end's noise from 1 kHz to 10 GHz at the operating point with the
  clock stopped, and leaves out the latch's own noise during integration.
- Thresholds are read on a slow well ramp, which reads up to about 1 mV high against bisection of
  steady decisions (design notes, Thresholds on a well ramp).
- Mismatch is 30 fixed-seed samples a corner at three corners. The crossings fs and sf were run once
  on the schematic core of an earlier design and are open.
- The model leaves out noise, mismatch, hysteresis and the move of the other latch's next decision
  after a code step.

The rows and parts that are not met or not built yet stand in the project's pending list, printed
here as it is:

.. include:: open_items.rst
