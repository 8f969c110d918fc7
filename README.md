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

RESULTS_TABLE

## Commands

On a fresh machine with the tools below, from the project's root:

| Job | Command |
|---|---|
| Main job: build everything and run the channel with the calibrator at the typical corner, printing its figures | `make channel` |
| Tests of the calibrator and the measurement code | `make test` |

`.ci/run` builds everything from source, runs `make test`, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`, the list of rows and parts that are not met or not built yet.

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
