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

The figures below come from the CI run of commit cd64718 (`bash .ci/run` on
a clean clone in a folder from mktemp -d, with an empty HOME, which ends in
`signoff run signoff/pa26.toml`), with the core simulated from its extracted
layout and every other block from its schematic, except the 50 us ramp at
slow_hot and fast_cold, which the slow_vcc row leaves out and which comes
from `signoff sim signoff/pa26.toml trim --corner slow_hot,fast_cold
--samples 0 --at t_rise=5e-05 --at vcc_last=1` on the circuit of 6e848e8.
The CI run took 7 minutes 48 s of wall time and 46.7 minutes of user CPU
with no other simulation on the machine. The chain took 107 to 115 s of CPU
a corner in it. The trim and wake figures equal those of the runs named in
failures 2.22 to 2.25. A row is met only where it holds at every corner and
sample that it names; the rows not met are on the list of open items. The
rows of the search logic, which runs at no analog corner, are in section
5.5.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain at 26.5 GHz (dB) | at least 12 | 25.73 | 27.71 | 19.71 | 31.01 | 22.79 | met |
| Least gain in 24.25 to 29.5 GHz (dB, printed) | none | 24.55 | 25.77 | 17.48 | 29.49 | 21.39 | |
| Largest gain outside the band (dB, printed) | none | 24.53 | 27.21 | 19.46 | 30.83 | 22.40 | |
| mu, 1 to 80 GHz | at least 1 | 1.211 | 1.194 | 1.194 | 1.211 | 1.212 | met |
| Frequency of the least mu (GHz, printed) | none | 54.5 | 17.25 | 17.25 | 58.0 | 57.75 | |
| S11 at 26.5 GHz (dB, stretch) | at most -10 | -15.91 | -18.67 | -21.13 | -11.22 | -11.46 | met |
| Code after the search (trim; sparam's own search in brackets where it differs) | none | 16 | 24 | 25 | 7 (8) | 10 | |
| Quiescent current after the search, 10 samples (%) | within +/-5 | -1.84 to +2.73 | -3.24 to +1.68 | -3.09 to +1.22 | -4.34 to +2.68 | -2.52 to +3.36 | met |
| Quiescent current at the reset code, 10 samples (%, stretch) | none | -1.8 to +2.7 | -19.3 to -15.2 | -20.9 to -17.4 | +23.7 to +29.8 | +15.9 to +20.7 | |
| Quiescent power (mW) | at most 75 | 49.70 | | | | | met |
| Start-up, en to the replica current within 1 % (ns) | at most 2000 | 1061 | 1651 | 1301 | 941 | 1141 | met |
| The same from a settled power-down (ns, own row) | at most 2000 | 1126 | 1491 | 1311 | 941 | 1111 | met |
| Output pairs' peak current from en to the first decision, settled power-down (mA, printed) | none | 9.91 | 14.05 | 6.49 | 15.99 | 9.49 | |
| Quiescent current with vcc rising last over 50 us (%, own row; slow_hot and fast_cold printed) | within +/-5 | +0.80 | -0.38 | +1.38 | -1.40 | +0.85 | met |
| OTA loop phase margin at code 31 (deg) | at least 50 | 118.8 | 129.1 | 91.7 | 85.9 | 104.8 | met |
| OTA loop crossover at code 31 (MHz, printed) | none | 11.8 | 13.2 | 4.4 | 67.2 | 15.4 | |
| Boost kept by the settled loop (%, own row) | at least 95 | 102.0 | 101.2 | 101.5 | 102.5 | 102.7 | met |
| Driver bias loop phase margin (deg, own row) | at least 50 | 149.2 | 148.7 | 139.9 | 140.2 | 148.4 | met |
| Reference core loop phase margin (deg, own row) | at least 50 | 79.0 | 78.5 | 79.8 | 79.6 | 80.1 | met |
| Peaking of the vbo impedance, detector-sink loop (dB, own row) | at most 3 | 0.35 | 0.48 | 0.35 | 0.42 | 0.29 | met |
| Start-up of the reference, casc_bias and OTA loop (ns, own rows) | at most 2000 | 126, 22, 833 | 153, 34, 1171 | 170, 29, 933 | 91, 18, 710 | 108, 17, 741 | met |
| Output P1dB (dBm) | at least 7, 8 at typ | 2.885 | 1.565 | 1.615 | 3.249 | refused (a) | open |
| PAE at OP1dB (%) | at least 15 at typ | 3.47 | 2.85 | 2.83 | 3.55 | refused (a) | open |
| AM-PM, OP1dB - 10 dB to OP1dB (deg) | at most 6 | 2.725 | 1.310 | 1.806 | 3.267 | refused (a) | open |
| Output cascodes' peak Vcb (V, own row) | at most 5.1 | 1.692 | 1.321 | 1.642 | 1.695 | refused (a) | open |
| vbf shift at the overdrive step (mV, own row) | within +/-50 | 0.04 | 0.03 | -0.02 | 0.07 | refused (a) | open |

(a) At fast_hot the staircase was refused at step 24 (-12.16 dBm in), whose
gain moved 0.011 dB between the halves of its window, so the chain printed
no figures there (section 5.2). At the four other corners OP1dB lies in the
gain dip from the class-A to class-AB transition, with the boost under 1 mV
there. The core's own rows (signoff/core.toml, core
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
| `make outside` | runs outside/outside.toml at typ: the trim bench with vcc rising last over 1 ms (row slow_vcc_1ms) and the chain with a tone held 150 ns at its input 1 dB point (row held_tone); outside CI, about 95 minutes |
| `make iq-mismatch` | runs the trim bench over 50 mismatch samples at the corners in IQ_CORNERS (fast_hot and slow_hot unless set); outside CI |
| `make logic-bench` | runs the search's self-checking testbench and its reset test in Icarus, as the logic bench does |
| `make flow` | places and routes the search with the stock OpenROAD flow and prints its slack and violations, as the flow bench does; the routed GDS and ODB stay in build/flow |
| `make check` | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/; this is the test command of CI |

`make check` fails on SIGNOFF FAIL or ERROR and passes on SIGNOFF PASS or
SIGNOFF OPEN. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
miss is on the list of open items, signoff/pending, which CI prints.

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| signoff | the sign-off command, which runs the benches at every corner and judges each figure against the locked limits |
| ngspice 45 with XSPICE and ivlng | the benches, and the search logic in d_cosim |
| Icarus Verilog | builds the search logic for d_cosim, and runs its testbench and reset test |
| KLayout Python module ($PYTHON_EXE) | draws the core from the kit's PCells |
| OpenROAD-flow-scripts ($FLOW_HOME) with OpenROAD and Yosys | place and route the search on sg13g2_stdcell |
| KLayout | runs the kit's DRC on the routed search |
| IHP SG13G2 kit under PDK_ROOT | device models |
| Python 3 with numpy and pytest | the staircase measurement and its tests |

## 5. Benches on the redesigned circuit

Each bench is held to a CPU budget for one run at one corner: sparam 30 s,
loop 30 s, trim 60 s, chain 300 s, logic 30 s and flow 300 s, with CI within
30 minutes on 8 cores.
The figures below are user CPU on this machine while other simulations
shared it, which stretches CPU time as well as wall time (core extracted,
rest schematic).

| Bench | Corner | CPU time | Budget | Run |
|---|---|---|---|---|
| chain | typ | 103 to 113 s (search 23 to 27 s, probe 6 to 8 s, staircase 71 to 75 s) | 300 s | `signoff sim signoff/pa26.toml chain --corner typ` at a225b4f and 955c5c2 |
| chain | fast_slowrc_cold (crossing) | 111 s | 300 s | `signoff sim crossed/crossed.toml chain --corner fast_slowrc_cold` at 6e848e8 |
| chain | fast_hot | 173 s until the staircase was refused at step 24 | 300 s | `signoff sim signoff/pa26.toml chain --corner fast_hot` at 6e848e8 |
| trim | fast_hot | 33 s a run | 60 s | 51 runs in 1676 s of user CPU, `signoff sim signoff/pa26.toml trim --corner fast_hot --samples 50 -j 2` at 6e848e8 |
| trim | slow_cold | 45 s a run; 85 s for the 50 us ramp | 60 s | 51 runs in 2270 s, the same at slow_cold; the ramp by `signoff sim signoff/pa26.toml trim --corner slow_cold --samples 0 --at t_rise=5e-05 --at vcc_last=1` |
| core_rf (core alone) | typ | 15 s | none | `signoff sim signoff/core.toml core_rf --corner typ`, extraction included |
| wake | every corner | 25 to 36 s a run, nominal; about 100 s at two of ten samples at slow_hot, whose first sweeps failed | 60 s, as trim | `signoff sim signoff/pa26.toml wake -j 3`, `signoff sim crossed/crossed.toml wake -j 4` and `signoff sim signoff/pa26.toml wake --corner slow_hot --samples 10 -j 4` at d10bdbc |
| logic | none | 0.1 s | 30 s | `sh bench/logic/run.sh` at 307c177, build included |
| flow | none | 131 s (110 s user, 21 s system) | 300 s | `sh flow/run.sh` at 307c177 from an empty build/flow, no other simulation on the machine |

The 50 us ramp of the trim bench and the wake bench at a mismatch sample
whose first sweep fails are over their budgets; both are on the list of
open items. The chain meets its budget at
typ; the runs of `make chain-halfstep` at ae90d58 had read 345 to 371 s a
corner on a heavily shared machine. The CPU of the whole CI run is given in
section 3.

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

trim times the start-up of the replica current and of the outputs of the
self-biased blocks from the middle of the en edge, at the reset code, into a
1 % band about each one's settled value. The rows
``startup_reference``, ``startup_cascode_bias`` and ``startup_ota_loop``
hold each block to 2000 ns.

trim raises vcc 1.4 us before en, so its start-up begins with the bias
loop's capacitors near their power-up levels. The wake bench times the
same start-up from the state after a long power-down, in which leakage
alone has set the disabled blocks' nodes. A DC sweep of the circuit with en
low brings vddl, iref and vcc up from zero and writes the node voltages it
ends at. The trim bench then holds every node there for its operating point
and raises en, and the state just before en must lie within 25 mV of the
settled one. No sweep path converged at every corner and sample, so the
bench tries five in order (failures, 3.37). Both the sweep and the wake run
carry a 1 Tohm shunt on each node and gmin at 1e-11 S; at the cold corners
these, not the junctions' leakage, set the nodes that nothing else holds
(failures, 2.25). Over ten mismatch samples at each corner (`signoff sim
signoff/pa26.toml wake --corner CORNER --samples 10` at commit 3a8171b,
before the changes of failures 2.22 to 2.25, core extracted, the rest
schematic) the start-up read 927 to 1331 ns, and each run took 31 to 115 s
of CPU, 2 to 79 s of it in the sweeps. The nominal runs at c6851be read
941 to 1491 ns (section 3); the mismatch samples were not run again.

### 5.1 Chain

The chain is three ngspice runs: the power-up and search in d_cosim, a
coarse compression probe, and the staircase. The search run writes its final
node voltages, and both tone runs start from them at the searched code. The
probe takes six steps (-40 dBm, then -31 to -19 dBm available). The
staircase's 1 dB steps start at the lower of two levels, 10.5 dB of output
below the probe's 0.5 dB point and 12.5 dB below its highest step short of
1 dB, and run in steps of about 0.95 dB to 1.2 dB past OP1dB. Below them,
equal steps of at most 2.7 dB join the small-signal step. Each step is a
2-cycle ramp and a 10-cycle hold (16 for the first step and the overdrive
step), read over its last 6 cycles. A step whose gain moves by more than
0.01 dB or whose phase moves by more than 0.1 degrees between the halves of
that window is refused, and the run with it. Each step ends after a count of
time points, since a stop time is a breakpoint after which the simulator
restarts from short steps (failures, 3.31). The staircase is trapezoidal at
a uniform 0.6 ps step. The pairs' current is read at the vcco pin, and the
output cascodes' Vce at each of their 16 emitter nets. Every phase prints
its CPU, time points and iterations.

The half-bound comparison below was made with `make chain-halfstep
CORNERS=<corner>` at commit ae90d58, one corner a process.

| Corner | Bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Half bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Agree |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.6 | 2.89 | 2.73 | 345 | 0.3 | 2.86 | 2.73 | 588 | yes |
| slow_cold | 0.6 | 1.57 | 1.31 | 357 | 0.3 | 1.54 | 1.31 | 578 | yes |
| slow_hot | 0.6 | 1.66 | 1.67 | 362 | 0.3 | 1.63 | 1.68 | 545 | yes |
| fast_cold | 0.6 | 3.25 | 3.27 | 371 | 0.3 | 3.24 | 3.27 | 540 | yes |
| fast_hot | the staircase is refused at its bound (section 5.2) | | | | not run | | | | no |

The chain printed the figures below at its 0.6 ps bound in the same runs.

| Corner | Code | OP1dB (dBm) | PAE (%) | AM-PM (deg) | Boost at OP1dB (mV) | Tail rise at OP1dB (mV) | Steps | Search (s) | Probe (s) | Staircase (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 16 | 2.886 | 3.47 | 2.727 | 0.85 | 11.7 | 21 | 84.6 | 21.2 | 238.9 |
| slow_cold | 24 | 1.566 | 2.86 | 1.311 | 0.76 | 7.4 | 20 | 103.9 | 27.1 | 225.6 |
| slow_hot | 26 | 1.659 | 2.81 | 1.669 | 0.28 | 13.1 | 21 | 71.9 | 32.0 | 258.2 |
| fast_cold | 7 | 3.250 | 3.55 | 3.267 | 0.82 | 9.5 | 21 | 104.2 | 24.8 | 242.0 |

OP1dB lies in the gain dip from the class-A to class-AB transition at every
corner, before the detector has lifted vbo by 1 mV, and the rows
``op1db_typ``, ``op1db_corners`` and ``pae_typ`` fail on these figures.

The staircase agrees with the half-bound run within 0.03 dB and 0.01
degrees wherever both printed. At commit 6bfd165 the chain took 711 s at
typ, of which the staircase took 559 s over 24 steps of 0.95 ns and the
search 104 s (failures, 3.35). The shorter settled steps, the 1 dB steps
placed closer to OP1dB, the operating points taken from the search run and
a search clock that starts at the reset release roughly halve it, and the
figures moved by at most 0.007 dB and 0.008 degrees (chain at typ and
slow_cold, old against new bench). The staircase's uniform 0.6 ps step still
sets about 750 time points a step, and the search run's cost is set by the
logic clock and the start-up of the bias loops, so the chain stays 45 to
70 s over its budget.

### 5.2 Refused corner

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

### 5.3 Longer step bound

The chain was run once at typical with twice the bound, by `signoff sim
signoff/pa26.toml chain --corner typ --at t_bound=1.2e-12` at commit c5df805.
Its staircase took 296 s against 466 s, and the whole chain 523 s. It read
OP1dB 3.27 dBm against 3.07 dBm at 0.6 ps and AM-PM 2.44 against 2.43
degrees. OP1dB is 0.2 dB off, twice the rule, because near OP1dB the gain at
typical falls only about 0.13 dB per dB of output, so a gain error of
0.03 dB moves the 1 dB point by about 0.2 dB. The bound stays at 0.6 ps. The other corners
were not run at 1.2 ps.

### 5.4 Runs outside CI

`make outside` runs outside/outside.toml at typ, with the core extracted and
the rest schematic. The held tone holds the staircase's input 1 dB point for
150 ns at the probe's 2 ps bound, after the chain's own staircase. At commit
9d69dca it moved the gain by +0.0001 dB and the phase by -0.0006 degrees
between 20 ns and 150 ns of tone, with vbo and vbf within 0.011 mV (row
held_tone, limit +/-0.2 dB). The boost at that point is only 0.8 mV, so the
run shows little of the loop's hold on a large boost; the boost_kept row
covers that at every corner. The chain with the hold took 1899 s of CPU.

The slow supply run holds en and vddl high and raises vcc to 2.4 V over
1 ms. On the circuit of commit 6e848e8 (`signoff sim outside/outside.toml
trim`, core extracted, the rest schematic, 31 minutes of CPU with other
simulations on the machine) the
search's ready rose once, at 811 us with vcc at 1.943 V, the search ended at
code 16, the code of the fast ramp, and the quiescent current was +0.80 %
from target (row slow_vcc_1ms, limit +/-5 %). The run before, on the canary
of commit a225b4f, stopped at 0.83 ms with the search restarting (failures,
2.22). The held tone was not run again on the present circuit. The whole
configuration, run at 9d69dca, gave SIGNOFF FAIL, because a configuration of
kind analog also judges every row on the schematic blocks, which have no
layout; both rows were met there on the schematic with the core extracted.

### 5.5 Search logic

The search, trim_sar in logic/trim_sar.sv, runs from a 10 MHz clock on the
1.2 V rail. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | in | 10 MHz clock |
| rst_n | in | reset, active low, asserted asynchronously and released on the clock |
| en | in | enable; low restarts the search |
| rdy | in | bias-ready flag from the comparator; low restarts the search |
| cmp | in | comparator, high while the current is below target |
| code[4:0] | out | DAC code, 16 in reset and while the search waits |
| ready | out | high once the search has ended with en and rdy held high |

en and rdy pass through two-flop synchronisers. Once both are high, the
search waits 20 clocks (2 us) and then decides one bit every 4 clocks from
the MSB, sampling cmp on the falling edge 350 ns after each trial code, so
ready rises 42 clocks after the first edge that sees en and rdy high. The
code then holds while en and rdy stay high. While rst_n is low, code is 16
and ready is low whether or not the clock runs.

The logic bench runs two Icarus simulations. The self-checking testbench
(bench/logic/trim_sar_tb.sv) closes the search through a behavioural DAC and
comparator (bench/logic/search_plant.sv) and runs the cases below.

| Cases | Number |
|---|---|
| Every target code, 0.3 LSB below and 0.3 LSB above it | 64 |
| Targets above code 31 and below code 0 | 2 |
| Comparator settling 345 ns after each code step, every code | 32 |
| rdy falling in the wait, in the search and after it | 3 |
| en low for two clocks in the search, target moving after the search, rst_n asserted in the search | 3 |

Monitors check the outputs on every falling clock edge: no unknown bit, code
16 and ready low from the third clock after en or rdy fell, ready rising
exactly 42 clocks after en and rdy are both seen high (44 after a reset),
the nearest code while ready is high, a steady code while ready is high, and
ready falling only after en or rdy fell. A case fails on its first miss, and
logic.failures counts the failed cases. The reset test
(bench/logic/trim_sar_reset_tb.sv) holds rst_n low from time 0 with en, rdy
and cmp unknown and the clock stopped, and samples the outputs from 1 ns to
10 us. It then runs the clock for two edges in reset, releases rst_n with
known inputs, samples through a whole search, and asserts rst_n again with
the clock stopped. logic.reset_unknowns counts the unknown output bits over
its 68 samples. In simulation the flops clear only on an event, so they need
one clock edge with rst_n low before release; the outputs do not wait for
it. tests/test_logic_bench.py runs both benches on the search as it stands
and on five faulty copies, and the planted fault no_restart_on_rdy removes
the restart on a falling rdy, which logic_bench must fail.

The flow bench (flow/run.sh) runs the stock OpenROAD flow as installed on
trim_sar for sg13g2_stdcell. Synthesis uses the slang front end. The flow
repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
with a hold margin of 0.1 ns, against a 100 ns clock with 0.2 ns of setup
uncertainty, input and output delays of 20 ns, and a 5 % derate (0.95 early,
1.05 late) in the SDC. The block is 122 cells after synthesis, in a core 100
um square inside a 140 um die. After routing, an OpenSTA session reads the
final ODB and SPEF with both corners' Liberty and the same derate, and
prints the worst setup and hold slack over the two corners. flow.violations
adds the detailed router's DRC violations, the antenna violations of its
last check, and the markers of the kit's KLayout DRC (full rule set with the
antenna rules, flat) on the final GDS. The density rules are left out of
that DRC run, because they hold for a whole chip's metal fill and the block
has no fill of its own. The platform's minimal deck, which includes them,
reported 15 markers on this block, all of them density and fill rules.

The figures below come from the CI run of commit 307c177 (`bash .ci/run`
on a clean clone), which gave SIGNOFF OPEN for pa26 and SIGNOFF PASS for
core as before, with every miss on the list of open items. The CI run of
41529f5 read the same. The logic rows come from the RTL in Icarus, and the
flow rows from the routed layout with its extracted parasitics.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Failed cases of the self-checking testbench | 0 | 0 of 104 | met |
| Unknown output bits in the reset test | 0 | 0 in 68 samples | met |
| Worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 28.794 | met |
| Worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.133 | met |
| Routing, antenna and DRC violations | 0 | 0 | met |

The planted fault no_restart_on_rdy was caught in the same run. That run
shared the machine with a second CI run for most of its 26 minutes, so its
wall time says nothing of CI's own. The CPU of both benches is in the table
at the head of this section.

## 6. Crossed corners

The crossed corners are a configuration of their own, crossed/crossed.toml,
of kind analog with the pa26 cells and the core drawn. Its rows hold the
sparam, loop, stability, trim, wake and chain figures to the specification's
limits and to those of pa26's own rows at every crossing, with the trim rows
on the nominal sample only. `make crossed` runs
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

The sparam, loop and trim benches were run again on the circuit as it
stands, by `signoff sim crossed/crossed.toml sparam loop trim -j 3` at commit
6e848e8 (core extracted, the rest schematic, 152 s of wall time and 412 s of
user CPU). The table below gives their figures. Every figure meets its
limit at every crossing. At commit 24a78e1 the supply canary blocked the
comparator copy at fast_slowrc_cold, so rdy never rose there, the sparam
search kept every bit (code 31) and trim printed no current, start-up or
code (failures, 2.15); the canary whose sinks copy the DAC's LSB reference
mends it (failures, 2.22).

| Crossing | Code | Gain (dB) | mu | S11 (dB) | Loop margin (deg) | Iq error (%) | Iq error at reset code (%) | Start-up (ns) |
|---|---|---|---|---|---|---|---|---|
| typ | 16 | 25.73 | 1.211 | -15.9 | 118.8 | +0.80 | +0.8 | 1061 |
| slow_cold_hv | 22 | 27.73 | 1.194 | -18.6 | 130.5 | -0.49 | -13.5 | 1501 |
| fast_hot_lv | 11 | 22.83 | 1.212 | -11.5 | 104.3 | +0.99 | +15.4 | 1151 |
| slow_fastrc_cold | 9 | 27.40 | 1.214 | -13.5 | 78.1 | -1.08 | +19.7 | 833 |
| slow_fastrc_hot | 11 | 19.71 | 1.216 | -14.1 | 98.3 | +0.16 | +14.3 | 1161 |
| fast_slowrc_cold | 22 | 31.21 | 1.191 | -14.9 | 121.4 | +0.23 | -12.8 | 1291 |
| fast_slowrc_hot | 24 | 22.99 | 1.192 | -15.5 | 101.8 | -0.20 | -16.8 | 1351 |

The loop, stability, trim and wake benches were run at every crossing once
more with the configuration's added rows (boost, the driver's and the
reference's loop margins, the vbo peaking, the blocks' start-up, the 50 us
ramp and the start-up from a settled power-down): `signoff sim
crossed/crossed.toml loop stability trim wake -j 5` at commit 955c5c2, and
the wake bench again by `signoff sim crossed/crossed.toml wake -j 4` at
c6851be, after the settle sweeps had stopped at the three cold crossings
(failures, 2.25), both with the core extracted and the rest schematic. Every
figure meets its limit.

