# pa26

pa26 is a two-stage differential power amplifier for the 24.25 to 29.5 GHz
transmit path of a phased-array radio, on IHP SG13G2. Both stages are npn13G2
cascode pairs with cross-coupled cap_cmim neutralization. The output stage is
two pairs of 32 Nx=1 units each, which drive a two-way series transformer
combiner into 50 ohm from their own supply pin vcco. Its base bias is
adaptive: an emitter-follower envelope detector on the pair bases lifts vbo
with the drive level, while a one-stage sg13_hv OTA holds the quiescent
current through a replica of 32 units. A 5-bit current DAC trims that current
to 800 times the reference current at enable, through a continuous-time
sg13_lv comparator and a SystemVerilog successive-approximation search. The
same trimmed mirror feeds the driver's own bias replica and the detector's
bias and collector currents. The core (pairs, replica, follower and
detector) is drawn by layout/core.py and simulated from its extracted
netlist; every other block is a schematic.

## 1. Block diagram

```
                   vcc 2.4 V                                   vcco 2.4 V
rf_in ─ balun_in ─ driver ─ xfmr_is ─ core: pairs A and B ─ combiner ─ rf_out
50 ohm  (CT vbd)     │      (CT vbo)    │ detector on the pair bases lifts vbo  50 ohm
                     │                  │ follower: vbref ─> vbf ─> R_iso ─> vbo
                     │                  │ replica on vbf, collector repc ─> ota ─> vbref
                     │ drv              │ rep, det, cap
                     └──── mirror ──────┘
                             │  └─ comparator copy ─> comp <─ iref
                           dac5 <─ code[4:0] ─ trim_sar <─ cmp, rdy
```

## 2. Pins

The top level, `pa26` in rf/pa26.sp, has the pins below.

| Pin | Direction | Function |
|---|---|---|
| rf_in | in | RF input, 50 ohm |
| rf_out | out | RF output, 50 ohm |
| vcc | supply | 2.4 V +/-5 %, driver and bias |
| vcco | supply | 2.4 V +/-5 %, the output stage alone (combiner centre taps) |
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
not measured there. The chain and loop benches were rebuilt after this run
(section 5); their figures above come from the first benches, whose staircase
left gaps of 6 to 14 dB and whose loop margin was read from a wrapped phase.

## 4. Use

The make targets below cover the work.

| Command | What it does |
|---|---|
| `make chain` | builds the search logic and runs the chain bench at the typical corner, printing its figures |
| `make chain-halfstep` | runs the chain at its time step bound and at half of it at every corner (or those in CORNERS) and tabulates OP1dB, AM-PM and CPU; outside CI |
| `make crossed` | runs crossed/crossed.toml, the shortest benches at the crossed corners of process, supply and passives; outside CI |
| `make iq-mismatch` | runs the trim bench over 50 mismatch samples at the corners in IQ_CORNERS (fast_hot and slow_hot unless set); outside CI |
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
| KLayout Python module ($PYTHON_EXE) | draws the core from the kit's PCells |
| IHP SG13G2 kit under PDK_ROOT | device models |
| Python 3 with numpy and pytest | the staircase measurement and its tests |

## 5. CPU time

The figures below were measured on this machine while other simulations
shared it, which stretches CPU time as well as wall time; each is the user
CPU of the bench's ngspice runs at one corner (schematic). The budget is the
plan's, for one run at one corner.

| Bench | Corner | CPU time | Budget | Note |
|---|---|---|---|---|
| sparam | typ | 37 s | 30 s | five operating points with a reset each; 35 s with the old 0.5 GHz grid |
| sparam | fast_hot | 20 s | 30 s | |
| loop | slow_hot | 27 s | 30 s | 50 points a decade from 1 kHz to 1 GHz |
| loop | fast_hot | 20 s | 30 s | |
| trim | fast_hot | 55 s | 60 s | vcc first, start-up from en, one run, also one mismatch sample |
| trim, 50 us vcc ramp | fast_hot | 227 s | 60 s | own row slow_vcc, over the trim budget |
| chain | typ | 630 s | 300 s | search about 45 s, probe about 30 s, staircase of 27 steps about 555 s |

The core's small-signal bench core_rf (rows gain_a and reverse_a of the
core's own configuration) took 15 s of CPU at typ on the extracted core,
its extraction included.

The chain printed the figures below at typical (schematic, chain bench at
0.6 ps, commit 99e179c, `make chain-halfstep CORNERS=typ`). At fast_hot it
refused to print OP1dB, PAE and AM-PM (see the half-bound comparison).

