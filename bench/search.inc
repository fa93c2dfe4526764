* ==============================================================================
* search.inc  end of the trim search: ready, held code, hold window
* ==============================================================================

* Reads time, v(ready), v(trim_code) and v(vcc) of the current plot, and the
* constants hold_end (end of the hold window), hold_len (its length) and
* ready_half (the logic threshold). The search counts only if ready rose, then
* stayed high with the code unchanged up to hold_end, and vcc was within 1 %
* of its final level over the hold window. ready_rises counts restarts. The
* last bit lands on the clock edge that raises ready and reaches the pins
* through the logic's output resistance, so the code is held from one clock
* period after ready.

.control

let npts        = length(time)
let ready_hi    = v(ready) gt $&ready_half
let ready_rise  = ready_hi[1,npts-1]*(1 - ready_hi[0,npts-2])
let ready_at    = time[1,npts-1]
let ready_early = ready_at lt $&hold_end
let ready_rises = mean(ready_rise*ready_early)*(npts - 1)
let t_ready     = vecmax(ready_rise*ready_early*ready_at)
let t_ready_us  = t_ready*1e6
let vcc_ready_v = vecmax((time ge t_ready)*(time le t_ready)*v(vcc))

let vcc_final   = v(vcc)[npts-1]
let vcc_in      = v(vcc) ge 0.99*vcc_final
let w_hold      = (time ge $&hold_end - $&hold_len)*(time lt $&hold_end)
let w_held      = (time ge t_ready + 100n)*(time lt $&hold_end)
let held_low    = vecmax(w_held*(1 - ready_hi))
let code_top    = vecmax(w_held*v(trim_code) - (1 - w_held)*99)
let code_bot    = vecmin(w_held*v(trim_code) + (1 - w_held)*99)
let hold_vcc    = vecmin(w_hold*vcc_in + (1 - w_hold))
let search_ok   = (ready_rises gt 0)*(t_ready lt $&hold_end - $&hold_len)*(held_low eq 0)*(code_top - code_bot lt 0.5)*(hold_vcc eq 1)
print t_ready_us vcc_ready_v ready_rises

if search_ok eq 1
  let code = floor(code_top + 0.5)
  print code
else
  echo "search: ready did not rise and hold with the code before the end of the hold window"
end

.endc
