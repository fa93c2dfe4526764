trim: quiescent current after the search, start-up from enable
* ==============================================================================
* trim.sp  quiescent-current search, start-up, optional slow vcc
* ==============================================================================

.include ../rf/pa26.sp

* ---- power-up sequence ----
* By default vcc rises first, then vddl and en, so start-up is timed from en
* with vcc in range and the untrimmed current is read at the reset code
* before the search first moves it. With vcc_last = 1, vddl and en come
* first and vcc rises last over t_rise, so the search must wait for the bias
* to settle before it trusts the comparator; start-up is not timed then.
* A toggle of en with vcc up stopped the simulator with "timestep too small"
* at fast_hot, so the two cases are separate runs.
.param vcc_last = 0
.param t_rise   = 1u
.param t_vcc    = {vcc_last ? 1.5u : 0.1u}
.param t_vddl   = {vcc_last ? 0.1u : 1.5u}
.param t_en     = {vcc_last ? 1.0u : 2.5u}
.param t_por    = {t_vddl+0.7u}
.param t_stop   = {vcc_last ? t_vcc+t_rise+7u : 10u}

vvcc    vcc    0     pwl(0 0 {t_vcc} 0 {t_vcc+t_rise} {vdd})
vvddl   vddl   0     pwl(0 0 {t_vddl} 0 {t_vddl+0.5u} {vddl})
ven     en_s   0     pwl(0 0 {t_en} 0 {t_en+10n} {vddl})
ren     en_s   en    1k
iiref   0      iref  pwl(0 0 {t_vddl} 0 {t_vddl+0.5u} 10u)

.include cosim.inc

* ---- run length ----
* The analysis is started once, by run in the control section, because the
* co-simulation can start only once per process. The 10 ns print step is the
* step limit while nothing moves. A 20 ns limit through a slow vcc ramp made
* the analog side step back past the logic's time ("time reversal").
.tran 10n {t_stop}
.csparam hold_end   = {t_stop}
.csparam hold_len   = 0.5u
.csparam ready_half = {vddl/2}
.csparam en_on      = {t_en+5n}
.csparam iq_target  = 8m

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

.endc

.include search.inc

.control
* ---- after the first search ----
if search_ok eq 1
  let iq_err_pct = 100*(mean(iq*w_hold)/mean(w_hold)/$&iq_target - 1)
  let pq_mw      = 1e3*mean((v(vcc)*ivcc + v(vddl)*ivddl)*w_hold)/mean(w_hold)
  print iq_err_pct pq_mw
end
.endc

.include startup.inc

.end
