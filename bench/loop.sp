loop: bias loop stability and the share of the detector boost it keeps
* ==============================================================================
* loop.sp  bias loop gain, phase margin and kept boost
* ==============================================================================

* The pa26 blocks are placed here one by one, so that the loop can be opened at
* the OTA output. The break inductor closes the loop at DC and opens it for .ac.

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

* ---- rf chain, terminated ----
rsrc    rf_in  0      50
xbalun  rf_in drv_inp drv_inn vbd 0                            balun_in
xdrv    drv_inp drv_inn dp dn vcas vcc 0                       driver
xis     dp dn cip cin vcc vbo 0                                xfmr_is
xcore   cip cin dp dn oap oan obp obn vbo vbd vbref vcas idet repc vcc 0  core
xcomb   oap oan obp obn rf_out vcc 0                           combiner
rload   rf_out 0      50

* ---- bias loop, opened at the OTA output ----
xcasc   vcas vref en vcc 0                                     casc_bias
xota    repc_s vref vota ib_ota en vcc 0                         ota
xref    iu ib_ota idet en vcc 0                                ref
lbreak  vota   vbref  1e6
cinj    vbref  vac    1
vac     vac    0      dc 0 ac 1

* ---- trim path ----
xdac    idac iu d0 d1 d2 d3 d4 vddl vcc 0                      dac5
xmir    idac repc icmp en vcc 0                                mirror
xcomp   icmp iref cmp rdy en vddl 0                            comp

* ---- detector stand-in and vbref hold ----
* The detector's full-scale current is injected into vbo. In the held case the
* OTA's input is tied to its own quiescent level, so vbref stays where it was,
* which is the state that a fast staircase sees before the loop can act. The
* replica collector is then clamped near its level too, since with the loop
* open nothing else holds it off the rails.
idet_inj 0       vbo      0
rsense   repc_s  repc     1e-3
rhold    repc_s  hold     1e12
vhold    hold    0        0
rclamp   repc    clamp    1e12
vclamp   clamp   0        0

.control
* full-scale detector current, about 210 mV across R_iso
let idet_fs = 1.05e-3

op
let vbo0   = v(vbo)
let vbf0   = v(xcore.vbf)
let vbd0   = v(vbd)
let repc0  = v(repc)

alter idet_inj dc = $&idet_fs
op
let vbo_closed = v(vbo)
let vbf_closed = v(xcore.vbf)
let vbd_closed = v(vbd)

* The held case is reached by a sweep of the injected current, which
* converges where a single operating point fails at the cold corners.
alter idet_inj dc = 0
alter vhold dc = $&op1.repc0
alter rsense resistance = 1e12
alter rhold resistance = 1e-3
alter vclamp dc = $&op1.repc0
alter rclamp resistance = 1e3
dc idet_inj 0 $&idet_fs 1.05e-4
let last     = length(v(vbo)) - 1
let vbo_held = v(vbo)[$&last]
let vbf_held = v(xcore.vbf)[$&last]
alter rhold resistance = 1e12
alter rclamp resistance = 1e12
alter rsense resistance = 1e-3

let boost_mv        = 1000*(op2.vbo_closed - op1.vbo0)
let boost_held_mv   = 1000*(vbo_held - op1.vbo0)
let boost_kept_pct  = 100*(op2.vbo_closed - op1.vbo0)/(vbo_held - op1.vbo0)
let vbf_shift_mv    = 1000*(op2.vbf_closed - op1.vbf0)
let vbd_shift_mv    = 1000*(op2.vbd_closed - op1.vbd0)
let vbf_held_shift_mv = 1000*(vbf_held - op1.vbf0)
print boost_kept_pct boost_mv boost_held_mv vbf_shift_mv vbd_shift_mv vbf_held_shift_mv

ac dec 40 1k 1g
let loopgain = -v(vota)/v(vbref)
let gain_db  = db(loopgain)
let phase    = 180/pi*ph(loopgain)
meas ac ugf_hz  when gain_db=0 fall=last
meas ac ph_ugf  find phase when gain_db=0 fall=last
meas ac dc_gain_db find gain_db at=1e3
let pm_deg = 180 - abs(ph_ugf)
print pm_deg ugf_hz

* ngspice 45 can free a vector twice on its own exit after the swept and
* altered analyses above, so the run quits here.
quit
.endc

.end