| Figure | typ |
|---|---|
| Code | 16 |
| Small-signal gain | 26.40 dB |
| OP1dB | 3.50 dBm, at the gain dip (failures, section 1.13) |
| PAE at OP1dB | 4.0 % |
| AM-PM | 1.46 deg |
| Boost and tail rise at OP1dB | 20.2 mV and 31.4 mV |
| Driver current and its compression at OP1dB | 6.45 mA (5.94 mA quiescent), -0.18 dB |
| Output cascodes at OP1dB: peak Vce, peak Vcb, least Vce | 2.06 V, 1.33 V, 1.05 V |
| Output cascodes at the overdrive step: peak Vce, peak Vcb, least Vce | 2.64 V, 1.92 V, 0.29 V |
| vbf shift at the overdrive step (6.37 dB past the input 1 dB point) | 0.61 mV |
| Worst spur of the staircase | -63.9 dBc |

The pairs' current of that run (14.8 mA quiescent) exceeds what the vcc
current leaves beside the driver and the bias, while two earlier runs of the
same deck read 7.7 and 6.5 mA; the staircase script now leaves the pairs' and
driver's currents out when their sum exceeds the vcc current.

The trim run with vcc rising over 50 us stays over its budget. Its steps are
set by the search clock's edges, which are analog breakpoints; an
event-driven clock halved the run but let the analog side step back past the
logic's time (failures, section 3.9).

The chain is three ngspice runs. The first powers the chain up, runs the
search in d_cosim and holds the code, at its own long steps. The second is a
coarse compression probe, eleven 3 dB steps from -40 dBm at a 2 ps bound,
which places the 1 dB steps 12.5 dB of output below the point where the gain
has fallen 0.5 dB. The third is the staircase, from the operating point at
the searched code, checked against the state at the end of the first run;
it takes one small-signal step about 2 dB below the 1 dB steps, then steps
of about 0.85 dB of output until the gain has fallen 1 dB and the output has
risen 1.3 dB past that point (or the input 6 dB, where the output saturates
first), and one step 6.3 dB past the input 1 dB point. Each step ramps over four cycles and holds 0.8 ns, and is
read over its last 10 cycles. The staircase is trapezoidal at a uniform
0.6 ps step, so its cost is about 19 s of CPU for each nanosecond of tone.
The chain exceeds its budget at typical because the gain there dips by about
1 dB near 3 dBm out while the real compression comes near 13 dBm, so the
probe places the 1 dB steps from -17 dBm out and they run to past the dip.

The half-bound comparison of the chain is `make chain-halfstep`, which runs
`bench/post/halfstep.py` over the corners in CORNERS, each at the bench's
0.6 ps bound and at 0.3 ps. It was run on the schematic with
`make chain-halfstep CORNERS=typ` (the bench run at commit 99e179c, the
half-bound run at 87b0129, whose probe stops three steps earlier, past the
level that places the staircase at typical) and with
`make chain-halfstep CORNERS=fast_hot` at commit 61c036a.

| Corner | Bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Half bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Agree |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.6 | 3.50 | 1.46 | 630 | 0.3 | refused (12.75) | refused | 1273 | no |
| fast_hot | 0.6 | refused | refused | 486 | 0.3 | not run | | | no |

At typical the two bounds disagree on where the gain first falls 1 dB: at
0.6 ps the dip near 3 dBm out reaches it, at 0.3 ps it stops just short and
OP1dB comes at 12.75 dBm, where the half-bound staircase was then refused for
a 1.66 dB step from 12.30 to 13.96 dBm out. At fast_hot the gain first expands
by about 4 dB and then collapses; a step across the collapse rose 2.19 dB in
output (13.21 to 15.40 dBm) and the staircase was refused, so no figure was
printed. With steps of at most 1 dB in input (commit 49162e8,
`signoff sim signoff/pa26.toml chain --corner fast_hot`, 737 s) a step after
the flat stretch still rose 1.71 dB (13.24 to 14.96 dBm) and was refused
again. The comparison at the other corners has not been run.

Two more runs were made outside CI, on the schematic at the typical corner,
with scratch decks that the project does not keep. A tone held 0.4 dB below
the 1 dB step with the code fixed at 16 moved the gain by 0.014 dB between 30
and 236 ns of tone (final blocks; the first-cut blocks lost 0.25 dB by
100 ns). A trim run with vcc rising to 2.4 V over 1 ms, en already high, saw
rdy rise once at vcc = 1.954 V and ended at code 16, the code of the fast ramp.

