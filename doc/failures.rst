.. ==============================================================================
.. failures.rst  design failures met on pa26, with cause and fix
.. ==============================================================================

Design failures
===============

Each failure met while building pa26 is kept here with its cause and its fix.
Figures name the bench and corner that produced them.

1. Failures in the RF chain
---------------------------

1.1 Early gain dip from the tails
   The first large-signal runs gave an OP1dB of only -2.6 dBm although the
   saturated power was 15 dBm. The pairs' tails drop 3 Vt for matching, and
   they rise with the average current as soon as the class-AB drive grows, so
   the gain fell 2.2 dB near 5 dBm out before the detector turned on. The
   driver collectors swing about 0.2 V peak at OP1dB, not the 1 V of the plan,
   so a detector held 3 to 4 Vt below conduction started far too late.
   The detector is now biased at conduction, the divider passes about 0.9 of
   the driver swing, and a 1/8 dummy detector puts the same quiescent lift into
   the replica's base resistor, so the loop trims it out. The dip is now about
   0.9 dB at typical.

1.2 Dummy detector lowered the driver current
   The dummy first lowered vbf by 18 mV, and the driver, biased from vbf
   through vbd, fell from 6.0 to 4.8 mA and cost 1 dB. The driver tail was
   rebuilt from 25 ohm units for 6.0 mA at the new vbf.

1.3 Larger detector gave less boost
   A detector of Nx 8 with R_iso of 260 ohm loaded the driver collectors and
   detuned the interstage, so the boost fell. The detector went back to
   Nx 4 in total and R_iso to 200 ohm.

1.4 Output cascode saturation at OP1dB
   With 290 ohm per pair and the even-order swing at the primary centre tap,
   the cascode's Vce fell to 0.13 V at OP1dB and pairs A and B split unevenly.
   A 215 ohm load raised AM-PM to 8 degrees and detuned primaries raised it to
   13 to 19 degrees, so 290 ohm was kept.

1.5 Optimiser runaways
   Sizing the passives with ngspice in the loop first gave a 5 % efficient
   combiner (the cost held only the load impedance) and then a 43 dB chain on
   the edge of oscillation (the cost held only the typical gain). The cost now
   holds the efficiency, the slow_hot gain and mu above 1.1.

1.6 Slow corners compress early
   At slow_cold the first 1 dB of compression comes at small drive, because at
   0.25 mA a unit the pairs are in large signal from about 25 mV a side and the
   78 mV tail is 3.9 Vt at -40 C. Tails at 2 Vt with a larger detector offset,
   R_iso of 260 ohm and more detector diode current did not help. Tails at
   1.5 Vt with the detector at conduction moved the slow_cold OP1dB to
   12.4 dBm (scratch run with an ideal bias loop), but double the ratio
   mismatch term, so they were not taken.

1.7 Operating point failure at slow_hot
   In the sparam search the third trial operating point failed gmin and source
   stepping at slow_hot and fell back to a transient one (87 s of CPU).
   ``.option rshunt=1e12`` in the bench lets every corner converge in about
   18 s.

1.8 Held tone lost gain to the bias loop
   With a tone held at OP1dB the first cut lost 0.25 dB of gain within
   150 ns. The detector's current returned through R_iso and the follower, so
   vbf and vbref rose 18 to 25 mV within each 1.5 ns step, and the 3 MHz loop
   then pulled them back. A larger follower current (6.6 mA, 120 ohm
   pull-down) did not help, because most of the rise was the OTA output, not
   the follower's Vbe. A sink on vbf now takes what the detector returns: an
   npn13G2 with its base on vbo and an emitter resistor that, with its re,
   equals R_iso. A held tone at typical now moves the gain by 0.014 dB between
   30 and 236 ns (held-tone run outside CI, schematic).

1.9 Staircase figures that leaned on the short steps
   The first cut's chain figures at typical (OP1dB 14.8 dBm, PAE 21.6 %, boost
   241 mV) and at slow_hot (OP1dB 12.4 dBm) relied on the vbf lift of each
   short step, which a held tone gives back. With the sink, typical reads
   OP1dB 12.6 dBm, PAE 17.9 % and AM-PM 4.0 degrees, and slow_hot reads
   -0.5 dBm, because its gain shelves 1.2 to 1.5 dB low from -1 to 11 dBm out
   (see 1.6). The row op1db_corners is open at slow_hot. Recorded attempts on
   the slow corners: tails at 2 Vt with a larger detector offset, R_iso of
   260 ohm, more detector diode current, and a larger detector (1.3, 1.6).

1.10 AM-PM depends on where the 1 dB rule lands
   At typical the gain sits 0.99 to 1.01 dB below the first step from about
   12.5 to 13.5 dBm out while the phase falls 4 degrees. One 9-step plan read
   AM-PM 6.9 degrees and another 4.0 degrees on the same curve. The kept plan
   has the typical crossing on the same step as the 12-step plan. The
   driver's own compression at OP1dB (1.0 dB, planned 0.3 dB) is the lever
   not yet tried.

1.11 Integration step and AM-PM
   A copy of the chain with a 0.5 ps step limit read AM-PM 2.1 degrees higher
   than the bench at its default steps, with OP1dB 0.08 dB lower and the same
   PAE (first-cut blocks). Gear's phase error through the Q = 12 networks
   changes with the step, which changes with level. Trapezoidal integration
   came within 0.5 degrees of the 0.5 ps run, but stopped with "timestep too
   small" during start-up, so gear stays.

1.12 Oscillation near and past compression
   A staircase held 3 ns a step at a 0.5 ps step (typical, schematic, code
   16 held, scratch run) shows a tone of 8.2 to 8.6 GHz at vbo, 2 dB below
   its 53 GHz ripple, and mixing products at 17.9 and 70.9 GHz in the output
   (23 dB below the carrier) at -10 dBm in. The gain wanders by 0.3 dB and
   the phase by 2 degrees from one 10-cycle window to the next. The first
   cut's own chain run at typical shows it too (7.7 GHz at -10.5 dBm in,
   10.3 GHz at -4.5 dBm in). The tone sums with its image to the drive, so
   the bias network and the pairs' input form a parametric oscillator that
   the carrier pumps. The staircase script now refuses OP1dB, PAE and AM-PM
   when a step up to OP1dB is not periodic, and prints the worst spur of the
   staircase (``spur_dbc``). The circuit is not changed yet.

1.13 OP1dB on the edge of the gain dip at typical
   The staircase at a 0.6 ps step (typical, schematic, chain bench) shows the
   gain falling from 26.40 dB to 25.39 dB near 3.8 dBm out, then recovering
   to 26.2 dB at 10.5 dBm as the boost lifts the pairs. The dip is 1.01 dB,
   so OP1dB by its definition is 3.42 dBm, against 12.56 dBm in the first
   cut's report, whose 14 dB gap after its first step never sampled the dip.
   An earlier staircase with other step levels saw at most 0.99 dB, the 2 ps
   probe 1.21 dB, and the same staircase at a 0.3 ps bound stopped just
   short of 1 dB and read OP1dB at 12.75 dBm, so OP1dB at typical moves by
   9 dB with a hundredth of a dB of the dip, and the half-bound comparison
   cannot agree there. This is the tail rise of 1.1 and 1.6 seen from the
   staircase; the circuit is not changed yet.

1.14 Phase that followed the class-AB current
   Small-signal runs at the pairs' bias (typical, schematic, scratch decks)
   moved the insertion phase by 11.3 degrees when the pairs' current was
   doubled, which is what the average current does near OP1dB. The first
   cut's units ran at 62.5 uA per emitter finger, about 1/40 of the current
   of peak fT, where both the units' and the cascodes' transit phase still
   depend strongly on current. Units of Nx=1 at 125 uA and cascodes of 8 Nx a
   side (a quarter of the old area) bring the shift to 5.4 degrees for the
   same doubling; the neutralization moved it by less than 1 degree.

1.15 Pairs that split near saturation
   With the new units the staircase (typical and slow_cold, scratch) found a
   stable state near 12 dBm out where pair B swung 3.2 V and pair A 2.1 V,
   with 20 degrees between them, which moved the gain and phase by steps.
   The series combiner forces equal currents into both primaries, so the
   voltage split is held only by the magnetizing inductance that the pairs'
   capacitance resonates. Resistors between the pairs' like outputs carry
   no current while the pairs swing alike and damp the split; the pairs now
   stay within 0.3 % of each other through compression.

1.16 Detector on the driver collectors
   The driver collectors carry the pairs' drive times the interstage's
   voltage ratio, which moves with the passives and the corner, so the
   detector started at a different point of the pairs' own class-AB curve at
   each corner. The detector now takes the pair bases through capacitors, so
   it rectifies the swing that the units rectify and its current rises with
   theirs; a capacitor to ground sets its share of that swing.

1.17 Class-AB dip that changed with temperature
   With rppd tails the tails' drop at the trimmed current was 2.1 Vt at
   slow_cold and 1.1 Vt at fast_hot, so without boost the gain fell 2 dB by
   10 dBm out at slow_cold and stayed flat at fast_hot, and no one detector
   setting served both (scratch staircases, schematic). Silicided poly rises
   about as fast as Vt, so rsil tails and an rsil R_iso narrow that spread to
   1.8 to 1.3 Vt, and the gain at 10 dBm out now ranges over about 1 dB
   between the corners instead of 2 dB.

