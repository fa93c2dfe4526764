# pa26

pa26 is a two-stage differential power amplifier for the 24.25 to 29.5 GHz
transmit path of a phased-array radio, on IHP SG13G2. Both stages are npn13G2
cascode pairs with cross-coupled cap_cmim neutralization. The output stage is
two pairs that drive a two-way series transformer combiner into 50 ohm. Its
base bias is adaptive: an emitter-follower envelope detector on the driver
collectors lifts the output stage's base bias with the drive level, while a
one-stage sg13_hv OTA holds the quiescent current through a replica. A 5-bit
current DAC trims that current to 800 times the reference current at enable,
through a continuous-time sg13_lv comparator and a SystemVerilog
successive-approximation search.

## 1. Block diagram

```
             vcc 2.4 V                        vbo = vbf + I_det x R_iso
rf_in ─ balun_in ─ driver ─ xfmr_is ─────┬─── core: pair A ─┐
 50 ohm   (CT vbd)           (CT vbo)    │          pair B ─┴─ combiner ─ rf_out 50 ohm
                    dp, dn ─> detector ──┤
                       bias follower vbref ─> vbf ─> R_iso ─> vbo
                                  vbf ─> replica base, vbd
                                  replica collector repc ─> ota ─> vbref
          ref ─> dac5 <─ code[4:0] ─ trim_sar <─ cmp, rdy ─ comp <─ iref
                  └─> mirror ─> repc
                           └──> comparator copy ───────────────┘
```

## 2. Pins

The top level, `pa26` in rf/pa26.sp, has the pins below.

| Pin | Direction | Function |
|---|---|---|
| rf_in | in | RF input, 50 ohm |
| rf_out | out | RF output, 50 ohm |
| vcc | supply | 2.4 V +/-5 %, RF stages and bias |
| vddl | supply | 1.2 V +/-10 %, comparator and logic |
| gnd | supply | ground |
| en | in | enable, 1.2 V logic |
| iref | in | reference current, 10 uA into the pin |
| d0 .. d4 | in | DAC code from the search |
| cmp | out | comparator, high while the current is below target |
| rdy | out | bias-ready flag |

## 3. Results

The figures below come from the full `signoff run signoff/pa26.toml` made by
.ci/run in a clean clone on 2026-12-20, with every block simulated from its
schematic (no block is drawn yet). Each row is given at its worst corner or
sample; rows marked open are on the list of open items.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Small-signal gain at 26.5 GHz | at least 12 dB | 17.9 dB | slow_hot | met, schematic |
| Output P1dB, typical | at least 8 dBm | 12.56 dBm | typ | met, schematic |
| Output P1dB, every corner | at least 7 dBm | -2.74 dBm | slow_cold | open, schematic |
| PAE at output P1dB | at least 15 % | 17.9 % | typ | met, schematic |
| AM-PM, OP1dB - 10 dB to OP1dB | at most 6 deg | 4.04 deg | typ | met, schematic |
| Quiescent power | at most 75 mW | 46.4 mW | typ | met, schematic |
| Quiescent current after the search, 10 samples | within +/-5 % | +5.57 % | slow_hot sample 4 | open, schematic |
| Quiescent current at the reset code (printed) | none | -20.5 to +31.2 % | all | stretch, schematic |
| Stability factor mu, 1 to 80 GHz | at least 1 | 1.063 | all corners | met, schematic |
| Bias loop phase margin | at least 50 deg | 74.3 deg | slow_hot | met, schematic |
| Start-up | at most 2000 ns | 1606 ns | slow_cold | met, schematic |
| S11 at 26.5 GHz (stretch) | at most -10 dB | -6.4 dB | fast_hot | missed, schematic |
| Quiescent current, vcc rising last over 50 us (own row) | within +/-5 % | +1.52 % | typ | met, schematic |
| Boost kept by the settled loop (own row) | at least 95 % | 89.1 % | slow_hot | open, schematic |
| vbf shift 6 dB past the input 1 dB point (own row) | within +/-50 mV | 5.5 mV | fast_cold | met, schematic |

The model rows, the logic rows and the flow rows are not measured yet. The
chain bench prints these figures as well, from the same run (schematic).

| Corner | Code | OP1dB (dBm) | PAE (%) | AM-PM (deg) | Boost (mV) | Tail rise (mV) | Driver compression (dB) |
|---|---|---|---|---|---|---|---|
| typ | 16 | 12.56 | 17.9 | 4.0 | 133 | 179 | 1.03 |
| slow_cold | 24 | -2.74 | 2.0 | not measured | 7 | 16 | -0.04 |
| slow_hot | 26 | -0.51 | 1.9 | 2.3 | 9 | 18 | 0.28 |
| fast_cold | 7 | 12.26 | 10.6 | 4.3 | 334 | 347 | 2.47 |
| fast_hot | 10 | 15.73 | 20.6 | 21.0 | 256 | 348 | 0.88 |

