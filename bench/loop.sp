loop: bias loop stability and the share of the detector boost it keeps
* ==============================================================================
* loop.sp  bias loop gain, phase margin and kept boost
* ==============================================================================

* The pa26 blocks are placed here as in the top netlist, with the loop opened
* between the OTA output (loop_x) and the bias follower's base (vbref). A test
* holds these lines equal to the top netlist.

.include ../rf/passive/balun_in.sp
.include ../rf/driver.sp
.include ../rf/passive/xfmr_is.sp
.include ../rf/core.sp
.include ../rf/passive/combiner.sp
.include ../rf/casc_bias.sp
.include ../bias/ota.sp
.include ../bias/ref.sp
.include ../bias/dac5.sp
.include ../bias/mirror.sp
.include ../bias/comp.sp

* ---- supplies and reference ----
vvcc    vcc    0  {vdd}
vvddl   vddl   0  {vddl}
ven     en_s   0  {vddl}
ren     en_s   en 1k
iiref   0      iref  10u

* ---- code 16 ----
vcode4  c4     0  {vddl}
vcode0  c0     0  0
rd4     c4     d4  2k
rd3     c0     d3  2k
rd2     c0     d2  2k
rd1     c0     d1  2k
rd0     c0     d0  2k

* ---- comparator outputs, light load ----
rcmp    cmp    0  1meg
rrdy    rdy    0  1meg

* ---- rf chain, terminated ----
rsrc    rf_in  0      50
xbalun  rf_in drv_inp drv_inn vbd 0                            balun_in
xdrv    drv_inp drv_inn dp dn vcas vcc 0                       driver
xis     dp dn cip cin vcc vbo 0                                xfmr_is
xcore   cip cin dp dn oap oan obp obn vbo vbd vbref vcas idet repc vcc 0  core
xcomb   oap oan obp obn rf_out vcc 0                           combiner
rload   rf_out 0      50

* ---- bias loop ----
xcasc   vcas vref en vcc 0                                     casc_bias
xota    repc_s vref loop_x ib_ota en vcc 0                     ota
xref    iu ib_ota idet en vcc 0                                ref

* ---- trim path ----
xdac    idac iu d0 d1 d2 d3 d4 vddl vcc 0                      dac5
xmir    idac repc icmp en vcc 0                                mirror
xcomp   icmp iref cmp rdy en vddl 0                            comp

* ---- loop break ----
* Zero at DC, so every operating point below is the closed loop's.
vloop_inj   loop_y  loop_x  dc 0 ac 0
iloop_inj   0       loop_y  dc 0 ac 0
vloop_load  loop_y  vbref   dc 0

* ---- detector drive and vbref hold ----
* The detector's full-scale current is found with both of its bases pulled
* towards vcc, which saturates it against its own collector resistor. That
* current is then injected into vbo, because the pull-up also pushes current
* back into idet, where it would move the dummy detector. In the held case
* the OTA's input is tied to its own quiescent level, so vbref stays where it
* was, which is the state that a fast staircase sees before the loop can act.
* The replica collector is then clamped near its level too, since with the
* loop held nothing else keeps it off the rails.
vfull    full     0        0
rfull_p  full     xcore.dtp  1e12
rfull_n  full     xcore.dtn  1e12
idet_inj 0        vbo      0
rsense   repc_s   repc     1e-3
rhold    repc_s   hold     1e12
vhold    hold     0        0
rclamp   repc     clamp    1e12
vclamp   clamp    0        0
.csparam full_v = {vdd}

.control

* ---- quiescent ----
op
let vbo0   = v(vbo)
let vbf0   = v(xcore.vbf)
let vbd0   = v(vbd)
let repc0  = v(repc)

* ---- full-scale detector current ----
alter rfull_p resistance = 20k
alter rfull_n resistance = 20k
alter vfull dc = $&full_v
op
let idet_fs = @q.xcore.xqdp1.qnpn13g2[ic] + @q.xcore.xqdp2.qnpn13g2[ic] + @q.xcore.xqdp3.qnpn13g2[ic] + @q.xcore.xqdp4.qnpn13g2[ic]
let idet_fs = idet_fs + @q.xcore.xqdn1.qnpn13g2[ic] + @q.xcore.xqdn2.qnpn13g2[ic] + @q.xcore.xqdn3.qnpn13g2[ic] + @q.xcore.xqdn4.qnpn13g2[ic]
let idet_fs_ma = 1e3*idet_fs
alter vfull dc = 0
alter rfull_p resistance = 1e12
alter rfull_n resistance = 1e12

* ---- full-scale current into vbo, loop closed ----
alter idet_inj dc = $&op2.idet_fs
op
let vbo_closed = v(vbo)
let vbf_closed = v(xcore.vbf)
let vbd_closed = v(vbd)

* ---- full-scale current into vbo, vbref held ----
* A sweep of the injected current converges where a single operating point
* fails at the cold corners.
alter idet_inj dc = 0
alter vhold dc = $&op1.repc0
alter rsense resistance = 1e12
alter rhold resistance = 1e-3
alter vclamp dc = $&op1.repc0
alter rclamp resistance = 1e3
let idet_top  = op2.idet_fs
let idet_step = op2.idet_fs/10
dc idet_inj 0 $&idet_top $&idet_step
let last     = length(v(vbo)) - 1
let vbo_held = v(vbo)[$&last]
let vbf_held = v(xcore.vbf)[$&last]

* ---- restore ----
alter rhold resistance = 1e12
alter rclamp resistance = 1e12
alter rsense resistance = 1e-3

let boost_mv          = 1000*(op3.vbo_closed - op1.vbo0)
let boost_held_mv     = 1000*(vbo_held - op1.vbo0)
let boost_kept_pct    = 100*(op3.vbo_closed - op1.vbo0)/(vbo_held - op1.vbo0)
let vbf_shift_mv      = 1000*(op3.vbf_closed - op1.vbf0)
let vbd_shift_mv      = 1000*(op3.vbd_closed - op1.vbd0)
let vbf_held_shift_mv = 1000*(vbf_held - op1.vbf0)
let idet_fs_ma = op2.idet_fs_ma
print idet_fs_ma boost_kept_pct boost_mv boost_held_mv vbf_shift_mv vbd_shift_mv vbf_held_shift_mv

* ---- small signal, isothermal ----
* ngspice 45 stamps the npn13G2 self-heating into the small-signal matrix with
* the wrong sign below the thermal corner (about 30 MHz), which turns the
* replica's output conductance negative. The loop is linearized without
* self-heating to avoid that.
alterparam npn13G2 selft=0
reset

.endc

.include margin.inc

.control
* ngspice 45 can free a vector twice on its own exit after the swept and
* altered analyses above, so the run quits here.
quit
.endc

.end
