# Doowell

Doowell is a laser-fault detector channel for the deep-n-well-isolated p-well of a crypto core, in
SKY130 at transistor level. A res_high_po sampling resistor turns photocurrent into well voltage,
two PMOS source followers shift the well and its local ground to two interleaved StrongARM
latches, and a set-reset latch holds the alarm. Each latch evaluates for a 4 ns pulse at its clock
edge. Its input pair is deliberately skewed, so an idle evaluation resolves to no alarm, and carries
a complementary 5-bit trim of unit devices, each with its own switch in its drain leg, that a
calibration engine in SystemVerilog sets at start-up with a guard of 9 codes.

```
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
```

## Results

Channel figures come from the `signoff run` inside `.ci/run` on a clean clone of commit 3a34851, at tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 105 C, low R and C). Every
channel bench simulates the drawn strongarm core from its extracted netlist (capacitance only) and
the other blocks as schematics with estimated wire loads. Threshold rows use 30 fixed-seed mismatch
samples a corner, with mean and sigma given for each latch. The noise figure is an estimate from
.noise. Every decision figure reads steady operation, under numerics checked against a reference at
reltol 1e-5 and a 10 ps step, and every trim search follows the calibrator's algorithm read by read.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| channel works, calibrator in the loop | 1 | 1 | 1 | 1 | met |
| calibration cycles | at most 64 | 37.8 | 37.8 | 37.8 | met |
| alarms over 100 idle cycles | 0 | 0 | 0 | 0 | met |
| alarms after an EN low-high cycle (project row) | 0 | 0 | 0 | 0 | met |
| power, uW | at most 80 at tt | 78.71 | | | met |
| minimum detected current, 10 ns, worst phase, uA | at most 40 | 25.75 | 25.13 | 26.13 | met |
| alarm latency at 40 uA, cycles | at most 2 | 0.84 | 0.75 | 0.69 | met |
| threshold mean, latch A and B, mV | 40 to 60 | 55.5, 56.9 | 51.9, 53.8 | 53.2, 53.6 | met |
| threshold sigma, latch A, mV | at most 6 | 4.59 | 4.77 | 4.95 | met |
| threshold sigma, latch B, mV (project row) | at most 6 | 6.98 | 6.80 | 6.84 | missed, pending |
| threshold sigma, stretch, mV | at most 3 | 4.59 | 4.77 | 4.95 | stretch, missed |
| sigma before trim, latch A at code 20, mV | reported | 10.69 | 10.41 | 10.17 | reported |
| trip codes of the search (project rows) | 1 to 23 | 7 to 14 | 7 to 14 | 7 to 14 | met |
| guard over well-referred noise (estimate from .noise) | at least 10 | 148 | 168 | 125 | met |
| leakage at ff_hot, nA | at most 200 | | | 3.31 | met |
| trim step over the guard, mV (project row) | 4.71 to 7.06 | 6.41 | 6.23 | 6.04 | met |
| guard slope, mV a code (project row) | at most 2 | 3.60 | 4.22 | 3.39 | missed, pending |
| trip point moved by the other latch's code, mV (project row) | at most 2 | 1.80 | 0.06 | 1.35 | met |
| trip point after forced trips against forced quiet decisions, mV (project row) | at most 0.5 | 0.49 | 0.16 | 0.34 | met |
| trip point under the benches' numerics against reltol 1e-5 and 10 ps, mV (project row) | at most 0.5 | 0.61 | 0.04 | 0.11 | missed at tt, pending |
| follower cascode over saturation, well idle and at 100 mV, mV (project row) | at least 100 | 273 | 116 | 439 | met |
| phase skew, ns (project row) | -0.5 to 0.5 | 0.001 | -0.020 | 0.010 | met |
| minimum detected charge, 100 ps pulse, pC | at most 0.3 (stretch) | 0.274 | 0.274 | 0.268 | stretch, met |

`signoff` labels these rows "on the schematic", since the blocks other than the strongarm core stay
schematics; the core in every one of them is the extracted netlist.

