trim: quiescent current after the search, start-up from enable
* ==============================================================================
* trim.sp  quiescent-current search, start-up, optional slow vcc
* ==============================================================================

.include ../rf/pa26.sp

* ---- power-up sequence ----
* By default vcc rises first, then vddl and en, so start-up is timed from en
* with vcc in range and the untrimmed current is read at the reset code
* before the search first moves it. With en_settled = 1, vcc, vddl and iref
* are up from the start and the run begins at the operating point with en
* low, so en rises from a settled power-down, with every node that leaks
* while disabled already at its leaked level. The wake bench runs that case
* from the node voltages of its settle run. With vcc_last = 1, vddl and en
* come first and vcc rises last over t_rise, so the search must wait for the
* bias to settle before it trusts the comparator; start-up is not timed then.
* A toggle of en with vcc up stopped the simulator with "timestep too small"
* at fast_hot, so the cases are separate runs.
.param vcc_last   = 0
.param en_settled = 0
.param t_rise     = 1u
.param t_vcc      = {vcc_last ? 1.5u : 0.1u}
.param t_vddl     = {vcc_last ? 0.1u : 1.5u}
.param t_en       = {vcc_last ? 1.0u : 2.5u}
.param t_por      = {t_vddl+0.7u}
.param t_stop     = {vcc_last ? t_vcc+t_rise+7u : 10u}
.param vcc_start  = {en_settled ? vdd : 0}
.param vddl_start = {en_settled ? vddl : 0}
.param iref_start = {en_settled ? 10u : 0}

vvcc    vcc    0     pwl(0 {vcc_start} {t_vcc} {vcc_start} {t_vcc+t_rise} {vdd})
vvcco   vcc    vcco  0
vvddl   vddl   0     pwl(0 {vddl_start} {t_vddl} {vddl_start} {t_vddl+0.5u} {vddl})
ven     en_s   0     pwl(0 0 {t_en} 0 {t_en+10n} {vddl})
ren     en_s   en    1k
iiref   0      iref  pwl(0 {iref_start} {t_vddl} {iref_start} {t_vddl+0.5u} 10u)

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
.csparam settled    = {en_settled}

* ---- device, no RF ----
rsrc    rf_in  0     50
xdut    rf_in rf_out vcc vcco vddl 0 en iref d0 d1 d2 d3 d4 cmp rdy pa26
rload   rf_out 0     50

.save v(vcc) i(vvcc) i(vvcco) v(vddl) i(vvddl) v(trim_code) v(ready) v(rdy) v(cmp) v(xdut.xcore.tr)
.save v(xdut.xref.base) v(xdut.vcas) v(xdut.vbref)

.control
* XSPICE lowers trtol to 1 for the whole circuit; the analog part needs no such step control.
set xtrtol=7

* A 1 Tohm shunt on each node, as in the settle run that gives the power-down
* state. With en low and vcas held at ground every driver device is off, and
* without the shunt one mismatch sample stopped there with a time step too
* small while vcc rose (failures, 2.24). It carries 2.4 pA a node, and over 49
* samples at typ it moved no current by more than 0.0003 %.
option rshunt=1e12
* The wake run starts from the settle run's state, so it takes its gmin too.
if $&settled eq 1
  option gmin=1e-11
end
run

* ---- currents ----
* The output stage alone draws vcco, so its collector current is the pin's.
* vvcco runs from vcc to the pin, so the pin's current enters its positive
* node and reads positive. The replica's tail voltage follows its emitter
* current, and start-up needs only its ratio to the settled value.
let iq    = i(vvcco)
let irep  = v(xdut.xcore.tr)
let ivcc  = -i(vvcc)
let ivddl = -i(vvddl)

* ---- outputs of the self-biased blocks ----
* The reference's resistor head carries its Vbe/R current, so its voltage
* settles with that current.
let sb_ref  = v(xdut.xref.base)
let sb_casc = v(xdut.vcas)
let sb_ota  = v(xdut.vbref)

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
.include blocks.inc

.end
