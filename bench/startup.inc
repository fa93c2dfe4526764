* ==============================================================================
* startup.inc  start-up from enable and current at the reset code
* ==============================================================================

* Reads time, iq, irep, v(trim_code) and v(vcc) of the current plot, and the
* constants en_on (the middle of the enable edge) and iq_target. The settled
* window is the last 80 ns before the search first moves the code away from
* its reset value 16, and su_window tells the including deck whether there is
* one. vcc must have been in range and the replica off when en rose, or the
* start-up would be timed from the supply or from a half-charged bias.

.control

let su_n       = length(time)
let su_vcc_in  = v(vcc) ge 0.99*v(vcc)[su_n-1]
let su_after   = time ge $&en_on
let su_moved   = su_after*(abs(v(trim_code) - 16) gt 0.5)
let t_move     = vecmin(su_moved*time + (1 - su_moved)*1e3)
let su_w       = (time ge t_move - 100n)*(time le t_move - 20n)*su_after
let su_pts     = mean(su_w)*su_n
let su_vcc     = vecmin(su_w*su_vcc_in + (1 - su_w))
let su_code    = vecmax(su_w*abs(v(trim_code) - 16))
let su_on      = vecmax((time ge $&en_on - 20n)*(time le $&en_on)*irep)
let su_vcc_on  = vecmin((time ge $&en_on - 20n)*(time le $&en_on)*su_vcc_in + (1 - (time ge $&en_on - 20n)*(time le $&en_on)))

let su_window  = (t_move lt 1e3)*(su_pts gt 2)*(su_vcc eq 1)*(su_code lt 0.5)
if su_window eq 1
  let iq_unt    = mean(iq*su_w)/mean(su_w)
  let irep_set  = mean(irep*su_w)/mean(su_w)
  let iq_err_untrimmed_pct = 100*(iq_unt/$&iq_target - 1)
  let irep_off_pct = 100*su_on/irep_set
  let iq_peak_ma = 1e3*vecmax(su_after*(time lt t_move)*iq)
  print iq_err_untrimmed_pct irep_off_pct iq_peak_ma
  let su_band   = (abs(irep/irep_set - 1) gt 0.01)*(time lt t_move - 100n)*su_after
  let su_last   = vecmax(su_band*time)
  let su_settle = vecmin(time + (time le su_last)*1e3)
  if (irep_off_pct lt 5) & (su_last gt $&en_on) & (su_vcc_on eq 1)
    let startup_ns = (su_settle - $&en_on)*1e9
    print startup_ns
  else
    echo "startup: vcc was not in range or the replica not off when en rose, or it never left the 1 % band"
  end
else
  echo "startup: no settled window at the reset code after en rose"
end

.endc
