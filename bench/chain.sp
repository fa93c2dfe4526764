chain: power-up and search in d_cosim, ahead of the tone runs
* ==============================================================================
* chain.sp  chain power-up and trim search, no RF
* ==============================================================================

.include ../rf/pa26.sp

* ---- power-up sequence ----
* vcc comes first, then vddl and en. The tone runs start from the operating
* point at the code found here, and are checked against the quiescent state
* at the end of this run. The search ends 4.9 to 5.3 us after en, and the
* quiescent state is read over the last 0.5 us of the run.
.param t_vcc   = 0.1u
.param t_vddl  = 0.8u
.param t_en    = 1.8u
.param t_por   = 1.5u
.param t_stop  = 8.5u

vvcc    vcc    0     pwl(0 0 {t_vcc} 0 {t_vcc+0.5u} {vdd})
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

* ---- search clock ----
* The logic is held in reset until t_por, so the clock of cosim.inc starts
* on its first rising edge after the release, in the same phase. Its edges
* take 5 ns in place of 1 ns. Each edge is a pair of breakpoints, after which
* the simulator restarts from short steps, and the clock's edges set half of
* the run's time points. The logic samples at the middle of each edge, which
* moves by 2 ns.
.csparam clock_high  = {vddl}
.csparam clock_start = {t_por + 25n}

.control
set xtrtol=7
alter @vsar_clk[pulse] = [ 0 $&clock_high $&clock_start 5n 5n 45n 100n ]
run
rusage accept rejected traniter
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
  wrnodev search.ic
end
.endc

.end