1.18 Gain and phase that turn at cascode saturation
   Where the collectors swing to about 0.6 V below vcas (about 1.5 V a side)
   the cascodes saturate, and the phase falls 12 to 20 degrees within 1.5 dB
   of output power at every corner (scratch staircases). With the gain held
   flat up to that point, OP1dB lands in that turn and AM-PM reads 15 to 25
   degrees. An inductive load from passives tuned for the old core made it
   worse; resonating the primaries moved the turn up by about 1 dB but kept
   its shape.

1.19 Boost cap that leaked through the detector's base
   The mirror's icap output feeds the detector collectors so that the
   boost stops at icap times R_iso. Halving icap from 400 to 200 uA moved the
   boost at the top of the staircase by only 3 mV: once the collector falls
   the detector saturates and its base feed supplies the excess.

1.20 Passives tuned for the larger core
   The first cut's passives were sized for output units and cascodes four
   times larger. With the redesigned core they gave each pair 201+156j ohm
   at 26.5 GHz, and the chain peaked at 18.25 GHz, 8 dB above its in-band
   gain (sparam at typ, extracted core: 27.9 dB at 26.5 GHz, 35.8 dB out of
   band, mu 1.063 at 1 GHz; pair load from a scratch copy of that run).
   The balun, interstage and combiner were resized together on the
   transistors' small-signal parameters at all five corners and then run on
   the sparam bench.

