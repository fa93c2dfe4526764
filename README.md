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

The figures below come from one `signoff run signoff/pa26.toml` at commit
46e6f07, with the core simulated from its extracted layout and every other
block from its schematic (build/signoff/pa26/report.json of that run). The
OTA's zero resistor was halved after that run, and the bias-loop rows come
from `signoff sim signoff/pa26.toml loop` with that change at every corner
(same netlists otherwise). A row is met only where it holds at every corner
and sample that it names; the rows not met are on the list of open items.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain at 26.5 GHz (dB) | at least 12 | 25.73 | 27.71 | 20.03 | 30.57 | 22.80 | met |
| Least gain in 24.25 to 29.5 GHz (dB, printed) | none | 24.55 | 25.77 | 17.81 | 29.06 | 21.39 | |
| Largest gain outside the band (dB, printed) | none | 24.53 | 27.21 | 19.77 | 30.39 | 22.41 | |
| mu, 1 to 80 GHz | at least 1 | 1.211 | 1.194 | 1.194 | 1.211 | 1.212 | met |
| Frequency of the least mu (GHz, printed) | none | 54.5 | 17.25 | 17.25 | 58.0 | 57.75 | |
| S11 at 26.5 GHz (dB, stretch) | at most -10 | -15.90 | -18.66 | -21.16 | -11.16 | -11.45 | met |
| Code after the search | none | 16 | 24 | 26 | 7 | 10 | |
| Quiescent current after the search, 10 samples (%) | within +/-5 | -1.46 to +1.74 | -2.67 to +3.26 | -3.05 to +4.74 | -3.51 to +2.22 | -4.69 to +3.36 | met |
| Quiescent current at the reset code, 10 samples (%, stretch) | none | -2.9 to +4.4 | -20.4 to -13.7 | -21.6 to -16.0 | +22.1 to +31.6 | +14.8 to +22.6 | |
| Quiescent power (mW) | at most 75 | 49.72 | | | | | met |
| Start-up, en to the replica current within 1 % (ns) | at most 2000 | 1183 | 1657 | 1401 | 1051 | 1120 | met |
| Quiescent current with vcc rising last over 50 us (%, own row) | within +/-5 | +0.81 | timed out | | | +0.84 | open run |
| OTA loop phase margin at code 31 (deg) | at least 50 | 118.9 | 129.0 | 91.8 | 85.9 | 104.8 | met after the change |
| OTA loop crossover at code 31 (MHz, printed) | none | 11.8 | 13.3 | 4.5 | 67.2 | 15.4 | |
| Boost kept by the settled loop (%, own row) | at least 95 | 102.0 | 101.2 | 101.5 | 102.5 | 102.7 | met |
| Driver bias loop phase margin (deg, own row) | at least 50 | 149.2 | 148.7 | 139.9 | 140.2 | 148.4 | met |
| Reference core loop phase margin (deg, own row) | at least 50 | 79.0 | 78.6 | 79.8 | 79.6 | 80.1 | met |
| Peaking of the vbo impedance, detector-sink loop (dB, own row) | at most 3 | 0.39 | 0.71 | 0.40 | 0.43 | 0.32 | met |
| Start-up of the reference, casc_bias and OTA loop (ns, own rows) | at most 2000 | 126, 5, 1091 | 153, 7, 1542 | 170, 8, 1158 | 92, 4, 1002 | 107, 4, 794 | met |
| Output P1dB (dBm) | at least 7, 8 at typ | not measured | 1.57 | 1.60 | 3.28 | not measured | open |
| PAE at OP1dB (%) | at least 15 at typ | not measured | 2.85 | 2.79 | 3.57 | not measured | open |
| AM-PM, OP1dB - 10 dB to OP1dB (deg) | at most 6 | not measured | 1.31 | 1.64 | 3.29 | not measured | open |
| Output cascodes' peak Vcb (V, own row) | at most 5.1 | not measured | 1.31 | 1.62 | 1.68 | not measured | open |
| vbf shift at the overdrive step (mV, own row) | within +/-50 | not measured | 0.04 | 0.05 | 0.07 | not measured | open |

At typ the chain's coarse probe stopped with a time step too small in the
driver's xq1 at 7.44 ns, and at fast_hot its staircase did not finish
within the bench's 30 minutes while the machine was shared, so neither
printed its figures. At the three other corners OP1dB lies in the gain dip
from the class-A to class-AB transition, 1 dB below the small-signal gain
at 1.6 to 3.3 dBm, with the boost under 1 mV and the tails up 7 to 13 mV
there (chain, same run). The core's own rows (signoff/core.toml, core
alone, extracted) are met at every corner: DRC and LVS clean, the ratio
row, the gain of pair A (11.9 to 17.4 dB into 300 ohm) and its reverse
transfer (-59.0 dB or less), and both planted faults caught.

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

Each bench is held to a CPU budget for one run at one corner: sparam 30 s,
loop 30 s, trim 60 s and chain 300 s, with CI within 30 minutes on 8 cores.
The figures below are user CPU on this machine while other simulations
shared it, which stretches CPU time as well as wall time (core extracted,
rest schematic).

| Bench | Corner | CPU time | Budget | Run |
|---|---|---|---|---|
| chain | slow_cold | 773 s | 300 s | full run at 46e6f07 (cpu_s of the bench) |
| chain | slow_hot | 700 s | 300 s | same run |
| chain | fast_cold | 867 s | 300 s | same run |
| trim | fast_hot | about 123 s a run | 60 s | 51 runs in 104.5 minutes of user CPU, 50-sample run at 80848b6 |
| core_rf (core alone) | typ | 15 s | none | `signoff sim signoff/core.toml core_rf --corner typ`, extraction included |
| whole `signoff run signoff/pa26.toml` | all | 222 minutes, 48 minutes wall | 30 minutes wall for CI | full run at 46e6f07, with two other workers on the machine |

The chain and the trim bench are over their budgets, and the whole run was
over the CI budget while the machine was shared; these are on the list of
open items.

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
0.6 ps bound and at 0.3 ps. It was run on the first cut only, with the
results below (schematic; the bench run at commit 99e179c, the half-bound
runs at 87b0129 and 61c036a). It has not been run on the redesigned
circuit, which is on the list of open items.

| Corner | Bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Half bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Agree |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.6 | 3.50 | 1.46 | 630 | 0.3 | refused (12.75) | refused | 1273 | no |
| fast_hot | 0.6 | refused | refused | 486 | 0.3 | not run | | | no |

## 6. Crossed corners

crossed/crossed.toml runs sparam, loop, trim and chain at the crossings
that the ranges allow: slow and cold at high supply (ss, 2.52 V, -40 C,
wcs passives), fast and hot at low supply (ff, 2.28 V, 105 C, bcs
passives), and the passives against the transistors (ss with bcs resistors
and capacitors, ff with wcs ones, each at -40 and 105 C, the HBT corner
with the transistors). Its rows are the locked limits of those figures, and
`make crossed` runs it outside CI. The run on this circuit has not finished,
so its table is not recorded here; it is on the list of open items. The
locked corners are unchanged.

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
