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
not measured there. The chain and loop benches were rebuilt after this run
(section 5); their figures above come from the first benches, whose staircase
left gaps of 6 to 14 dB and whose loop margin was read from a wrapped phase.

## 4. Use

Three commands cover the work.

| Command | What it does |
|---|---|
| `make chain` | builds the search logic and runs the chain bench at the typical corner, printing its figures |
| `make chain-halfstep` | runs the chain at its time step bound and at half of it at every corner (or those in CORNERS) and tabulates OP1dB, AM-PM and CPU; outside CI |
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

## 5. Benches on the redesigned circuit

The figures in this section come from `signoff sim signoff/pa26.toml BENCH
--corner CORNER --samples 0`, run on this branch with the core simulated from
its extracted layout (capacitance only) and every other block from its
schematic. The drawing was rebuilt with `make layout` before these runs
(Failures, section 3.22). CPU times are the user CPU of the bench's ngspice
runs alone, measured while other simulations shared the machine.

### 5.1 Bias loops

The loop bench opens the OTA output at the bias follower's base. The
stability bench opens the driver's bias loop between its replica's collector
(ib) and its base and vbd filter (ibase), and the reference's core loop
between the collector of xq1 (core) and the gate of xmfol (fol). The top
level ties both pairs closed. Both benches place the blocks from
bench/pa26_open.inc, which a test holds to the top netlist, and both take the
loop gain by double injection. The detector sink loop closes inside the drawn
core, so it is shown by the closed-loop impedance at vbo, through which it
closes. An under-damped pole pair in any loop through vbo would show there as
peaking and as a negative real part.

Every operating point of the extracted chain costs 3 to 13 s of CPU
(Failures, section 3.18), and the five operating points of a search took the
loop bench to 45 to 76 s against its 30 s budget. Both benches therefore run
isothermal at code 31. The OTA loop's margin falls with the code, so code 31
is its worst case: at typical it reads 87.1, 61.8 and 51.6 degrees at codes
0, 16 and 31. The kept boost is least at code 0 (97.4 % at typical), which
CI does not run. The table below gives the loop bench at code 31.

| Corner | Margin (deg) | Crossover (MHz) | Detector full scale (mA) | Boost (mV) | Boost kept (%) | CPU (s) |
|---|---|---|---|---|---|---|
| typ | 51.6 | 73.5 | 0.558 | 77.2 | 102.0 | 21.3 |
| slow_cold | 41.3 | 83.0 | 0.460 | 56.6 | 101.2 | 39.9 |
| slow_hot | 106.6 | 22.1 | 0.450 | 82.1 | 101.5 | 22.1 |
| fast_cold | 12.5 | 144.8 | 0.703 | 69.9 | 102.5 | 38.4 |
| fast_hot | 58.1 | 64.0 | 0.654 | 99.8 | 102.7 | 19.2 |

The same bench with the search of bench/codesearch.inc in front of it was
run once outside CI, from a scratch copy of the deck, to see the margin at
the searched code. It fails the specification's 50 degrees at both cold
corners as well (Failures, section 3.23).

| Corner | Searched code | Margin (deg) | Crossover (MHz) |
|---|---|---|---|
| typ | 16 | 61.8 | 65.1 |
| slow_cold | 24 | 45.3 | 79.6 |
| slow_hot | 26 | 109.3 | 20.2 |
| fast_cold | 7 | 28.6 | 124.3 |
| fast_hot | 10 | 73.9 | 51.1 |

The stability bench printed the figures below at code 31. The driver's
margin was 144.3 degrees at code 16 at typical, and the reference does not
depend on the code. The real part of the impedance at vbo stays positive from
1 MHz to 20 GHz at every corner, and its peaking stays under 0.8 dB, so the
sink loop is well damped and no passive load at the centre tap can make vbo
oscillate. The impedance at vbo hardly sees the OTA loop, whose margin is
given by the loop bench.

| Corner | Driver margin (deg) | Driver crossover (GHz) | Reference margin (deg) | Reference crossover (MHz) | Z(vbo) at 1 MHz (ohm) | Peaking (dB) | Least real part (ohm) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typ | 149.1 | 3.43 | 79.0 | 350 | 124.7 | 0.39 | 0.093 | 20.9 |
| slow_cold | 148.6 | 3.56 | 78.5 | 349 | 111.6 | 0.71 | 0.174 | 29.1 |
| slow_hot | 139.9 | 0.96 | 79.8 | 200 | 167.3 | 0.40 | 0.174 | 28.1 |
| fast_cold | 140.1 | 8.89 | 79.6 | 627 | 87.9 | 0.43 | 0.151 | 20.7 |
| fast_hot | 148.4 | 2.82 | 80.1 | 335 | 136.8 | 0.31 | 0.055 | 23.9 |