1.21 mu held by the output port outside the band
   Where S21 is small, mu reduces to 1/\|S22\|, and the secondaries' own loss
   at Q = 12 left \|S22\| near 0.88 from 1 to 20 GHz and near 80 GHz, so mu
   sat at 1.13 at every corner whatever the neutralization did (sizing runs
   on the extracted core's parameters). Secondary B now returns to ground
   through 60 ohm bypassed by 0.75 pF. Without that network mu falls to 1.08
   at 1 GHz and the combiner's efficiency is 1 to 1.5 points higher (model).
   With it mu is 1.19 or more from 1 to 80 GHz (sparam, every corner,
   extracted core).

1.22 Even-mode resonance of the combiner primaries near 2f0
   A sizing run with a coupling of 0.28 between the primary halves placed
   the primaries' even mode with the collector capacitance at 53 GHz. The
   collectors then carried a second harmonic of 0.15 V at -3 dBm out, three
   quarters of the fundamental, fell to 0.76 V at 7 dBm out and the gain was
   1.9 dB down there (scratch staircase at typ, extracted core). The sizing
   now holds the even-mode impedance from 49 to 59 GHz below 40 ohm at the
   collectors and below 4 ohm at the pair bases. With 0.60 between the
   primary halves the collectors see 26 to 29 ohm there (model).

1.23 Interstage mode near 16 GHz
   The interstage's large primary resonates with the driver's output in a
   second mode near 16 GHz. A first sizing held it down with 6 kohm across
   each winding and kept only 0.2 dB between that mode and the in-band peak
   at fast_cold, and without the resistors it rose up to 2.5 dB above the
   band (model). A 1.5 kohm resistor across the primary alone now keeps it about
   5 dB below the in-band peak at every corner (sparam, extracted core).

1.24 Linear tank capacitance and the phase at the collectors
   Each combiner primary now carries 27 fF of cap_cmim, about the pairs'
   own output capacitance. The phase of S21 still moves 11.5 to 12.5
   degrees for 5 fF more at each pair's output, against 9.4 to 12.3 degrees
   with the first cut's passives (model at typ, slow_hot and fast_cold),
   because a parallel tank turns by the added susceptance times its
   resistance, whatever share of the tank the pairs hold. In scratch
   staircases at typ (extracted core, code 16) the phase still turns by 26
   degrees between 12.4 and 15.3 dBm out, against 31 degrees between 10.5
   and 13.9 dBm with the first cut's passives. The turn moved up with the
   saturated power (15.4 dBm against 14.4 dBm) and kept its shape.

1.25 Pair imbalance left free
   A sizing run that chose both secondary capacitors freely left pair A 3 to
   4 % above pair B, because the mid node's wire load lies across secondary
   B alone. Secondary A's capacitor is now larger by that load, and the pairs
   agree within 1.2 % in magnitude and 0.4 degrees in phase across the band
   (scratch copy of sparam, extracted core, both pairs driven alike).

1.26 AM-PM that the detector can't hold
   OP1dB lands where the gain collapses at cascode saturation, and the phase
   turns 10 to 20 degrees within the last 1.5 dB there, so AM-PM read 15 to
   18 degrees at typical. Scratch staircases at typical (schematic core,
   combiner with linear capacitors across the primaries) tried four ways to
   bring the 1 dB point below the turn. The mirror's icap output at 25, 100
   and 400 uA gave the same boost within 6 mV, as 1.19 found. Without the
   detector the gain drooped 0.7 dB by 12.8 dBm and OP1dB came at 13.3 dBm,
   with 8.6 degrees of AM-PM. Tails of 2 and 2.5 Vt brought back the
   class-A to class-AB dip, with the gain 0.9 to 1.3 dB down near 8 dBm out.
   The phase also rises with the class-AB current before the turn, by about
   12 degrees from 10 dB back-off with the passives centred on the band.
   On those passives a stronger detector (coupling of 12 um, divider of 3 or
   5 um) cut the dip to 0.7 to 0.8 dB, but the gain then expanded 0.7 to
   1.1 dB and OP1dB came at the collapse near 14.8 dBm, with about 25
   degrees. No setting of the detector, its cap or the tails met 6 degrees at
   typical, and the row stays open with its figure.

1.27 Detector emitter resistors and the centre-tap lead
   Scratch staircases at typical (code 16, 2 dB steps, extracted core
   variants with schematic passives, PAE from vcc alone) went on from 1.26.
   The circuit of 1.26 read OP1dB 2.89 dBm, AM-PM 2.6 degrees and PAE
   3.5 %, with a class-A to class-AB dip of 1.57 dB. The variants below were
   tried on it in turn.

   ======================================================  ===========  ===========  =======
   Variant                                                 OP1dB (dBm)  AM-PM (deg)  PAE (%)
   ======================================================  ===========  ===========  =======
   Tail caps of 60 um in place of 30 um                    3.42         0.93         3.9
   Same, with a 15 pH interstage centre-tap lead           0.35         2.79         2.0
   Same, with a 30 pH lead                                 0.05         0.77         1.9
   Coupling 12 um, divider 3 um, tail caps of 60 um        14.95        20.89        25.9
   Same, 6 pH lead, icap's cap 8 um with 4 kohm (F2)       13.90        11.93        23.8
   Same, 6 pH lead, 120 ohm emitter resistors (G2)         13.68        9.67         23.0
   G2 with a diode resistor as well (H1)                   9.91         1.33         12.8
   M: 150 ohm a side, 1.1 kohm diode resistor, 6 pH lead   13.20        4.86         21.5
   N: M with an 8 pH lead                                  8.14         4.65         9.4
   S: M with 160 ohm a side and a 1.3 kohm diode resistor  13.10        4.01         21.3
   ======================================================  ===========  ===========  =======

   With the coupling raised the gain expanded, so OP1dB came at the
   collapse of 1.18 with 20 degrees of AM-PM. An emitter resistor on each
   detector side turns the detector's exponential rise into a nearly linear
   one, and a resistor under its bias diode restores the quiescent current
   that the emitter resistors take away; the dummy carries both sides'
   resistors in parallel. M also ran at slow_hot (OP1dB 2.12 dBm, dip
   1.67 dB, boost 15 mV) and at fast_hot (15.42 dBm, AM-PM 20.3 degrees).
   The deepest point of the dip in M and S was 0.97 to 0.98 dB, so their
   OP1dB at typical stood on a margin of a few hundredths of a dB.

1.28 OP1dB in the collapse with state S
   State S of 1.27 was drawn on a branch (commit 36f075f): detector emitter
   resistors of 160 ohm a side (rppd 4 um by 2.2 um), 80 ohm under the
   dummy, 1.3 kohm under the detector's bias diode, coupling 12 um and
   divider 3 um, tail caps of 60 um and a 6 pH lead in the interstage centre
   tap. The chain (``signoff sim signoff/pa26.toml chain --corner typ`` on
   that commit, core extracted) read OP1dB 13.98 dBm, PAE 24.3 % and AM-PM
   10.19 degrees. Its 0.85 dB steps found the dip 0.99 dB deep from 9.0 to
   10.7 dBm out, just short of 1 dB, and the gain back at 0.89 dB below the
   first step by 13.3 dBm, as the boost kept rising (16.8 mV at 12.4 dBm
   out against 74 mV of tail rise). The 1 dB point therefore fell in the
   collapse of 1.18, where the phase turned from -1.6 to -11.4 degrees within
   1.5 dB of output. The scratch run of S read 4.01 degrees only because its
   2 dB steps interpolated across that turn. Had the dip reached 1 dB, OP1dB
   would have come near 9 dBm with a PAE of about 11 %. State S would have
   lost the ampm_typ row, which the circuit meets, so it was not taken into
   the circuit. On the same branch the stronger coupling and the dummy's
   emitter resistor raised a resonance of the bias follower's output with
   its 0.6 pF cap near 76 GHz, and reverse_a of the core alone read -52.9 dB
   at fast_hot (``signoff run signoff/core.toml``). xcbf returned through
   10 ohm of rsil damped it (-60.4 dB at worst, SIGNOFF PASS on that commit).

1.29 Gain curve that can't be turned down at the top
   AM-PM at typical needs the 1 dB point between about 10.8 dBm (PAE 15 %)
   and 13.4 dBm out (where the phase turns), so the gain must fall through
   1 dB on the way up with the dip above it. Scratch staircases at typical
   (code 16, extracted core of branch commit 36f075f patched per variant,
   schematic passives, 19 steps from -40 to -9 dBm available, PAE from vcc
   alone) tried the levers below. The table gives the deepest point of the
   dip below 10.8 dBm out and the range of the gain from 12 to 13.4 dBm out,
   both against the first step.

   ====================================================  ======  ============  ===========  ===========  =======
   Variant                                               Dip     12-13.4 dBm   OP1dB (dBm)  AM-PM (deg)  PAE (%)
   ====================================================  ======  ============  ===========  ===========  =======
   S as drawn (T1)                                       -1.00   -0.95, -0.90  13.93        9.57         24.1
   Emitter resistors 186 ohm (T2)                        -1.07   -1.04, -0.99  7.72         1.58         8.8
   Diode resistor 1.52 kohm (T3)                         -0.97   -0.92, -0.87  13.99        10.40        24.3
   Both (T4)                                             -1.04   -1.01, -0.97  8.31         1.47         9.7
   Driver tail of 8 units, about 5.2 mA (T5)             -1.10   -1.08, -1.04  7.47         1.50         8.6
   Driver tail of 6 units, about 4.5 mA (T6)             -1.22   -1.22, -1.20  6.62         1.47         7.5
   Detector collectors through 7.5 kohm (T7)             -1.05   -1.04, -1.00  8.06         1.58         9.3
   Same through 10 kohm (T8)                             -1.06   -1.04, -1.01  8.01         1.58         9.3
   7.5 kohm, base feeds of 20 kohm (T9)                  -1.04   -1.02, -0.99  8.30         1.55         9.7
   Base feeds of 20 kohm (T10)                           -0.97   -0.90, -0.85  14.04        11.10        24.4
   Same, icap of 130 uA (T11, mirror patched)            -0.99   -0.94, -0.90  13.88        8.95         24.0
   T11 with emitter resistors of 140 ohm (T12)           -0.93   -0.86, -0.82  14.05        11.28        24.5
   ====================================================  ======  ============  ===========  ===========  =======

   In every variant but T6 the gain stands 0.05 to 0.1 dB higher from 12
   to 13.4 dBm than at the deepest point of the dip, because the boost keeps
   rising with the drive. The emitter resistors and the diode resistor move
   the whole curve, the former 0.04 dB more at the top for 26 ohm. A lower
   driver current compresses the driver at the top and flattens the curve
   (T6), but lowers its middle as much. Limiting the detector's collector
   current, by a resistor or by a smaller icap, did not limit the boost,
   since the saturated detector drew the difference through its base, as
   1.19 found, even with 20 kohm base feeds. No variant put the 1 dB point
   in that window.

1.30 State S at the other corners
   The chain ran at the four other corners on branch commit 36f075f (``signoff sim
   signoff/pa26.toml chain --corner CORNER``, core extracted). The table
   below gives its figures; slow_hot and fast_hot come from scratch
   staircases on the same netlists (code 26 and 10, 2 dB steps), since the
   chain gave none there.

   ==========  ===========  =======  ===========  =========  ==========  ============
   Corner      OP1dB (dBm)  PAE (%)  AM-PM (deg)  Gain (dB)  Boost (mV)  Tail (mV)
   ==========  ===========  =======  ===========  =========  ==========  ============
   typ         13.98        24.3     10.19        25.77      22.8        95.8
   slow_cold   2.94         3.8      3.51         27.71      2.1         10.5
   fast_cold   15.11        26.0     34.83        30.62      24.1        91.1
   slow_hot    2.16         2.9      3.17         20.02      1.9 (a)     17.9 (a)
   fast_hot    none         none     none         23.04      none        none
   ==========  ===========  =======  ===========  =========  ==========  ============

   (a) At the scratch step next above OP1dB.

   At slow_hot the chain's probe found no operating point: gmin stepping,
   source stepping and the transient operating point all failed. The same
   probe deck converged at slow_hot with the 10 ohm resistor of 1.28 drawn
   1.7 um long in place of 1.6 um, but then failed at typical, and the
   netlist without that resistor failed at typical too, so the operating
   point of the whole chain turns on small changes (3.18). At fast_hot the
   gain expanded, the probe's first part did not reach its 0.5 dB onset,
   and its second part stopped with a time step too small in the driver's
   xq1 at -7 dBm available (3.26). The scratch staircase there found no
   1 dB point up to 15.0 dBm out: the gain fell 0.28 dB, rose 0.63 dB above
   the first step at 14.4 dBm and only then collapsed.

   Split by stage (scratch, same runs), the output stage alone loses 0.3 dB
   at fast_hot, 0.9 dB at typical and 1.8 dB at slow_hot before the boost
   can hold it, while the driver gains 0.2 to 0.4 dB and the interstage
   loses 0.2 to 0.4 dB at every corner. At equal base swing (0.2 V across
   the bases) the boost is 6.4 mV at typical, 5 mV at fast_hot and 3.2 mV
   at slow_hot, where the detector's quiescent current is about half of
   typical's (quiescent lift 5.3 mV with R_iso 40 % higher). At slow_cold
   the gain fell 0.97 dB with the tails up only 10 mV (0.5 Vt) and the boost
   at 2 mV. The detector's share of the base swing is 0.73 to 0.75 at every
   corner. The corners therefore want the boost in the opposite order from
   the one the detector gives.

   No state of 1.27 to 1.30 meets OP1dB and AM-PM together at typical, and
   the corners want the boost in the opposite order from the one the
   detector gives. The rows op1db_typ, op1db_corners and pae_typ stay open
   with the circuit's figures.

2. Failures in the bias and trim blocks
---------------------------------------

2.1 Two integrators in the bias loop
   The replica collector and the OTA output were both high-impedance nodes,
   and the first loop crossed at 9 MHz. The replica collector now carries
   20 pF, the OTA's transconductance is cut to about 3 uS by a resistor between
   its split-tail sources, and an 8 kohm and 20 pF zero sits at its internal
   node. The crossover is 2.1 to 4.8 MHz over the corners.

2.2 OTA slew at start-up
   The degeneration resistor limited the OTA's large-signal current, so vbref
   took 4 us to rise. Diode-connected lv PMOS devices across the resistor
   restore the slew.

2.3 OTA input range
   vref is one Vbe above ground, where an NMOS pair's tail has no headroom.
   Level-shifting followers made the pair carry the follower's base current.
   A PMOS pair and a PMOS source-follower output now serve.

2.4 Slow mirror gate
   The 230 um2 comparator copy put 64 pF on the mirror gate, and the copy was
   still moving 200 ns after a code step. The 1 mA replica output hangs from
   the gate through 800 ohm, so the comparator copy follows a 10 pF gate.

2.5 Comparator threshold off by a third of an LSB
   Drain-voltage mismatch in the lv NMOS mirrors moved the trip point by
   0.8 % with vddl. Stacked cascode diodes at both inputs and a first stage
   that trips at the reference diode's own voltage hold it within 0.1 %.

2.6 Comparator slower than the search
   One-LSB decisions took up to 350 ns at slow_hot, while the search read the
   comparator 200 ns after each trial code, so slow_hot and fast_hot ended one
   to two codes off. The search now samples the comparator on the falling edge
   before each decision, 350 ns after the trial code.

2.7 Slow vcc with en already high
   With vcc rising to 2.4 V in 1 ms, a first headroom sense let the loop
   regulate from about 1.7 V while the reference was still starved, and the
   search ended at code 31. A supply canary in the mirror now gates the
   comparator copy, and its pass device is an hv PMOS driven to ground, since
   an hv NMOS pass device passed only part of the copy near the threshold and
   still let the search end at code 31.

2.8 Reference start-up at slow_cold
   The widened reference PMOS put 7 pF on its gate line, charged by a 2 uA
   trickle, and startup took 2.1 us. A shorter device at equal W/L and a 3 uA
   trickle bring it to 1.6 us.

2.9 Ratio spread under mismatch
   The core's ratio row holds at every corner (0.09 to 0.74 %, extracted),
   but ten fixed-seed mismatch samples at typical spread from -3.22 to
   +1.17 % on the schematic (sigma 1.36 %) and from -2.49 to +1.22 % on the
   extracted core (sigma 1.33 %), against +/-2 %. Tails that drop 1.5 Vt
   divide the units' area mismatch by about 2.5, not by the 4 of 3 Vt tails,
   and 64 and 24 units leave 1.25 % and 2.0 % of area spread before that.
   Not fixed yet. The sampled ratio is printed as a stretch row of the
   core's configuration.

2.10 Mirror gate too slow for a 3 mA replica
   A replica output of 3 mA at the comparator copy's 4.8 um length put about
   400 pF on the mirror gate, and a code step took 1.7 us to settle within
   1 %. The mirror now runs at 2.4 um with 5 uA a finger, and the comparator
   copy carries 40 uA (the comparator's input diode is four copy widths), so
   the copy keeps its 230 um2 and the big outputs load the gate with about
   60 pF; a code step settles within 1 % in 0.6 to 0.7 us.

2.11 Quiescent-current spread from the units
   Twenty fixed-seed samples at fast_hot (schematic core alone, scratch runs
   with the mismatch of one group of devices at a time) put the ratio's
   spread at 0.62 % sigma from the output units, 0.81 % from 24 replica
   units, 0.21 % from the detector against its dummy and under 0.06 % from
   the tails, R_iso, the bias diodes and the cascodes. The replica now has 32
   units at 4 mA, and the detector's lift is halved to about 3 mV.

2.12 Thin margin over 50 samples
   The trim bench over 50 fixed-seed samples at fast_hot (core extracted,
   the rest schematic) gave 48 figures from -3.75 to +3.36 % with a sigma
   of 1.75 %. Scratch runs with the mismatch of one group of blocks at a
   time put about 0.8 % of it in the comparator's quarter copy and 0.45 % in the mirror's
   comparator copy, beside 1.1 to 1.2 % from the core's ratio. Two samples
   (27 and 34) stopped with a time step too small in the driver's xq1 at
   2.89 us, after en, and gave no figure. The cause of the stop was not
   found, and both the margin and the stop stay open.

2.13 OTA loop crossover at the fast corners
   The full run at 46e6f07 read 12.5 degrees of margin at fast_cold and
   41.3 at slow_cold at code 31, with crossovers up to 145 MHz. Above the
   OTA's zero its gain is gm times the zero resistor, so the replica's
   larger gm at 32 units pushed the crossover up. The zero resistor is
   halved to 4 k, which puts the zero near 2 MHz and brings the margin to
   85.9 to 129 degrees at every corner (loop bench at code 31, core
   extracted). The OTA loop's start-up at slow_cold fell from 1542 to
   1169 ns with it.

2.14 Time step too small at the output stage's turn-on
   Samples 27 and 34 of the trim bench over 50 samples at fast_hot
   (``signoff sim signoff/pa26.toml trim --corner fast_hot --samples 50
   -j 2``, commit 80848b6, core extracted) stopped at 2.886 us with
   "timestep too small" in the driver's xq1. The statement that those
   netlists differ from the present ones only in the OTA's zero resistor
   does not hold: the balun, driver, interstage, combiner and reference
   changed too, and the balun's new resistor shifts every later mismatch
   draw. The present netlists with the 8 k zero resistor ran both seeds to
   the end. The 80848b6 netlists, rebuilt in a scratch folder from that
   commit's blocks and the present extracted core, reproduced both stops.
   The driver is not the cause. With self-heating off in the driver's six
   input devices the run stopped at the same time, and with it off in the
   whole driver it stopped at the same time in xq7. ngspice names the
   first device of its convergence check, not the one that fails. At
   2.886 us the output stage turns on. While en is low, casc_bias leaves
   vcas at vcc, so the output cascodes' emitters charge to about 2.2 V, and
   the units' current first has to pull them down to 0.78 V. All 16
   cascodes then switch on within about a nanosecond, their self-heating
   power stepping from zero at 1.7 V of Vce, while the bench's ``xtrtol=7``
   allows 0.7 ns steps. With self-heating off in the 16 output cascodes,
   with the bench at ``xtrtol=1``, or with the cascode stack always enabled,
   sample 27 ran past the turn-on (scratch runs, 80848b6 netlists). The fix
   belongs in rf/casc_bias.sp: an en level shift, a PMOS switch between vcc
   and xrs1, and an NMOS that holds vcas low while en is low. Scratch runs
   of samples 27 and 34 with that change finished, at codes 9 and 10 with
   -1.46 and +2.32 %, and the cascode bias started in 18 ns. The change is
   proposed to the block's owner and is not made here.

2.15 Supply canary that blocked the copy at fast_slowrc_cold
   In the one crossed run, code 31 looked short of the target at
   fast_slowrc_cold and rdy never rose. The code range was not the cause.
   An operating point at code 31 (scratch, extracted core) read +19.8 %,
   and the reference and DAC alone put the code that meets the target
   between 7.8 and 25.6 at every locked corner and crossing. The mirror's
   supply canary kept the comparator copy blocked. Its sinks were gated by
   en alone, so their current rose with the MOS corner and vddl, while the
   rhigh margin resistor rose with the resistor corner and the cold. At ff
   MOS, wcs resistors, 1.32 V and -40 C the canary needed 2.65 V, above the
   2.52 V supply, and it passed anywhere from 1.53 to 2.65 V over the
   crossings. The canary's sinks now copy the DAC current, and its margin
   resistor is split into rppd and rhigh halves as the reference's is, so
   the margin drop is a fixed share of a Vbe. It passes 0.12 to 0.26 V above
   the supply at which the reference current settles, and 0.12 V or more
   below the lowest supply, at the reset code and at the target current
   (mirror alone, scratch). The trim bench at fast_slowrc_cold
   (``signoff sim crossed/crossed.toml trim --corner fast_slowrc_cold``,
   commit 43d7654) then ended at code 22 with +0.23 %. The change was backed
   out with that of 2.16 (see 2.18).

2.16 Comparator trip that moved with the headroom
   The comparator alone tripped 1.19 % above four times iref at fast_hot
   and 2.46 % above at slow_hot, against the 1.25 % of its 81st finger.
   At 1.08 V the stacked cascode diodes (1.14 V at slow_hot) left both
   copies' cascodes in triode, and the reference mirror (12/40 um) and the
   quarter copy (4.5/14 um) lost different shares of their current. A
   first stage whose NMOS sink was a narrow copy of the reference diode
   held the decision node 10 to 17 mV off zref. Both mirrors are now made
   of one 4.5/14 um unit at 10 uA, without cascodes, and both copies drain
   into nodes held at the PMOS diode's voltage, so their errors cancel. The
   input copy takes all four units (40 uA) against 324 of 320 reference
   fingers, and a PMOS pair with 10 um loads compares the decision node
   with zref. The trip now lies between 1.16 and 1.34 % at every locked
   corner and crossing (comparator alone, scratch), and a half-LSB decision
   after a 30 % step takes 64 to 141 ns, against 105 to 155 ns before.
   Attempts on the way: a 600 k hold resistor cut the first stage's share
   of the spread but not the corner offset; a single four-finger diode
   against single-finger copies left 0.3 % between the two mirrors; 20 um
   pair loads or four times the unit area made the decision 230 to 350 ns
   slow. The change was backed out (2.18).

2.17 Mismatch of the comparator and the comparator copy
   Over 30 seeds at fast_hot (blocks alone, scratch) the comparator's
   trip spread 0.54 % before and 0.41 % after the change of 2.16, with
   0.24 % from the reference diode and its copies, 0.15 % from the input
   units, 0.10 % from the PMOS mirror and 0.09 % from the first stage. The
   kit draws one length error for each device, so the 800-finger replica
   output and the 8-finger comparator copy each carried a 0.13 % error
   that did not average over their fingers. Both are now separate devices
   (eight groups of 100 fingers and eight single fingers), and the copy's
   spread against the replica output fell from 0.27 to 0.22 %. The split
   was backed out with 2.16 (2.18).

2.18 Comparator and canary changes backed out
   With the changes of 2.15 to 2.17 the trim bench at fast_cold over its
   mismatch set (``signoff sim signoff/pa26.toml trim --corner fast_cold``,
   commit 2e58c11, core extracted) read -5.46 % at sample 9 and -3.61 % at
   sample 7, against -3.51 % at worst on the earlier circuit, so the
   changes were backed out before the closing run. The cause of the fast_cold
   miss has not been found. The canary of 2.15 is still needed at
   fast_slowrc_cold.

2.19 Cascode-bias hold-down and canary without a closing run
   On a branch, casc_bias held vcas at ground while en is low, through a
   level-shifted enable, a PMOS switch above the stack resistor and an NMOS
   hold-down (commit 24597ec), and the canary change of 2.15 was taken
   alone, without the comparator of 2.16 (commit 88a92b6). With both, the
   trim bench over its ten samples (``signoff sim signoff/pa26.toml trim
   --corner CORNER``, core extracted) read -2.56 to +2.65 % at typ, -1.16 to
   +2.46 % at slow_cold, -1.31 to +2.22 % at slow_hot, -3.16 to +1.18 % at
   fast_cold and -2.82 to +1.14 % at fast_hot, the 50 us supply ramp met
   its row at slow_hot and fast_hot (+3.41 and +0.84 %), vcas started within
   14 to 28 ns of en, and fast_slowrc_cold trimmed to +0.23 %. The 1 ms
   supply ramp of outside/outside.toml, run on the branch after the
   casc_bias change, ended with rdy never rising, where the circuit as it
   stands rose once at 1.964 V. Its cause was not found before the closing
   run, so neither change is in the circuit, and the time-step stop of 2.14
   and the blocked copy at fast_slowrc_cold stay open.

2.20 OTA output node charged while disabled
   With en low nothing held the OTA's internal node vo, which carries the
   20 pF compensation capacitor through the 4 k zero resistor, and the
   tails' subthreshold current charged it to within 7 mV of vcc (settle run
   of the wake bench at slow_hot and fast_hot). An enable from there found
   the output follower off, so vbref ran towards the rail and the output
   pairs carried several times their current until the OTA had slewed vo
   back down. The trim bench raises vcc only 1.4 us before en, when vo is
   still near 0 V, so its start-up row had not seen it. The wake bench
   starts from the DC state with en low (3.37), and at commit 1a12f57 it
   read the figures below, against 2000 ns. An hv NMOS on the OTA's enable
   level shift now holds vo at ground while disabled (commit 3a8171b). The
   trim bench's own start-up figures did not move, and over ten samples at
   each corner the wake bench reads 927 to 1331 ns.

   ==========  ============  ============  ===========  ===========
   Corner      Start-up      Start-up      Peak pairs'  Peak pairs'
               before (ns)   after (ns)    current      current
                                           before (mA)  after (mA)
   ==========  ============  ============  ===========  ===========
   typ         1527          1191          82.9         8.1
   slow_cold   1670          930           68.2         15.1
   slow_hot    2470          1311          39.7         6.5
   fast_cold   1061          972           139.2        10.2
   fast_hot    1326          1101          81.8         9.5
   ==========  ============  ============  ===========  ===========

2.21 Slow vcc at slow_hot
   The 50 us ramp with vcc rising last ends at code 28 with +5.41 % at
   slow_hot (``signoff sim signoff/pa26.toml trim --corner slow_hot``,
   nominal sample, core extracted, at 1a12f57 and at 3a8171b alike), a
   corner that the slow_vcc row leaves out. The run at 74095a8
   (``signoff sim signoff/pa26.toml trim --corner slow_hot --samples 0 --at
   t_rise=5e-05 --at vcc_last=1``, core extracted) read the same, and rdy
   rose once, at 40.9 us with vcc at 1.80 V, 0.48 V below the corner's
   2.28 V. At typ it rises at 2.17 V of 2.4 V. The search decides its bits
   about 2.6 to 4.2 us after rdy, with vcc between about 1.92 and 1.99 V,
   and the two codes that it keeps above the full-supply code 26 show that
   the current at a given code is still short there. Why the supply canary
   passes that far below the supply at slow_hot was not traced further. The canary that
   copies the DAC current (2.15) met this ramp at slow_hot with +3.41 % on
   the branch of 2.19, and it is not in the circuit (2.18 and 2.19). The
   case stays on the open list.

2.22 Supply canary whose threshold followed the code
   The canary of 2.15 and the cascode-bias hold-down of 2.19 were taken into
   the circuit (commit a225b4f). casc_bias's enable is shifted by a ratioed
   inverter, an hv NMOS on en against a 0.3 uA PMOS pull-up as in the
   reference, which follows en at any vcc and holds no state; the level
   shift of the 2.19 branch is not in the repository. The 1 ms supply ramp
   (``signoff sim outside/outside.toml trim``, at a225b4f, core extracted)
   then stopped at 0.83 ms, with vcc at 1.99 V, on "timestep too small" in
   the driver's xq7. A copy of its deck that raises vcc to 1.80 V in 15 us
   and then at the 1 ms ramp's slope stopped at the same supply, and its
   waveforms gave the cause: rdy rose at 1.934 V, the search tried codes 24
   and 28, rdy fell, and the search restarted from code 16, three times,
   until the simulator stopped in the third restart. DC sweeps of vcc with
   en high and the code held (scratch decks on the trim bench's netlist,
   core extracted) showed that those canary sinks, which copied the coded
   DAC current from the mirror gate, raised the canary's threshold from
   1.94 V at code 16 to 2.01 V at code 24 and 2.07 V at code 31 (typ), where
   the sinks gated by en alone had held 1.96 V at every code. The sinks now
   copy the DAC's LSB reference (iu), as the DAC's units do, and the margin
   resistor is scaled to keep the threshold at code 16. The threshold is then
   the same at codes 16 and 31: 1.76 V (fast_hot) to 2.08 V (slow_cold) over
   the locked corners and 1.99 V at fast_slowrc_cold, 0.20 V or more below
   the lowest supply. The copy of the deck then ran through: the search's
   ready rose once, and the search ended at code 16 at 1.943 V with
   +0.80 %. The same sweeps
   show the replica current at code 16 still rising about 2.3 %/V above the
   threshold (0.93 % from 2.0 to 2.4 V at typ), most of it in the
   reference's output current, so a search that decides at the threshold
   ends 0.7 % (slow_cold) to 3.3 % (fast_hot) high once vcc is up. The
   whole 1 ms ramp at typ (``signoff sim outside/outside.toml trim`` on the
   circuit of 6e848e8, core extracted, the rest schematic, 31 minutes of CPU)
   then ran through: the search's ready rose once, at 811 us with vcc at
   1.943 V, and the search ended at code 16 with +0.80 % (row slow_vcc_1ms).
   With vcas held at ground while disabled, the wake bench's peak pairs'
   current from en to the first decision rose from 10.2 to 15.7 mA at
   fast_cold (``signoff sim signoff/pa26.toml wake -j 3`` at 6e848e8,
   nominal); it has no limit, and its start-up moved from 972 to 951 ns.

2.23 Trip fixed in percent against an LSB that changes with the code
   The comparator tripped a fixed 1.25 % (its 81st finger) above four times
   iref, plus the error of the pairs-to-copy ratio, while one LSB is
   1/(24 + code) of the current, 3.2 % at code 7 and 2.0 % at code 26.
   Sweeps of iref at the code that each corner's search ends on (scratch,
   extracted core, nominal sample) put the trip 1.33 % (fast_cold), 1.66 %
   (fast_hot), 1.52 % (typ), 1.54 % (slow_cold) and 2.30 % (slow_hot) above
   target. fast_cold's window so reached 1.9 % below target and slow_hot's
   2.3 % above it, and over 50 samples at slow_hot (``signoff sim
   signoff/pa26.toml trim --corner slow_hot --samples 50 -j 3`` on the
   circuit of a225b4f) one sample read +5.01 %. The comparator is now that of
   2.16 (both NMOS mirrors of one unit at one density, no cascodes, a
   differential first stage) with its offset changed: xmp2 has 320 fingers
   against a 321-finger diode, and an hv NMOS of a tenth of a DAC unit,
   gated by iu, sinks half an LSB's share of the node current from the
   diode. The trip then follows the code at half an LSB above target, less
   0.31 %. The same sweeps put it 2.07 % above target at fast_cold (half an
   LSB is 1.61 % there), 1.87 % at fast_hot (1.47 %), 1.21 % at typ
   (1.25 %), 1.03 % at slow_cold (1.04 %) and 0.67 % at slow_hot (1.00 %).
   The mirror's split outputs of 2.17 were not taken. Over 50 samples at
   each corner (``signoff sim signoff/pa26.toml trim --corner CORNER
   --samples 50 -j 2`` at 6e848e8, core extracted) the current read -3.42
   to +1.27 % at slow_hot, against -2.50 to +5.01 % before, -3.31 to
   +3.36 % at fast_hot (-4.25 to +4.04 % before), -4.34 to +3.17 % at
   fast_cold (-4.34 to +2.32 % before), -3.24 to +3.20 % at slow_cold and
   -3.29 to +2.89 % at typ. The worst sample,
   fast_cold sample 7 at -4.34 %, read the same on both comparators, so its
   error lies before the comparator.

