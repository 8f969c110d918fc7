# Doowell

Doowell is a laser-fault detector channel for the deep-n-well-isolated p-well of a crypto core, in
SKY130 at transistor level. A res_high_po sampling resistor turns photocurrent into well voltage,
two PMOS source followers shift the well and its local ground to two interleaved StrongARM
latches, and a set-reset latch holds the alarm. Each latch has a deliberately skewed input pair,
so an idle evaluation resolves to no alarm, with a complementary 5-bit trim that a calibration
engine in SystemVerilog sets at start-up.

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

All figures are from the schematic netlists (no layout is drawn yet), taken from the `signoff run`
inside `.ci/run` on a clean clone of commit 9be905f, at tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, high R and C) and ff_hot (1.98 V, 105 C, low R and C). Threshold rows use 30 fixed-seed
mismatch samples a corner; mean and sigma are given for each latch. The noise figure is an estimate from .noise.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| channel works, calibrator in the loop | 1 | 1 | 1 | 1 | met |
| calibration cycles | at most 64 | 37.8 | 37.8 | 37.8 | met |
| alarms over 100 idle cycles | 0 | 0 | 0 | 0 | met |
| alarms after an EN low-high cycle (project row) | 0 | 0 | 0 | 0 | met |
| power, uW | at most 80 at tt | 75.8 | 64.9 | 88.6 | met |
| minimum detected current, 10 ns, worst phase, uA | at most 40 | 20 | 20 | 25 | met |
| alarm latency at 40 uA, cycles | at most 2 | 0.79 | 0.79 | 0.75 | met |
| threshold mean, latch A and B, mV | 40 to 60 | 48.9, 55.9 | 41.2, 53.3 | 47.2, 56.7 | met |
| threshold sigma, latch A and B, mV | at most 6 | 12.5, 12.0 | 29.5, 13.3 | 13.1, 10.9 | missed, pending |
| sigma before trim, latch A, mV | reported | 11.8 | 28.1 | 9.2 | stretch |
| trip codes of the search (project rows) | 1 to 23 | 8 to 15 | 8 to 15 | 8 to 15 | met |
| guard over well-referred noise | at least 10 | 93 | 120 | 74 | met |
| leakage at ff_hot, nA | at most 200 | | | 3.5 | met |
| trim step, well-referred, mV (project row) | 5.33 to 8 | 6.84 | 12.4 | 5.73 | missed at ss_cold, pending |
| trip point moved by the other latch's code, mV (project row) | at most 2 | 12.75 | 2.25 | 19.5 | missed, pending |
| minimum detected charge, 100 ps pulse, pC (stretch) | at most 0.3 | | | 0.26 | stretch |

The model, the logic bench, the reset test and the flow are not built yet, and their rows stand in
`signoff/pending` with the parts that are still to come.

## Commands

On a fresh machine with the tools below, from the project's root:

| Job | Command |
|---|---|
| Main job: build everything and run the channel with the calibrator at the typical corner, printing its figures | `make channel` |
| Tests of the calibrator and the measurement code | `make test` |

`.ci/run` builds everything from source, runs `make test`, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`, the list of rows and parts that are not met or not built yet.
On 8 cores the whole run took 78 minutes, over the 30-minute aim, and most of it is the
threshold bench's 90 mismatch samples.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim (shared library too) | every bench |
| xschem | the leaf netlists |
| Icarus Verilog 13 | the calibrator in d_cosim and its test |
| Python 3.11 with numpy and pytest | bench scripts and tests |
| the SKY130 kit under `$PDK_ROOT` | devices, models and the fixtures' standard cells |

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | the six leaf schematics and their symbols |
| `spice/channel.spice` | the channel above the leaves, with wire-load estimates between blocks |
| `rtl/` | the calibrator and its d_cosim wrapper |
| `benches/` | the channel and leakage decks and the shared fixtures (well model, bias sink, drivers and loads) |
| `doowell/` | the command benches and their measurements |
| `tests/` | tests of the calibrator and the measurements, and the planted fault |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | design notes and the design review table |