| Crossing | Boost kept (%) | Driver loop margin (deg) | Reference loop margin (deg) | vbo peaking (dB) | Start-up of reference, casc_bias, OTA loop (ns) | 50 us ramp: code, Iq error (%) | Start-up from settled power-down (ns) |
|---|---|---|---|---|---|---|---|
| typ | 102.0 | 149.2 | 79.0 | 0.35 | 126, 22, 833 | 16, +0.80 | 1126 |
| slow_cold_hv | 101.3 | 148.0 | 77.9 | 0.48 | 141, 25, 1070 | 23, +1.68 | 1341 |
| fast_hot_lv | 102.6 | 147.9 | 80.6 | 0.25 | 119, 20, 737 | 11, +0.99 | 1120 |
| slow_fastrc_cold | 101.4 | 145.8 | 79.0 | 0.48 | 116, 26, 776 | 9, -1.08 | 891 |
| slow_fastrc_hot | 101.8 | 142.9 | 80.2 | 0.32 | 136, 24, 772 | 11, +0.16 | 1120 |
| fast_slowrc_cold | 102.1 | 143.1 | 78.8 | 0.41 | 120, 23, 984 | 22, +0.23 | 1051 |
| fast_slowrc_hot | 102.2 | 145.3 | 79.3 | 0.29 | 138, 21, 891 | 25, +1.87 | 1320 |

