chain: power-up and search in d_cosim, ahead of the tone runs
* ==============================================================================
* chain.sp  chain power-up and trim search, no RF
* ==============================================================================

.include ../rf/pa26.sp

* ---- power-up sequence ----
* vcc comes first, then vddl and en. The tone runs start from the operating
* point at the code found here, and are checked against the quiescent state
* at the end of this run.
.param t_vcc   = 0.1u
.param t_vddl  = 1.5u
.param t_en    = 2.5u
.param t_por   = 2.2u
.param t_stop  = 10u

vvcc    vcc    0     pwl(0 0 {t_vcc} 0 {t_vcc+1u} {vdd})
vvcco   vcc     vcco    0
vvddl   vddl   0     pwl(0 0 {t_vddl} 0 {t_vddl+0.5u} {vddl})
ven     en_s   0     pwl(0 0 {t_en} 0 {t_en+10n} {vddl})
ren     en_s   en    1k
iiref   0      iref  pwl(0 0 {t_vddl} 0 {t_vddl+0.5u} 10u)

.include cosim.inc

* ---- device, no RF ----
rsrc    rf_in  0     50
xdut    rf_in rf_out vcc vcco vddl 0 en iref d0 d1 d2 d3 d4 cmp rdy pa26
rload   rf_out 0     50

* ---- run ----
* The analysis is started once, by run in the control section, because the
* co-simulation can start only once per process.
.tran 50n {t_stop}
.csparam hold_end   = {t_stop}
.csparam hold_len   = 0.5u
.csparam ready_half = {vddl/2}

.save v(vcc) i(vvcc) v(vddl) i(vvddl) v(trim_code) v(ready)
.save v(xdut.vbo) v(xdut.xcore.vbf) v(xdut.xcore.ta) v(xdut.xcore.tb)

.control
set xtrtol=7
run
.endc

.include search.inc

.control
* ---- quiescent state for the tone runs ----
if search_ok eq 1
  let q_icc_ma  = -1e3*mean(i(vvcc)*w_hold)/mean(w_hold)
  let q_iddl_ma = -1e3*mean(i(vvddl)*w_hold)/mean(w_hold)
  let q_vbo     = mean(v(xdut.vbo)*w_hold)/mean(w_hold)
  let q_vbf     = mean(v(xdut.xcore.vbf)*w_hold)/mean(w_hold)
  let q_vtail   = 0.5*mean((v(xdut.xcore.ta) + v(xdut.xcore.tb))*w_hold)/mean(w_hold)
  print q_icc_ma q_iddl_ma q_vbo q_vbf q_vtail
end
.endc

.end
