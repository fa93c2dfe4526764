* ==============================================================================
* chain_probe.inc  coarse compression probe that places the staircase
* ==============================================================================

* One small-signal step, then 3 dB steps from about -8 dBm out until the gain
* has fallen 0.6 dB. Each step is held 0.45 ns and read over its last eight
* cycles, at a coarse bound (t_bound). The probe only tells the staircase
* where to begin its 1 dB steps; the figures of the chain come from the
* staircase run.

.save v(pin_w) v(pout_w) v(env)
.option method=trap trtol=100
.tran 50n 60n 0 {t_bound}

.control
let f0     = 26.5e9
let t_ramp = 4/f0
let t_hold = 0.45n
let t_meas = 8/f0
let p_db   = -40
let a_prev = 0
let g_ss   = 0
let k      = 0

stop when time = 0.3n
run

dowhile k lt 14
  let n_now  = length(time)
  let t_now  = time[n_now-1]
  let a_next = sqrt(0.4*10^(p_db/10))
  alter vstep_lo dc = $&a_prev
  alter vstep_hi dc = $&a_next
  alter vstep_t0 dc = $&t_now
  let t_next = t_now + t_ramp + t_hold
  delete all
  stop when time = $&t_next
  resume

  * ---- read the step ----
  let n_now  = length(time)
  let t_end  = time[n_now-1]
  let t_beg  = t_end - t_meas
  meas tran probe_po avg v(pout_w) from=$&t_beg to=$&t_end
  meas tran probe_pi avg v(pin_w) from=$&t_beg to=$&t_end
  echo "probe_step $&k $&p_db $&probe_pi $&probe_po"

  * ---- next level ----
  let gain = 10*log10(probe_po/probe_pi)
  let a_prev = a_next
  if k eq 0
    let g_ss = gain
    let p_db = floor(-8 - (10*log10(probe_po/1m) - p_db))
  else
    if g_ss - gain ge 0.6
      break
    end
    let p_db = p_db + 3
  end
  let k = k + 1
end
quit
.endc
