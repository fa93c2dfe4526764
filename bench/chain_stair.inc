* ==============================================================================
* chain_stair.inc  staircase run, waveforms for the staircase script
* ==============================================================================

* The including deck sets p_small, the available input power (dBm) of the
* small-signal step, p_start, where the 1 dB steps begin, and p_gaps, the
* number of equal steps from the first to the second. From p_start on, each
* step is sized from the slope of the last two for about 0.95 dB of output,
* until the gain has fallen 1 dB and the output has risen 1.2 dB past that
* point, or the input 6 dB past it where the output saturates first. One step
* 6.3 dB past the input 1 dB point ends the run. The staircase script
* rereads every step from the waveforms and refuses a staircase that breaks
* the spacing rule or reads a step that has not settled.

* ---- envelope, moved between steps ----
vstep_lo  env_lo  0  0
vstep_hi  env_hi  0  0
vstep_t0  env_t0  0  1

.save v(env) v(rf_in) i(vin_i) v(rf_out) i(vout_i) v(vcc) i(vvcc) i(vvcco) v(vddl) i(vvddl) v(pin_w) v(pout_w)
.save v(xdut.vbo) v(xdut.xcore.ta) v(xdut.xcore.tb) v(xdut.xcore.vbf) v(xdut.dp) v(xdut.dn)
.save v(xdut.oap) v(xdut.oan) v(xdut.obp) v(xdut.obn) v(xdut.vcas)
.save v(xdut.xcore.ma_p1) v(xdut.xcore.ma_p2) v(xdut.xcore.ma_p3) v(xdut.xcore.ma_p4)
.save v(xdut.xcore.ma_n1) v(xdut.xcore.ma_n2) v(xdut.xcore.ma_n3) v(xdut.xcore.ma_n4)
.save v(xdut.xcore.mb_p1) v(xdut.xcore.mb_p2) v(xdut.xcore.mb_p3) v(xdut.xcore.mb_p4)
.save v(xdut.xcore.mb_n1) v(xdut.xcore.mb_n2) v(xdut.xcore.mb_n3) v(xdut.xcore.mb_n4)
.save @q.xdut.xdrv.xq7.qnpn13g2[ic] @q.xdut.xdrv.xq8.qnpn13g2[ic] @q.xdut.xdrv.xq9.qnpn13g2[ic] @q.xdut.xdrv.xq10.qnpn13g2[ic]

* Trapezoidal integration, with the truncation error control relaxed so that
* the bound sets every step. Gear damps the Q = 12 networks: at a 2 ps step
* it lost 1.6 dB of small-signal gain, and at its own steps (0.6 ps on
* average, varying with level) it read AM-PM 2 degrees low. A uniform step
* keeps the remaining phase error nearly the same at every level.
.option method=trap trtol=100
.tran 50n 200n 0 {t_bound}
.csparam p_first = {p_small}
.csparam p_dense = {p_start}
.csparam n_gaps  = {p_gaps}
.csparam t_step  = {t_bound}
.csparam n_ramp  = {ramp_cycles}

.control
set wr_singlescale
set wr_vecnames

let f0     = 26.5e9
let t_ramp = $&n_ramp/f0
let t_meas = 6/f0
let p_db   = $&p_first
let p_low  = $&p_first
let p_high = $&p_dense
let gaps   = $&n_gaps
let a_prev = 0
let g_ss   = 0
let k      = 0
let found  = 0
let top    = 1e3
let p_1db  = 0
let c_last = 0
let o_last = 0
let p_last = 0
let s_last = 1

* Each step holds 10 cycles after its ramp, and the figures come from the
* last 6. After a ramp of 2 or 4 cycles the steps settle within 4 to 5
* cycles at typ, and after 4 cycles within 11 at slow_hot, to 5 mdB and
* 0.05 degrees. The first step, from rest, and the overdrive step, 6 dB in
* one go, settle more slowly and hold 16 cycles.
let t_hold = 10/f0
let t_long = 16/f0

* Each step ends after a count of time points, not at a time. A stop at a
* time is a breakpoint, and a step that reached it a few femtoseconds short
* failed to converge (failures, 3.31). The bound sets every step, so the
* count gives the step's length.
let t_bound = $&t_step

stop when time = 0.1n
run

