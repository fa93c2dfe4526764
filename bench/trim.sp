trim: quiescent current after the search, vcc ramped last
* ==============================================================================
* trim.sp  quiescent-current search with vcc ramped last
* ==============================================================================

.include ../rf/pa26.sp

* ---- power-up sequence ----
* vddl and en come first. vcc rises last, so the search must wait for the
* bias to settle before it trusts the comparator.
.param t_vddl  = 0.1u
.param t_por   = 0.8u
.param t_en    = 1.0u
.param t_vcc   = 1.5u
.param t_rise  = 1u
.param t_stop  = {t_vcc+t_rise+7u}

vvcc    vcc    0     pwl(0 0 {t_vcc} 0 {t_vcc+t_rise} {vdd})
vvddl   vddl   0     pwl(0 0 {t_vddl} 0 {t_vddl+0.5u} {vddl})
ven     en_s   0     pwl(0 0 {t_en} 0 {t_en+10n} {vddl})
ren     en_s   en    1k
iiref   0      iref  pwl(0 0 {t_vddl} 0 {t_vddl+0.5u} 10u)

.include cosim.inc

* ---- run length ----
* The analysis is started once, by run in the control section, because the
* co-simulation can start only once per process.
.tran 2n {t_stop}
.csparam t_end  = {t_stop-1u}

* ---- device, no RF ----
rsrc    rf_in  0     50
xdut    rf_in rf_out vcc vddl 0 en iref d0 d1 d2 d3 d4 cmp rdy pa26
rload   rf_out 0     50

.save v(vcc) i(vvcc) v(vddl) i(vvddl) v(trim_code) v(ready) v(rdy) v(cmp)
.save @q.xdut.xcore.xqo1.qnpn13g2[ic] @q.xdut.xcore.xqo2.qnpn13g2[ic] @q.xdut.xcore.xqo3.qnpn13g2[ic] @q.xdut.xcore.xqo4.qnpn13g2[ic]
.save @q.xdut.xcore.xqo5.qnpn13g2[ic] @q.xdut.xcore.xqo6.qnpn13g2[ic] @q.xdut.xcore.xqo7.qnpn13g2[ic] @q.xdut.xcore.xqo8.qnpn13g2[ic]
.save @q.xdut.xcore.xqo9.qnpn13g2[ic] @q.xdut.xcore.xqo10.qnpn13g2[ic] @q.xdut.xcore.xqo11.qnpn13g2[ic] @q.xdut.xcore.xqo12.qnpn13g2[ic]
.save @q.xdut.xcore.xqo13.qnpn13g2[ic] @q.xdut.xcore.xqo14.qnpn13g2[ic] @q.xdut.xcore.xqo15.qnpn13g2[ic] @q.xdut.xcore.xqo16.qnpn13g2[ic]
.save @q.xdut.xcore.xqo17.qnpn13g2[ic] @q.xdut.xcore.xqo18.qnpn13g2[ic] @q.xdut.xcore.xqo19.qnpn13g2[ic] @q.xdut.xcore.xqo20.qnpn13g2[ic]
.save @q.xdut.xcore.xqo21.qnpn13g2[ic] @q.xdut.xcore.xqo22.qnpn13g2[ic] @q.xdut.xcore.xqo23.qnpn13g2[ic] @q.xdut.xcore.xqo24.qnpn13g2[ic]
.save @q.xdut.xcore.xqo25.qnpn13g2[ic] @q.xdut.xcore.xqo26.qnpn13g2[ic] @q.xdut.xcore.xqo27.qnpn13g2[ic] @q.xdut.xcore.xqo28.qnpn13g2[ic]
.save @q.xdut.xcore.xqo29.qnpn13g2[ic] @q.xdut.xcore.xqo30.qnpn13g2[ic] @q.xdut.xcore.xqo31.qnpn13g2[ic] @q.xdut.xcore.xqo32.qnpn13g2[ic]
.save @q.xdut.xcore.xqr1.qnpn13g2[ic] @q.xdut.xcore.xqr2.qnpn13g2[ic] @q.xdut.xcore.xqr3.qnpn13g2[ic] @q.xdut.xcore.xqr4.qnpn13g2[ic]
.save @q.xdut.xcore.xqr5.qnpn13g2[ic] @q.xdut.xcore.xqr6.qnpn13g2[ic] @q.xdut.xcore.xqr7.qnpn13g2[ic] @q.xdut.xcore.xqr8.qnpn13g2[ic]
.save @q.xdut.xcore.xqr9.qnpn13g2[ic] @q.xdut.xcore.xqr10.qnpn13g2[ic] @q.xdut.xcore.xqr11.qnpn13g2[ic] @q.xdut.xcore.xqr12.qnpn13g2[ic]
.save @q.xdut.xcore.xqr13.qnpn13g2[ic] @q.xdut.xcore.xqr14.qnpn13g2[ic] @q.xdut.xcore.xqr15.qnpn13g2[ic] @q.xdut.xcore.xqr16.qnpn13g2[ic]

.control
* XSPICE lowers trtol to 1 for the whole circuit; the analog part needs no such step control.
set xtrtol=7
run

