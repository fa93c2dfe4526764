* ==============================================================================
* combiner.sp  two-way series transformer combiner
* ==============================================================================

.subckt combiner oap oan obp obn out vcc gnd

.param lp   = 170p     ; each primary half, about 260 ohm per pair
.param ls   = 71p      ; each secondary, sees 25 ohm
.param kh   = 0.60     ; between primary halves, even mode above 80 GHz
.param kps  = 0.71     ; primary half to secondary, 0.79 differential
.param cp_w = 4.20u    ; primary tuning, 27 fF, about the pairs' own output
.param cb_w = 3.47u    ; secondary B tuning, 19 fF
.param ca_w = 4.31u    ; secondary A tuning, 29 fF
.param cr_w = 22.38u   ; return bypass, 0.75 pF
.param rr_l = 2.02u    ; return resistor, 60 ohm
.param wq   = 1.665e11/12

* ---- transformer A ----
lpa1    oap     npa1    {lp}
rpa1    npa1    vcc     {wq*lp*(1+kh)}
lpa2    vcc     npa2    {lp}
rpa2    npa2    oan     {wq*lp*(1+kh)}
lsa     out     nsa     {ls}
rsa     nsa     mid     {wq*ls}
kpa     lpa1    lpa2    {kh}
ka1     lpa1    lsa     {kps}
ka2     lpa2    lsa     {kps}

* ---- transformer B ----
lpb1    obp     npb1    {lp}
rpb1    npb1    vcc     {wq*lp*(1+kh)}
lpb2    vcc     npb2    {lp}
rpb2    npb2    obn     {wq*lp*(1+kh)}
lsb     mid     nsb     {ls}
rsb     nsb     ret     {wq*ls}
kpb     lpb1    lpb2    {kh}
kb1     lpb1    lsb     {kps}
kb2     lpb2    lsb     {kps}

* ---- primary tuning ----
* The pairs' output capacitance alone would set the resonance, and it moves
* where the cascodes saturate. The linear capacitor carries half of the tank.
xcpa    oap     oan     cap_cmim  w=cp_w  l=cp_w
xcpb    obp     obn     cap_cmim  w=cp_w  l=cp_w

* ---- odd-mode damping ----
* The secondaries in series force equal currents, so the voltage split between
* the pairs is held only by the magnetizing inductance, which the pairs' output
* capacitance resonates. The resistors carry no current while the pairs swing
* alike and damp the split that starts where one pair saturates first.
xrbp    oap     obp     gnd  rppd  w=2u  l=0.5u    ; 100 ohm
xrbn    oan     obn     gnd  rppd  w=2u  l=0.5u

* ---- secondary tuning ----
* The mid node's wire load adds to secondary B's capacitor, so secondary A's
* capacitor is larger by that load and both pairs see one network.
xcsa    out     mid     cap_cmim  w=ca_w  l=ca_w
xcsb    mid     gnd     cap_cmim  w=cb_w  l=cb_w

* ---- secondary return ----
* Below the band the output sees only the secondaries' series loss, and mu
* follows 1/|S22|. The resistor adds loss there, and the capacitor bypasses
* it in the band.
xcr     ret     gnd     cap_cmim  w=cr_w  l=cr_w
xrr     ret     gnd     gnd  rppd  w=10u  l=rr_l

* ---- wire loads ----
xw_oap  oap     gnd     cparasitic c=10f
xw_oan  oan     gnd     cparasitic c=10f
xw_obp  obp     gnd     cparasitic c=10f
xw_obn  obn     gnd     cparasitic c=10f
xw_mid  mid     gnd     cparasitic c=10f   ; crossover between secondaries
xw_out  out     gnd     cparasitic c=15f   ; pad side feed
xw_ret  ret     gnd     cparasitic c=5f

.ends combiner