2.24 Time step too small with every driver device off
   In the 50-sample run at typ on the circuit of 6e848e8 sample 34 stopped
   at 0.92 us with "timestep too small" in the driver's xq1, while vcc rose
   with en low. Its waveforms (a copy of the sample's deck) show nothing
   moving: vcas held at ground by casc_bias, the driver's cascodes and
   common-emitter devices off, mp and mn near 50 mV, every HBT at zero
   current, where the model's self-heating reports NaN (3.37). With a
   1 Tohm shunt on each node (``option rshunt=1e12``, as the settle run of
   the wake bench has) or with gmin at 1e-11 the sample ran through, at
   code 15 with +1.78 %. The trim bench now sets the shunt on every run.
   The 50-sample run at typ again (same command, at 955c5c2) gave a figure
   for every sample, and the 49 samples of both runs agree within 0.0003 %.


2.25 Settle sweeps that stopped at the cold crossings
   The wake bench, run at the crossings for the first time (``signoff sim
   crossed/crossed.toml loop stability trim wake -j 5`` at 955c5c2), gave
   no figure at slow_cold_hv, slow_fastrc_cold and fast_slowrc_cold: all
   five settle sweeps stopped ("timestep too small" in the driver's xq1 at
   vramp = 0.372 at slow_cold_hv). With vcas held at ground while en is low
   every driver HBT sits at zero current, as in 2.24. The settle deck of
   slow_cold_hv ran through in 7 s of CPU with gmin at 1e-11 S. The settle
   run and the wake run now both set it, so they still solve one circuit,
   and the wake bench gives a figure at every crossing and locked corner
   (``signoff sim crossed/crossed.toml wake -j 4`` and ``signoff sim
   signoff/pa26.toml wake -j 3``). gmin moves the power-down state where
   leakage is smallest: start-up from it moved from 1191 to 1126 ns at typ,
   from 951 to 1491 ns at slow_cold and from 951 to 941 ns at fast_cold, and
   stayed at 1311 and 1111 ns at slow_hot and fast_hot. At -40 C the junctions leak far
   less than the 1 Tohm node shunt and 1e-11 S carry, so the cold power-down
   state is the simulator's, not the devices'; the row holds with either.
   The first sweep, with vcc leading, still stopped at typ, which took 98 s
   of CPU against 60 s. With vddl leading in the first sweep every nominal
   run at the corners and crossings reached the state at the first sweep,
   with the same figures, in 25 to 36 s; over ten samples at slow_hot two
   samples still needed the second sweep, at about 100 s each, and at typ the
   ten took 32 to 37 s (``signoff sim signoff/pa26.toml wake --corner CORNER
   --samples 10 -j 4`` at d10bdbc).

3. Failures in the benches and the search
-----------------------------------------

3.1 d_cosim port order
   The first co-simulation gave code 2 for 16, because ivlng maps a vector
   most significant bit first. The fragment lists cmp and ready first.

3.2 Analysis run twice
   A ``.tran`` line with ``tran`` in the control section ran the analysis
   twice in batch mode, and the second co-simulation could not start. The
   transient now runs from the control section alone.

3.3 Chain CPU time
   A 20-step staircase took 757 s of CPU. KLU (19 % faster on the same
   waveforms), 12 steps spaced closer near the 1 dB point and an earlier tone
   bring typical to about 260 s.

3.4 Repeated time points
   ngspice repeats a time point at breakpoints, which the staircase script
   first refused. Repeated rows are now dropped; time that runs backwards
   still fails.

3.5 Chain CPU time at fast_cold
   At fast_cold the gain is 33.6 dB and more steps lie deep in compression, so
   the chain took 378 s of CPU against 300 s. A 9-step plan that thinned the
   top steps brought it to 285 s but moved the typical AM-PM reading (1.10).
   A second 9-step plan kept the typical crossing and took 360 s.

3.6 A tran command with a .csparam stop time
   trim and chain ran three times slower when the control section started
   the transient as ``tran 2n $&t_stop``, with the same number of time points
   as a literal stop time. Both decks now give the stop time on a ``.tran``
   line and start it once with ``run``.

3.7 Trim figures without a finished search
   The first trim bench printed the trimmed error at the end of the run
   whether or not ready had risen. At typical the reset code 16 is also the
   final code, so a search that never started passed. The trimmed figures
   now need ready risen and held with the code to the end of the hold
   window. The last bit reaches the pins through 2 kohm after the clock
   edge that raises ready, so the code is checked from one clock later; read
   from the edge itself, every run failed.

3.8 Start-up read 0 with a slow supply
   Start-up was timed from vcc at 95 %. With a 50 us vcc ramp the search
   ended before that point, the reset-code window fell at the final code,
   and start-up read 0 ns. A first fix toggled en after the search with vcc
   up, which covered vcc last and start-up in one run, but at fast_hot the
   turn-on after the toggle stopped the simulator with "timestep too small"
   in the driver's npn13G2 150 ns after en rose. trim now raises vcc first
   and en last by default, and the own row slow_vcc sets vcc_last = 1 for a
   separate run with vcc rising last.

3.9 Event clock for the search
   An event-driven 10 MHz clock, whose edges are no analog breakpoints, cut
   the 50 us slow-vcc trim from about 200 s to 100 s of CPU (typical,
   schematic). Without the breakpoints, though, a rejected analog step could
   go back past the logic's time: the Icarus shim stopped with "time
   reversal" at a 20 ns step limit, and at fast_hot even at 10 ns, so the
   clock is the analog pulse again.

3.10 Time step of the chain's tone
   With no limit, the gear steps average 0.6 ps through the tone and change
   with level, and the chain read AM-PM 2 degrees low. A uniform 2 ps gear
   step lost 1.6 dB of small-signal gain to the method's damping in the
   Q = 12 networks, and third-order gear at 1 ps was further off still.
   Trapezoidal integration at a uniform step has no damping: at 1 ps and
   0.5 ps the small-signal gain agrees within 0.04 dB, and the phase change
   from -30 to -11 dBm in differs by 0.85 degrees, falling as the square of
   the step. The staircase therefore runs trapezoidal at a 0.6 ps bound, with
   the truncation error control relaxed so that the bound sets every step.
   Such a bound cannot be set for part of one transient in ngspice 45 (its
   maximum step is read when the analysis starts, and a breakpoint every
   1 ps gave four steps a picosecond on a test resonator), so the staircase runs from the operating point at the
   searched code, after a separate power-up run. A relaxed reltol saved 4 %
   and moved the phase by 0.2 degrees, so it is not used.

3.11 Small-signal sign of the HBT self-heating
   ngspice 45 linearizes the npn13G2 self-heating with the wrong sign below
   the thermal corner (about 30 MHz): one Nx=1 device at 58 uA has an output
   conductance of +1.68 uS from a DC sweep and -1.10 uS in an AC analysis at
   1 Hz, and the two agree (+0.24 uS) with self-heating off. In the loop
   bench this made the replica collector a negative resistance, the loop
   gain started near +173 degrees and the first cut's 80 degrees of margin
   came from a wrapped phase. The loop is now linearized with selft=0; at
   typical it reads 78.1 degrees at 2.5 MHz. The AC runs at 1 to 80 GHz are
   far above the thermal corner and agree with the isothermal device.

3.12 Detector pulled up in the loop bench
   Pulling the detector's bases up, to drive it to its limit, also pushed
   about 0.3 mA back into idet, which lifted the dummy detector and the
   replica's base, and the loop then kept only 89.7 % of the boost
   (typical). The bench now takes the detector's full-scale current from
   that operating point (0.754 mA at typical, against the 1.05 mA the first
   bench injected at every corner) and injects it into vbo, which keeps
   97.5 %.

3.13 Paused runs that died or read garbage
   The probe and the staircase first stepped the tone by pausing the
   transient, moving the envelope's sources and resuming. At fast_hot one
   probe died after seven pauses on a corrupted heap ("malloc(): unaligned
   fastbin chunk detected"), and at typical one probe read 3.7 mW out at
   -31 dBm in, then negative input power, where the same deck had read
   0.29 mW a run earlier. The probe is now one unpaused run whose steps
   follow time, read in Python. The staircase, which sizes each step from the
   last two and so must pause, reads its steps with meas from two power
   nodes instead of new vectors at every pause, and a failed staircase run is
   made once more.

3.14 A staircase that never ended
   At fast_hot the gain first expands by 3.4 dB and then compresses hard, and
   the output never rose 1.3 dB past OP1dB, so the staircase stepped on to
   its limit of 40 steps. It now also ends once the input is 6 dB past the
   1 dB point, and the spacing rule ends at the highest output reached.

3.15 Steps across a collapse of the gain
   At fast_hot the gain rises about 4 dB above its small-signal value and
   then collapses. After a flat stretch the staircase took a 2.8 dB input
   step, sized from the flat slope, and the output rose 2.2 dB across it, so
   the staircase was refused. With steps of at most 1 dB in input, a step
   after the flat stretch still rose 1.71 dB, so fast_hot prints no OP1dB;
   the staircase would need to go back and fill such a step, which it does
   not do yet.

3.16 Loop bench on a stale top level
   The loop bench repeated the top netlist's instance lines, and after the
   redesign it still gave the core the ports idet, dp and dn, which the core
   no longer has. The instance lines of every bench that opens a bias loop
   now come from one include, which a test holds to the top netlist, and the
   product ties the driver's and the reference's break ports closed.

3.17 Code search by a DC sweep
   To save the five operating points of a search, the code was swept from 0
   to 31 as one DC analysis and the decisions replayed on the table. Every
   point of the sweep fell back to gmin stepping, so the sweep took 9.5
   minutes of CPU at typical. The search stays a chain of operating points.

3.18 Operating points of the extracted chain
   Each operating point of the whole chain takes about 1000 Newton
   iterations of dynamic gmin stepping, which is 3 to 4 s of CPU at typical
   and 13 s at slow_cold with self-heating on. Operating points at the five
   search codes and the bench's own analyses took the loop bench to 45 s at
   typical and 76 s at slow_cold against 30 s. The loop and stability
   benches are therefore isothermal, which cuts an operating point to about
   3 s, and run at code 31 without a search. A nodeset on every node of a
   solved point converged in 15 iterations, but such values hold for one
   corner and code only.

3.19 Operating point refused by KLU
   At code 0 the operating point of the loop bench failed every homotopy and
   the transient operating point with KLU, and converged with the default
   solver. The loop and stability benches use the default solver.

3.20 A second AC sweep from freed text
   At fast_hot the second injection of the OTA loop was swept from a stray
   start frequency (1.6 GHz and then a negative value in a rerun), and the
   bench printed a phase margin of 132.8 degrees from vectors of unequal
   length. ngspice 45 frees the text of a variable that an analysis command
   has used. The sweeps now take their ends from vectors, the second from the
   first one's frequencies, and no margin is printed unless both sweeps have
   the same points.

3.21 Kept boost from the closed sweep
   When the held sweep of the detector current failed to start, the closed
   sweep's plot stayed current and ``boost_kept_pct`` read 100 % from two
   copies of the same sweep. The two sweeps now have 11 and 13 points, with
   their stops just past full scale so that rounding never drops a point,
   and the figures need both counts.

3.22 Quiescent current 34 % high
   trim read +34.4 % at typical and the search went from 16 to 26 at
   slow_hot. The extracted core came from a drawing made before the replica
   grew to 32 units, so it held 24. After ``make layout`` trim reads +0.81 %
   at typical. Every run in the tables of the README was made after the
   drawing was rebuilt.

3.23 OTA loop margin at the cold corners
   At code 31 the loop bench reads 51.6 degrees of margin at typical, 41.3
   at slow_cold and 12.5 at fast_cold, with crossovers from 22 to 145 MHz
   against the plan's 3 MHz. At the searched code it reads 61.8 degrees at
   typical (code 16), 45.3 at slow_cold (code 24) and 28.6 at fast_cold
   (code 7), so the row fails at the searched code too. The fix belongs to
   the loop, not the bench: its crossover must come down, for example with
   more compensation in the OTA or more capacitance at the replica collector.

3.24 Logic path lowered by ngspice
   In a clean clone under a folder name with capitals, every chain run
   stopped with its search unfinished, because ngspice lowers the case of
   d_cosim's arguments and the chain passed the logic by the project's
   absolute path. The chain now copies the logic into its run folder and
   names it relatively, as signoff does for deck benches. With that, the
   search at fast_hot finished at code 10 under such a folder, and the probe
   that followed stopped with a time step too small.

3.25 Chain CPU on the extracted core
   With the core extracted the chain took 670 s of CPU at typical and 717 s
   at slow_cold against 300 s. The search run alone took 127 and 177 s, the
   probe 77 and 84 s, and the staircase of 24 and 23 steps at 0.6 ps 466 and
   456 s. At typical the gain falls slowly from the first steps (28.2 dB at
   -15 dBm out, 27.2 dB at 3 dBm out), so the probe places the 1 dB steps
   from -12.7 dBm out and they run 17 dB to past OP1dB.

3.26 Probe stopped at fast_hot
   At fast_hot the probe stopped with "timestep too small" in the driver's
   xq1 at its step to -10 dBm available, and the chain gave up before the
   staircase. The probe's steps up to the stop had already passed the point
   where the gain falls 0.5 dB, which is all that places the staircase. The
   chain now keeps the probe's whole steps up to a stop and goes on if they
   reach that point, and fails otherwise. The staircase at 0.6 ps then ran
   to -5.8 dBm in without a stop.

3.27 Output not periodic at fast_hot
   The staircase at fast_hot was refused at step 32 (-13.36 dBm in, 14.0 dBm
   out), whose output holds -37.2 dBc outside the harmonics of the drive,
   where the boost has just lifted the gain 1 dB and the phase turns by 8
   degrees a step. No figure is printed for fast_hot; its curve is in the
   README. The fix belongs to the circuit.

3.28 Garbled staircase log
   At the crossing fast_hot_lv ngspice echoed freed text into the staircase
   log after its pauses, and the chain stopped with a UnicodeDecodeError
   instead of an error of its own. The chain now reads its logs with such
   bytes replaced; its figures come from the waveforms, and an error line
   still fails the run.

3.29 Crossed corners
   The one run of the crossed corners (before the passive retune and the
   OTA change of 3.23) missed the loop margin at
   slow_cold_hv (42.1 degrees), slow_fastrc_cold (3.4) and fast_slowrc_cold
   (32.7) at code 31. At fast_slowrc_cold code 31 is short of the target, and
   rdy never rose in trim and in the chain, so the search never ran. An
   operating point of the sparam search at slow_cold_hv, and the probe's
   operating point at fast_slowrc_hot, failed every homotopy. These belong
   to the circuit and to the simulator's operating point, and are open.
   Rerun on the circuit as it stands (commit 24a78e1), sparam and loop meet
   their limits at every crossing, with 75.3 degrees or more of loop margin,
   and the sparam search's operating points all converged. Code 31 is still
   short at fast_slowrc_cold.

3.30 Probe stopped in the driver under hard drive
   At commit 24a78e1 the chain's probe stopped at typ with "timestep too
   small" in the driver's xq1 at its last step (-7 dBm available, about
   15 dB past the input 1 dB point), and signoff voids a run in which
   ngspice stopped, so the chain printed nothing although the staircase
   ran. Copies of the probe deck, run outside the bench, stopped at other
   places with other settings: at 1 ps in place of 2 ps it ran through at
   typ and fast_hot but stopped at slow_cold on its first time point, and
   in gear it ran through at typ and fast_hot but stopped at slow_cold at
   -10 dBm available. Self-heating switched off in the driver let the typ
   probe run through but not the slow_cold one in gear. The model printed
   "the temperature limiting function received NaN" at the start of every
   run. The cause in the simulator is not found. The probe now runs its
   first eight steps, to -19 dBm available, and its last four only where
   those have not reached the onset, so it drives the chain hard only where
   the compression comes late.

3.31 Staircase step that stopped short of its end
   With steps of 10 cycles the staircase at typ stopped in its second step
   with "timestep too small" in the driver's xq1, at a time step of
   7.5e-25 s. Each step ended at a stop time, which is a breakpoint. After
   the pause the simulator restarts from a tenth of the bound and doubles
   its step, and the uniform steps that followed fell 3 fs short of the
   stop, where the trapezoidal solution did not converge. The old 0.8 ns
   holds left 0.24 ps by chance. Each step now ends after a count of time
   points, which sets no breakpoint.

3.32 KLU in the search run
   The search run with KLU had used 250 s of CPU at typ, twice the run with
   the default solver, when it was stopped. The search keeps the default
   solver.

3.33 Probe reference gain read before it settled
   The probe, shortened to 0.3 ns a step, read its first step, which rises
   from rest and gives the reference gain, 0.02 to 0.04 dB low. Its 0.5 dB
   point moved 0.28 dB up at typ and 0.13 dB at slow_cold, and the 1 dB
   steps moved with it, which left 1.0 dB between the first of them and
   OP1dB - 12 dB at slow_cold. The first step now holds 0.45 ns, and the
   0.5 dB point lies within 0.04 dB of the one that the 0.45 ns steps of
   the old probe gave (chain, typ and slow_cold).

3.34 Settling check that read one time step too many
   A staircase that held each step longer until the halves of its window
   agreed compared the halves with meas, over ends computed from the end of
   the step. meas integrates up to the first time point at or past its end,
   so the first half ran one time step long, and a settled step read a move
   of 0.011 dB and 0.06 degrees and was held to the limit (copy of the
   staircase deck, typ). With both halves over the same count of time
   points and every end a tenth of a step early, it read 0.0053 and
   0.0050 dB where the staircase script read 0.0052 and 0.0048 dB. The
   longer holds were later taken out again (3.36).

3.35 Chain CPU by phase
   At 6bfd165 the staircase took 77 % of the chain's CPU at typ (558.8 of
   711.2 s): 24 steps of 0.95 ns at 0.6 ps, 38617 time points, about three
   Newton iterations each. The 1 dB steps began 15.7 dB under OP1dB, held
   0.8 ns against a settling of 3 to 5 cycles, and each tone run spent
   about 1500 iterations of gmin stepping on its operating point. The
   search run took 3894 time points, half of them within a few ns of the
   edges of the logic clock, which ran from the start of the run. The
   staircase now places its 1 dB steps from the probe's 0.5 dB point and
   its last step short of 1 dB, holds each step 10 cycles after a 2-cycle
   ramp, and ends each step on a count of time points. Both tone runs start
   from the search run's final node voltages. The probe has six steps of
   0.3 ns. The search run starts the clock at the reset release, with 5 ns
   edges, and ends 1.5 us sooner. The search codes, t_ready less the 0.7 us
   of the earlier power-up, and the quiescent state are unchanged at every
   corner (at slow_hot and fast_cold from the search run alone).

   CPU in seconds and figures before (6bfd165) and after (24405ee) are
   below (chain, core extracted, rest schematic, on this machine while it
   was shared). The same runs repeated later used 336.5 s at typ and
   344.4 s at slow_cold, with the same time points and iterations. The
   fast_hot row after is from 13935ca, whose probe held its first step
   0.3 ns and whose steps aimed at 0.93 dB.

   ========= ====== ====== ===== ========= ====== =========== ===========
   Corner    Bench  Search Probe Staircase Whole  OP1dB (dBm) AM-PM (deg)
   ========= ====== ====== ===== ========= ====== =========== ===========
   typ       before 104.2  45.7  558.8     711.2  2.879       2.719
   typ       after  75.0   21.7  228.1     326.0  2.886       2.727
   slow_cold before 123.2  57.9  545.4     728.6  1.563       1.303
   slow_cold after  104.5  26.4  237.7     369.9  1.566       1.311
   fast_hot  before 132.6  46.7  1255.6    1441.6 refused     refused
   fast_hot  after  84.4   17.5  454.2     558.0  refused     refused
   ========= ====== ====== ===== ========= ====== =========== ===========

   The chain is still over its 300 s at every corner, by 26 to 70 s at typ
   and slow_cold and 260 s at fast_hot. The staircase's uniform 0.6 ps step
   sets its cost, about 750 time points a step, and the search run's cost
   is set by the logic clock and the start-up of the bias loops.