### 5.2 Start-up

trim times the start-up of the replica current and of the outputs of the
self-biased blocks from the middle of the en edge, at the reset code, into a
1 % band about each one's settled value. The table below gives the runs made.

| Corner | Replica (ns) | Reference (ns) | casc_bias (ns) | OTA loop, vbref (ns) |
|---|---|---|---|---|
| typ | 1183 | 126 | 5.4 | 1091 |
| fast_hot | 1120 | 107 | 4.3 | 794 |

Each block counts only if vcc was in range and its output outside the band
when en rose, and if it stayed in the band without drifting over the settled
window. The rows ``startup_reference``, ``startup_cascode_bias`` and
``startup_ota_loop`` hold each one to 2000 ns, the budget of the whole
start-up. casc_bias has no start-up loop of its own. Its 5 ns is vcas falling from
vcc onto its diode stack once the enable switch closes.

### 5.3 CPU time

The table below gives the CPU of each bench at one corner against the plan's
budget.

| Bench | Corner | CPU (s) | Budget (s) | Note |
|---|---|---|---|---|
| sparam | typ | 28.3 | 30 | search by five operating points, then 317 frequencies |
| sparam | fast_hot | 34.1 | 30 | |
| loop | typ | 21.3 | 30 | code 31, isothermal |
| loop | slow_cold | 39.9 | 30 | operating points take longer at the cold corners |
| stability | slow_cold | 29.1 | none | code 31, isothermal |
| trim | typ | 125.6 | 60 | one run; the slow_vcc run at typ, slow_cold and fast_hot comes on top |
| chain | typ | 670 | 300 | see section 5.4 |
| chain | fast_cold | 928 | 300 | |

Every operating point of the whole chain with the extracted core takes about
1000 Newton iterations of gmin stepping, so the benches that are made of
operating points (sparam, loop, stability) sit at their budgets, and the
transient benches (trim, chain) are two to three times over theirs.

### 5.4 Chain

The chain is three ngspice runs: the power-up and search in d_cosim, a
coarse compression probe, and the staircase from the operating point at the
searched code. The probe places the staircase's 1 dB steps 12.5 dB of output
below the point where its gain has fallen 0.5 dB. The staircase is
trapezoidal at a uniform 0.6 ps step. The pairs' current is read at the vcco
pin, and the output cascodes' Vce at each of their 16 emitter nets.

The half-bound comparison below was made with `make chain-halfstep
CORNERS="typ slow_hot fast_hot"` and `make chain-halfstep CORNERS="slow_cold
fast_cold"` at commit 4e23c6e, and with `make chain-halfstep
CORNERS=fast_hot` at commit c5df805, which lets a probe that the simulator
stopped past its onset still place the staircase. The two commits run the
same decks wherever the probe finishes.

| Corner | Bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Half bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Agree |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.6 | 3.06 | 2.43 | 670 | 0.3 | 3.04 | 2.44 | 1210 | yes |
| slow_cold | 0.6 | 2.02 | 1.00 | 717 | 0.3 | 2.00 | 1.01 | 1240 | yes |
| slow_hot | 0.6 | 1.49 | 0.65 | 667 | 0.3 | 1.46 | 0.67 | 1168 | yes |
| fast_cold | 0.6 | 4.42 | 4.85 | 928 | 0.3 | 4.39 | 4.86 | 1281 | yes |
| fast_hot | the chain gave no figures at its bound | | | 1199 | not run | | | | no |

The chain printed the figures below at its 0.6 ps bound in the same runs.

| Corner | Code | Small-signal gain (dB) | OP1dB (dBm) | PAE (%) | AM-PM (deg) | Boost at OP1dB (mV) | Tail rise at OP1dB (mV) | Driver compression (dB) | Steps |
|---|---|---|---|---|---|---|---|---|---|
| typ | 16 | 28.20 | 3.07 | 3.5 | 2.43 | 1.1 | 15.1 | -0.18 | 24 |
| slow_cold | 24 | 29.32 | 2.03 | 3.1 | 1.00 | 0.9 | 8.7 | -0.12 | 23 |
| slow_hot | 26 | 21.31 | 1.49 | 2.7 | 0.65 | 0.2 | 12.9 | 0.03 | 23 |
| fast_cold | 7 | 35.04 | 4.42 | 4.2 | 4.85 | 1.8 | 16.7 | -0.38 | 25 |
| fast_hot | 10 | 27.04 | refused | | | | | | 40 |

