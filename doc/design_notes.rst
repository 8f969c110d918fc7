Design notes
============

The channel is at transistor level in SKY130. The strongarm core is drawn, and every channel bench
simulates it from its extracted netlist (capacitance only); the other blocks are schematics with
estimated wire loads. Each note below is a failure we met, with its cause and its fix. Figures are
from ngspice 45 through ``signoff sim`` at one corner unless another run is named, and each note
says whether the core was extracted. Notes written before the drawn core entered the benches are
schematic figures. Figures marked probe come from a design
probe: the project's bench code run on a netlist with one block changed, outside the repository.
Such a probe does not land, and its figures only rank the attempts.

Steady decisions
----------------

A latch's first decision after the operating point is not its steady behaviour. The trim latches
still hold their operating-point state until the other latch's first VALID, and the followers have
seen no kick. Every trip point, step and threshold is now read at the fourth decision or later,
with the codes and the well current steady from the operating point.

- One probe at tt read latch A both ways on the design with the twelve-unit main device. At the
  trip code (12) the first decision gave 20.1 mV against 0.97 mV steady, and at the final code
  (20) 45.0 mV against 42.8 mV.
- A well pulse in mdc starts after the third decision of each latch, so every decision that can
  see it is the fourth or later.

Converged decisions
-------------------

With the drawn core extracted and the first benches' options (gear, reltol 1e-3, a largest step of
0.25 ns, trtol 7), a latch near its trip point alternated its decision from one cycle to the next
at a steady well level, and its trip point sat about 2 mV away from a run at tight numerics. Every
transient bench now runs with reltol 5e-4 and trtol 1.5, and the channel deck with reltol 5e-4 and
xtrtol 1.5, since XSPICE sets the analog part's trtol apart. trtol 1 at reltol 1e-3 came first and
served until a run at tt read it 0.61 mV off (below).

The convergence bench reads latch A's trip point at code 20, with latch B at code 20 and no
mismatch, on a ramp of 0.25 mV a cycle that starts after four decisions at a steady level. It
reads it once under the benches' options and once at reltol 1e-5 with a largest step of 10 ps, and
the row ``trip_convergence`` holds the difference to 0.5 mV at every corner. We tried the option
sets below on the same reading, through the bench's code in a probe with the extracted core. CPU
seconds a cycle are from steady runs of eight cycles on a loaded machine, so they rank the sets
only roughly.

.. list-table::
   :header-rows: 1

   * - Options, with gear, KLU and bypass
     - Trip point at ss_cold, mV
     - Trip point at ff_hot, mV
     - CPU s a cycle
   * - reference: reltol 1e-5, largest step 10 ps
     - 54.39
     - 53.74
     - about 17
   * - trtol 1, largest step 0.25 ns (kept until the tt readings below)
     - 54.20 and 54.32 (two runs)
     - 53.39, decisions mixed over 0.48 mV
     - 2.4 to 3.4
   * - trtol 1, largest step 0.5 ns
     - 54.01
     - not run
     - not measured
   * - trtol 1, largest step 1 ns
     - 54.39 and 54.36
     - 53.92
     - 2.3 to 2.6
   * - trtol 1.5
     - 53.74
     - not run
     - not measured
   * - trtol 1, reltol 2e-3
     - 54.02 and 53.95
     - decisions mixed over 1.16 mV, no reading
     - 3.4
   * - trtol 1, trapezoidal integration
     - 55.12
     - 54.72
     - 3.0 to 3.2
   * - trtol 1, chgtol 1e-13
     - 55.58
     - 53.25, mixed over 0.55 mV
     - 2.1 to 2.2

- trtol 1.5, trapezoidal integration and a looser charge tolerance miss the reference by more than
  0.5 mV, and reltol 2e-3 mixes decisions over 1.16 mV at ff_hot.
- A largest step of 1 ns with trtol 1 matched the reference as well as 0.25 ns, but saved no CPU
  that we could measure, because the steps around each evaluation and reset set the cost. Of
  about 320 time points a cycle, about 270 fall within a nanosecond of a PHI edge at tt. We kept
  0.25 ns, since the flips of the note above came with longer steps.
- ``trip_convergence`` in the clean-clone CI of commit 3a34851 (extracted core): 0.61 mV at tt,
  0.04 mV at ss_cold and 0.11 mV at ff_hot. At tt the benches' options mixed quiet and tripped
  decisions over 0.53 mV of the ramp (55.61 mV) while the reference read 56.22 mV with no mixed
  band, so the row misses at tt and stays in ``signoff/pending``. The probe runs above read
  0.19 mV at ss_cold and 0.35 mV at ff_hot on the design before the doubled follower cascode.