3.36 Staircase at fast_hot
   At fast_hot the gain sags 0.9 dB to 6.5 dBm out, the boost lifts it
   1 dB again by 14.9 dBm, and it then falls 1 dB below its small-signal
   value within 0.7 dB of output. The steps from 9 to 16 dBm out settle
   slowly. With steps of 0.8 ns the staircase was refused at step 34, whose
   phase moved 0.21 degrees between the halves of its window (chain,
   fast_hot, 6bfd165), and with steps of 10 cycles at step 25, which moved
   0.012 dB (13935ca). With each step held up to 12 cycles longer until its
   halves agreed, 13 of 38 steps were held longer and the staircase gave
   OP1dB 15.53 dBm and AM-PM 19.35 degrees (eab943d), but at half the bound
   15.32 dBm and 14.40 degrees, 0.21 dB and 4.95 degrees apart against the
   0.1 dB and 0.5 degrees of the rule. The longer holds were taken out, so
   fast_hot prints no figure, as before. The fix belongs to the circuit
   (3.27).

3.37 Operating point of the settled power-down
   The settled case first started the trim bench's transient at the
   operating point with every supply up and en low. With the HBTs at zero
   current, where their self-heating goes to NaN, every homotopy failed on
   4 of 10 samples at slow_hot, and on the nominal and 7 of 10 samples once
   vo was held low. A 1 Tohm shunt on each node, KLU, a larger gmin and an
   isothermal operating point each failed somewhere. DC sweeps, which start
   each point from the one below, converge far more often, but each single
   path stalled somewhere: vcc alone at its first point at both cold
   corners, and all supplies in step near 0.4 V of vcc at slow_hot (5 mV
   steps) and at slow_cold (1 mV). Over the five corners and ten samples at
   three of them (scratch sweeps), the first of the wake bench's five
   sweeps failed once in 35 cases and none failed all five, and sweeps that
   converged on different paths agreed within 7 mV. An isothermal sweep put
   repc at 23 mV instead of 2.38 V at typ and was dropped. The wake run
   first started from nodesets at the settled voltages, and its operating
   point still failed on 3 of 10 samples at slow_hot. It now holds every
   node at its settled voltage through .ic, and the state just before en
   must lie within 25 mV of the settled one. Over ten samples at every
   corner the bench gave a figure in all 55 runs, one of which needed the
   second sweep, and the state before en lay within 0.05 mV.

