* ==============================================================================
* margin.inc  loop gain by double injection, phase margin
* ==============================================================================

* The including deck breaks its loop with three elements that close it at DC,
* loop_x being the driving side and loop_y the driven side:
*   vloop_inj   loop_y  loop_x  dc 0 ac 0
*   iloop_inj   0       loop_y  dc 0 ac 0
*   vloop_load  loop_y  LOAD    dc 0
* Each side keeps its own load, and the two injections are combined by
* Middlebrook's rule, so the result is the loop gain at any impedance ratio.

.control

* ---- voltage injection ----
alter @vloop_inj[acmag] = 1
alter @iloop_inj[acmag] = 0
ac dec 50 1k 1g
let loop_tv = -v(loop_x)/v(loop_y)
set loop_vplot = $curplot

* ---- current injection ----
alter @vloop_inj[acmag] = 0
alter @iloop_inj[acmag] = 1
ac dec 50 1k 1g
let loop_ti = i(vloop_inj)/i(vloop_load)
alter @iloop_inj[acmag] = 0

* ---- loop gain ----
let loop_tv   = {$loop_vplot}.loop_tv
let loopgain  = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_db   = db(loopgain)
let loop_deg  = 180/pi*cph(loopgain)
let loop_dc_db = loop_db[0]

* ---- every falling 0 dB crossing ----
* The phase is continuous from the lowest frequency, where a negative
* feedback loop sits near 0 degrees, so a phase past -180 degrees reads as a
* negative margin.
let loop_n    = length(loop_db)
let loop_db0  = loop_db[0,loop_n-2]
let loop_db1  = loop_db[1,loop_n-1]
let loop_fall = (loop_db0 ge 0)*(loop_db1 lt 0)
let loop_frac = loop_fall*loop_db0/(loop_db0 - loop_db1 + (1 - loop_fall)*1e9)
let loop_ph   = loop_deg[0,loop_n-2] + loop_frac*(loop_deg[1,loop_n-1] - loop_deg[0,loop_n-2])
let loop_f    = real(frequency[0,loop_n-2])*(real(frequency[1,loop_n-1])/real(frequency[0,loop_n-2]))^loop_frac
let loop_pm   = 180 + loop_ph
let loop_crossings = mean(loop_fall)*length(loop_fall)

if (loop_crossings > 0) & (real(loopgain[0]) > 0)
  let pm_deg = vecmin(loop_fall*loop_pm + (1 - loop_fall)*1e9)
  let loop_worst = loop_fall*(loop_pm le pm_deg)
  let ugf_hz = vecmax(loop_worst*loop_f)
  print pm_deg ugf_hz loop_dc_db loop_crossings
else
  echo "margin: no falling 0 dB crossing of a negative feedback loop, no phase margin"
  print loop_dc_db loop_crossings
end

.endc
