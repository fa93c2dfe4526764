* ==============================================================================
* chain_probe.inc  coarse compression probe that places the staircase
* ==============================================================================

* A step at probe_db0 dBm available, then steps 3 dB apart from probe_skip dB
* above it, each ramped as the staircase's steps and held briefly, the first
* longer, at a coarse bound (t_bound). The chain runs the first six steps,
* and the next four only where those have not reached the onset, since
* ngspice stops in the driver with "timestep too small" under hard drive.
* The steps come from one source whose level follows time, so the run is
* never paused: paused and resumed probes in ngspice 45 died on a corrupted
* heap or read garbage now and then. The probe only tells the staircase
* where to begin its 1 dB steps; the figures of the chain come from the
* staircase run.

* The including deck sets probe_t0, probe_first (the first step's length),
* probe_step, probe_db0, probe_skip and probe_n.

* ---- step index, 0 for the first step ----
bprobei probe_i 0  v = (time < {probe_t0} + {probe_first}) ? 0 :
+   min(1 + floor((time - {probe_t0} - {probe_first})/{probe_step}), {probe_n} - 1)

bprobe  env_hi  0  v = (time < {probe_t0}) ? 0 :
+   sqrt(0.4*pwr(10, ({probe_db0} + 3*v(probe_i) + ({probe_skip} - 3)*min(v(probe_i), 1))/10))
bprobe0 env_lo  0  v = (v(probe_i) < 0.5) ? 0 :
+   sqrt(0.4*pwr(10, ({probe_db0} + 3*(v(probe_i) - 1) + ({probe_skip} - 3)*min(v(probe_i) - 1, 1))/10))
bprobet env_t0  0  v = (time < {probe_t0}) ? 1 :
+   {probe_t0} + min(v(probe_i), 1)*({probe_first} - {probe_step}) + {probe_step}*v(probe_i)

.save v(pin_w) v(pout_w) v(env)
.option method=trap trtol=100
.tran 50n {probe_t0 + probe_first + (probe_n - 1)*probe_step} 0 {t_bound}

.control
set wr_singlescale
set wr_vecnames
run
rusage accept rejected traniter
let pin  = v(pin_w)
let pout = v(pout_w)
wrdata probe.dat env pin pout
.endc