The gain falls from the first steps at every corner, so OP1dB comes 6 to 9 dB
below the plan's 10.5 dBm, before the detector has lifted vbo by more than
2 mV. At typical the gain is 28.2 dB at -14.9 dBm out, 27.7 dB at -1.0 dBm,
27.2 dB at 3.3 dBm and 26.8 dB at 9.2 dBm, while the insertion phase rises
by 0.9, 2.7 and 6.4 degrees. The figures are the circuit's, and the rows
``op1db_typ``, ``op1db_corners`` and ``pae_typ`` fail on them.

The staircase agrees with the half-bound run within 0.03 dB and 0.02 degrees
wherever both printed, but the chain takes 670 to 930 s of CPU against
300 s. The table below gives its three runs.

| Corner | Search (s) | Probe (s) | Staircase (s) | Whole chain (s) |
|---|---|---|---|---|
| typ | 127.3 | 77.0 | 466.3 | 672 |
| slow_cold | 176.8 | 83.7 | 456.3 | 719 |
| slow_hot | 138.1 | 61.7 | 467.7 | 669 |
| fast_cold | 202.7 | 134.8 | 590.6 | 931 |
| fast_hot | 118.2 | 68.0, stopped | 1009.6 | 1199 |

No change to the benches alone brings the chain within 300 s. The search in
d_cosim takes 118 to 203 s and the probe 62 to 135 s, half of the budget or
more before the first step. Each staircase step costs about 19 s at 0.6 ps.
The agreement above, with an error that falls as the square of the step,
suggested room for a longer bound, but a 1.2 ps bound moved OP1dB by 0.2 dB
(section 5.4.2). The rest needs a search by operating points in
place of the d_cosim run, which the trim bench already covers with the
logic, or a circuit whose gain holds until the detector acts, which would put
the 1 dB steps 12 dB below a higher OP1dB and shorten the staircase.

#### 5.4.1 Refused corner

At fast_hot the probe stopped the simulator with "timestep too small" in the
driver's xq1 at its step to -10 dBm available, past its onset, and the
staircase ran 40 steps. The staircase script then refused the run, because
step 32 (-13.36 dBm in) holds -37.2 dBc of output outside the harmonics of
the drive against the -40 dBc limit. Its steps are given below, read from the
run's waveforms with the script's own functions (0.6 ps, extracted core,
phase relative to the first step).

| Step | Pin (dBm) | Pout (dBm) | Gain (dB) | Phase (deg) | Spur (dBc) |
|---|---|---|---|---|---|
| 1 | -40.46 | -13.42 | 27.04 | 0.00 | -57.1 |
| 5 | -35.66 | -8.68 | 26.98 | 0.16 | -77.6 |
| 10 | -31.31 | -4.46 | 26.84 | 0.60 | -77.5 |
| 15 | -26.83 | -0.25 | 26.58 | 1.81 | -77.1 |
| 20 | -22.34 | 3.97 | 26.31 | 4.35 | -76.7 |
| 22 | -20.63 | 5.67 | 26.29 | 5.49 | -77.0 |
| 25 | -18.20 | 8.19 | 26.39 | 6.73 | -76.6 |
| 27 | -16.65 | 9.89 | 26.54 | 7.05 | -76.4 |
| 29 | -15.19 | 11.57 | 26.76 | 6.76 | -74.4 |
| 30 | -14.47 | 12.44 | 26.92 | 5.95 | -69.2 |
| 31 | -13.82 | 13.43 | 27.24 | 1.51 | -59.9 |
| 32 | -13.36 | 13.96 | 27.32 | -6.80 | -37.2 |
| 33 | -12.73 | 14.21 | 26.94 | -13.23 | -39.5 |
| 34 | -11.73 | 14.42 | 26.15 | -19.94 | -41.6 |
| 35 | -10.73 | 14.56 | 25.29 | -24.43 | -45.1 |
| 36 | -9.74 | 14.67 | 24.40 | -27.95 | -48.1 |
| 38 | -7.76 | 14.82 | 22.58 | -33.05 | -53.5 |
| 40 | -5.78 | 14.68 | 20.46 | -33.60 | -48.3 |

The gain sags 0.75 dB by 4 dBm out, the boost then lifts it 1 dB above its
low, and the output saturates near 14.5 dBm within 1.5 dB of input. Across
those steps the insertion phase swings by 40 degrees and the output is not
periodic. Read from this curve, OP1dB lies near 14.4 dBm, and AM-PM over the
10 dB below it is about 27 degrees against the specification's 6.

#### 5.4.2 Longer step bound

