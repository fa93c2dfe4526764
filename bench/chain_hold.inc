* ==============================================================================
* chain_hold.inc  tone held at the input 1 dB point
* ==============================================================================

* The including deck sets a_hold, the open-circuit amplitude of the staircase's
* 1 dB step, and t_hold, how long the tone is held after its ramp.

vhold_lo  env_lo  0  0
vhold_hi  env_hi  0  {a_hold}
vhold_t0  env_t0  0  0.3n

.save v(env) v(rf_in) v(rf_out) v(xdut.vbo) v(xdut.xcore.vbf)
.option method=trap trtol=100
.tran 50n {0.3n + t_hold} 0 {t_bound}

.control
set wr_singlescale
set wr_vecnames
run
let vin  = v(rf_in)
let vout = v(rf_out)
let vbo  = v(xdut.vbo)
let vbf  = v(xdut.xcore.vbf)
wrdata hold.dat env vin vout vbo vbf
.endc