4. Failures in the layout
-------------------------

4.1 Wire loads refused by LVS
   The first LVS run refused the schematic, because the estimated wire loads
   (cparasitic) are ideal elements that can't be drawn. They were deleted
   from the core's schematic, since extraction now supplies the wiring
   capacitance.

4.2 Kit substrate tie misread by Magic
   With the kit's ptap1 cell in a two-transistor test cell, Magic put the
   nearest npn13G2's collector on the substrate and read its emitter as
   50 nm long, so LVS reported the collector and emitter ports shorted. The
   ptap1 cell carries a Substrate-layer (40/0) shape and a sub! label. A tie
   drawn from Activ, pSD, Cont and Metal1 extracted correctly, so the core's
   ties are drawn that way, under the ground risers at both sides.

4.3 Instance mirrored instead of moved
   ``db.DTrans(0, 8)`` reads two integers as a rotation and a mirror flag, so
   a test resistor was mirrored in place instead of moved by 8 um, and LVS
   found it on the wrong nets. Every placement now gives its displacement as
   a ``DVector``.

4.4 TopVia1 enclosure
   The first DRC of the core gave 15 TV1.d errors. The TopMetal1 straps from
   the capacitor top plates ended 0.1 um past their landing, which left
   0.39 um of TopMetal1 around the TopVia1 against 0.42 um. The straps now
   run 0.25 um past the landing, and 0.45 um past the vcas strap, where the
   same error came back once the strap was added.