The chain was run once at typical with twice the bound, by `signoff sim
signoff/pa26.toml chain --corner typ --at t_bound=1.2e-12` at commit c5df805.
Its staircase took 296 s against 466 s, and the whole chain 523 s. It read
OP1dB 3.27 dBm against 3.07 dBm at 0.6 ps and AM-PM 2.44 against 2.43
degrees. OP1dB is 0.2 dB off, twice the rule, because near OP1dB the gain at
typical falls only about 0.13 dB per dB of output, so a gain error of
0.03 dB moves the 1 dB point by about 0.2 dB. The bound stays at 0.6 ps. The other corners
were not run at 1.2 ps.

### 5.5 Crossed corners

The crossed corners are a configuration of their own, crossed/crossed.toml,
of kind analog with the pa26 cells and the core drawn. Its rows hold the
sparam, loop, trim and chain figures to the specification's limits at every
crossing, with the trim rows on the nominal sample only. `make crossed` runs
it with `signoff run`, outside CI. The corners are listed below.

| Crossing | Process | vcc (V) | vddl (V) | Temperature (C) | Resistors and capacitors | HBT |
|---|---|---|---|---|---|---|
| typ | tt | 2.40 | 1.20 | 27 | typ | typ |
| slow_cold_hv | ss | 2.52 | 1.32 | -40 | wcs | wcs |
| fast_hot_lv | ff | 2.28 | 1.08 | 105 | bcs | bcs |
| slow_fastrc_cold | ss | 2.28 | 1.08 | -40 | bcs | wcs |
| slow_fastrc_hot | ss | 2.28 | 1.08 | 105 | bcs | wcs |
| fast_slowrc_cold | ff | 2.52 | 1.32 | -40 | wcs | bcs |
| fast_slowrc_hot | ff | 2.52 | 1.32 | 105 | wcs | bcs |

The passive crossings keep the supply of their transistor corner, so only
the passives are crossed there.

The configuration was run once, by `signoff run crossed/crossed.toml -j 1`
(what `make crossed` runs, on one core) in 6408 s of wall time, with the
benches of commit c5df805 and the chain of commit 26e6866 from the
slow_fastrc_hot crossing on. The two chains differ only in how they read an
ngspice log. The run ended SIGNOFF FAIL. Because the configuration is of
kind analog, each row also fails on its main item for the schematic blocks,
which have no layout; the verdicts below are those of the rows' schematic
items, with the core extracted. The table gives each figure with "met" or
"missed" against its limit (gain at least 12 dB, mu at least 1, loop margin
at least 50 degrees, Iq error within 5 %, start-up at most 2000 ns, OP1dB at
least 7 dBm and 8 dBm at typ, AM-PM at most 6 degrees). PAE is judged at typ
only.

| Crossing | Gain (dB) | mu | Loop margin (deg) | Iq error (%) | Start-up (ns) | OP1dB (dBm) | PAE (%) | AM-PM (deg) |
|---|---|---|---|---|---|---|---|---|
| typ | 27.87 met | 1.063 met | 51.6 met | 0.81 met | 1183 met | 3.07 missed | 3.5 missed | 2.43 met |
| slow_cold_hv | none | none | 42.1 missed | -0.49 met | 1489 met | 1.98 missed | 2.8 | 1.04 met |
| fast_hot_lv | 26.30 met | 1.063 met | 56.2 met | 0.99 met | 1141 met | none | none | none |
| slow_fastrc_cold | 29.56 met | 1.063 met | 3.4 missed | -1.08 met | 1437 met | 2.24 missed | 3.1 | 1.97 met |
| slow_fastrc_hot | 21.59 met | 1.063 met | 76.0 met | 2.96 met | 1161 met | 2.37 missed | 3.1 | 1.99 met |
| fast_slowrc_cold | 36.01 met | 1.063 met | 32.7 missed | none | none | none | none | none |
| fast_slowrc_hot | 25.50 met | 1.063 met | 83.3 met | -0.22 met | 1370 met | none | none | none |

A "none" is a missing figure, which fails its row. At slow_cold_hv an
operating point of the sparam search failed every homotopy and its transient
operating point ran past the bench's 5 minutes. At fast_hot_lv the chain's
probe stopped past its onset and the staircase ran 40 steps, but its step 30
had not settled (its phase moved 0.31 degrees between the halves of its
window) and the chain then crashed on an undecodable byte in the ngspice log,
which commit 26e6866 mends; its curve is that of fast_hot (section 5.4.1),
with the gain back up to 27.2 dB at 12.6 dBm out and saturation near 13.8
dBm. At fast_slowrc_cold the sparam search kept every bit, so code 31 is
still short of the target, and in trim and in the chain rdy never rose, so
the search never started. At fast_slowrc_hot the chain's probe failed its
operating point at code 24 ("timestep too small" in the transient operating
point). S11 (a stretch row) misses at fast_hot_lv (-7.9 dB) and at both fast
crossings with slow passives (-9.3 and -9.2 dB).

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
