.. ==============================================================================
.. design_review.rst  review findings on the pa26 plan and their cover
.. ==============================================================================

Design review of the pa26 plan
==============================

1. Findings
-----------

The plan was read by reviewers who had no part in it and worked concrete cases
through it by hand. Each finding below is kept with its failing case, its
severity, the fix that the design carries and the bench figure that covers it.
The figures named here are printed by the benches at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A tone near OP1dB held longer than about 300 ns: the replica's base came
       from vbo, so the loop pulled the boost back out.
     - Blocking
     - The bias follower's emitter vbf feeds the replica and vbd, and vbo hangs
       from vbf through R_iso, so the detector's boost never reaches the replica.
     - loop: ``boost_kept_pct`` (own row ``boost_kept``, at least 95 %);
       chain: ``boost_mv``
   * - 2
     - CW at OP1dB: the output-stage bases swing only about 0.1 V, too little for
       an emitter-follower detector to lift vbo.
     - Blocking
     - The detector bases take the pair bases inside the core through
       cap_cmim dividers, biased at conduction from a mirror output, so the
       detector rectifies the swing that the units rectify. The first cut
       took the driver collectors; failures, section 1.16, gives the reason
       for the change.
     - chain: ``boost_mv``
   * - 3
     - At OP1dB the pairs' tails rise with the average current and cancel most
       of the boost; unbypassed tails carry the 53 GHz even-order current.
     - Degrades margin
     - The boost is sized for about 210 mV at OP1dB and each tail is bypassed
       with cap_cmim.
     - chain: ``tail_rise_mv`` beside ``boost_mv``
   * - 4
     - The driver compressed first at the chain's OP1dB, where the adaptive bias
       does not act.
     - Degrades margin
     - The core carries +14 dB and the driver 6 mA. The aim of 0.3 dB of
       driver compression at the chain's OP1dB was not held by the first cut,
       which measured 1.03 dB at typical and 2.47 dB
       at fast_cold. The driver now takes a closed bias from its own trimmed
       mirror output.
     - chain: ``driver_comp_db``
   * - 5
     - The driver's bias came from the boosted node and rose 2.3 times with level.
     - Degrades margin
     - vbd is a filtered copy of vbf, never of vbo.
     - loop: ``vbd_shift_mv``; chain: ``driver_comp_db``
   * - 6
     - At fast_hot over mismatch the error budget of the quiescent current did not
       close, and at typical the first decision was a tie.
     - Blocking
     - Half an LSB in the comparator, so the search rounds to the nearest code;
       32 output and 16 replica units; tails of equal rppd units; a comparator
       copy device of at least 230 um2.
     - trim: ``iq_err_pct`` over 10 samples at every corner; ``code`` in sparam,
       chain and trim
   * - 7
     - Gain at slow_hot with the current held by the search fell to about 10.5 dB.
     - Blocking
     - The typical gain is sized for about 21.8 dB, with each input network at
       -2 dB.
     - sparam: ``gain_db`` at every corner
   * - 8
     - vddl and en up while vcc ramps: the search trimmed a dead mirror and ended
       at code 31.
     - Serious in use
     - The search waits for the bias-ready flag held 2 us and restarts when it
       falls.
     - trim (vcc ramped last); chain (vcc ramped first)
   * - 9
     - The chain run at a 0.5 ps step limit would take about 88 minutes a corner.
     - Blocks CI
     - No global step limit in chain; one recorded comparison at 0.5 ps.
     - README: CPU time of each bench and of CI

2. Cases from the second review
-------------------------------

A second reading of the plan raised three cases. Each was run on the first
cut, and each is kept as a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - vddl and en up, vcc rising to 2.4 V in 1 ms. The comparator copy passed a
       quarter of iref at about 1.7 V, the search ran on a starved reference
       and ended at code 31 (+25 to +40 %), and rdy never fell. This held for
       the first cut.
     - Serious in use
     - A supply canary in the mirror passes the comparator copy only once vcc
       is above 1.76 to 2.08 V over the corners (1.94 V at typical), at every
       code, through an hv PMOS pass device; its sinks copy the DAC's LSB
       reference (failures, 2.22). The search ends at code 16 with the 1 ms
       ramp, as with a fast one.
     - own row ``slow_vcc`` (trim with a 50 us ramp, three corners); row
       ``slow_vcc_1ms`` of ``make outside`` (1 ms ramp at typical)
   * - 11
     - Drive well above OP1dB: the detector could out-pull the follower's
       pull-down, cut the follower off and let the output bias run away.
     - Serious in use
     - The detector's collector resistor limits its current below the
       pull-down current at every corner, so the boost saturates.
     - own row ``overdrive_vbf`` (chain step 6 dB past the input 1 dB point,
       which also prints the supply current there)
   * - 12
     - A tone held at OP1dB: the follower loses the detector current, its Vbe
       falls and vbf first rises, then the 3 MHz loop pulls vbf back and part
       of the boost with it. The first cut lost 0.25 dB of gain within 150 ns,
       which the 1.5 ns staircase cannot see. This held for the first cut.
     - Serious for the OP1dB margin
     - A sink on vbf, an npn13G2 driven from vbo with an emitter resistance
       equal to R_iso, takes what the detector returns, so the follower and
       the OTA output stay put. The gain now moves 0.014 dB over 236 ns.
     - own row ``boost_kept`` (loop bench, settled loop against vbref held);
       row ``held_tone`` of ``make outside`` (150 ns at typical)

