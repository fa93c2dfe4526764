loop: bias loop margins, detector full scale and the share of the boost kept
* ==============================================================================
* loop.sp  bias loops at the searched code, detector full scale, kept boost
* ==============================================================================

* The pa26 blocks are placed as in the top netlist, with three loops opened:
* the OTA output from the bias follower's base (vbref), the driver replica's
* collector from its base and vbd filter, and the reference core's collector
* from its follower gate. A test holds these lines equal to the top netlist.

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

.param b4 = 1  b3 = 0  b2 = 0  b1 = 0  b0 = 0

* Some trial codes fail every op homotopy at slow_hot without a 1 Tohm shunt
* on each node.
.option rshunt=1e12

* ---- supplies and reference ----
vvcc    vcc    0     {vdd}
vvcco   vcc    vcco  0
vvddl   vddl   0     {vddl}
ven     en_s   0     {vddl}
ren     en_s   en    1k
iiref   0      iref  10u
rrefp   iref   0     100meg

* ---- code bits, through a logic cell's output resistance ----
vd4     d4_s   0     {b4*vddl}
vd3     d3_s   0     {b3*vddl}
vd2     d2_s   0     {b2*vddl}
vd1     d1_s   0     {b1*vddl}
vd0     d0_s   0     {b0*vddl}
rd4     d4_s   d4    2k
rd3     d3_s   d3    2k
rd2     d2_s   d2    2k
rd1     d1_s   d1    2k
rd0     d0_s   d0    2k

* ---- comparator outputs, light load ----
rcmp    cmp    0     1meg
rrdy    rdy    0     1meg

* ---- rf chain, terminated ----
rsrc    rf_in  0     50
xbalun  rf_in drv_inp drv_inn vbd 0                            balun_in
xdrv    drv_inp drv_inn dp dn vcas vbd idrv drv_base vcc 0     driver
xis     dp dn cip cin vcc vbo 0                                xfmr_is
xcore   cip cin oap oan obp obn vbo vbref vcas repc idd icap vcc 0  core
xcomb   oap oan obp obn rf_out vcco 0                          combiner
rload   rf_out 0     50

* ---- bias loop ----
xcasc   vcas vref en vcc 0                                     casc_bias
xota    repc vref ota_o ib_ota en vcc 0                        ota
xref    iu ib_ota en vcc 0 refc ref_gate                       ref

* ---- trim path ----
xdac    idac iu d0 d1 d2 d3 d4 vddl vcc 0                      dac5
xmir    idac repc icmp idd icap idrv en vcc 0                  mirror
xcomp   icmp iref cmp rdy en vddl 0                            comp

* ---- loop breaks ----
* Zero at DC, so every operating point below is the closed loops'. The OTA
* output reaches its break through rota, which opens it to hold vbref.
rota       ota_o     ota_x     1e-3
vinj_ota   ota_y     ota_x     dc 0 ac 0
iinj_ota   0         ota_y     dc 0 ac 0
vload_ota  ota_y     vbref     dc 0

vinj_drv   drv_y     idrv      dc 0 ac 0
iinj_drv   0         drv_y     dc 0 ac 0
vload_drv  drv_y     drv_base  dc 0

vinj_ref   ref_y     refc      dc 0 ac 0
iinj_ref   0         ref_y     dc 0 ac 0
vload_ref  ref_y     ref_gate  dc 0

* ---- detector full scale ----
* The detector's bases are pulled to ground, which turns it off, and icap is
* held at half the supply, where the mirror's output is saturated, so the
* whole output current of the mirror flows into vfs_cap.
rfs_p    xcore.dtp  0        1e12
rfs_n    xcore.dtn  0        1e12
rfs_cap  icap       fs_cap   1e12
vfs_cap  fs_cap     0        {vdd/2}

* ---- detector current into vbo, vbref held ----
* With vbref held, nothing keeps the replica collector off the rails, so it
* is clamped near its level too.
idet_inj 0        vbo      0
rhold    vbref    hold     1e12
vhold    hold     0        0
rclamp   repc     clamp    1e12
vclamp   clamp    0        0

* ---- impedance probes ----
iz_vbo   0        vbo       dc 0 ac 0
iz_vbf   0        xcore.vbf dc 0 ac 0

.control

* ---- successive approximation, bit 4 down to 0 ----
* The same decisions as sparam: the comparator's output at each trial code,
* every trial from a fresh operating point.
let code = 0
alterparam b4=1
reset
op
if v(cmp) > v(vddl) / 2
  let code = code + 16
