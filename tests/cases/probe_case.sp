probe_case: envelope levels of the compression probe
* ==============================================================================
* probe_case.sp  probe envelope into a stand-in for the chain
* ==============================================================================

* The envelope source is that of chain_tone.inc. The power nodes read the
* available power of the envelope, so each step gives back its own level.

.param t_bound = 2e-12  f_tone = 26.5e9  ramp_cycles = 4
.param probe_t0 = 0.1n  probe_first = 0.6n  probe_step = 0.4509n
.param probe_db0 = -40  probe_skip = 9  probe_n = 6

benv    env     0       v = v(env_lo) + (v(env_hi) - v(env_lo))*min(max((time - v(env_t0))*f_tone/{ramp_cycles}, 0), 1)
bpin    pin_w   0       v = v(env)*v(env)/400
bpout   pout_w  0       v = v(env)*v(env)/40

.include ../../bench/chain_probe.inc

.end
