loop: bias loop margin, detector full scale and the share of the boost kept
* ==============================================================================
* loop.sp  OTA loop margin and kept boost
* ==============================================================================

.include pa26_open.inc

* Some codes fail every op homotopy at slow_hot without a 1 Tohm shunt on
* each node.
.option rshunt=1e12 noopiter

* The loops run at code 31, not at the searched code, because the five
* operating points of a search would take the bench past its CPU budget.
* Code 31 gives the largest replica current, so the highest crossover of the
* OTA loop and its least margin.
.param code = 31

* ---- supplies and reference ----
vvcc    vcc    0     {vdd}
vvcco   vcc    vcco  0
vvddl   vddl   0     {vddl}
ven     en_s   0     {vddl}
ren     en_s   en    1k
iiref   0      iref  10u
rrefp   iref   0     100meg

* ---- code bits, through a logic cell's output resistance ----
vd4     d4_s   0     {floor(code/16)*vddl}
vd3     d3_s   0     {(floor(code/8) - 2*floor(code/16))*vddl}
vd2     d2_s   0     {(floor(code/4) - 2*floor(code/8))*vddl}
vd1     d1_s   0     {(floor(code/2) - 2*floor(code/4))*vddl}
vd0     d0_s   0     {(code - 2*floor(code/2))*vddl}
rd4     d4_s   d4    2k
rd3     d3_s   d3    2k
rd2     d2_s   d2    2k
rd1     d1_s   d1    2k
rd0     d0_s   d0    2k

* ---- comparator outputs, light load ----
rcmp    cmp    0     1meg
rrdy    rdy    0     1meg

* ---- detector full scale ----
* The detector's bases are pulled to ground, which turns it off, and icap is
* held at half the supply, where the mirror output is saturated, so the whole
* icap current of the mirror flows into vfs_cap.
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

.control
* ---- isothermal ----
* ngspice 45 stamps the npn13G2 self-heating into the small-signal matrix
* with the wrong sign below the thermal corner (about 30 MHz), which turns
* the replica's output conductance negative, so the loop is linearized
* without self-heating. The DC cases run isothermal too, which cuts the CPU
* of each operating point by four at slow_cold.
alterparam npn13G2 selft=0
reset

* ---- full-scale detector current ----
alter rfs_p resistance = 1k
alter rfs_n resistance = 1k
alter rfs_cap resistance = 1e-3
op
let idet_fs = i(vfs_cap)
set fs_plot = $curplot
alter rfs_p resistance = 1e12
alter rfs_n resistance = 1e12
alter rfs_cap resistance = 1e12

* ---- full-scale current into vbo, loops closed ----
* Both cases are swept from zero, which converges at the cold corners where
* a single operating point at full scale fails. The first point is the
* quiescent state.
let idet_stop = 1.0001*idet_fs
let idet_step = idet_fs/10
dc idet_inj 0 $&idet_stop $&idet_step
set closed_plot = $curplot
let closed_n   = length(v(vbo))
let closed_end = closed_n - 1
let vbo0       = v(vbo)[0]
let vbf0       = v(xcore.vbf)[0]
let vbd0       = v(vbd)[0]
let vbref0     = v(vbref)[0]
let repc0      = v(repc)[0]
let vbo_closed = v(vbo)[closed_end]
let vbf_closed = v(xcore.vbf)[closed_end]
let vbd_closed = v(vbd)[closed_end]

* ---- full-scale current into vbo, vbref held ----
alter vhold dc = $&vbref0
alter rota resistance = 1e12
alter rhold resistance = 1e-3
alter vclamp dc = $&repc0
alter rclamp resistance = 1e3
let held_stop = 1.0001*{$fs_plot}.idet_fs
let held_step = {$fs_plot}.idet_fs/12
dc idet_inj 0 $&held_stop $&held_step
let held_n   = length(v(vbo))
let held_end = held_n - 1
let vbo_held = v(vbo)[held_end]
let vbf_held = v(xcore.vbf)[held_end]
alter rota resistance = 1e-3
alter rhold resistance = 1e12
alter rclamp resistance = 1e12

* ---- figures, only once both sweeps reached full scale ----
* The stops lie just past full scale, so that rounding never drops the last
* point. The two sweeps have different numbers of points, so a held sweep
* that failed to start, and left the closed plot current, gives no figures.
let closed_n = {$closed_plot}.closed_n
if (closed_n eq 11) & (held_n eq 13)
  let vbo0 = {$closed_plot}.vbo0
  let vbf0 = {$closed_plot}.vbf0
  let vbd0 = {$closed_plot}.vbd0
  let idet_fs_ma        = 1e3*{$fs_plot}.idet_fs
  let boost_mv          = 1e3*({$closed_plot}.vbo_closed - vbo0)
  let boost_held_mv     = 1e3*(vbo_held - vbo0)
  let boost_kept_pct    = 100*({$closed_plot}.vbo_closed - vbo0)/(vbo_held - vbo0)
  let vbf_shift_mv      = 1e3*({$closed_plot}.vbf_closed - vbf0)
  let vbd_shift_mv      = 1e3*({$closed_plot}.vbd_closed - vbd0)
  let vbf_held_shift_mv = 1e3*(vbf_held - vbf0)
  print idet_fs_ma boost_kept_pct boost_mv boost_held_mv vbf_shift_mv vbd_shift_mv vbf_held_shift_mv
else
  echo "loop: a detector sweep stopped short of full scale, no boost figures"
end

* ---- OTA loop ----
set loop = ota
set loop_from = ota_x
let loop_fstart = 1e3
let loop_fstop = 1e9
.endc

.include margin.inc

.control
if margin_ok eq 1
  let pm_deg = loop_pm_min
  print pm_deg
end

* ngspice 45 can free a vector twice on its own exit after the swept and
* altered analyses above, so the run quits here.
quit
.endc

.end