* ---- steps up to 1.2 dB of output past the 1 dB point ----
dowhile k lt 40
  let n_now  = length(time)
  let t_now  = time[n_now-1]
  let a_next = sqrt(0.4*10^(p_db/10))
  alter vstep_lo dc = $&a_prev
  alter vstep_hi dc = $&a_next
  alter vstep_t0 dc = $&t_now
  let t_plat = t_hold + (k eq 0)*(t_long - t_hold)
  let n_next = n_now + ceil((t_ramp + t_plat)/t_bound)
  delete all
  stop after $&n_next
  resume

  let n_now  = length(time)
  let t_end  = time[n_now-1]
  let t_beg  = t_end - t_meas
  meas tran stair_po avg v(pout_w) from=$&t_beg to=$&t_end
  meas tran stair_pi avg v(pin_w) from=$&t_beg to=$&t_end
  let o_now  = 10*log10(stair_po/1m)
  let c_now  = g_ss - 10*log10(stair_po/stair_pi)
  echo "stair_step $&k $&p_db $&stair_pi $&stair_po"
  let a_prev = a_next

  if k eq 0
    let g_ss   = 10*log10(stair_po/stair_pi)
    let c_now  = 0
  else
    if (found eq 0) & (c_now ge 1)
      let found = 1
      let frac  = (1 - c_last)/(c_now - c_last)
      let p_1db = p_last + frac*(p_db - p_last)
      let top   = o_last + frac*(o_now - o_last) + 1.2
    end
    if (found eq 1) & ((o_now ge top) | (p_db ge p_1db + 6))
      break
    end
    * The slope is carried forward by its last change where it rises, which
    * keeps the steps short through gain expansion. Where the output fell,
    * as it can right after an expansion, the next step assumes a slope of 1.
    let slope  = (o_now - o_last)/(p_db - p_last)
    let rising = (slope gt s_last)*(k gt gaps)
    let ahead  = slope + rising*(slope - s_last)
    let s_last = slope
    let ahead  = (slope gt 0)*ahead + (slope le 0)*1
    let ahead  = (ahead gt 0.3)*ahead + (ahead le 0.3)*0.3
    let ahead  = (ahead lt 3)*ahead + (ahead ge 3)*3
    * No step goes up more than 1 dB in input, since a flat stretch can be
    * followed by a steep one where the boost takes hold.
    let p_next = p_db + 0.95/ahead
    let p_next = (p_next lt p_db + 1)*p_next + (p_next ge p_db + 1)*(p_db + 1)
  end

  * ---- equal steps from the small-signal step to the 1 dB steps ----
  if k lt gaps
    let p_next = p_low + (k + 1)*(p_high - p_low)/gaps
  end
  let c_last = c_now
  let o_last = o_now
  let p_last = p_db
  let p_db   = p_next
  let k      = k + 1
end

* ---- overdrive step, 6.3 dB past the input 1 dB point ----
* Where the output saturated, the last step is already past it.
if (found eq 1) & (p_db lt p_1db + 6)
  let n_now  = length(time)
  let t_now  = time[n_now-1]
  let p_db   = p_1db + 6.3
  let a_next = sqrt(0.4*10^(p_db/10))
  alter vstep_lo dc = $&a_prev
  alter vstep_hi dc = $&a_next
  alter vstep_t0 dc = $&t_now
  let n_next = n_now + ceil((t_ramp + t_long)/t_bound)
  delete all
  stop after $&n_next
  resume
  echo "stair_step overdrive $&p_db"
end

* ---- ports and rails ----
let vin   = v(rf_in)
let iin   = i(vin_i)
let vout  = v(rf_out)
let iout  = i(vout_i)
let ivcc  = -i(vvcc)
let ivddl = -i(vvddl)

* ---- bias nodes ----
let vbo   = v(xdut.vbo)
let vtail = 0.5*(v(xdut.xcore.ta) + v(xdut.xcore.tb))
let vbf   = v(xdut.xcore.vbf)
let vdp   = v(xdut.dp)
let vdn   = v(xdut.dn)

* ---- supply currents of the pairs (the vcco pin) and of the driver ----
let ipairs = i(vvcco)
let idrv   = @q.xdut.xdrv.xq7.qnpn13g2[ic] + @q.xdut.xdrv.xq8.qnpn13g2[ic] + @q.xdut.xdrv.xq9.qnpn13g2[ic] + @q.xdut.xdrv.xq10.qnpn13g2[ic]

* ---- output cascodes, collector to each emitter node and to base ----
let vce_map1 = v(xdut.oap) - v(xdut.xcore.ma_p1)
let vce_map2 = v(xdut.oap) - v(xdut.xcore.ma_p2)
let vce_map3 = v(xdut.oap) - v(xdut.xcore.ma_p3)
let vce_map4 = v(xdut.oap) - v(xdut.xcore.ma_p4)
let vce_man1 = v(xdut.oan) - v(xdut.xcore.ma_n1)
let vce_man2 = v(xdut.oan) - v(xdut.xcore.ma_n2)
let vce_man3 = v(xdut.oan) - v(xdut.xcore.ma_n3)
let vce_man4 = v(xdut.oan) - v(xdut.xcore.ma_n4)
let vce_mbp1 = v(xdut.obp) - v(xdut.xcore.mb_p1)
let vce_mbp2 = v(xdut.obp) - v(xdut.xcore.mb_p2)
let vce_mbp3 = v(xdut.obp) - v(xdut.xcore.mb_p3)
let vce_mbp4 = v(xdut.obp) - v(xdut.xcore.mb_p4)
let vce_mbn1 = v(xdut.obn) - v(xdut.xcore.mb_n1)
let vce_mbn2 = v(xdut.obn) - v(xdut.xcore.mb_n2)
let vce_mbn3 = v(xdut.obn) - v(xdut.xcore.mb_n3)
let vce_mbn4 = v(xdut.obn) - v(xdut.xcore.mb_n4)
let vcb_ap = v(xdut.oap) - v(xdut.vcas)
let vcb_an = v(xdut.oan) - v(xdut.vcas)
let vcb_bp = v(xdut.obp) - v(xdut.vcas)
let vcb_bn = v(xdut.obn) - v(xdut.vcas)

rusage accept rejected traniter
wrdata chain.dat env vin iin vout iout vcc ivcc vddl ivddl vbo vtail vbf vdp vdn ipairs idrv vce_map1 vce_map2 vce_map3 vce_map4 vce_man1 vce_man2 vce_man3 vce_man4 vce_mbp1 vce_mbp2 vce_mbp3 vce_mbp4 vce_mbn1 vce_mbn2 vce_mbn3 vce_mbn4 vcb_ap vcb_an vcb_bp vcb_bn
quit
.endc