The chain was run at every crossing on the circuit as it stands, by
`signoff sim crossed/crossed.toml chain -j 3` at commit ae90d58 (core
extracted, the rest schematic). The table below gives its figures.

| Crossing | Code | OP1dB (dBm) | PAE (%) | AM-PM (deg) | Boost at OP1dB (mV) | Peak Vcb (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ | 16 | 2.886 | 3.47 | 2.727 | 0.85 | 1.685 | 340 |
| slow_cold_hv | 22 | 1.582 | 2.58 | 1.331 | 0.77 | 1.542 | 358 |
| fast_hot_lv | refused | | | | | | |
| slow_fastrc_cold | 9 | 2.098 | 3.13 | 1.974 | 0.56 | 1.320 | 366 |
| slow_fastrc_hot | 12 | 2.854 | 3.49 | 3.103 | -0.06 | 1.691 | 362 |
| fast_slowrc_cold | 22 | 2.549 | 3.14 | 2.400 | 0.93 | 1.304 | 111 (b) |
| fast_slowrc_hot | 24 | 3.824 | 3.99 | 3.898 | 1.74 | 2.150 | 342 |

OP1dB misses 7 dBm at every crossing, as at the locked corners, because it
lies in the class-A to class-AB gain dip. AM-PM and the cascodes' Vcb meet
their limits wherever the chain printed. At fast_hot_lv the staircase was
refused at step 24 (-12.15 dBm in), whose gain moved 0.010 dB between the
halves of its window, as at fast_hot (section 5.2). At fast_slowrc_cold the
search did not finish at ae90d58, because the supply canary blocked the
comparator copy there.

(b) The fast_slowrc_cold row comes from `signoff sim crossed/crossed.toml
chain --corner fast_slowrc_cold` at commit 6e848e8, with the canary of
failures 2.22, on a machine shared with other simulations. The other rows
were not run again on that circuit.

The configuration was run once before, on the circuit before the passive retune
and the OTA change of section 3, by `signoff run crossed/crossed.toml -j 1`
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

## 7. Quiescent-current error budget

The search ends on the largest code whose comparator copy stays below the
trip point, so the trimmed current lies within one LSB below it. The DAC
adds code LSBs to 24 fixed ones, so one LSB is 1/(24 + code) of the
current: 3.2 % at code 7 (fast_cold), 2.9 % at code 10 (fast_hot) and
2.0 % at code 26. The comparator's offset is half a DAC LSB, taken from the
DAC's own LSB reference, less one spare diode finger (0.31 %), so the trip
lies half an LSB above target at every code, plus what is left of the
pairs-to-copy ratio error. Sweeps of iref at the code that each corner's
search ended on before the change (scratch DC sweeps on the trim bench's
netlist, nominal sample, core extracted, the rest schematic; failures, 2.23)
put the trip at the figures below.

| Corner | Code of the sweep | Half an LSB (%) | Trip above target (%) | Window at that code (%) | Trip with the fixed 1.25 % offset before (%) |
|---|---|---|---|---|---|
| typ | 16 | 1.25 | 1.21 | -1.29 to +1.21 | 1.52 |
| slow_cold | 24 | 1.04 | 1.03 | -1.05 to +1.03 | 1.54 |
| slow_hot | 26 | 1.00 | 0.67 | -1.33 to +0.67 | 2.30 |
| fast_cold | 7 | 1.61 | 2.07 | -1.16 to +2.07 | 1.33 |
| fast_hot | 10 | 1.47 | 1.87 | -1.07 to +1.87 | 1.66 |

The mismatch terms below were measured at fast_hot on the earlier
comparator, with mismatch switched on in one group of blocks at a time
(scratch operating points with iref swept for the comparator's trip,
extracted core, 5 to 9 samples a group, so each sigma is known to about
30 %), except the ratio term, which comes from the core's own ratio bench.
They were not measured again on the comparator as it stands; failures 2.17
gives 0.41 % for its spread alone (blocks alone, 30 seeds).

| Term | Sigma or bound | Source |
|---|---|---|
| Quantization, one LSB below the trip point | the window of the table above | arithmetic |
| Pairs to replica ratio (64 output and 32 replica units, detector and dummy) | 1.1 to 1.2 % | core_ratio, 30 samples, typ and fast_hot |
| Comparator (earlier design) | about 0.8 % | group run, 5 samples |
| Mirror (comparator copy against the replica output) | about 0.45 % | group run, 5 samples |
| DAC | about 0.35 % | group run, 5 samples |
| OTA, reference and casc_bias | about 0.35 % | group run, 5 samples |
| Sum of the mismatch terms (root sum of squares) | about 1.6 % | |

The trim bench over 50 fixed-seed samples at each corner (`signoff sim
signoff/pa26.toml trim --corner CORNER --samples 50 -j 2`, what `make
iq-mismatch` runs, at commit 6e848e8, core extracted, the rest schematic)
read the figures below, against the limit of +/-5 %. At typ one sample
stopped with a time step too small, and the run was made again with the
trim bench's node shunt at commit 955c5c2 (failures, 2.24), which then gave
a figure for every sample; at the other corners every sample gave a figure. The runs at
commit a225b4f, before the comparator change, are beside them where they
were made.

| Corner | Mean (%) | Sigma (%) | Least (%) | Largest (%) | Before: least to largest (%) |
|---|---|---|---|---|---|
| typ | -0.33 | 1.52 | -3.29 | +2.89 | not run |
| slow_cold | -0.05 | 1.28 | -3.24 | +3.20 | not run |
| slow_hot | -0.74 | 1.18 | -3.42 | +1.27 | -2.50 to +5.01 (one sample missed) |
| fast_cold | -0.87 | 1.67 | -4.34 | +3.17 | -4.34 to +2.32 |
| fast_hot | +0.04 | 1.59 | -3.31 | +3.36 | -4.25 to +4.04 |

Every sample of the 250 meets the limit. The least margin is 0.66 %, at
fast_cold sample 7 (-4.34 %), which read the same on both comparators, so
its error lies before the comparator, in the pairs-to-replica ratio or the
mirror. The 50-sample sets of the bench's seed are one draw each: with a
mismatch sigma of 1.6 % and the windows above, a sample beyond 5 % stays
possible, and the ratio term is the one to reduce.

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
| Bias-ready flag | copy above a quarter of iref | the same, with the copy passed only above a supply canary in the mirror, whose sinks copy the DAC's LSB reference | a slow vcc let the search run on a starved reference; sinks on en alone blocked the copy at fast_slowrc_cold, and sinks on the coded DAC current restarted the search on a 1 ms ramp (failures, 2.15 and 2.22) |
| Comparator offset | iref plus half an LSB | half a DAC LSB at every code, from the DAC's LSB reference (comp and mirror take iu), less one spare diode finger, on NMOS mirrors of one unit | the first cut's fixed 81st finger (1.25 %) against an LSB of 1/(24 + code) left windows from 1.9 % below to 2.3 % above target (failures, 2.23) |
| Cascode bias while disabled | vcas pulled to vcc through the stack resistor | stack cut from vcc by an hv PMOS and vcas held at ground, through a ratioed enable level shift | the cascodes' emitters charged towards vcc and the turn-on stopped the simulator (failures, 2.14 and 2.22) |
| Search outputs in reset | taken from the flops | code 16 and ready low from rst_n and the synchronised reset, whatever the flops hold | with rst_n low from time 0, simulation left them unknown until the first clock edge (failures, 5.1) |
| OTA while disabled | vo left to leakage | vo held at ground by an hv NMOS on the enable level shift | leakage charged vo towards vcc, and an enable from there took 2470 ns at slow_hot (failures, 2.20) |

The real-number model and the datasheet are not built yet, and the rows
that need them are open.
signoff/pending lists them with every row that is measured and not met. The
transistor figures that the model is to be fitted to already miss
op1db_model at four corners and ampm_model at fast_hot.