At slow_cold the first step already lies within 10 dB of OP1dB, so AM-PM is
not measured there.

## 4. Use

Two commands cover the work.

| Command | What it does |
|---|---|
| `make chain` | builds the search logic and runs the chain bench at the typical corner, printing its figures |
| `make check` | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/; this is the test command of CI |

`make check` fails on SIGNOFF FAIL or ERROR and passes on SIGNOFF PASS or
SIGNOFF OPEN. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
miss is on the list of open items, signoff/pending, which CI prints.

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| signoff | the sign-off command, which runs the benches at every corner and judges each figure against the locked limits |
| ngspice 45 with XSPICE and ivlng | the benches, and the search logic in d_cosim |
| Icarus Verilog | builds the search logic for d_cosim |
| IHP SG13G2 kit under PDK_ROOT | device models |
| Python 3 with numpy and pytest | the staircase measurement and its tests |

## 5. CPU time

Each bench was timed alone at the typical corner on this machine with
`signoff sim signoff/pa26.toml BENCH --corner typ -j 1`, except where the table
says otherwise. The budget is the plan's, for one run at one corner.

| Bench | CPU time | Budget | Note |
|---|---|---|---|
| sparam | 10 to 18 s | 30 s | slow_hot is the slowest corner |
| loop | 6 s | 30 s | |
| trim | 42 to 55 s | 60 s | one run, also one mismatch sample |
| trim, 50 us vcc ramp | about 200 s | 60 s | own row slow_vcc, over the trim budget |
| chain | 245 s | 300 s | fast_cold took 442 s with three other runs on the machine, over budget |
| whole .ci/run | 11.5 min (76 min of CPU) | 30 min | 8 cores, clean clone |

The chain sets no step limit of its own, so steps are long until the tone
starts. Its staircase was compared once, outside CI, with a copy that holds
the searched code and runs the staircase at a 0.5 ps step limit (first-cut
blocks, schematic, typical corner).

| Run | OP1dB (dBm) | PAE (%) | AM-PM (deg) | Small-signal gain (dB) |
|---|---|---|---|---|
| default steps | 14.92 | 21.85 | 9.16 | 25.30 |
| 0.5 ps step limit | 14.84 | 21.85 | 11.26 | 25.62 |

At the default steps the chain reads AM-PM about 2 degrees low, so the
AM-PM row has less margin than the bench shows. OP1dB and PAE agree within
0.1 dB and 0.1 point.

Two more runs were made outside CI, on the schematic at the typical corner,
with scratch decks that the project does not keep. A tone held 0.4 dB below
the 1 dB step with the code fixed at 16 moved the gain by 0.014 dB between 30
and 236 ns of tone (final blocks; the first-cut blocks lost 0.25 dB by
100 ns). A trim run with vcc rising to 2.4 V over 1 ms, en already high, saw
rdy rise once at vcc = 1.954 V and ended at code 16, the code of the fast ramp.

## 6. Design notes

The circuit departs from the plan in the ways below, each for a failure that
doc/failures.rst records.

| Part | Plan | As built | Reason |
|---|---|---|---|
| Detector bias | 3 to 4 Vt below conduction | at conduction, with a 1/8 dummy detector in the replica's base path | the driver collectors swing about 0.2 V at OP1dB, not 1 V, and the tails rise from small drive |
| vbf | follower with a pull-down | follower, pull-down and a sink driven from vbo | the sink takes what the detector returns, so a held tone keeps its boost |
| Bias current | at most 3.5 mA besides the RF stages | about 5.3 mA (19.3 mA on vcc in all, chain bench before the tone, typical, schematic) | follower, sink and dummy detector; the quiescent power stays at 46 mW |
| Search timing | 4 clocks a bit | 4 clocks a bit, the comparator sampled 350 ns after each trial code | one-LSB decisions take up to 350 ns at slow_hot |
| Bias-ready flag | copy above a quarter of iref | the same, with the copy passed only above a supply canary in the mirror | a slow vcc let the search run on a starved reference |

The core's layout, the real-number model, the logic bench, the reset test,
the flow and the datasheet are not built yet, and the rows that need them are
open. signoff/pending lists them with every row that is measured and not met.