The strongarm core is drawn (`layout/strongarm_core.tcl`) and signed off alone in
`signoff/strongarm_core.toml` with DRC and LVS clean and its layout fault caught by LVS. Its own row,
the regeneration time from PHI to a 0.9 V output split on the extracted core, is 1.14, 2.04 and 0.80 ns at tt,
ss_cold and ff_hot (at most 3.5, same CI run).

![Strongarm core layout](doc/strongarm_core_layout.png)

The real-number model of the channel (`model/`) takes its parameters from block runs at each
corner. It matches the transistors' minimum detected current (schematic with the extracted core) at
its own worst phase within 2.8, 5.0 and 2.8% at tt, ss_cold and ff_hot, against 15% (model bench,
`make detection-map` run at commit cf45b4b). The same run gives the detection map below, one panel
a corner (tt, ss_cold, ff_hot) with green where a strike is caught at every phase. The design notes
give its axes. The logic bench runs the calibrator with the model and lists 2 failing cases of 326
(pending `logic_bench`).

![Detection map from the model](doc/detection_map.png)

## Commands

On a fresh machine with the tools below, from the project's root:

| Job | Command |
|---|---|
| Main job: build everything and run the channel with the calibrator at the typical corner, printing its figures | `make channel` |
| Tests of the calibrator and the measurement code | `make test` |
| Detection map of the model at each corner, outside CI (1,275 CPU seconds on 2 cores with its model runs) | `make detection-map` |

`.ci/run` builds everything from source, runs `make test`, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`, the list of rows and parts that are not met or not built yet.
The clean-clone run of commit 3a34851 took 58 minutes on 8 cores and 20,217 CPU seconds (user and
system), over the plan's budget of 12,000 (pending `cpu_budget`). Its `signoff run` of
`signoff/doowell.toml` ended SIGNOFF FAIL on one row that was not in `signoff/pending` at that commit,
`trip_convergence` at tt, which has been added to it since with its figure. Every other missed row
was on the list. `signoff/strongarm_core.toml` ended
SIGNOFF PASS. Only a last line of SIGNOFF PASS is signed off.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim (shared library too) | every bench |
| xschem | the leaf netlists |
| Magic 8.3, Netgen and KLayout with its Python module | the strongarm core's layout, its DRC, LVS and extraction, and its plot |
| Icarus Verilog 13 | the calibrator in d_cosim, its tests and the reset test (bench `reset`) |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys (read_slang built in) | the calibrator through the kit's flow (bench `flow`), with sky130hd's Liberty under `$PDK_ROOT` |
| Python 3.11 with numpy and pytest | bench scripts and tests |
| the SKY130 kit under `$PDK_ROOT` | devices, models and the fixtures' standard cells |

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | the leaf schematics and their symbols; the strongarm's two leaves, `strongarm_core` and `strongarm_logic`, are written by `scripts/strongarm_cell.py` (`make schematics`) |
| `layout/` | the Magic script that draws the strongarm core, and the script that plots it (`make layout`, `make layout-png`) |
| `spice/channel.spice` | the channel and the strongarm above the leaves, with wire-load estimates between blocks |
| `rtl/` | the calibrator and its d_cosim wrapper; `rtl/flow/` holds its flow configuration, SDC, derate and timing script (`python3 -m doowell.flow`, run folder `build/flow`) |
| `benches/` | the channel, leakage, phases, front-end and core decks, the shared fixtures (well model, bias sink, drivers and loads), and the corners of `make crossings` |
| `model/` | the real-number model of the channel with the calibrator in its loop, the model's phase sweep and the logic bench (`model/logic_tb.sv`) |
| `doowell/` | the command benches and their measurements, and the model of the calibrator's search that they apply read by read; `doowell/detection.py` draws the detection map (`make detection-map`) |
| `tests/` | tests of the calibrator, of the search and check model against it, the reset test's bench (`tests/cases/reset_tb.sv`), tests of the measurements, and the planted faults |
| `signoff/` | the sign-off configurations (the channel, and the drawn core alone), the copy of the locked limits, and the pending list |
| `doc/` | design notes, the design review table, the core's layout plot (made by `make layout-png` from `layout/plot.py`) and the detection map (made by `make detection-map`) |
