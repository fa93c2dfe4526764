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

RESULTS_TABLE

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
| whole .ci/run | CI_TIME | 30 min | 8 cores, clean clone |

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