## 6. Crossed corners

CROSSED

## 7. Quiescent-current error budget

The search ends on the largest code whose comparator copy stays below
iref x 4 x 81/80, so the trimmed current lies within one LSB below a trip
point. The DAC adds code LSBs to 24 fixed ones, so one LSB is 1/(24 + code)
of the current: 2.9 % at code 10 (fast_hot) and 2.0 % at code 26. The
trip point itself lies 1.9 % above target at every corner, 1.25 % from the
comparator's 81st finger and 0.65 % from the pairs-to-copy ratio at the
trimmed bias (scratch operating points at code 16, schematic, extracted
core). The terms below were measured at fast_hot, with mismatch switched on
in one group of blocks at a time (scratch operating points with iref swept
for the comparator's trip, extracted core, 5 to 9 samples a group, so each
sigma is known to about 30 %), except the ratio term, which comes from the
core's own ratio bench.

| Term | Sigma or bound | Source |
|---|---|---|
| Quantization, one LSB below the trip point | -1.0 to +1.9 % at code 10, -0.1 to +1.9 % at code 26 | arithmetic |
| Pairs to replica ratio (64 output and 32 replica units, detector and dummy) | 1.1 to 1.2 % | core_ratio, 30 samples, typ and fast_hot |
| Comparator (quarter copy and half-LSB mirror) | about 0.8 % | group run, 5 samples |
| Mirror (comparator copy against the replica output) | about 0.45 % | group run, 5 samples |
| DAC | about 0.35 % | group run, 5 samples |
| OTA, reference and casc_bias | about 0.35 % | group run, 5 samples |
| Sum of the mismatch terms (root sum of squares) | about 1.6 % | |

The trim bench over 50 fixed-seed samples at fast_hot
(`signoff sim signoff/pa26.toml trim --corner fast_hot --samples 50 -j 2`
at commit 80848b6, with the trim bench's pin current read with the sign it
has now, core extracted, the rest schematic; `make iq-mismatch` runs the
same) gave 48 figures from -3.75 to +3.36 % with a sigma of
1.75 %, against the limit of +/-5 %. Two runs (samples 27 and 34) stopped
with a time step too small in the driver's xq1 at 2.89 us, during the
start-up after en, and gave no figure; they are on the open list. The
other corners were not run with 50 samples. With a mismatch sigma of
1.6 % and the quantization window above, the worst of 50 samples lies
beyond 5 % in about one set in three (numpy draw, 20000 sets), so the
margin is thin; the ratio and comparator terms are the ones to reduce.

## 8. Design notes

The circuit differs from its first architecture in the ways below, each for
a failure that the failure notes record.

| Part | First architecture | As built | Reason |
|---|---|---|---|
| Detector | on the driver collectors, 3 to 4 Vt below conduction | on the pair bases through cap_cmim dividers, at conduction, biased from the mirror's det output, with a full-size dummy detector into one R_iso unit of the replica's base path | the driver swing moved with the passives and the corner (failures, 1.1 and 1.16) |
| Output units | 32 units of 250 uA | 64 Nx=1 units of 125 uA, each Nx=2 cascode on its own four units | the phase followed the class-AB current (failures, 1.14) |
| Tails and R_iso | rppd units at 3 Vt | rsil units at about 1.5 Vt | the class-AB dip moved with temperature (failures, 1.17) |
| Replica | 16 units | 32 units at 4 mA | quiescent-current spread over mismatch (failures, 2.11) |
| Driver bias | a filtered copy of vbf | a diode-connected 1/12 replica fed from the mirror's drv output | open-loop bias spread 2.3 to 9.2 mA |
| vbf | follower with a pull-down | follower, pull-down and a sink driven from vbo | the sink takes what the detector returns, so a held tone keeps its boost |
| Output supply | vcc | its own pin vcco | benches read the pairs' current at the pin |
| Search timing | 4 clocks a bit | 4 clocks a bit, the comparator sampled 350 ns after each trial code | one-LSB decisions take up to 350 ns at slow_hot |
| Code step settling | 1 % within 300 ns | 1 % within about 0.7 us | the 800-finger replica output hangs off the mirror gate through 800 ohm |
| Bias-ready flag | copy above a quarter of iref | the same, with the copy passed only above a supply canary in the mirror | a slow vcc let the search run on a starved reference |

The real-number model, the logic bench, the reset test, the flow and the
datasheet are not built yet, and the rows that need them are open.
signoff/pending lists them with every row that is measured and not met.
