* ==============================================================================
* combiner.sp  two-way series transformer combiner
* ==============================================================================

.subckt combiner oap oan obp obn out vcc gnd

.param lp   = 196p     ; each primary half, 290 ohm per pair
.param ls   = 55p      ; each secondary, sees 25 ohm
.param kh   = 0.6      ; between primary halves
.param kps  = 0.716    ; primary half to secondary, 0.8 differential
.param co_w = 7.2u     ; output tuning, 78 fF
.param wq   = 1.665e11/12

* The primaries carry no tuning capacitor: the pairs' own output
* capacitance resonates them.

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
rsb     nsb     gnd     {wq*ls}
kpb     lpb1    lpb2    {kh}
kb1     lpb1    lsb     {kps}
kb2     lpb2    lsb     {kps}

* ---- odd-mode damping ----
* The secondaries in series force equal currents, so the voltage split between
* the pairs is held only by the magnetizing inductance, which the pairs' output
* capacitance resonates. The resistors carry no current while the pairs swing
* alike and damp the split that starts where one pair saturates first.
xrbp    oap     obp     gnd  rppd  w=2u  l=0.5u    ; 100 ohm
xrbn    oan     obn     gnd  rppd  w=2u  l=0.5u

* ---- output tuning ----
xco     out     gnd     cap_cmim  w=co_w  l=co_w

* ---- wire loads ----
xw_oap  oap     gnd     cparasitic c=10f
xw_oan  oan     gnd     cparasitic c=10f
xw_obp  obp     gnd     cparasitic c=10f
xw_obn  obn     gnd     cparasitic c=10f
xw_mid  mid     gnd     cparasitic c=10f   ; crossover between secondaries
xw_out  out     gnd     cparasitic c=15f   ; pad side feed

.ends combiner
