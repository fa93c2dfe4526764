* ==============================================================================
* xfmr_is.sp  interstage transformer, driver to output pairs
* ==============================================================================

.subckt xfmr_is inp inn outp outn vcc vbo gnd

.param lp   = 700p     ; each primary half, about 115 ohm at the driver collectors
.param ls   = 73p      ; each secondary half, tunes the pairs' input (181 fF)
.param kh   = 0.58     ; between halves of one winding
.param kps  = 0.56     ; half to half across, 0.71 differential
.param cp_w = 1.82u    ; primary tuning, 5 fF
.param cs_w = 6.42u    ; secondary tuning, 63 fF
.param rd_l = 5.71u    ; primary damping, 1.5 kohm
.param wq   = 1.665e11/12

* ---- primary halves, centre tap at vcc ----
lp1     inp     np1     {lp}
rp1     np1     vcc     {wq*lp*(1+kh)}
lp2     vcc     np2     {lp}
rp2     np2     inn     {wq*lp*(1+kh)}

* ---- secondary halves, centre tap at vbo ----
ls1     outp    ns1     {ls}
rs1     ns1     vbo     {wq*ls*(1+kh)}
ls2     vbo     ns2     {ls}
rs2     ns2     outn    {wq*ls*(1+kh)}

* ---- coupling ----
kpp     lp1     lp2     {kh}
kss     ls1     ls2     {kh}
k11     lp1     ls1     {kps}
k12     lp1     ls2     {kps}
k21     lp2     ls1     {kps}
k22     lp2     ls2     {kps}

* ---- tuning ----
xcp     inp     inn     cap_cmim  w=cp_w  l=cp_w
xcs     outp    outn    cap_cmim  w=cs_w  l=cs_w

* ---- damping ----
* The primary with the driver's output forms a second mode near 16 GHz, which
* reaches the band's gain at the fast corners without the resistor. With it
* the mode stays about 5 dB below the in-band peak, for 0.4 dB of gain.
xrd     inp     inn     gnd  rppd  w=1u  l=rd_l

* ---- wire loads ----
xw_inp  inp     gnd     cparasitic c=8f
xw_inn  inn     gnd     cparasitic c=8f
xw_outp outp    gnd     cparasitic c=10f   ; spans both pairs
xw_outn outn    gnd     cparasitic c=10f
xw_vbo  vbo     gnd     cparasitic c=5f

.ends xfmr_is
