* ==============================================================================
* chain_tone.inc  chain at the searched code, 26.5 GHz tone in
* ==============================================================================

* The including deck sets the code bits b4 to b0 and steps the tone.

.include ../rf/pa26.sp

* ---- supplies, enable and reference ----
vvcc    vcc     0       {vdd}
vvcco   vcc     vcco    0
vvddl   vddl    0       {vddl}
ven     en_s    0       {vddl}
ren     en_s    en      1k
iiref   0       iref    10u

* ---- code from the search, through a logic cell's output resistance ----
vd4     d4_s    0       {b4*vddl}
vd3     d3_s    0       {b3*vddl}
vd2     d2_s    0       {b2*vddl}
vd1     d1_s    0       {b1*vddl}
vd0     d0_s    0       {b0*vddl}
rd4     d4_s    d4      2k
rd3     d3_s    d3      2k
rd2     d2_s    d2      2k
rd1     d1_s    d1      2k
rd0     d0_s    d0      2k

* The comparator outputs drive nothing, as in the search run, whose logic
* inputs draw no current.

* ---- tone ----
* The tone is a bench instrument behind the 50 ohm source resistance. Its
* open-circuit amplitude env ramps from env_lo to env_hi over ramp_cycles
* cycles from env_t0, three nodes that the including deck drives.
.param f_tone = 26.5e9
benv    env     0       v = v(env_lo) + (v(env_hi) - v(env_lo))*min(max((time - v(env_t0))*f_tone/{ramp_cycles}, 0), 1)
btone   src     0       v = v(env)*sin(2*pi*f_tone*time)
rsrc    src     src_r   50
vin_i   src_r   rf_in   0

* ---- power into rf_in and into the load, for the steps' readings ----
bpin    pin_w   0       v = v(rf_in)*i(vin_i)
bpout   pout_w  0       v = v(rf_out)*i(vout_i)

* ---- device and load ----
xdut    rf_in rf_out vcc vcco vddl 0 en iref d0 d1 d2 d3 d4 cmp rdy pa26

vout_i  rf_out  load    0
rload   load    0       50

* KLU gives the same waveforms here as the default solver in 20 % less time.
.option klu