4.5 Wiring capacitance far above the estimates
   The first extraction gave 208 fF on inp and 143 fF on ma_p, against the
   20 and 6 fF that the schematic had estimated (1941 fF in all). Most of it
   was coupling to nets that are grounded at RF: the cascode emitter stubs
   crossing and running beside the vcas track (55 to 67 fF on each ma_ and
   mb_ net), base stubs beside emitter stubs at minimum spacing (56 fF from
   inp to each tail) and long tracks 0.6 um apart (36 to 47 fF between
   neighbours). vcas now runs on a Metal5 strap over the cascodes, base and
   emitter stubs take alternate fingers 1.5 um apart, the tail tracks sit
   next to the output row and long tracks are 2 um apart. The extraction now
   gives 120 fF on inp, 79 fF on ma_p and 1414 fF in all. The output row is
   516 um long, so these are still several times the estimates, and the
   chain has not yet been simulated with the extracted core.

4.6 Ratio bench operating point at the hot corners
   The core's ratio bench first drove vbref from an unbounded 100 kohm
   transresistance, which started the operating point near 100 V at zero
   replica current. The self-heating nodes then received NaN, and every
   homotopy failed at slow_hot and fast_hot. The drive is now limited to
   1.2 to 2.4 V by a tanh, and every corner converges in about a second.

