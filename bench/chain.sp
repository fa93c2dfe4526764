chain: search in d_cosim, then a 26.5 GHz staircase to past OP1dB
* ==============================================================================
* chain.sp  whole chain, trim search, then compression staircase
* ==============================================================================

.include ../rf/pa26.sp

* ---- power-up sequence ----
.param t_vcc   = 0.1u
.param t_vddl  = 1.5u
.param t_en    = 2.5u
.param t_por   = 2.2u
.param t_tone  = 10u

vvcc    vcc    0  pwl(0 0 {t_vcc} 0 {t_vcc+1u} {vdd})
vvddl   vddl   0  pwl(0 0 {t_vddl} 0 {t_vddl+0.5u} {vddl})
ven     en     0  pwl(0 0 {t_en} 0 {t_en+10n} {vddl})
iiref   0      iref  pwl(0 0 {t_vddl} 0 {t_vddl+0.5u} 10u)

.include cosim.inc

* ---- tone staircase ----
* Amplitudes are open-circuit, set by available power (dBm) into 50 ohm. Each
* level is reached over four cycles and then held for 1.5 ns. The top steps
* reach 6 dB past the 1 dB point at slow_hot too, where the gain is 9 dB lower.
* Nine steps only: each step deep in compression costs fast_cold about 30 s.
.param f_tone  = 26.5e9
.param t_ramp  = {4/f_tone}
.param t_hold  = 1.5n
.param t_step  = {t_ramp+t_hold}
.func  amp(p)  {sqrt(0.4*pwr(10, p/10))}
.func  ts(k)   {t_tone+k*t_step}

.param p1  = -35     p2  = -21     p3  = -18     p4  = -15.5   p5  = -13.5
.param p6  = -12     p7  = -10.5   p8  = -4.5    p9  = 2.5
.param n_steps = 9

venv    env    0  pwl(0 0 {ts(0)} 0
+  {ts(0)+t_ramp}   {amp(p1)}   {ts(1)} {amp(p1)}
+  {ts(1)+t_ramp}   {amp(p2)}   {ts(2)} {amp(p2)}
+  {ts(2)+t_ramp}   {amp(p3)}   {ts(3)} {amp(p3)}
+  {ts(3)+t_ramp}   {amp(p4)}   {ts(4)} {amp(p4)}
+  {ts(4)+t_ramp}   {amp(p5)}   {ts(5)} {amp(p5)}
+  {ts(5)+t_ramp}   {amp(p6)}   {ts(6)} {amp(p6)}
+  {ts(6)+t_ramp}   {amp(p7)}   {ts(7)} {amp(p7)}
+  {ts(7)+t_ramp}   {amp(p8)}   {ts(8)} {amp(p8)}
+  {ts(8)+t_ramp}   {amp(p9)}   {ts(9)} {amp(p9)})

* The tone is a bench instrument behind the 50 ohm source resistance.
btone   src    0       v = v(env)*sin(2*pi*f_tone*time)
rsrc    src    src_r   50
vin_i   src_r  rf_in   0

* ---- device and load ----
xdut    rf_in rf_out vcc vddl 0 en iref d0 d1 d2 d3 d4 cmp rdy pa26

vout_i  rf_out load    0
rload   load   0       50

* ---- run ----
* No step limit below the print step, so the simulator takes long steps until
* the tone starts. The analysis is started once, by run in the control
* section, because the co-simulation can start only once per process; a tran
* command with its stop time from a .csparam ran three times slower here.
* KLU gives the same waveforms here as the default solver in 20 % less time.
.option klu
.tran 50n {ts(n_steps)}
.csparam t_tone    = {t_tone}
.csparam vddl_half = {vddl/2}

.save v(env) v(rf_in) i(vin_i) v(rf_out) i(vout_i) v(vcc) i(vvcc) v(vddl) i(vvddl)
.save v(xdut.vbo) v(xdut.xcore.ta) v(xdut.xcore.tb) v(xdut.xcore.vbf) v(xdut.dp) v(xdut.dn)
.save v(trim_code) v(ready) v(rdy)

.control
set wr_singlescale
set wr_vecnames

* XSPICE tightens trtol to 1 whenever A devices are present. The logic is
* static during the tone, so the analog default is restored for speed.
set xtrtol=7
run

meas tran t_ready when v(ready)=$&vddl_half rise=1
meas tran code    find v(trim_code) at=$&t_tone
let t_ready_us = t_ready*1e6
print t_ready_us

let vin   = v(rf_in)
let iin   = i(vin_i)
let vout  = v(rf_out)
let iout  = i(vout_i)
let ivcc  = -i(vvcc)
let ivddl = -i(vvddl)
let vbo   = v(xdut.vbo)
let vtail = 0.5*(v(xdut.xcore.ta) + v(xdut.xcore.tb))
let vbf   = v(xdut.xcore.vbf)
let vdp   = v(xdut.dp)
let vdn   = v(xdut.dn)
let ready = v(ready)
wrdata chain.dat env vin iin vout iout vcc ivcc vddl ivddl vbo vtail vbf vdp vdn ready
.endc

.end