* ---- currents ----
let iq = @q.xdut.xcore.xqo1.qnpn13g2[ic] + @q.xdut.xcore.xqo2.qnpn13g2[ic] + @q.xdut.xcore.xqo3.qnpn13g2[ic] + @q.xdut.xcore.xqo4.qnpn13g2[ic]
let iq = iq + @q.xdut.xcore.xqo5.qnpn13g2[ic] + @q.xdut.xcore.xqo6.qnpn13g2[ic] + @q.xdut.xcore.xqo7.qnpn13g2[ic] + @q.xdut.xcore.xqo8.qnpn13g2[ic]
let iq = iq + @q.xdut.xcore.xqo9.qnpn13g2[ic] + @q.xdut.xcore.xqo10.qnpn13g2[ic] + @q.xdut.xcore.xqo11.qnpn13g2[ic] + @q.xdut.xcore.xqo12.qnpn13g2[ic]
let iq = iq + @q.xdut.xcore.xqo13.qnpn13g2[ic] + @q.xdut.xcore.xqo14.qnpn13g2[ic] + @q.xdut.xcore.xqo15.qnpn13g2[ic] + @q.xdut.xcore.xqo16.qnpn13g2[ic]
let iq = iq + @q.xdut.xcore.xqo17.qnpn13g2[ic] + @q.xdut.xcore.xqo18.qnpn13g2[ic] + @q.xdut.xcore.xqo19.qnpn13g2[ic] + @q.xdut.xcore.xqo20.qnpn13g2[ic]
let iq = iq + @q.xdut.xcore.xqo21.qnpn13g2[ic] + @q.xdut.xcore.xqo22.qnpn13g2[ic] + @q.xdut.xcore.xqo23.qnpn13g2[ic] + @q.xdut.xcore.xqo24.qnpn13g2[ic]
let iq = iq + @q.xdut.xcore.xqo25.qnpn13g2[ic] + @q.xdut.xcore.xqo26.qnpn13g2[ic] + @q.xdut.xcore.xqo27.qnpn13g2[ic] + @q.xdut.xcore.xqo28.qnpn13g2[ic]
let iq = iq + @q.xdut.xcore.xqo29.qnpn13g2[ic] + @q.xdut.xcore.xqo30.qnpn13g2[ic] + @q.xdut.xcore.xqo31.qnpn13g2[ic] + @q.xdut.xcore.xqo32.qnpn13g2[ic]
let irep = @q.xdut.xcore.xqr1.qnpn13g2[ic] + @q.xdut.xcore.xqr2.qnpn13g2[ic] + @q.xdut.xcore.xqr3.qnpn13g2[ic] + @q.xdut.xcore.xqr4.qnpn13g2[ic]
let irep = irep + @q.xdut.xcore.xqr5.qnpn13g2[ic] + @q.xdut.xcore.xqr6.qnpn13g2[ic] + @q.xdut.xcore.xqr7.qnpn13g2[ic] + @q.xdut.xcore.xqr8.qnpn13g2[ic]
let irep = irep + @q.xdut.xcore.xqr9.qnpn13g2[ic] + @q.xdut.xcore.xqr10.qnpn13g2[ic] + @q.xdut.xcore.xqr11.qnpn13g2[ic] + @q.xdut.xcore.xqr12.qnpn13g2[ic]
let irep = irep + @q.xdut.xcore.xqr13.qnpn13g2[ic] + @q.xdut.xcore.xqr14.qnpn13g2[ic] + @q.xdut.xcore.xqr15.qnpn13g2[ic] + @q.xdut.xcore.xqr16.qnpn13g2[ic]
let ivcc  = -i(vvcc)
let ivddl = -i(vvddl)

* ---- events ----
* Times come from vector masks, since a failed measure would void the run.
let vdd_set   = vecmax(v(vcc))
let vddl_set  = vecmax(v(vddl))
let in_range  = v(vcc) ge 0.95*vdd_set
let t_vcc_ok  = vecmin(in_range*time + (1-in_range)*1)
let moved     = (abs(v(trim_code)-16) gt 0.5)*(time gt t_vcc_ok)
let t_move    = vecmin(moved*time + (1-moved)*1)
let done      = v(ready) gt vddl_set/2
let t_ready   = vecmin(done*time + (1-done)*1)
let t_ready_us = t_ready*1e6

* ---- after the search ----
let w_end     = time ge $&t_end
let iq_end    = mean(iq*w_end)/mean(w_end)
let iq_err_pct = 100*(iq_end/8m - 1)
let pq_mw     = 1e3*mean((v(vcc)*ivcc + v(vddl)*ivddl)*w_end)/mean(w_end)
let code      = floor(mean(v(trim_code)*w_end)/mean(w_end) + 0.5)

print iq_err_pct pq_mw code t_ready_us

* ---- untrimmed and start-up, reset code 16 ----
* With a slow vcc the search is over before vcc is in range, and the reset
* code is never held at full supply, so neither figure exists then.
if t_move lt t_end
  let w_unt     = (time ge t_move-100n)*(time le t_move-20n)
  let iq_unt    = mean(iq*w_unt)/mean(w_unt)
  let irep_set  = mean(irep*w_unt)/mean(w_unt)
  let iq_err_untrimmed_pct = 100*(iq_unt/8m - 1)
  let off_band  = (abs(irep/irep_set - 1) gt 0.01)*(time lt t_move-100n)*(time ge t_vcc_ok)
  let t_settle  = vecmax(off_band*time)
  let startup_ns = (t_settle gt t_vcc_ok)*(t_settle - t_vcc_ok)*1e9
  print iq_err_untrimmed_pct startup_ns
end
.endc

.end
