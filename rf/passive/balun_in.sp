* ==============================================================================
* balun_in.sp  input balun, 50 ohm to differential
* ==============================================================================

* Windings are lumped with Q = 12 at 26.5 GHz. The secondary is two coupled
* halves, so its centre tap carries the driver's base bias and its
* common-mode current.

.subckt balun_in in inp inn ct gnd

.param lp   = 150p     ; primary
.param ls   = 87p      ; each secondary half, tunes the driver's input (42 fF)
.param kss  = 0.59     ; between secondary halves
.param kps  = 0.52     ; primary to each half, 0.58 differential
.param cp_w = 9.42u    ; input tuning, 135 fF, S11 below -11 dB at 26.5 GHz
.param cs_w = 4.88u    ; secondary tuning, 37 fF
.param rb_l = 0.93u    ; secondary damping, 156 ohm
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

* ---- damping ----
* The driver's input Q moves with the HBT corner. The resistor sets most of
* the secondary's loss, so the balun's gain and S11 move less between corners.
xrb     inp     inn     gnd  rppd  w=2u  l=rb_l

* ---- wire loads ----
xw_in   in      gnd     cparasitic c=15f   ; pad side feed
xw_inp  inp     gnd     cparasitic c=8f
xw_inn  inn     gnd     cparasitic c=8f
xw_ct   ct      gnd     cparasitic c=5f

.ends balun_in