3. Review of the first cut
--------------------------

The first cut's netlists, benches, logic and records were read, and its
benches rerun at typical, slow_cold and fast_hot with extra probes. Rows 13
to 19 are faults of the benches against the rule that a figure exists only
once its event happened, rows 20 to 24 faults of the loop and start-up
benches on the redesigned circuit, rows 25 to 32 faults of the circuit at
the corners and over mismatch, and rows 33 to 37 the faults found in the
changed architecture before the redesign. Row 38 was found by the wake
bench and row 39 by the reset test of the search. Each names the test, row
or run that covers it, and says where the fix does not hold yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - trim printed ``iq_err_pct`` whether or not the search finished. At
       typical the final code is the reset code 16, so a search that never
       started, or kept restarting, passed ``iq_trim``.
     - Blocking
     - The trimmed figures exist only if ready rose, then stayed high with the
       code unchanged (from one clock after ready) to the end of the hold
       window, with vcc in range over the window. trim and chain print the
       ready time, the code, the supply at ready and the number of restarts.
     - search figure tests (never starts, restarts, late code change, vcc out
       of range); trim and chain at every corner
   * - 14
     - ``startup_ns`` was timed from vcc at 95 %. With the 50 us ramp at
       fast_hot the search ended first, so the untrimmed window fell at the
       final code and start-up read 0.
     - Blocking
     - vcc rises first and en last, so start-up is timed from the en edge
       with vcc in range, and counts only if the replica was off at the edge;
       the untrimmed current is read at the reset code in the last 80 ns
       before the search first moves the code. The own row ``slow_vcc`` runs
       the same bench with vcc rising last over 50 us, where no start-up is
       timed. An en toggle after the search, which would have covered both in
       one run, stopped the simulator at fast_hot.
     - start-up tests (known exponential, vcc not in range, bias not off,
       code never moving); trim rows ``startup``, ``iq_untrimmed`` and
       ``slow_vcc``
   * - 15
     - The chain staircase left a 14 dB gap after its first step and 6 to
       7 dB gaps near OP1dB at the slow and fast corners; the default time
       step read AM-PM about 2 degrees low.
     - Blocking
     - A coarse probe places the staircase at each corner. Steps lie at most
       1 dB apart in output power from OP1dB - 12 dB to OP1dB + 1 dB and 3 dB
       below, and the staircase script refuses the figures when the simulated
       steps break that rule, or when a step up to OP1dB has not settled or is
       not periodic. The staircase runs from the operating point at the
       searched code with a bounded, uniform trapezoidal step, so the power-up
       and the search keep their long steps.
     - spacing and settling tests; chain at every corner; the half-bound
       comparison of the chain, which does not agree at typical, where OP1dB
       sits on a 1 dB gain dip
   * - 16
     - The PAE test passed with the vddl power or the input power left out.
     - Degrades the test
     - A low-gain synthetic amplifier with a 10 mA vddl load, read to 0.3 %,
       where each omission moves PAE by more than 3 %.
     - PAE test
   * - 17
     - ``pm_deg`` was 180 degrees less the magnitude of a wrapped phase, so
       -190 degrees read as 10 degrees of margin; mu and the phase margin had
       no known-answer test.
     - Blocking
     - The phase is continuous from the lowest frequency and the margin is
       taken at every falling 0 dB crossing. The mu and margin arithmetic is
       in include files that the benches and the test decks share.
     - margin tests (two- and three-pole loops, negative margin, positive
       feedback, no crossing); mu and band gain tests on an active two-port
   * - 18
     - The loop bench drove the follower's base from the side of the break
       held by 1 F, and injected 1.05 mA of detector current at every corner.
     - Blocking for ``loop_pm`` and ``boost_kept``
     - Double injection (Middlebrook) at the OTA output, so both sides keep
       their loads; the detector's full-scale current is taken at each
       corner from an operating point with its bases pulled up.
     - loop at every corner; margin tests with unequal source and load; the
       loop wiring test against the top netlist
   * - 19
     - The chain drove en with no source resistance.
     - Minor
     - en comes through 1 k with a 10 ns edge in the search run and through
       1 k in the tone runs.
     - chain
   * - 20
     - After the redesign the loop bench still placed the core with the ports
       idet, dp and dn, and only the OTA loop had a margin. The driver's bias
       loop, the reference's core loop and the detector sink loop in the core
       had none.
     - Blocking for ``loop_pm`` and the stability of every loop
     - The benches that open a loop place the blocks from one include, held
       to the top netlist by a test. The driver and the reference carry a
       loop-break port pair that the top level ties closed. The stability
       bench gives the driver's and the reference's margins by double
       injection, and the peaking of the closed-loop impedance at vbo for the
       sink loop, whose core is drawn and can't be opened.
     - loop wiring test; stability at every corner, rows ``pm_driver``,
       ``pm_reference`` and ``zpeak_vbo``
   * - 21
     - The detector's full-scale current was read from the detector with its
       bases pulled up, which is not what caps the boost once icap feeds its
       collectors.
     - Degrades ``boost_kept``
     - Full scale is the mirror's icap current, read through a source that
       holds icap in saturation with the detector turned off.
     - loop at every corner
   * - 22
     - A search at the start of the loop bench takes five operating points of
       the extracted chain, which put the bench at 45 to 76 s of CPU against
       30 s.
     - Blocks the CPU budget of ``loop_pm``
     - The loop runs at code 31, the largest replica current and the least
       margin (typical: 87.1, 61.8 and 51.6 degrees at codes 0, 16 and 31).
       The searched code is kept in a run outside CI. The kept boost is
       least at code 0 (97.4 % at typical), which CI does not run.
     - loop at every corner at code 31; the searched-code runs in the README
   * - 23
     - A second AC sweep started from freed text at fast_hot, and a failed
       held sweep left the closed sweep's plot current. Both printed passing
       figures.
     - Blocking for ``loop_pm`` and ``boost_kept``
     - The sweeps take their ends from vectors and must have equal points;
       the held and closed sweeps have different point counts.
     - margin test with unequal sweeps; loop at every corner
   * - 24
     - The start-up of the reference, casc_bias and the OTA loop was not
       shown, only the replica's.
     - Blocking for the start-up of every self-biased block
     - trim times each block's output from en into a 1 % band about its
       settled value, only if it was outside the band at en and stayed in it.
     - start-up tests; rows ``startup_reference``, ``startup_cascode_bias``
       and ``startup_ota_loop``
   * - 25
     - slow_cold, first cut: the gain fell 2.71 dB between -35 and -21 dBm
       in while the pairs' tails rose from 85 to 124 mV. At 0.25 mA a unit
       the pairs left class A before the detector lifted vbo, and the same
       dip was 0.90 dB at typical.
     - Blocking
     - Units of Nx=1 at 125 uA, tails of rsil units at about 1.5 Vt, whose
       drop tracks Vt over temperature, and a detector on the pair bases
       at conduction, biased from the trimmed mirror.
     - chain: gain at each step, ``boost_mv`` and ``tail_rise_mv`` at every
       corner; ``op1db_corners``
   * - 26
     - fast_hot, first cut: the gain expanded 4.4 dB on a 256 mV boost,
       OP1dB lay 0.3 dB below saturation with pair B's cascode saturated
       (Vce 0.046 V) and AM-PM read 21 degrees.
     - Blocking
     - Resistors between the pairs' like outputs damp a split of the pairs.
       The mirror's icap output into R_iso was meant to cap the boost, but
       the detector's base feeds the excess once its collector falls
       (failures, 1.19), and AM-PM stays open at the corners (failures,
       1.26).
     - own row ``ampm_corners`` (6 degrees, every corner); chain: cascode
       Vce and Vcb at OP1dB and at the overdrive step
   * - 27
     - The driver took its bias from vbf open loop: 6.0 mA at typical,
       9.2 mA at slow_cold, and 2.3 mA after a 40 mV move of vbf.
     - Degrades margin
     - A diode-connected 1/12 copy of the driver pair, fed from the
       mirror's drv output, so the search trims it with the pairs.
     - chain: driver current and its compression at OP1dB; stability bench:
       driver bias loop
   * - 28
     - The detector's diode was fed from vcc through rppd, so its start
       moved with vcc, Vbe and the resistor corner.
     - Degrades margin
     - The diode current idd comes from the mirror's det output.
     - chain: ``boost_mv`` at every corner
   * - 29
     - vbo carried only its wire load, and 29 mV of the detector's 53 GHz
       reached the pairs' common mode at OP1dB.
     - Degrades margin
     - A 0.6 pF cap_cmim holds vbo, and the detector collectors return
       their 53 GHz current to ground through 1.8 pF on icap.
     - chain: worst spur of the staircase
   * - 30
     - The small-signal gain peaked at 14.8 to 16.4 GHz, 5 to 6 dB above
       the gain at 26.5 GHz, with S11 near -1 dB there, and fell 3.4 to
       5.7 dB across the band; mu_min was 1.063 at every corner.
     - Blocking
     - The passives were retuned for the drawn core on the band.
     - sparam: ``gain_db``, ``gain_band_min_db``, ``gain_out_max_db``,
       ``mu_min`` and ``mu_min_ghz`` at every corner; core rows ``gain_a``
       and ``reverse_a`` on the extracted core
   * - 31
     - The halved-tail trial drove a collector to 5.4 V, above the kit's
       vbc_max of 5.1 V.
     - Serious in use
     - Own row on the output cascodes' peak Vcb.
     - own row ``cascode_vcb`` at OP1dB and at the overdrive step
   * - 32
     - Other fixed-seed draws of the first cut came within a few tenths of
       a percent of the quiescent-current limit at fast_hot.
     - Blocking
     - A replica of 32 separate units at 4 mA, tails and R_iso of equal
       units, a full-size dummy detector at a 3 mV lift, a comparator trip
       half an LSB above target at every code (failures, 2.23), and the
       error budget recomputed on the circuit as built.
     - ``iq_trim`` (10 samples, every corner); ``make iq-mismatch`` (50
       samples at every corner, outside CI); core rows ``ratio`` and
       ``ratio_mismatch``
   * - 33
     - Boost cap from the untrimmed reference: with the reference 25 % off,
       a cap spreads from 112 to 188 mV, below what the tails need at one
       end and above the first cut's boost at the other.
     - Blocking
     - The cap was built as the trimmed icap output into R_iso, whose rsil
       units match the tails. It does not hold: icap at 25, 100 and 400 uA
       gave the same boost within 6 mV (failures, 1.19 and 1.26). Open.
     - chain: ``boost_mv`` and ``tail_rise_mv`` at every corner;
       ``ampm_corners``
   * - 34
     - PAE budget on a planned current: the first cut's pairs averaged
       26.5 mA at OP1dB, which gives 12.8 % PAE at 10.5 dBm.
     - Degrades margin
     - The chain prints the pairs' average current at OP1dB, read at the
       vcco pin.
     - ``pae_typ``; chain: pairs' current at OP1dB
   * - 35
     - A driver replica fed from the untrimmed reference would run 4.5 to
       7.5 mA, and the gain at slow_hot would fall to about 11.9 dB.
     - Blocking
     - The driver's replica takes a third mirror output, trimmed by the
       search.
     - ``gain`` at every corner; chain: driver current; stability bench:
       driver bias loop
   * - 36
     - A 42 mV detector lift with a 2 % mismatch against its dummy adds
       1.3 % sigma to the quiescent current.
     - Blocking
     - The quiescent lift is about 3 mV, and its term is in the budget.
     - ``iq_trim``; the error budget of the quiescent current
   * - 37
     - The chain set no global step limit, so half its time step was
       undefined, and one comparison at typical could not cover the
       corners.
     - Degrades the test
     - The step is bounded during the tone only, and the half-bound run is
       a make target over every corner.
     - ``make chain-halfstep``, with its results recorded
   * - 38
     - en after a long power-down: leakage had charged the OTA's vo, and
       start-up took 2470 ns at slow_hot.
     - Blocking
     - vo is held at ground while disabled.
     - own row ``startup_settled`` (wake bench)
   * - 39
     - rst_n low from time 0 with the clock stopped: code and ready stayed
       unknown until the first clock edge, so a simulation of the product
       saw no DAC code during reset.
     - Minor
     - The outputs take their reset values from rst_n and the synchronised
       reset, whatever the flops hold.
     - row ``logic_reset`` (Icarus reset test)