else
  alterparam b4=0
end
alterparam b3=1
reset
op
if v(cmp) > v(vddl) / 2
  let code = code + 8
else
  alterparam b3=0
end
alterparam b2=1
reset
op
if v(cmp) > v(vddl) / 2
  let code = code + 4
else
  alterparam b2=0
end
alterparam b1=1
reset
op
if v(cmp) > v(vddl) / 2
  let code = code + 2
else
  alterparam b1=0
end
alterparam b0=1
reset
op
if v(cmp) > v(vddl) / 2
  let code = code + 1
else
  alterparam b0=0
end
print code

* ---- quiescent at the code ----
* Each analysis starts a new plot, so the values that the figures need are
* read back from the plot that holds them.
reset
op
set q_plot = $curplot
let vbo0   = v(vbo)
let vbf0   = v(xcore.vbf)
let vbd0   = v(vbd)
let repc0  = v(repc)
let vbref0 = v(vbref)

* ---- full-scale detector current ----
alter rfs_p resistance = 1k
alter rfs_n resistance = 1k
alter rfs_cap resistance = 1e-3
op
set fs_plot = $curplot
let idet_fs = i(vfs_cap)
alter rfs_p resistance = 1e12
alter rfs_n resistance = 1e12
alter rfs_cap resistance = 1e12

* ---- full-scale current into vbo, loops closed ----
alter idet_inj dc = $&idet_fs
op
set closed_plot = $curplot
let vbo_closed = v(vbo)
let vbf_closed = v(xcore.vbf)
let vbd_closed = v(vbd)
let idet_fs    = {$fs_plot}.idet_fs
let vbref0     = {$q_plot}.vbref0
let repc0      = {$q_plot}.repc0

* ---- full-scale current into vbo, vbref held ----
* A sweep of the injected current converges where a single operating point
* fails at the cold corners.
alter idet_inj dc = 0
alter vhold dc = $&vbref0
alter rota resistance = 1e12
alter rhold resistance = 1e-3
alter vclamp dc = $&repc0
alter rclamp resistance = 1e3
let idet_step = idet_fs/10
dc idet_inj 0 $&idet_fs $&idet_step
let last     = length(v(vbo)) - 1
let vbo_held = v(vbo)[$&last]
let vbf_held = v(xcore.vbf)[$&last]
let vbo0     = {$q_plot}.vbo0
let vbf0     = {$q_plot}.vbf0
let vbd0     = {$q_plot}.vbd0

let idet_fs_ma        = 1e3*{$fs_plot}.idet_fs
let boost_mv          = 1e3*({$closed_plot}.vbo_closed - vbo0)
let boost_held_mv     = 1e3*(vbo_held - vbo0)
let boost_kept_pct    = 100*({$closed_plot}.vbo_closed - vbo0)/(vbo_held - vbo0)
let vbf_shift_mv      = 1e3*({$closed_plot}.vbf_closed - vbf0)
let vbd_shift_mv      = 1e3*({$closed_plot}.vbd_closed - vbd0)
let vbf_held_shift_mv = 1e3*(vbf_held - vbf0)
print idet_fs_ma boost_kept_pct boost_mv boost_held_mv vbf_shift_mv vbd_shift_mv vbf_held_shift_mv

* ---- small signal, isothermal ----
* ngspice 45 stamps the npn13G2 self-heating into the small-signal matrix with
* the wrong sign below the thermal corner (about 30 MHz), which turns the
* replica's output conductance negative. The loops are linearized without
* self-heating to avoid that. The reset keeps the code's parameters and
* restores every element altered above.
alterparam npn13G2 selft=0
reset

set loop = ota
set loop_fstart = 1k
set loop_fstop = 1g
.endc

.include margin.inc

.control
if margin_ok eq 1
  let pm_deg = loop_pm_min
  print pm_deg
end

set loop = drv
set loop_fstart = 1k
set loop_fstop = 200g
.endc

.include margin.inc

.control
set loop = ref
set loop_fstart = 1k
set loop_fstop = 10g
.endc

.include margin.inc

.control
* ---- detector sink loop, closed ----
set zloop = vbo
set znode = vbo
set zfstart = 1meg
set zfstop = 20g
.endc

.include zpeak.inc

.control
set zloop = vbf
set znode = xcore.vbf
.endc

.include zpeak.inc

.control
* ngspice 45 can free a vector twice on its own exit after the swept and
* altered analyses above, so the run quits here.
quit
.endc

.end
