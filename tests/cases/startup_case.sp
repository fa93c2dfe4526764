startup_case: replica current settling after en at the reset code
* ==============================================================================
* startup_case.sp  known start-up for the start-up figures
* ==============================================================================

* en rises at en_on. The replica current starts from i_start and settles
* exponentially to 1 mA with time constant tau, so it enters the 1 % band
* tau ln(100 (1 - i_start/1m)) after en. The output current is err_iq above
* its 8 mA target, the code leaves 16 at t_move, and vcc is up at t_vup.
* The block outputs settle exponentially from their values at en: sb_ref
* from 0 to 0.75 V, sb_casc from 2.4 to 1.8 V and sb_ota from ota_start to
* 1 V, each with its own time constant. A pulse of bump amperes, 100 ns
* wide and centred on t_bump, adds to the output current.

.param t_on = 10u  tau = 200n  i_start = 0  err_iq = 0.05  t_move = 13u  t_end = 14u  t_vup = 1u
.param tau_ref = 300n  tau_casc = 100n  tau_ota = 150n  ota_start = 0
.param bump = 0  t_bump = 10.5u

birep   irep_n     0  v = {i_start} + (1m - {i_start})*(1 - exp(-max(time - {t_on}, 0)/{tau}))
biq     iq_n       0  v = 8m*(1 + {err_iq})*v(irep_n)/1m + {bump}*exp(-((time - {t_bump})/50n)^2)
bref    ref_n      0  v = 0.75*(1 - exp(-max(time - {t_on}, 0)/{tau_ref}))
bcasc   casc_n     0  v = 1.8 + 0.6*exp(-max(time - {t_on}, 0)/{tau_casc})
bota    ota_n      0  v = 1 + ({ota_start} - 1)*exp(-max(time - {t_on}, 0)/{tau_ota})
vcode   trim_code  0  pwl(0 16 {t_move} 16 {t_move+1n} 24)
vvcc    vcc        0  pwl(0 0 {t_vup} 2.4)

.tran 1n {t_end}
.csparam en_on     = {t_on}
.csparam iq_target = 8m

.control
run
let irep = v(irep_n)
let iq   = v(iq_n)
let sb_ref  = v(ref_n)
let sb_casc = v(casc_n)
let sb_ota  = v(ota_n)
.endc

.include ../../bench/startup.inc
.include ../../bench/blocks.inc

.end
