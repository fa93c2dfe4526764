* ==============================================================================
* balun_in.sp  input balun, 50 ohm to differential
* ==============================================================================

* Windings are lumped with Q = 12 at 26.5 GHz. The secondary is two coupled
* halves, so its centre tap carries the driver's base bias and its
* common-mode current.

.subckt balun_in in inp inn ct gnd

.param lp   = 1.09n    ; primary
.param ls   = 314p     ; each secondary half
.param kss  = 0.6      ; between secondary halves
.param kps  = 0.67     ; primary to each half, 0.75 differential
.param cp_w = 4.4u     ; primary tuning
.param cs_w = 3.1u     ; secondary tuning
.param wq   = 1.665e11/12

* ---- primary ----
lp      in      np      {lp}
rp      np      gnd     {wq*lp}

* ---- secondary halves ----
ls1     inp     ns1     {ls}
rs1     ns1     ct      {wq*ls*(1+kss)}
ls2     ct      ns2     {ls}
rs2     ns2     inn     {wq*ls*(1+kss)}

* ---- coupling ----
kps1    lp      ls1     {kps}
kps2    lp      ls2     {kps}
kss12   ls1     ls2     {kss}

* ---- tuning ----
xcp     in      gnd     cap_cmim  w=cp_w  l=cp_w
xcs     inp     inn     cap_cmim  w=cs_w  l=cs_w

* ---- wire loads ----
xw_in   in      gnd     cparasitic c=15f   ; pad side feed
xw_inp  inp     gnd     cparasitic c=8f
xw_inn  inn     gnd     cparasitic c=8f
xw_ct   ct      gnd     cparasitic c=5f

.ends balun_in