4.7 Metal4 notch between landings of one net
   Once mirrored caps were made to land on mirrored spots, a tail cap's
   ground landing came to sit 0.2 um from a tail resistor's ground stub, and
   DRC gave M4.b and M4.e errors at both tails. The script's clearance test
   had let shapes of one net come as close as they liked. Such shapes must
   now either join or keep the full spacing.

4.8 Tail emitter stubs beside the base stubs
   Redrawn for the 64 Nx=1 output units, the core first ran every emitter
   down to a tail track beside its base stub, as the first drawing did, and
   the extraction gave 85 fF on inp, 15 fF of it to each tail. The tails now
   run on a Metal5 strap over the emitters of their own units and reach
   their tracks through a link at every other group, so no emitter stub is
   left beside a base stub.

4.9 Row longer than the old one
   The 88 Nx=1 units of the new core take 6.3 um each, so the row is 554 um
   long against 516 um for the 48 units of the first core. A track in this
   stack costs 60 to 70 aF/um whatever its neighbours, because the fringe
   that a neighbour takes from ground comes back as coupling, and by the
   extraction coefficients the inp track alone is about 36 fF. The groups follow the order p n n p n p p n,
   which gives both sides of a pair equal first and second moments and the
   same six-group span. The base, collector and output tracks run over the
   free upper and lower ends of the units, alternate between Metal3 and
   Metal4, and are 0.32 um wide. The extraction (signoff extract, typ) gives
   67 fF on inp, 65 fF on inn, 37 fF on ma_p and 33 fF on ma_n, against the
   aims of 60 and 25 fF. Each ma_ and mb_ net still joins four groups across
   about 200 um, because the schematic puts all four cascodes of a side on one
   node.

4.10 Metal3 area at narrow via stacks
   The first DRC of the redrawn core gave 96 M3.d errors. Metal2 stubs that
   land on 0.32 um Metal4 tracks left a Metal3 pad of 0.12 um2 against
   0.144 um2. Every via stack now grows to at least 0.145 um2.

4.11 Resistor below the kit's minimum length
   The schematic's rt is 2u by 0.4u, and the kit's rppd PCell draws no unit
   shorter than 0.5 um, so LVS refused the drawn 2u by 0.5u unit. A 2.3u by
   0.5u unit has the same 86.7 ohm at typical (ngspice, typ) and is drawn in
   its place, so LVS matches only once the schematic takes that size.

4.12 Detector units written as one device
   The first drawing's detector and dummy units came out of the extraction
   as one device each. The sign-off extraction pools the emitters of one set
   of nets and writes a single device when their count equals an Nx that the
   schematic uses. The dummy's eight units now stay separate, but each side
   of the detector has four units and qf and qt are Nx=4, so the extracted
   netlist still holds one Nx=4 detector device a side (200 devices against
   the schematic's 206). The drawing has all eight units apart, and LVS sees
   them as eight. The schematic now has qf at Nx=6 and qt at Nx=3, which no
   group of units matches, and the extraction of the redrawn core keeps all
   130 npn13G2 devices apart (signoff extract).

4.13 Base tracks loaded by the small caps
   The first drawing for the netlist with a local emitter node under each
   cascode brought the sixteen 1.6u neutralization caps onto inp and inn
   through TopMetal1 straps from over the middle channel. The extraction
   (signoff extract) gave 75.9 fF on inp and 75.2 fF on inn. Drawings with
   parts left out, extracted by Magic as signoff does, put about 1.2 fF of
   that on each small cap and about 7 fF on the detector coupling cap, whose
   strap now crossed the 23 um band of rsil tail units. Each neutralization
   cap now sits on the track of the base that feeds it, with only a
   TopMetal1 bar to an island beside it, and a 0.5 um Metal4 line runs up to
   its cascode emitter track. The coupling caps sit at the top of the tail
   band, in the gap next to the centre line. The extraction now gives
   71.5 fF on inp and 70.4 fF on inn, still above the aim of 60 fF. About
   42 and 34 fF of it is the 555 um track itself, 16 and 22 fF the unit
   bases and their stubs, 10 and 11 fF the neutralization caps and 3 fF the
   coupling cap. The dtp and dtn straps now cross the tail cap band, which
   raised those nets from 27 and 29 fF to 32 and 34 fF, against the 5 fF
   that the schematic had estimated.

4.14 Metal5 spacing beside a wide plate
   The first DRC after the coupling caps moved gave two M5.f errors. The
   dtp and dtn straps ran 0.3 um beside the 25u plate of ctr for more than
   10 um, where a line wider than 5 um needs 0.6 um. The script's clearance
   test now keeps 0.6 um from any Metal5 shape wider than 5 um.

4.15 inp track on Metal5
   With the inp track on Metal5, inp fell to 66 fF, but it coupled 12 fF
   to each of ta and tb, whose straps share that layer, and inn rose by
   1.3 fF. The n-side neutralization caps then had to sit over the inn
   track, which put 0.7 fF from inn onto each n-side cascode emitter,
   against the neutralization. The track stays on Metal3.

4.16 Neutralization wiring unequal between the sides
   Each cascode emitter node extracts 7.7 to 8.4 fF. The plate of a p-side
   cap lies over the inn track on Metal4 and that of an n-side cap over the
   inp track on Metal3, so the wiring adds unequal amounts to the
   neutralization. A p-side node couples 0.91 fF to inn and 0.24 fF to inp,
   and an n-side node 0.56 fF to inp and 0.37 fF to inn. The net addition is
   about 0.67 fF on the p side and 0.19 fF on the n side, against the 4 fF
   drawn. Not fixed yet.

4.17 Two drawings built at once
   The two planted faults of the core build their drawings in parallel, and
   one build stopped in the kit's PCell library, which preprocesses its
   modules into fixed file names in the temporary folder and removes them
   again. layout/core.py now gives the library a private temporary folder.

5. Failures in the search logic
-------------------------------

5.1 Outputs unknown under a reset from time 0
   The first run of the Icarus reset test read 30 unknown output bits: with
   rst_n low from time 0 and the clock stopped, code and ready stayed
   unknown at all five samples up to 11 us. The flops clear on the falling
   edge of rst_n, and a reset that is low from the start gives simulation no
   edge, so they kept their unknown state until the first clock edge. The
   synchronised reset is now anded with rst_n, and the outputs take code 16
   and ready low from it while it is low. The reset test then read no
   unknown bit, and the testbench's 104 cases passed as before.