The CI run compared two different readings at tt. The benches' fine ramp started at the coarse
reading (56.58 mV), tripped at once and fell, while the reference ramp started below and rose.
With 0.49 mV of hysteresis at tt a falling ramp reads about that much lower. The bench now reads
both ramps rising from one level 1.5 mV under the coarse reading, and lowers a start that already
trips. We then read latch A at tt several times from starts between 55.1 and 55.8 mV (probe runs
through the bench's code, extracted core, no mismatch). The CPU column is each run's CPU time
without the netlist load, against the kept set's, so ramps of different lengths make it rough.
The two rows with the largest step give the growth in time points of a ten-cycle run instead.

.. list-table::
   :header-rows: 1

   * - Options, with gear, KLU and bypass
     - Trip points at tt, mV
     - CPU, relative
   * - reference: reltol 1e-5, largest step 10 ps
     - 56.21, 56.22, 56.74 (decisions mixed over 0.49 mV)
     - about 7
   * - trtol 1, largest step 0.25 ns (kept until then)
     - 55.66, 55.89, 55.90, 56.04
     - 1
   * - trtol 1, largest step 0.2 ns
     - 55.72, 55.96
     - 1.06 in time points
   * - trtol 1, largest step 0.15 ns
     - 55.97, 55.98, 56.16
     - 1.15 in time points
   * - trtol 1, reltol 5e-4
     - 56.16
     - about 1.6
   * - trtol 0.5
     - 56.59
     - about 2
   * - trtol 1, chgtol 1e-15 or 3e-15
     - 56.44 (mixed over 0.54 mV), 56.41
     - about 2.6
   * - trtol 1, gear up to order 3
     - 55.94 at tt, 54.66 at ss_cold, 53.93 at ff_hot
     - 0.65 at tt, 1.0 at ss_cold
   * - trtol 2, gear up to order 3
     - 56.16 at tt, 53.40 at ss_cold (1.2 mV under the reference)
     - 0.4 at tt, 1.4 at ss_cold
   * - trtol 2, reltol 5e-4
     - 55.92 at tt, 54.21 at ss_cold
     - not measured
   * - trtol 1.5, reltol 5e-4 (now kept)
     - 56.16 at tt, 54.44 at ss_cold, 53.92 at ff_hot (mixed over 0.51 mV)
     - 1.10 in time points, 1.02 in CPU

- Every option set, the reference included, moves by up to 0.5 mV with the ramp's start at tt,
  which matches the hysteresis of 0.49 mV that the strongarm bench reads there. The benches'
  options of that time (trtol 1, reltol 1e-3) read 0.3 to 0.5 mV under the tighter sets at tt.
- A largest step of 0.15 or 0.2 ns did not move the reading. reltol 5e-4 with trtol 1 read
  within 0.1 mV of the reference at tt at about 1.6 times the CPU. Each Newton iteration stops
  once a node moves by less than reltol of its level, about 1 mV on a node near 1 V at reltol
  1e-3, which is more than the decision's input error that we aim for, so reltol rather than the
  step sets the reading. reltol 5e-4 with trtol 1.5 gave back most of the time points, at 1.10
  times the time points and 1.02 times the CPU of trtol 1 on a ten-cycle probe at tt, and read
  within 0.05, 0.22 and 0.02 mV of the reference readings at tt, ss_cold and ff_hot (ss_cold
  against 54.60 and 54.66 mV, the reference's readings from two starts). Every transient bench
  and the channel deck now run with it, and the convergence bench reads it against the reference.
- The convergence bench with these options (``signoff sim`` at the three corners, extracted core)
  read 56.39, 54.57 and 53.74 mV against the reference's 56.20, 54.85 and 53.97 mV, differences of
  0.20, 0.28 and 0.23 mV at tt, ss_cold and ff_hot. The reference's own decisions were mixed over
  0.49 mV at ff_hot.

Search read by read
-------------------

The trim search of every command bench used to be a staircase of codes in one transient, and it
took the first trip, while the calibrator holds a tripped code and confirms it four reads later.
Each command bench now runs one transient that stops after every read, and a model of the
calibrator's search (``doowell/calibrator.py``) gives the code for the next read, which the bench
writes into the code sources ahead of the simulation. The model follows ``rtl/calibrator.sv`` read
by read, and ``tests/test_search.py`` runs both on recorded trip sequences in Icarus and compares
every code: a trip only on the first decision after a step, a confirm that fails twice, a trip at
the first counted read at code 31, confirms at the guard bound (codes 22 and 23), a latch that
never trips, and both latches in both orders. The search starts at code 14 and starts again 8 codes
higher when its first counted read trips. Over the trip codes of the 90 samples of the CI run of
3a34851 a start at 14 takes 12.0 reads a sample on average, against 12.9 from 13 and 12.1 from 15.

A latch whose search has stopped waits at its trip code until the other latch stops too, and only
the final check moves it (three reads at c - 1, then c + G). It used to jump to c + G at once,
which kicked the other latch's next decision by up to 4.75 mV while that latch still searched
(second table below). The benches' search applies both final codes once both latches have stopped and
does not simulate the check. Setting the final codes there first stopped the strongarm bench,
because its next code change asked for the same code time as the one just written and the bench
refuses a change before the last one. A latch's next code time is now taken after its last written
change as well as after the time reached (test: a strongarm crossing right after the search). On
samples 1 to 8 at tt the change left every trip code and final
code as it was in the CI run of 3a34851 (threshold bench, extracted core), so none of those
samples had met the kick at a deciding read.

A code step alone moves the decision that follows it. A probe held the well at a steady level and
stepped latch A's code after its fifth decision, then bisected the level at which the first or the
second decision after the step trips (extracted core, no mismatch, latch B at code 20).

.. list-table::
   :header-rows: 1

   * - Corner and step
     - Steady trip point, mV
     - First decision after the step
     - Second decision after the step
   * - tt, 16 to 15 (every bit)
     - 15.25
     - -4.25 mV
     - -0.25 mV
   * - ss_cold, 16 to 15
     - 23.25
     - -2.75 mV
     - +0.25 mV
   * - ss_cold, 13 to 12 (bit 0)
     - 5.25
     - -0.25 mV
     - not run
   * - ff_hot, 16 to 15
     - 21.75
     - -5.75 mV
     - -0.75 mV

The move grows with the number of units that switch and has mostly gone by the second decision
(0.75 mV left at ff_hot, against the 0.5 mV of the bisection). The units whose switches have just
turned on start their first integration from legs that were not precharged through an on switch,
and one reset mostly precharges them. The strongarm and threshold benches therefore read a latch
from the third decision after a code change on. The calibrator's confirm, four reads later, rejects
a trip that the step alone made. The other latch's code step moves a decision too, one cycle later. Latch B's code was stepped at the
rising edge, as the calibrator does, and its bits changed once latch A had decided. Latch A's
decision at that edge moved by -0.25 mV, and its next decision moved as below, against its steady
trip point with latch B at the new code (probe, extracted core, no mismatch, latch A at code 12).

.. list-table::
   :header-rows: 1

   * - Latch B's step
     - tt
     - ss_cold
     - ff_hot
   * - 11 to 20, the jump to the final code
     - +3.25 mV
     - +1.75 mV
     - +4.75 mV, and +0.25 mV a decision later
   * - 16 to 15
     - -1.25 mV
     - not run
     - not run

During the search a latch that stops jumps nine codes up, which makes the other latch's next
decision a few millivolts harder to trip. Where that decision is the other latch's confirming read
and its trip code lies within a few millivolts of its balance, the confirm fails and the search ends
one code lower, and a step down of the other latch can make a confirm pass one code higher. This is
the calibrator's own behaviour with these cores, which the benches reproduce, and it widens the
threshold's spread: over 8 mismatch samples at ff_hot (threshold bench, extracted core) latch A's
threshold reached 40.8 and 66.2 mV, a step below and a step above the rest. The stopped latch now
waits at its trip code (above), which removes the nine-code jump from the search. The single steps
down of the other latch (-1.25 mV at tt) remain, and they are the same at every read of a search.

Thresholds on a well ramp
-------------------------

The threshold bench reads both latches in the search's own transient. Once both codes are final,
the well current rises to 44 mV in four cycles and then by 2 mV a cycle, and each latch's
threshold is the mean of the levels at its last quiet and first tripped decision. A latch's level
at a decision is the well voltage 0.1 ns before its clock edge less the same reading at the end of
the search, with no current, which holds the other latch's kick and the ramp's lag out of the
figure. A latch that changes during the faster lead is read again on a falling ramp. Latch A is then
set to code 20 and read on a ramp of 6 mV a cycle, rising or falling from the level reached, for
the untrimmed figure. A sample costs 22 to 37 cycles against about 90 for the search and bisections
before.

We checked the ramp against bisection of steady decisions (0.5 mV) at the same codes on four
mismatch samples at ss_cold (extracted core, threshold bench code, output latch reordered, probe).

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes A and B
     - Ramp, A and B, mV
     - Bisection, A and B, mV
   * - 1
     - 20, 20
     - 53.58, 56.58
     - 53.33, 56.83
   * - 2
     - 18, 18
     - 49.40, 58.66
     - 48.15, 57.15
   * - 3
     - 20, 21
     - 48.21, 61.60
     - 46.46, 61.96
   * - 4
     - 20, 20
     - 53.52, 56.53
     - 52.27, 55.27

The ramp reads 0.83 mV higher on average over the eight pairs, with a spread of 0.8 mV, against the
0.58 mV rms of its own 2 mV steps. About 0.24 mV of that bias is the well's offset, which grows from
2.09 mV with no current to 2.33 mV at a steady 50 mV at ss_cold (0.10 mV more at tt), while the
ramp subtracts the offset read with no current. The rest is not explained yet. A ramp approaches
from quiet decisions only, so any hysteresis left in a latch raises its reading against bisection,
but latch A's forced-history figure at tt (strongarm bench) goes the other way. The thresholds of
the sign-off rows therefore read up to about 1 mV high against bisection.

Latches that flip between events
--------------------------------

With a largest time step of 1 ns, a latch that had decided could flip to its other state in the
quiet stretch that follows, with no node moving. In one mismatch sample at tt the decisions
alternated over a 30 mV band of well levels, and 7 of 30 threshold samples failed their bisection
because a latch tripped at a lower level and not at a higher one. The flip did not depend on device
bypass. A largest step of 0.25 ns removes it, with monotonic decisions from the first steady trip
up, and every transient of the benches now uses it. Trapezoidal integration moved trip points by
0.5 to 1.3 mV against gear, and a relative tolerance of 2e-3 by up to 2.8 mV, so both stay at the
defaults of the first cut (gear, 1e-3).

Simulation time
---------------

- With ``.tran 20p``, ngspice took the step as its largest time step, which gave about 1250 points a
  cycle. The benches give the largest step explicitly.
- With trapezoidal integration the trim staircase stopped with "Timestep too small" on a code
  edge. Gear integration runs it through.
- The session wrapper did not treat "Timestep too small" as a failure, so a cut-off transient
  was read. It now fails on any aborted analysis.
- A 100 ps strike could be stepped over entirely, so the strike edges are marked by a pulse
  source that is connected to no circuit node.
- Reloading the deck for each run cost about 1.7 s of parsing. Sources are altered in place,
  and every run starts from the operating point.
- KLU and device bypass cut a cycle of the first cut from 1.18 s to 0.65 s of CPU at tt with the
  same figures in the channel bench, so every transient bench uses both. The noise bench runs its
  transients with both too, and then loads a copy of its deck with the default solver for .noise,
  since KLU breaks .noise. At tt this gave a guard ratio of 150.04 against 150.035 with the default
  solver throughout (``signoff sim`` of the noise bench at commit 7eb9ca9, extracted core).
- Codes held by PULSE sources with edges every period put breakpoints into every cycle. Held codes
  now have their edges past the run.
- One switch for each binary group instead of one for each unit cut a steady run from 4.75 to
  3.25 s of CPU, but drew 84.5 uW at tt and gave a guard slope of 4.3 mV a code, so the unit
  switches stay.
- A trim staircase now ends one read after both TRIP outputs are high, since later reads cannot
  change the search's result. At tt on one mismatch sample the staircase went from 3254 to 2642
  time points and from 18.2 to 14.8 s of CPU, with the same codes (profile of the threshold
  bench's first run).
- A detected strike now ends its run once ALARM is high (ngspice's ``stop when``), which saved
  about 40% of a detected run in mdc. A run that ends early without an alarm fails.
- mdc spent most of its runs bisecting each coarse phase from 0 to 80 uA and refining every coarse
  phase within 5 uA of the worst, which at tt was all eight. Each coarse phase then started from
  the previous phase's figure at 2.5 uA and only the two worst were refined to 1 uA. Now each
  phase is first tried once at the worst amplitude so far, and only a phase that misses there is
  bisected, from one resolution step above it, so every phase is resolved to 1 uA. The 40 uA
  latency run closes the first phase's bracket, and the hill climb stops at 1/64 of the period.
  With the extracted core and trtol 1 at tt this took mdc from 52 runs and 570 CPU s to 30 runs
  and 368 s, and picosecond from 30 runs and 380 s to 18 runs and 254 s. The new picosecond run
  found phase 0.375 worse (2831 uA) than the old figure's phase 0.875 (2813 uA), which the old
  sweep had never refined.
- Each command bench now runs one transient that stops at every read (ngspice's ``stop when`` and
  ``resume``), and the bench writes every code and well-current change into its PWL sources ahead
  of the time reached. Stops cost about 2% more time points. The sources keep a fixed number of
  points, and points behind the time reached are dropped before each change: with the whole
  history kept the strongarm bench twice stopped on "Timestep too small" in the well's junction
  at a resume, after about 120 cycles and 50 changes. With the fixed length it has not recurred.
- The strongarm bench reads latch A's trip point only at the codes that its figures need, the
  balance less 8 to the balance plus 17, in one transient after the search. Each code starts
  its ramp of 1 mV a cycle just below the trip point that the code before predicts, three decisions
  after the code change, and rises or falls by the first decision read. A code costs about
  6 cycles. The full table of 32 codes is no longer read.
- A relative tolerance of 2e-3 was tried again for CPU time. It cut a run by a fifth, but the
  trip points moved by up to 9 mV at code 31 and were no longer monotonic with the code at tt, so
  the tolerance stays at 1e-3.

Phase generator
---------------

The first cut's phases were non-overlapping halves of the clock, so each latch's reset kick landed
about 1 ns before the other latch decided. The phase generator now gives each latch a pulse that
starts at its clock edge. A kit poly resistor charges a ramp that ends the pulse, and the two paths
are built alike, with a pass gate standing in for the second inverter on one side.

- res_xhigh_po set the pulse in the first version. It is replaced by res_high_po of 340 um, since
  res_xhigh_po loses its temperature coefficient in ngspice. An always-on PMOS in its place gave
  3.2 ns at ff_hot, since its current rises by about 45% from 1.8 to 1.98 V.
- A driver of 1.5 um left a PHI rise of 0.41 ns at ss_cold, and the step there fell by 14% against
  ideal edges (probe). The driver is now 3 um.
- Pulse widths from the phases bench are 4.05 and 4.03 ns at tt (PHIA, PHIB). The skew between
  the two phases' delays is 0.001 ns at tt. At ss_cold and ff_hot, with the 1.5 um driver, the
  pulses were 5.15 and 3.66 ns and the skew 0.016 and 0.012 ns.
- The phase generator draws 13.9 uW at tt on its own supply with the 1.5 um driver, and leaks
  0.31 nA at ff_hot with CLK and EN low.

The other latch's code in the kick
----------------------------------

With the first cut's source-leg switches, the off units of the other latch float, so its gate load
on INW and INR depends on its code and each latch's own kick turns differential. With ideal 4 ns
pulses the trip point moved by 7.8 mV at tt when the other code went from 0 to 31 (probe).

- Attempt 1: each group's switch in its drain leg, 1 um a unit at L=0.5. The move fell to 2.2 mV,
  but the switches' channel charge swung the supply on every cycle and the latches drew 24 uW more
  (probe).
- Attempt 2, kept: switches of 0.45 by 0.15 um. The move was 2.5 mV with the first cut's units,
  and 0.09 mV once the units were 0.3 um long (probe).

Carry steps from group switches
-------------------------------

With one switch for each binary group, the kit's finger-count junction areas gave the 16-unit group
less leg capacitance per unit than the single unit, and the step at the 15 to 16 carry was 7.8 mV
against 5 mV around it (tt, twelve-unit main device). One switch for every unit gave 5.1 mV.

Weak bit buffers at ss_cold
---------------------------

At ss_cold the strongarm bench stopped, since latch A's trip point fell from 23.9 to 21.5 mV between
codes 15 and 16. Each bit's switch gates were driven by a buffer of 0.84/0.35 um (PMOS) and
0.42/0.15 um (NMOS). When the legs fall at the start of an evaluation they pull the switch gates
through their overlap capacitance, and a weak buffer lets a line that carries sixteen gates dip
further than one that carries a single gate, so the sixteen-unit group delivered less than sixteen
units. The buffers are now 2/0.15 um and 1/0.15 um. With latch B at code 20, latch A's trip points
at codes 13 to 17 went from 12.8, 17.6, 20.6, 21.6 and 26.1 mV to 7.9, 13.1, 18.3, 24.6 and
29.4 mV, so the carry step went from 1.1 to 6.3 mV (ss_cold, probe).

Hand-drawn strongarm leaves
---------------------------

The strongarm's two leaves (``cells/strongarm_core.sch`` and ``cells/strongarm_logic.sch``) are
hand-drawn xschem schematics, with the reason for each size written beside its device or group.
They replace schematics that a script wrote from a table of devices, and the circuit is unchanged.
Each unit array of the core is a vectored instance (``MUNIT_W4[0:15]`` netlists as sixteen
devices), so every unit keeps its own mismatch draw, and no device carries a multiplier.

We compared the netlists that ``make netlists`` writes from the new schematics, with and without
the wire estimates, against those of the generated schematics at commit 6cdb33e, which are kept in
``tests/cases/strongarm/``. ``scripts/compare_netlists.py`` matches devices on model, W, L, nf,
junction areas and perimeters and connections, with internal nets matched by what they connect,
and then checks the order. ``tests/test_strongarm_netlists.py`` repeats both comparisons in
``make test``.

- Every device, port order and wire estimate matches in both leaves.
- The logic leaf's netlists are the same line for line, so its mismatch draws do not move.
- A vectored instance lists all its units together, so inside each trim group of the core the
  switches now follow their units instead of alternating with them. Every other device keeps its
  place. The benches simulate the extracted core, so no figure reads this order.
- Array devices and their legs are named by index, for example ``XMUNIT_W4[7]`` on ``LEG_W4[7]``
  in place of ``XMUNIT_W4_7`` on ``LEG_W4_7``.

Drawn core against its wire estimates
-------------------------------------

The strongarm is now two leaves. The core (the latch, its skewed pair and the trim array with the
unit switches) is drawn by ``layout/strongarm_core.tcl`` and signed off alone in
``signoff/strongarm_core.toml``. The trim latches, bit buffers, output latch and VALID stay a
schematic leaf. The first drawing has two rows of 25 unit stacks in common centroid (1765 um2,
70.5 by 25 um). It passes DRC and LVS, and its regeneration from PHI to a 0.9 V output split is
1.52 ns at tt and 2.87 ns at ss_cold against 0.75 and 1.22 ns for the schematic (core bench).

We ran the channel and strongarm benches once with this extracted core in place of the schematic
(``signoff sim`` at each corner, capacitance only). Each drain carries about 33 fF of wiring
against the schematic's estimate of 5 fF, mostly the two 62 um drain tracks along the rows and the
shorted dummy switches of the main fingers, and INW and INR about 41 fF each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted core
   * - channel power at tt, uW
     - 77.6 (CI)
     - 90.0
   * - trim step, tt, ss_cold, ff_hot, mV
     - 5.43, 5.14, 5.70 (CI)
     - 7.86, 7.77, 7.62
   * - guard slope, tt, ss_cold, ff_hot, mV a code
     - 3.05, 1.85, 3.20 (CI)
     - 5.06, 4.94, 4.74
   * - neighbour move, tt, ss_cold, ff_hot, mV
     - 0.375, 1.125, 1.625 (CI)
     - 0.375, 0.375, 0.125
   * - strongarm bench CPU at tt, s
     - 564
     - 1058

The channel still calibrated, stayed quiet and caught the strike at every corner, but power and
the trim step miss their limits (a schematic run that used the core's LVS netlist, without its wire
estimates, gave 64.6 uW, so that figure is not the schematic's), and the CPU time of every transient doubles. The channel benches
therefore still simulate the schematic core (pending row ``extracted_rows``).

A second drawing narrowed the metal 2 drain tracks and the metal 1 gate tracks and spread the gate
channels. From ``signoff extract`` at tt it gave the nets below, and the core bench's supply energy
per evaluation went from 502 to 488 fJ at tt against 211 fJ for the schematic. This is the drawing
now committed.

.. list-table::
   :header-rows: 1

   * - Net
     - First drawing, fF
     - Second drawing, fF
     - Schematic estimate, fF
   * - DRAINW, DRAINR
     - 32.7, 32.8
     - 28.3, 28.5
     - 5
   * - INW, INR (core only)
     - 41.1, 41.1
     - 32.5, 32.5
     - gate load only
   * - TAIL
     - 35.6
     - 33.0
     - 6

Narrow tracks cannot go much further, since both rows carry both drain tracks and both gate tracks
end to end. The next drawing must drop the shorted switch on each main finger (24 devices and 12
gates on each drain) and move the drain tracks to metal 3, with a target of about 12 fF a drain.

The third drawing has four rows of 25 halves. Rows of the W side and of the R side
face each other across their gate channels, the main fingers have no switch, and each row's drain
track runs on metal 3 above its contacts. It covers 1144 um2 and passes DRC and LVS, and the
layout fault (one R unit's gate joined to the W gate across the channel) fails LVS. Summed over the
capacitors of the extracted netlist, DRAINW and DRAINR carry 16.6 and 15.5 fF, INW and INR 19.5 fF
each and TAIL 25.0 fF. The devices on each drain add 15.9 um2 of junction and 127 um of perimeter,
against 6.2 um2 in the schematic's finger formula, and TAIL has 16.3 um2 against 11.8. The core
bench gives regeneration times of 1.28, 2.39 and 0.88 ns at tt, ss_cold and ff_hot and 470 fJ an
evaluation at tt (``signoff run`` of the core).

We ran the channel benches through ``signoff sim`` with this core extracted (probe configuration
with the core's layout key). With the guard of 9 codes the trim step of 7.3 to 7.6 mV gives about
66 mV, so the probe took the guard to 8 codes, where the trim_lsb row holds 5.33 to 8 mV. The schematic's strongarm figures below are from
``signoff sim`` of the current design at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, guard 9
     - Third drawing extracted, guard 8
   * - trim step, tt, ss_cold, ff_hot, mV
     - 5.43, 5.14, 5.52
     - 7.59, 7.47, 7.30
   * - guard slope, tt, ss_cold, ff_hot, mV a code
     - 2.87, 2.61, 2.79
     - 4.45, 5.22, 4.15
   * - neighbour move, tt, ss_cold, ff_hot, mV
     - 1.13, 0.38, 1.63
     - 1.13, 1.13, 1.63
   * - threshold mean A and B, tt, ss_cold, ff_hot, mV
     - 47.7 and 45.1, 43.9 and 40.6, 49.3 and 46.6 (CI of bad3701, 30 samples)
     - 54 and 58, 52.5 and 55, 52.5 and 56 (4 samples)
   * - threshold sigma A and B, tt, ss_cold, ff_hot, mV
     - 4.86 and 6.40, 4.98 and 5.28, 4.50 and 5.73 (CI of bad3701, 30 samples)
     - 4.9 and 9.9, 4.4 and 9.3, 7.2 and 8.5 (4 samples)
   * - channel power at tt, uW
     - 77.6 (CI of bad3701)
     - 88.6
   * - steady run at tt, CPU s
     - 5.7
     - 8.0

The extracted core calibrated and stayed quiet at tt (channel bench, 37.8 cycles), but power misses
80 uW, the guard slope grows with the step as before, and a steady run costs 40% more CPU at the
same number of time points, so 90 threshold samples would take about 7,700 s alone. Most of the
extra energy is junction and wiring on the drains and the tail, so the next drawing must cut the
drain diffusion itself, first the 0.75 um run from each main finger's gate to its shared contact.
The channel benches kept the schematic core with its guard of 9 codes.

The fourth drawing, now committed, keeps the third's rows and cuts the diffusion on the drains and
the tail.

- Magic gives a device whose source and drain are on one net the whole net's junction area on
  top of the share that every device already carries. The end dummies sat on the row's end
  contacts, so each drain was counted with 8.0 um2 and 64 um more and TAIL with 8.5 um2 and 95 um
  more. Each end dummy now stands on its own diffusion beyond a 0.27 um break, tied to a tap of
  its own, and LVS still drops it.
- A main finger's drain contact now sits beside its unit gate, so the 0.75 um run to the shared
  contact is gone. The switch that shares that contact stays 0.42 um from the unit gate, since
  0.41 um fails the LVTN spacing rule.
- The tail line on metal 1 is 0.14 um wide with pads at the contacts only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Third drawing
     - Fourth drawing
   * - DRAINW, DRAINR junction, um2 and um
     - 15.9 and 127 each
     - 4.9 and 48 each
   * - TAIL junction, um2 and um
     - 16.3 and 181
     - 7.2 and 81
   * - DRAINW, DRAINR and TAIL wiring, fF
     - 16.6, 15.5 and 25.0
     - 14.9, 13.9 and 20.9
   * - core energy an evaluation, tt, ss_cold, ff_hot, fJ
     - 470, 364, 574
     - 363, 275, 460
   * - regeneration, tt, ss_cold, ff_hot, ns
     - 1.28, 2.39, 0.88
     - 1.14, 2.04, 0.80
   * - area, um2
     - 1144
     - 1088
   * - channel power at tt, extracted core, uW
     - 88.6
     - 79.3
   * - trim step and guard slope at tt, extracted core, guard 8
     - 7.59 mV and 4.45 mV a code
     - 6.25 mV and 3.23 mV a code

Most of the energy left above the schematic's is the edge capacitance of the row-long drain and
tail lines, about 75 fJ at tt in a probe that removed the wiring capacitors from the extracted
netlist. Moving the tail line to the gate side or over the drain contacts made TAIL worse.

With the fourth drawing extracted and a guard of 8 codes, the threshold bench ran the locked 30
samples at each corner (probe configuration with the core's layout key, ``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean A and B, mV
     - Sigma A and B, mV
     - Sigma before trim, mV
     - Samples that failed
   * - tt
     - 47.1 and 46.7
     - 4.86 and 4.94
     - 6.25
     - none
   * - ss_cold
     - not measured
     - not measured
     - not measured
     - 2 of 30
   * - ff_hot
     - not measured
     - not measured
     - not measured
     - 3 of 30

Every row is met at tt, latch B's sigma too. At ss_cold and ff_hot some samples stopped their
bisection because a latch tripped at a lower well level and not at a higher one (sample 1 at
ss_cold, latch A, 41 and 47 mV). Reading nine decisions at fixed levels in that sample showed a
latch that alternates. Latch A tripped at every other decision at 43 and 45 mV, settled quiet at
47 mV and tripped at every decision from 49 mV. INW minus INR before each decision stayed within
0.2 mV from one decision to the next at each level, and both outputs reset fully and split within
2 ns, so the memory is inside the latch and its cause is not found yet. The leg nodes between
units and switches precharge through the switches only to about VDD less a threshold (0.6 to 0.95 V
at ss_cold), and their levels before a decision differ by up to 1 mV between decisions that follow a
trip and a quiet one, which made them the first suspect. The same sample with the schematic core went
from quiet to tripped between 37 and 38 mV with no alternation.

A closer look at two decisions at 44 mV, one after a trip and one after a quiet decision, showed
the drains of the core falling alike in both (DRAINW 42 mV below DRAINR 0.8 ns after the clock
edge). The outputs differed from 0.5 ns on, while PHI's rise lifted them about 100 mV above VDD and
before the cross-coupled NMOS conducted, so the load that the output latch puts on OUTW and OUTR,
which depends on its state, turns the decision. Two probes on the output latch (samples and codes
as above, scans of eleven decisions from 39 to 50 mV) did not cure it, and neither is in the design.

- The NAND pair with OUTW and OUTR on the bottom devices of their stacks turned the alternation into
  hysteresis. Latch A then tripped from 40 to 44 mV and stayed quiet from 45 to 48 mV, and the
  schematic core began to give irregular decisions within 0.5 mV of its trip point.
- Inverters on OUTW and OUTR ahead of a NOR set-reset pair, so that the outputs see the same load at
  the start of every decision, left latch A tripping from 39 to 44 mV and quiet from 45 to 50 mV
  with the extracted core, and the schematic core gave irregular decisions at 36.5 mV.

The drawn core's output nodes are light. OUTW and OUTR carry about 3.3 fF of wiring each, of which
0.9 and 1.0 fF couple to PHI, against the schematic's estimate of 4 fF to ground on each. A third
probe added 3 fF from each output to ground in the extracted core (an ideal capacitor, probe only).
Latch A then stayed quiet up to 45 mV and tripped from 46 mV, with one stray trip at 44 mV in the
eleventh decision and a trip that began only at the fourth or fifth decision at 46 and 47 mV.
A fixed load on the outputs in the drawing is therefore the next change, with the PHI coupling of
the two outputs matched, and the slow start of the trips at 46 and 47 mV still to be explained.

Each steady run costs 27% more CPU with the extracted core (4.9 against 3.9 s at tt, the same
number of time points), which is the cost of the devices. Dropping every capacitor under 0.1 fF
saved only 4%. The 30 samples took 84 s a sample at tt against the plan's 60, on a loaded machine.
The channel benches therefore kept the schematic core with its guard of 9 codes for a while.

The alternation turned out to have two causes, the benches' numerics and the output latch's
state-dependent load (``Converged decisions`` and ``Output latch order``). With both mended, every
channel bench simulates the extracted core through the core's layout key in
``signoff/doowell.toml``, with the guard of 9 codes.

Output latch order
------------------

Under converged numerics the drawn core still held at least 2.5 mV of hysteresis, because the
NAND set-reset pair put OUTW and OUTR on the top NMOS of its stacks. Such a device has its channel
inverted only while the stack below it conducts, so the output that won last was the lighter one.
OUTW and OUTR now drive the bottom NMOS, with TRIPB and TRIPQ on top, and a high output's NMOS has
drain and source at VSS in either state. An AC probe of the logic leaf alone at tt, with the latch
held in each state, gave OUTW 4.34 and 3.65 fF before and 4.339 and 4.345 fF after (outputs at
1.8 V).

The strongarm bench forces latch A's output latch to a trip or a quiet decision 14 ns before each
decision, with a 1 ns current pulse of 100 uA into TRIPB or TRIPQ, and reads the trip point at the
final code on a ramp of 0.25 mV a cycle both ways.

.. list-table::
   :header-rows: 1

   * - Core
     - tt, mV
     - ss_cold, mV
     - ff_hot, mV
   * - extracted, after quiet and after trip
     - 56.58 and 56.93
     - 54.01 and 54.76
     - 53.90 and 54.21
   * - schematic, after quiet and after trip
     - 47.34 and 47.63
     - 44.26 and 43.58
     - 47.93 and 48.03

Each reading carries 0.125 mV of the ramp's steps. The extracted core reads higher after a forced
trip at all three corners, which is a memory against the last decision rather than with it, and
0.76 mV at ss_cold misses the 0.5 mV of ``trip_hysteresis``. The schematic core at ss_cold reads
0.68 mV the other way. Nothing but the output latch holds state across the reset, so the remaining
path is the dynamic charge of the bottom NMOS's drain, which in one state is tied to the output
node through the conducting top device and in the other floats. We have not traced it further.

With reltol 5e-4 and trtol 1.5 the strongarm bench read 0.21, 0.07 and 0.52 mV at tt, ss_cold and
ff_hot (``signoff sim`` before the CI run below), again higher after forced trips, so the row misses
at ff_hot and stands in ``signoff/pending``. Each output of the core also drives the gate of its
NAND's PMOS (OUTW that of ``XMPB_SET``), whose drain sits at TRIPQ, high in one state and low in the
other. As OUTW falls past the PMOS threshold, the channel that forms under that gate draws a charge
that depends on the held state. An inverter between each output and the set-reset latch would give
the core a load that no longer depends on the last decision, since both outputs start every
decision high. We estimate about 0.8 uW a latch for the two inverters of each output, which the
1.3 uW of power margin at tt cannot carry without a saving elsewhere (DR-36), so it is not
made yet.

The reading also depends on what the latch did before it. A probe bench, not kept, read the
neighbour and hysteresis figures at the final code right after the trim search, from a ramp of
1 mV a cycle at that code, in place of after the strongarm bench's sweep of 26 codes (``signoff
sim`` at tt, ss_cold and ff_hot, extracted core, the options above, during work on commit 7eb9ca9).
It read a neighbour move of 1.25, 0.29 and 1.88 mV against the strongarm bench's 1.25, 0.27 and
1.88 (clean-clone CI of 2ef186b), but a hysteresis of 0.19, 0.05 and 0.28 mV against 0.21, 0.07
and 0.52. At ff_hot the sweep's codes before the reads thus move the hysteresis by a quarter of a
millivolt, half the limit. The strongarm bench keeps the reads after its sweep, the harder case,
and ``trip_hysteresis`` stays open at ff_hot.

Schematic core against extracted core
-------------------------------------

The same benches under the converged options, with the strongarm core from its schematic (with its
wire estimates) and from its extracted netlist, on the design just before the doubled follower
cascode (``signoff sim`` at each corner, the schematic runs from a copy of the configuration without
the core's layout key). The threshold rows are from the design with the doubled cascode: mismatch
samples 1 to 8 of the schematic core (``signoff sim`` with 8 samples) against the same samples of the
clean-clone CI of commit 3a34851 on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic core, tt, ss_cold, ff_hot
     - Extracted core, tt, ss_cold, ff_hot
   * - trim step over the guard, mV
     - 5.56, 5.00, 5.49
     - 6.42, 6.15, 6.06
   * - guard slope, mV a code
     - 3.09, 2.77, 3.00
     - 3.86, 3.97, 3.08
   * - neighbour move, mV
     - 0.82, 0.30, 1.40
     - 1.53, 0.79, 1.88
   * - trip point after quiet and after trip, mV
     - 47.34 and 47.63, 44.26 and 43.58, 47.93 and 48.03
     - 56.58 and 56.93, 54.01 and 54.76, 53.90 and 54.21
   * - trip code of latch A, no mismatch
     - 11, 11, 11
     - 11, 11, 11
   * - channel power at tt, uW
     - 76.96
     - 78.65
   * - threshold mean and sigma of latch A, samples 1 to 8, mV
     - 49.2 and 7.41, 42.8 and 6.52, 49.9 and 6.62
     - 54.6 and 3.95, 51.6 and 5.39, 52.8 and 4.02
   * - threshold mean and sigma of latch B, samples 1 to 8, mV
     - 48.0 and 6.99, 43.4 and 6.74, 48.8 and 7.40
     - 57.1 and 5.63, 53.4 and 5.20, 52.8 and 4.79

Over these eight samples the schematic core's thresholds lie 3 to 9 mV lower, with its smaller
step, and spread wider. Why its spread is wider was not analysed, so the schematic does not stand in
for the drawn core in any threshold row.

The drawn drains and tail carry more capacitance than the schematic's estimates, which raises the
step by 10 to 23% and the guard slope with it, roughly as the relation in ``Step against bend`` gives.

Leakage of the bit buffers
--------------------------

The stronger bit buffers of 2/0.15 um (PMOS) and 1/0.15 um (NMOS) raised the channel's leakage at
ff_hot from 3.6 nA to 1945 nA against the limit of 200 nA (leakage bench in CI), since the short
channel leaks far more at 105 C than the 0.35 um one before. Only the PMOS must be strong, because
the legs' kick pulls the switch gates down, so the next cut holds the high level with a long-channel
PMOS of 4/0.35 um and returns the NMOS to 0.42/0.15 um. In a probe that cut leaked 3.7 nA at ff_hot,
and at ss_cold the strongarm bench gave a trim step of 5.14 mV, a carry step of 6.5 mV from code 15
to 16, a neighbour move of 0.38 mV and a guard slope of 2.61 mV a code (1.85 with the short-channel
buffers). That cut is now in the design. Through ``signoff sim`` it leaked 3.67 nA at ff_hot, and
the strongarm bench gave trim steps of 5.43, 5.14 and 5.52 mV, guard slopes of 2.87, 2.61 and
2.79 mV a code and neighbour moves of 1.13, 0.38 and 1.63 mV at tt, ss_cold and ff_hot.

Front end offset shared by both latches
---------------------------------------

In the first mismatch runs of the new pair the two latches' untrimmed thresholds moved together,
and the trip codes spread from 9 to 17 in six samples. INW minus INR with the well at rest had a
sigma of about 10 mV over ten seeds. The low-threshold PMOS follower (1.25 by 2 um, 10.9 mV um of
threshold mismatch in the kit) and the current sources (9 by 1 um) made it. The follower is now
3.75 by 6 um and the current sources 27 by 3 um with the bias mirror scaled alike, which gave
3.4 mV over the same ten seeds at the same follower output level (probe).

Latch B's threshold spread
--------------------------

Over the 30 locked samples latch B's trimmed threshold spreads more than latch A's (6.40 against
4.86 mV at tt). Both latches are the same cells, so we looked for what B shares or sees
differently: its phase from the other side of the phase generator, A's kick on INW and INR, A's
code, the followers and the search's reads. The kit draws mismatch in netlist order, so a probe
swapped the instance lines of ``Xsa`` and ``Xsb`` in ``spice/channel.spice``. Each latch then gets
the other's devices and every other block keeps its own (checked on the main devices' ``delvto``).
We ran the threshold bench's measurements on samples 1 to 16 at tt both ways, with latch B's
threshold at code 20 read as well (probe).

.. list-table::
   :header-rows: 1

   * - Mismatch draws
     - Latch
     - Threshold mean, mV
     - Threshold sigma, mV
     - Sigma at code 20, mV
   * - of XSA
     - A
     - 48.1
     - 3.69
     - 7.35
   * - of XSA
     - B
     - 48.3
     - 4.49
     - 7.39
   * - of XSB
     - B
     - 44.6
     - 5.35
     - 6.95
   * - of XSB
     - A
     - 44.3
     - 5.21
     - 7.19

- The spread and the lower mean follow the draws, not the latch's place. Moving the same devices
  to the other place changed a sample's threshold by 0.25 mV on average, with a sigma of 1.74 mV
  over 32 pairs. Most of that is the 2 mV bisection, and one sample read 2 mV apart in two runs of
  the same netlist and seed.
- Before trim both sets of draws spread alike, so the extra spread comes from the trim. Over the 64
  trimmed thresholds of the probe the threshold rises 2.0 mV a code of trip code, and 4.1 mV is
  left after that slope, which is about the guard's unit mismatch.
- Under mismatch the phases deck gave pulses of 4.06 and 4.04 ns with sigmas of 0.037 and 0.040 ns
  (PHIA, PHIB) and a skew of 0.008 ns with a sigma of 0.015 ns over samples 1 to 8 (probe).
- In latch B's place the search's trip code disagreed with the steady decision at rest, at the trip
  code or one above, in 4 of 16 samples, against none in A's place. The draws of sample 8 in XSB
  disagreed in both places. Only one of the four moved a final threshold, by one step. This stays
  open under ``sampling_instants``.

Latch B's larger sigma is therefore a property of the locked draws. A sigma over 30 samples has a
relative standard error of about 13%, and two latches with the same spread give a ratio of 6.40 to
4.86 or more about one time in fourteen. A latch with a true sigma of 5.5 mV misses the 6 mV row
in about one run in five, so the row must be met by a smaller spread in both latches, through the
guard slope and the unit area, not by a change to latch B.

Step against bend
-----------------

The step must give a threshold of 40 to 60 mV at the final code, and the guard sum (the threshold's
change per code of trip code) should stay within 2 mV a code from the balance less 6 to the balance
plus 6. Every attempt below kept the complementary trim with drain-leg switches and 4 ns pulses.
Figures are tt, ss_cold and ff_hot from the strongarm bench unless marked probe. The early
strongarm bench runs used a largest step of 1 ns, and their guard slopes carry the flips above.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Step, mV
     - Guard slope, mV a code
     - Neighbour, mV
     - Power at tt, uW
   * - 1
     - main device 12 units, units 0.5 by 0.3 um, tail 8 um, follower 1.5 by 2 um
     - 5.24, 4.62, 5.45
     - 2.90, 3.50, 2.59
     - 1.4, 0.4, 0.6
     - 80.5 (probe)
   * - 2
     - main device 16 units, follower 1.0 by 2 um
     - 4.86, 4.27, 5.12 (probe)
     - 0.9, 0.75, 1.2, averages over six codes (probe)
     - 2.0, 1.6, 1.6 (probe)
     - 83.8 (probe)
   * - 3
     - units 0.42 by 0.3 um, tail 6 um, follower 1.25 by 2 um, PHI driver doubled
     - 5.90, 5.52
     - 3.14, 4.14
     - 0.9, 1.9
     - 77.6 (probe)
   * - 4, kept
     - attempt 3 with the larger front end and no switch on the main devices
     - 5.45, not read, 5.70
     - 3.11, not read, 3.42
     - 0.9, not read, 1.9
     - 77.4

Across these attempts the average slope of the guard sum stayed near 0.055 mV a code times the
square of the step in mV, whether the step was set by the main device, the follower level or the
unit length. Longer units (0.4 to 0.6 um) moved the neighbour figure to 2 to 4 mV, and
degeneration in each leg raised the power without a better ratio. With a step above 5.33 mV the
slope stays near 3 mV a code, so we took the guard G to 9 codes, where a step of 4.71 to 7.06 mV
gives a threshold of 40 to 60 mV. The row ``guard_slope`` stays in ``signoff/pending`` with these
three recorded attempts. A smaller untrimmed sigma is the next lever, since the threshold's spread
from the slope scales with the spread of the trip code.

A fourth attempt scaled each bit line's pull-up to its fan-out (the long-channel PMOS of 4/0.35 um
for bit 0, then 8, 16, 32 and 64 um for bits 1 to 4, for BIT and BITB alike), so that the sixteen
switch gates of bit 4 sag no more than the single gate of bit 0 when the legs fall. In a probe with
the extracted core and the options of Converged decisions, the strongarm bench gave guard slopes of
3.92, 3.89 and 3.83 mV a code at tt, ss_cold and ff_hot against 3.58 mV at tt without it, trim
steps of 6.26, 6.20 and 5.81 mV, neighbour moves of 0.78, 0.26 and 1.86 mV, and a hysteresis of
0.77 mV at ff_hot. The slope did not fall, so the buffers stay as they are. The bend of the step
at the high codes (8.96 mV from code 22 to 23 at tt, against 6.46 mV at the balance) sets the slope,
and the pair's redesign with one unit size is the next attempt.

Guard's unit mismatch
---------------------

The kit gives the low-threshold NMOS 5.5 mV um of threshold mismatch, against 3.4 for the regular
device. A unit of 0.42 by 0.3 um has about 15 mV, or about 17% of unit current at the pair's
operating point. A guard of nine codes from code 11 flips every bit, so it carries the mismatch of
62 unit changes, about 4 mV. Regular-threshold units would halve it, but gave a step of 4.2 mV at
tt and 3.7 mV at ss_cold (probe).

Power by part
-------------

Channel power at tt with the extracted core is 78.65 uW (channel bench, ``signoff sim``). We split
it in a probe copy of the channel deck that gives each block a supply of its own, over the same
window as ``power_uw``.

.. list-table::
   :header-rows: 1

   * - Part
     - Before the saving, uW
     - Now, uW
   * - bias and two followers
     - 19.77
     - 19.74
   * - phase generator with its PHI loads
     - 17.23
     - 17.07
   * - strongarm cores A and B
     - 16.68 and 16.67
     - 16.65 and 16.66
   * - strongarm logic A and B
     - 4.79 and 4.78
     - 4.27 and 4.26
   * - alarm
     - 0.00
     - 0.00
   * - total (channel bench)
     - 79.92
     - 78.65

- The output latch's new stack order left power at 79.96 uW (79.83 before it), so it had to be
  paid for. The saving is in the logic leaf and the phase generator: the small PMOS that load
  TAKE, TAKEB and DONE (MPTAKE and MP_VALIDB at 0.84/0.15 um, MPPASS and MPKEEP_EN at 0.42/0.15 um)
  and PHI drivers drawn as two fingers of the same size, with less drain capacitance on PHI.
  Leakage at ff_hot is 3.25 nA with these devices.
- A shorter PHI driver PMOS saved 0.93 uW more, but leaked 357 nA at ff_hot, so it is not used.
- In the phase generator each phase's PHI driver takes 3.74 uW, its ramp 2.61, its NAND3 1.18 and
  its stop inverter 0.73, and the clock inverter 0.74 uW (phases deck, tt, probe). The ramps are
  the next saving, about 5 uW with one ramp restarted at both clock edges.
- In each logic leaf VALID takes 1.66 uW, the TAKE inverter 1.47, DONE 1.01 and VALIDB 0.73 uW.

Well junction conducts in ngspice
---------------------------------

The kit's p-well to deep n-well diode at the full 7700 um2 showed a linear conductance of about
240 uS from the well to ground in a DC sweep, with almost none of that current in the junction
itself. It loaded the 10 kOhm sampler to about 4 kOhm and turned the well current's sign in the
first threshold runs. The junction is now kept at its perimeter only, for its leakage, and a kit
MIM capacitor of 30.7 um by 30.7 um gives the 2.0 pF (1.997 pF measured at 1 MHz with the well at
0 V and the deep n-well at 1.8 V).

Calibration length
------------------

The plan's 40 cycles leave out the settle count after EN and the register before CAL_DONE. With the
synchroniser and the final check (below), the calibrator's longest case, both latches tripping only
at code 0, takes 57 cycles from the release of RST_N in the calibrator's model, against 64 (it took about
50 before them). The channel at tt calibrated in 37.8 cycles before them and in 43.8 cycles with
them (``channel.cal_cycles``, ``signoff sim`` at tt with the latch waiting at its trip code and the
check's quiet reads after c - 1 only), with no idle alarm, no wake alarm and ``works = 1``, so the
check's trip at c - 1 did not reach the alarm. The first quiet reads at c + G (below) add two
cycles to that: 45.8 cycles at tt, ss_cold and ff_hot in the clean-clone CI of d6f5375.

Calibrator: final check, synchroniser and flow
----------------------------------------------

**Final check (DR-15, DR-20).** A latch whose search stops holds its trip code c, or its bounding
code if it is in error, until the other latch has stopped too (Search read by read). At its next
read each latch not in error goes to c + G for two reads that must be quiet, then to c - 1 (code 0
for a trip at 0) for three reads, the last of which must trip, and returns to c + G for two more
quiet reads. Any failure sets CAL_ERR. CLR falls and
CAL_DONE rises at the rising edge after both latches have finished, so the output latch holds a
quiet decision, not the check's trip, when the alarm is released. A latch in error skips the check
and keeps G or 31. The plan reads c - 1 once; the RTL reads it three times (parameter ``CHECK``, 1
to 7, where 1 is the plan's single read) and judges the third, because the first decision after a
code step is not steady: a step of every bit moved it by up to 5.75 mV (ff_hot, Search read by
read), about a code, towards a trip for a step down, and the check steps ten codes down. A single
read could then pass a confirm that a strike made two codes above the true trip code, which breaks
the plan's bound of one code for a single strike. The two extra reads cost two cycles. The plan
has no quiet reads before c - 1. Without them a strike of 100 or 200 ns that lasted through the
confirm still tripped the judged read at c - 1 through its decay and then ended before the quiet
reads (logic bench, below), whatever the number of reads at c - 1. With two quiet reads first, such
a strike either trips one of them or has decayed for five reads by the judged one.

The calibrator test now covers a pass with either latch stopping first, strikes through the confirm
one code above the trip (passes, final code one higher) and two codes above (CAL_ERR), a latch quiet
at c - 1, a latch that trips at c + G in the quiet reads, both latches in error, and EN or RST_N
dropped during the check, with a model of the alarm latch that must stay low after every calibration
without error. Skipping the quiet reads in the RTL fails three of its cases. The search test
compares the RTL with ``doowell/calibrator.py`` read by read to the end of both checks, on the same
kinds of sequence, with the judged read quiet, or only the earlier reads quiet (which passes).
``LatchSearch`` stops at the trip code and gives the final code, which the benches take;
``FinalCheck`` and ``Calibration`` model the check and both latches in the RTL's order of reads.

**Synchroniser and counters (DR-16).** RST_N clears two flops and RST_N with EN clears two more, at
once, and each pair releases on the second rising edge. The first pair resets the searches and
CAL_DONE, the second the settle count and CLR, so EN low still raises CLR at once and CLR falls 11
rising edges after EN rises (2 + SETTLE + 1). Every counter is sized by ``$clog2`` of its parameter,
and a parameter out of range (GUARD 1 to 31, CONFIRM 1 to 15, DISCARD 0 to 15, SETTLE 0 to 255,
CHECK 1 to 7) stops elaboration: an ``$error`` in a generate block stops Icarus 13 and slang, and an
``initial $fatal`` in the same block stops Icarus 12, which skips elaboration tasks without a word.
The search test runs the RTL with GUARD 11, CONFIRM 8, DISCARD 3, SETTLE 16 and CHECK 1 against the
model, which the cast widths of the first cut could not count.

**Reset test.** ``python3 -m doowell.reset`` (bench ``reset``) runs ``tests/cases/reset_tb.sv`` in
Icarus with the clock running from time 0 and RST_N, EN, TRIPA and TRIPB unknown at the start. It
asserts reset at power-up, mid-search and with EN low, keeps the trips unknown through reset, the
synchroniser, the settle count and the first discarded read, and samples every output 1 ns after
each clock edge and each input change once reset has been asserted: 0 unknown samples of 561, four
calibrations completed. A reset of CAL_DONE that waits for the clock gives 2. A missing simulator,
a failed compile or run, or fewer than four completed calibrations fails the bench with no figure.
The routed netlist with the kit's cell models gave 0 too (below); it found that the bench had
left TRIPA unknown at the first counted read, which the RTL's ``if`` had taken as quiet.

**Flow.** ``python3 -m doowell.flow`` (bench ``flow``, files in ``rtl/flow/``) runs the stock
OpenROAD-flow-scripts in ``$FLOW_HOME`` (OpenROAD 26Q2, Yosys 0.69 with ``read_slang`` through
``SYNTH_HDL_FRONTEND = slang``) on sky130hd in a clean ``build/flow``, on 2 cores. It gives the flow
CORNERS = slow fast with ss_n40C_1v60 and ff_100C_1v95, a 25 ns clock, a 5% derate (early 0.95,
late 1.05) and margins of 0.3 ns for setup and 0.1 ns for hold. The flow writes its SDC again after
each stage without ``set_timing_derate``, so the derate sits in ``rtl/flow/derate.tcl``, which the
flow sources after every read of its SDC (``LAYER_PARASITICS_FILE``, after the platform's
``setRC.tcl``). The constraints: TRIPA and TRIPB settle 6 ns after their latch's edge, each code must
reach its pins within 3 ns of the edge that sets it (inside the other latch's TAKE window), clock
uncertainty 0.25 ns for setup and 0.05 ns for hold, and RST_N and EN are false paths, since they
reach only the synchronisers' asynchronous clears (the synchronisers' outputs are timed for
recovery and removal). The bench then times ``6_final.odb`` with ``6_final.spef`` one corner at a
time with the design's SDC and the derate (``rtl/flow/timing.tcl``), takes the router's DRC count
and antenna-violating nets, and runs the calibrator test and the reset test on ``6_final.v`` with
the kit's cell models in Icarus; any failure or unknown output there fails the bench.

Figures from ``signoff sim signoff/doowell.toml flow --corner tt`` on commit 9e7cd98:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setup slack, slow corner (the TRIMA outputs' 3 ns), ``flow_setup``
     - 0.346 ns (fast corner 2.06 ns)
   * - hold slack, fast corner, ``flow_hold``
     - 0.124 ns (slow corner 0.146 ns)
   * - router violations and antenna nets, ``flow_route``
     - 0
   * - cells after synthesis, flops
     - 415, 53 (3,603 um2)
   * - calibrator test and reset test on the routed netlist
     - 0 failures, 0 unknown outputs
   * - leakage at ff_100C_1v95, the flow's ``report_power`` on the final netlist (Liberty figures)
     - 4,290 nW, about 2.2 uA at 1.95 V and 100 C
   * - CPU time of the bench
     - 219 s (user and system), 163 s of wall time on 2 cores

The resizer first buffered the ports with a 0.6 ns delay buffer (``clkdlybuf4s15``), which left the
code outputs 0.10 ns of setup slack at the slow corner; ``BUFFER_PORTS_ARGS`` now names
``buf_2``. The calibrator's leakage, 4.3 uW, is reported beside the channel's leakage row (200 nA,
which covers the channel only) in the datasheet, as the plan says (DR-17). It is about ten times
that row's whole limit: 53 flops give about 2 uW of it and the gates the rest (the cells'
state-averaged Liberty leakage, summed by hand).

Co-simulation
-------------

- ivlng maps the first bit of a d_cosim vector to its most significant bit, so both vectors of
  the wrapper are wired from the top bit down.
- A wrong path to the compiled calibrator is not an ngspice error. The co-simulation then drives
  every output low, which clears CLR and arms the alarm. The channel bench requires CLR to be high
  during reset, so such a run reports ``works = 0``.
- XSPICE cuts ``trtol`` to 1 for the whole circuit, and ``xtrtol`` sets the analog part's again.
  The channel deck sets ``xtrtol``, to the benches' converged value (7 at first, then 1, now 1.5
  with reltol 5e-4).

Front end and bias
------------------

- A low-threshold current mirror in the bias leaked 47 nA per follower at ff_hot, so the mirror
  devices are regular-threshold PMOS and only the cascodes are low-threshold.
- INW minus INR recovers within 0.5 ns of a kick that reaches both inputs alike, which is what the
  latches compare.
- The follower cascode had 64.6 mV of margin over saturation (|Vds| less the device's vdsat) at
  ss_cold with the well at rest and -31.3 mV with the well at 100 mV, with four offset segments of
  38 mV each in the bias (not the 0.15 V that the cell's comment gave). The frontend bench now
  holds the well at rest and at 100 mV through the sampler and prints the smallest margin of both
  followers' cascodes (``cascode_margin``, at least 100 mV). A check by hand from the operating
  point at ss_cold agreed with the bench within 0.5 mV, which is the device's own series
  resistance.
- Seven segments took the margin at ss_cold to 160.7 mV at rest and 62.9 mV with 100 mV on the
  well, at the same follower current (4.49 uA at tt). Each segment only moves headroom from the
  current source MC1 to the cascode, whose margins add up to about 0.2 V at ss_cold with 100 mV on
  the well (seven segments give 134 and 63 mV, eight 105 and 95, nine 74 and 126).
- The follower cascode MC2 is now 18/0.5 um (nf 18, twice the source's fingers) and the bias
  cell's matching cascode 8/0.5 um, with nine segments. At ss_cold with 100 mV on the well the
  cascode keeps 116.4 mV and MC1 106.9 mV, the mirror 126.8 mV, and the follower current is
  unchanged (frontend bench). The margins at tt and ff_hot are 272.8 and 439.0 mV. Three times the
  cascode gave only 2.3 mV more for 50% more drain capacitance on INW and INR, and ten segments
  left MC1 with 93.7 mV.
- With the doubled cascode the strongarm bench at tt gave a trim step of 6.41 mV (6.42 before), a
  guard slope of 3.60 mV a code (3.86), a neighbour move of 1.80 mV (1.53) and a hysteresis
  reading of 0.49 mV (0.36), and the channel drew 78.71 uW (78.65). The moves in the neighbour and
  hysteresis figures are within the 0.25 mV steps of their ramps, which read each trip point to
  0.125 mV.
- In steady clocking INW minus INR sits 0.9 to 1.0 mV above its value with the clock stopped, and
  it decays over 30 to 60 ns once the clock stops, so the kicks pump charge onto the well side
  (tt, probe). It recovers to within 0.04 and 0.08 mV of its steady level 12.5 ns after each
  latch's edge, which is what the other latch's decision sees.

Crossings
---------

``make crossings`` runs the channel and strongarm benches once at five corners past the sign-off
set (``signoff sim`` with ``benches/crossings.toml``). The latest run used the extracted core and
the calibrator with its final check, 4,887 CPU seconds for the ten runs. The channel decks and the
strongarm bench at ff 1.62 V, ss 1.98 V and sf ran under reltol 1e-3 and trtol 1, and the strongarm
bench at fs and at ss 1.62 V with R and C low under reltol 5e-4 and trtol 1.5 (the options changed
during the run). The channel decks of that run wrote no trim codes, so their post-processing
stopped (``make crossings`` exited 2), and the figures below were read from the same waveforms
without the codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - works
     - power, uW
     - trim step, mV
     - guard slope, mV a code
     - neighbour move, mV
     - hysteresis, mV
   * - ff, 1.62 V, 105 C, R and C low
     - 1
     - 65.8
     - 5.64
     - 3.06
     - 1.32
     - 0.26
   * - ss, 1.98 V, -40 C, R and C high
     - 1
     - 93.3
     - 7.17
     - 4.86
     - 1.27
     - 0.09
   * - sf, 1.8 V, 27 C
     - 1
     - 79.8
     - 7.30
     - 3.84
     - 0.82
     - 0.01
   * - fs, 1.8 V, 27 C
     - 1
     - 77.2
     - 5.14
     - 3.00
     - 1.69
     - 0.16
   * - ss, 1.62 V, -40 C, R and C low
     - 1
     - 64.9
     - 6.19
     - 3.78
     - 0.05
     - 0.12

The channel calibrates in 45.8 cycles, stays quiet and catches the strike at every crossing. Both
latches tripped at code 11 in the strongarm bench at every crossing. These results miss:

- At sf the trim step is 7.30 mV against 7.06, so the threshold of about 8.5 steps comes to about 62 mV
  (``crossings_sf``). The neighbour move of 0.82 mV now meets its 2 mV.
- At ss with 1.98 V the step is 7.17 mV against 7.06.
- The guard slope misses at every crossing (``guard_slope``).
- Power passes 80 uW at ss with 1.98 V (93.3 uW). The power limit is stated at tt only.

At fs the step is 5.14 mV on the extracted core, against 3.66 mV on the schematic core of the
earlier design, which ran with the long-channel bit buffers, the first trim staircase and trtol 7:

.. list-table::
   :header-rows: 1

   * - Corner (earlier design, schematic core)
     - power, uW
     - trim step, mV
     - guard slope, mV a code
     - neighbour move, mV
   * - ff, 1.62 V, 105 C, R and C low
     - 64.4
     - 5.02
     - 2.60
     - 1.13
   * - ss, 1.98 V, -40 C, R and C high
     - 92.7
     - 5.29
     - 2.53
     - 0.13
   * - sf, 1.8 V, 27 C
     - 78.0
     - 7.10
     - 3.68
     - 2.13
   * - fs, 1.8 V, 27 C
     - 76.9
     - 3.66
     - 1.80
     - 1.13
   * - ss, 1.62 V, -40 C, R and C low
     - 64.4
     - 5.02
     - 1.93
     - 0.38

The threshold over mismatch at the crossings is not read yet, so ``crossings_fs`` stays open for
it.

Strike during calibration
-------------------------

``make strike-calibration`` runs the channel deck at tt three times: as it is, and with a 40 uA
strike of 100 ns moved into calibration, 13 and 20 rising edges after the release of RST_N (decks
written by ``scripts/strike_decks.py``). The channel bench now reads both trim codes one cycle after
CAL_DONE rises. One run, extracted core, reltol 1e-3 and xtrtol 1 (before the options of Converged
decisions), 1,441 CPU seconds for the three decks:

.. list-table::
   :header-rows: 1

   * - Deck
     - Codes A and B
     - CAL_ERR
     - Calibration cycles
   * - no strike during calibration
     - 20 and 20
     - 0
     - 45.8
   * - strike at edge 13, codes 30 and 31 in force
     - 31 and 31
     - 1
     - 21.8
   * - strike at edge 20, codes 23 and 24 in force
     - 30 and 30
     - 1
     - 35.8

- At edge 13 both latches trip above 31 - G through the confirm, so each ends at the bound 31
  with CAL_ERR.
- At edge 20 both confirm a trip at code 21, ten codes above the true trip code 11, and wait
  there. Both read quiet twice at 30, stay quiet at 20 in the check (the third read is judged),
  and end at 30 with CAL_ERR. A code with CAL_ERR is not a calibrated code, and the datasheet says
  so.
- Without the strike the codes step down from 31 one a cycle from edge 12, both latches trip at
  code 11 from edge 32, wait there, read quiet at 20, trip at 10 and are quiet at 20 again, and
  CAL_DONE rises 45.8 cycles after the release.

CPU time per bench
------------------

The clean-clone ``.ci/run`` of commit d6f5375, with the extracted core, reltol 5e-4 and trtol 1.5,
the calibrator's final check, and the model, logic, reset and flow benches, used 22,263 CPU seconds
(user and system) in 66 minutes on 8 cores, with an empty HOME, and exited 0. Its ``signoff run``
of the channel's configuration took 2,696 s of wall time for its rows and 1,207 s for its three
faults (the channel at tt, the model bench and the logic bench on patched copies).

The clean-clone ``.ci/run`` of commit ae0278a (documents changed since d6f5375, and one shared
lookup of programs on PATH in the flow, reset and model benches), with an empty HOME, ran on an
8-core machine slower per CPU second than that of d6f5375, with nothing else running. It used 51,265
CPU seconds (user and system, from ``/usr/bin/time``) in 145 minutes and exited 1. The channel deck
passed its bench's 20-minute time-out at all three corners, so the six rows it reads gave no value
and the fault that needs it caught nothing. Every row of the channel's configuration that finished
gave d6f5375's figures as the README's table prints them, and ``signoff/strongarm_core.toml`` ended
SIGNOFF PASS. Processes seen with ``ps``, not a per-bench table: the channel deck of the fault copy
at tt passed about 1,200 CPU seconds without finishing (554 in the table below), the model bench
took about 750 to 910 (274), and the strongarm bench about 1,500 a corner (709). The rows of the
channel's configuration took 6,387 s of wall time (2,696 in d6f5375) and its faults 2,225 s. On such
a machine the run misses CI's 120 minutes whatever the time-out, so the remedy is the CPU budget
(``cpu_budget``). The channel bench's time-out is now 40 minutes, so that the deck's rows give their
figures on such a machine: ``signoff sim`` of the channel at tt, ss_cold and ff_hot side by side on
that machine took 22 minutes of wall time and 3,795 CPU seconds for the three decks, about 1,260 a
deck, against 554 at tt in the table below, about 2.3 times as much, with the figures of d6f5375
(extracted core, the other blocks from their schematics: 78.7 uW at tt, 45.8 calibration cycles, no
idle or wake alarms).
Ten steady cycles of the threshold bench's deck at tt from cycle 4 cost 64.7 CPU seconds there,
6.5 a cycle, with 344 time points a cycle.

The clean-clone ``.ci/run`` of commit 2ef186b (the channel bench's 40-minute time-out), with an empty
HOME, on that same slower machine with nothing else running, exited 0 after 132 minutes and used
49,108 CPU seconds (user and system, from ``/usr/bin/time``). ``signoff/doowell.toml`` ended SIGNOFF
OPEN: its rows took 6,070 s of wall time, 27 of 30 passed, the three misses are the listed ones with
d6f5375's figures, and its three faults were caught in 1,755 s. ``signoff/strongarm_core.toml`` ended
SIGNOFF PASS. The results table regenerated from that run equals d6f5375's in every figure. On such a
machine the run is still 12 minutes past CI's 120; the spec phase alone ends after about 100 minutes,
since the strongarm bench's three runs of 21 to 25 minutes start last, 74 to 80 minutes in, behind
the threshold bench's 90 samples.
By bench, as the wall seconds of its one-thread runs in that run's folder (from each run folder's
creation to its last file, so the channel includes its post-processing): threshold 23,753 over 90
samples (budget 5,400), channel 5,371 over three decks (900), strongarm 4,244 (900), mdc 3,051
(1,200), model 2,447 (1,200), picosecond 1,945 (1,200), convergence 1,927 (not in the plan), noise
1,275, phases 457, flow 359, leakage 54 and logic 9 (1,200 together with reset and frontend).

In that run the faults took 29 minutes with most cores idle. Each fault's run gets two of the eight
cores, so the sampler fault ran the model bench at three corners in two rounds of about 15 minutes,
and the well-switch fault ran the whole channel deck for 24 minutes, although its calibration had
ended in error after 46 cycles. Since commit 7eb9ca9 the channel deck ends two cycles after CAL_ERR
rises, and its post-processing then reports the calibration alone with ``works = 0``. A run whose
calibration succeeds is unchanged: ``signoff sim`` of the channel at tt, and the faults' clean run
at ss_cold, gave the earlier figures digit for digit. The sampler fault now reads the project row
``model_min_detect_typical``, the model's figure at tt beside ``model_min_detect`` at every corner,
and fails it at 62.2 uA against 40 in one model run. The noise bench runs its transients with KLU
(Simulation time). The clean-clone ``.ci/run`` of 7eb9ca9, on the same slower machine with nothing
else running, exited 0 after 118.5 minutes and used 45,981 CPU seconds. Its rows took 6,213 s of
wall time, against 6,070 for 2ef186b, and its faults 817 s, against 1,755. The figures (extracted
core, the other blocks from their schematics) equal 2ef186b's except the noise guard at ss_cold,
164.7 against 167.6: under KLU the guard between the bisected trip points read 56.5 mV against 57.5,
one step of the bisection. By bench, in wall seconds of one-thread runs against the plan's budgets:
threshold 24,005 (5,400), channel 4,921 (900), strongarm 4,461 (900), mdc 3,112 (1,200), model 2,359
(1,200), picosecond 1,889 (1,200), convergence 2,025 (not in the plan), and noise 966 (1,275
before), phases 492, flow 331, leakage 59 and logic 8 (1,200 together with reset and frontend). The
rows end with the strongarm bench's three runs of about 25 minutes, which start 72 to 79 minutes in.
The run is thus under CI's 120 minutes on this machine by 1.5 minutes, and would not be on one a few
percent slower.

The clean-clone ``.ci/run`` of commit 3a34851, with the extracted core, trtol 1 and the read-by-read
benches, used 20,217 CPU seconds (user and system, from ``/usr/bin/time`` around ``.ci/run``) in
58 minutes on 8 cores, against the plan's 12,000. Nothing else ran on the machine. The previous
clean-clone run (schematic core, trtol 7) used 9,995 s. The whole ``signoff run`` of the channel's
configuration took 2,722 s of wall time for its rows and 747 s for its fault.

The table gives one run of each bench at tt through ``signoff sim`` during design, while other
simulations shared the machine, so each figure is high by up to a fifth. These are the figures
that the per-bench budgets would be reset from.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles or runs
     - CPU seconds at tt
     - Budget
   * - threshold, one mismatch sample
     - 22 to 53 cycles, 33.5 on average at tt in CI
     - 100 to 120
     - 60
   * - strongarm
     - about 215 cycles in one transient
     - 709 (758 with the doubled cascode)
     - 300
   * - channel
     - one deck of 225 cycles
     - 554 with one OpenMP thread and the final check, 672 before the final check
     - 300
   * - mdc
     - 30 runs
     - 368
     - 400
   * - picosecond
     - 18 runs
     - 254
     - 400
   * - convergence
     - three transients, one of them at the reference options
     - 185 to 313
     - not in the plan
   * - model
     - one session: 63 cycles of search and ramps, 2 fit runs, 4 bisection runs, and one Icarus run
     - 274 (after merge e3bf605, machine shared with another worker)
     - 400
   * - logic
     - 340 cases in Icarus
     - 4
     - in the 1,200 below
   * - noise, leakage, phases, frontend
     - a few runs each
     - not timed
     - 1,200 with the logic benches
   * - reset
     - one Icarus run
     - under 1
     - in the 1,200 above
   * - flow
     - the stock flow on 2 cores, two timing runs and two Icarus runs of the routed netlist
     - 219 (163 s of wall time, machine shared with one ngspice run)
     - in the 1,200 above

A steady cycle of the channel at tt cost 2.37 CPU seconds with the extracted core and trtol 1, 1.31 s
with the extracted core and trtol 7, 2.21 s with the schematic core and trtol 1 and 1.04 s with the
schematic core and trtol 7 (ten cycles each, one probe on a shared machine), so trtol 1 is most of
the rise. About 270 of the 320 time points a cycle fall within a nanosecond of a PHI edge. A code change costs about 0.9 s more, in the trim latches, bit lines and
legs. The threshold bench's 90 samples are about two thirds of the run. The cuts already made are
the read-by-read transient (one transient a sample in place of 8 to 14), the search from code 14,
the lead of the well ramp over the code change and the untrimmed read skipped at code 20. The
budget is missed (``cpu_budget`` in ``signoff/pending``).

- The deck benches (channel, frontend, leakage, phases) ran with ngspice's default of two OpenMP
  threads, against the rule of one thread a run. They now set one. A ten-cycle probe of the
  channel netlist took 72.5 CPU seconds with two threads and 39.4 with one, at 44 and 40 s of wall
  time.
- Every command bench session pays for its netlist before the first time point: 6.5 CPU seconds
  to load it and about 9 s with the operating point, on one thread. The threshold bench's 90
  sessions pay about 800 s of it, and the kit's models are most of the load (string matching in
  the subcircuit expansion).
- A nominal threshold sample at tt (probe with marks in the bench's code) ended its search after
  9.8 cycles, with both latches tripping at code 11 from a start at 14, and read both thresholds
  on the ramp from decision 13 to 22, 22.8 cycles in all with the untrimmed read skipped. A
  sample reads at least about 20 cycles in this scheme (search 10, settle 3, ramp 7), so 90
  samples need about 5,000 s over the netlists' 800 s at 2.4 to 2.7 CPU seconds a cycle, against
  the plan's 5,400 for the bench. With the channel (three decks of 225 cycles), the strongarm
  bench (215 cycles a corner), mdc, picosecond, model, convergence and the faults, the whole run
  stays near 19,000 to 20,000 s.
- Gear up to order 3 took a probe reading at tt to 0.65 of the CPU but not at ss_cold (1.0),
  and with trtol 2 it missed the reference by 1.2 mV at ss_cold (Converged decisions). No option
  set that we tried cuts the cycle's cost without moving a decision.

Real-number model
-----------------

The model (``model/channel.sv``) describes the channel in real numbers for Icarus, and
``model/doowell.sv`` closes the loop with the calibrator of ``rtl/calibrator.sv``, instantiated as it
is. Each block is one equation:

- Strike: ngspice's EXP(0 I t0 W/20 t0+W W/20), whose charge over each step is integrated in closed
  form, so a 100 ps pulse delivers its full charge.
- Well: C dV_pw/dt = I - V_pw / (R_s + R_tap), with V_WELL = V_pw R_s / (R_s + R_tap) and a 100 Ohm tap.
- Followers: dX/dt = (V_WELL - X) / tau_f, and INW - INR = g X + V_os.
- Latches: latch A decides at t_A after the rising clock edge and latch B at t_B after the falling
  edge. A latch trips when INW - INR exceeds g (T(c) + k (c_other - c)) + V_os, where T(c) is its
  well-referred trip point at code c with the other latch at the same code. Each latch takes its
  code 4 ns after the other latch decides, and TRIP follows the decision by 1.2 ns.
- Alarm: a reset-dominant set-reset latch on TRIPA, TRIPB and CLR.

Between decisions the well and the follower state are advanced exactly for a steady current. Only
across a strike's edges does the model take sub-steps, of 50 ps or a twentieth of a slow edge's time
constant. The 4 ns take delay and the 1.2 ns TRIP delay are set by hand from the phase generator's
pulse and the core's regeneration time, and are not measured by the bench.

The follower term is a lag, not a gain alone. A probe with a 1 ns strike at tt, taking the
difference of one run with and one without the strike, showed INW - INR at 0.4 of the well's step
0.5 ns after it, 0.84 of it 10 ns later, and above the well for the rest of the decay. The followers
recover from each latch's kick (about 140 mV) for several nanoseconds, and the well signal rides on
that recovery. A single lag fitted at the decision instants reproduces INW - INR there. With the lag
set to 1 ps and the tt parameters otherwise, the model gives 22.03 uA at tt against 23.11 uA (one
model run outside the bench), so the lag is worth about 5% of the figure.

Parameters from block runs
^^^^^^^^^^^^^^^^^^^^^^^^^^

The ``model`` bench (``doowell/model.py``) measures the parameters in one ngspice session at the
corner, with the strongarm core extracted and the other blocks as schematics, and with no mismatch:

- R_s is the well voltage over a small steady current.
- The trim search runs read by read as the calibrator runs it. Both latches' trip points are then
  read on well ramps of 1 mV a cycle at the trip code, the code above and the final code, with
  both latches at one code. Other codes are interpolated, and extended with the mean step. The
  ramp reaches a latch through the lag, so its reading is high by tau_f times the ramp's rate
  (about 0.25 mV), which is taken off.
- k is read from latch A at its final code with latch B at code 0, and from B the same way.
- One run with a 10 ns strike peaking at about 60% of the final threshold is taken less one run
  without it. C is fitted to the well's part away from the PHI pulses, and g and tau_f to
  INW - INR 0.1 ns ahead of each PHI edge. t_A and t_B are the PHI rises at half the supply.

The bench writes ``model.params`` into its run folder, runs the model's own calibration and a phase
sweep (100 phases and 40 around the worst, amplitudes to 0.01 uA), and bisects the transistors at
the model's worst phase only, in a bracket of 10% either side of the model's figure. The bracket
and its 0.5 uA resolution make the transistor figure, and so the error, move in steps of about 1%.

Parameters and agreement by corner, from ``make detection-map`` at commit cf45b4b (model bench at
tt, ss_cold and ff_hot, run folder ``build/detection-map``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - R_s, kOhm
     - 10.02
     - 10.80
     - 9.17
   * - C, pF
     - 2.03
     - 2.28
     - 1.80
   * - follower gain g
     - 0.942
     - 0.970
     - 0.910
   * - follower lag tau_f, ns
     - 6.16
     - 5.05
     - 6.47
   * - t_A, t_B, ns
     - 0.47, 0.49
     - 0.74, 0.77
     - 0.35, 0.37
   * - trip and final codes, both latches
     - 11 and 20
     - 11 and 20
     - 11 and 20
   * - T at the final code, latch A and B, mV
     - 56.34, 55.84
     - 54.93, 54.37
     - 53.88, 53.38
   * - step, mV a code
     - 6.49
     - 6.23
     - 6.19
   * - k, latch A and B, mV a code
     - 0.032, -0.010
     - 0.030, -0.008
     - 0.034, 0.027
   * - minimum detected current, model, uA
     - 23.11
     - 22.62
     - 22.01
   * - the same at the model's worst phase, transistors, uA
     - 23.77
     - 23.81
     - 22.64
   * - model against transistors (``model_agreement``), %
     - 2.8
     - 5.0
     - 2.8

The model calibrated to the transistors' codes at every corner. A rerun of the model bench at tt
after merge e3bf605, with the calibrator's final check in the model's loop, gave the same figures
(2.76%, 274 CPU seconds). The transistor figures are on the
schematic with the extracted core, at the model's worst phase, so they can lie below the mdc
bench's, which is the worst over its own phases.

The model leaves out noise, mismatch, hysteresis and the move of the other latch's next decision
after a code step (``search_coupling``), and its lag is fitted on a 10 ns strike. The project row
``model_min_detect`` holds the model's figure to the specification's 40 uA as well, so that a slip
in a block that the model measures fails at once in the model bench.

Detection map
^^^^^^^^^^^^^

``make detection-map`` runs the model bench at each corner into ``build/detection-map`` unless that
run is recorded there already, and ``doowell/detection.py`` sweeps the model from it over widths of
100 ps to 1 us (13 widths) into ``detection/detection.csv`` in the run folder, whose first line names
the run and the commit. A detection counts when ALARM rises within the pulse and two cycles after
it, so long pulses are not cut short by the two-cycle rule of the mdc row. ``scripts/plot_detection.py``
draws ``doc/detection_map.png`` from that table with matplotlib: the worst-phase current over width
at each corner, the best phase as a band, and the transistor figures of a signoff run (mdc at 10 ns,
picosecond at 100 ps) as points. The first map was drawn without matplotlib and had no lettering.

The sweep of the run at commit cf45b4b above covers all three corners. Its run folder is no longer
XX
log. Worst-phase figures from it:

.. list-table::
   :header-rows: 1

   * - Pulse
     - tt
     - ss_cold
     - ff_hot
   * - 100 ps, charge in pC
     - 0.224
     - 0.218
     - 0.212
   * - 10 ns, current in uA
     - 23.1
     - 22.6
     - 22.0
   * - 1 us, current in uA
     - 5.58
     - 5.04
     - 5.83

Below about 2 ns the charge decides, and above about 200 ns the current, at T/R_s. At 100 ps the
model needs 0.224 pC at tt against 0.274 pC from the picosecond bench on the transistors in the
clean-clone CI of 3a34851, so the map's short widths are optimistic by about a fifth. The lag is
fitted on a 10 ns strike, and a 100 ps strike lands within the kick recovery that it stands for.

Logic bench
^^^^^^^^^^^

The ``logic`` bench (``model/logic_tb.sv``, run by ``doowell/logic.py``) runs the calibrator of
``rtl/calibrator.sv`` in the loop with the channel model at its default parameters (R_s 10 kOhm,
2 pF, a lag of 10 ns, and trip points of 6.4 mV a code through zero between codes 12 and 13). It
uses the calibrator's ports only, so it does not depend on how the search is built inside.

.. list-table::
   :header-rows: 1

   * - Cases
     - Passes when
   * - normal calibration with an offset of -45, -20, 0, 20 and 45 mV on one latch (9 cases)
     - each code is its static trip code plus 9, no CAL_ERR, within 64 cycles, and no alarm over
       100 idle cycles
   * - a latch that trips at code 31 at once, and one that never trips, each latch (4 cases)
     - CAL_ERR, and the code that bounds it (31 or 9)
   * - RST_N low for four cycles, and EN low for three, at cycle 12 and at cycle 25 of the search
     - the undisturbed codes, no CAL_ERR, within 64 cycles of the second release
   * - one 80 uA strike of 10, 20, 50, 100, 200, 500 and 1000 ns, started 5 ns after the rising edge
       of every cycle of the undisturbed search
     - CAL_ERR, or both codes within one code of the undisturbed ones

A failing case stays in the output as a FAIL line, and ``failures`` counts it. With the calibrator
before its final check (commit 4862333), 48 of 284 cases failed. Every one was a strike of 50 ns or
longer started at cycles 17 to 26, which the confirm took as a trip up to ten codes above the true one,
with no CAL_ERR. With the final check and the synchroniser (merge e3bf605), 2 of 326 cases fail: a
100 ns strike started at cycle 27 or 28 ends at codes 23/24 against 21/21 with no CAL_ERR. A trace
of one of them shows why. The strike trips latch A at code 14, two above its trip code, and
holds it through the confirm, which moves the code to 23. The check at code 13 comes in the next
read, while the well still decays from the strike (111, 32 and 9.4 mV at the three reads that
follow, against a trip point of 3.3 mV), so it trips as a true trip would, and the two quiet reads
at code 23 pass. Six reads at c - 1 in place of three moved the failure to a 200 ns strike at the
same cycles (2 of 347 cases), so the check now reads c + G twice before c - 1, and the logic bench
has no failure in 340 cases (``signoff sim`` at tt, logic bench, with the latch waiting at its trip
code).

The logic fault ``tests/faults/confirm_next_code.patch`` steps a tripped latch down one code before
its confirming read. On a copy with it applied the logic bench counts 13 failures, against none
without it.
