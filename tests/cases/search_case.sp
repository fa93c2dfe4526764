search_case: ready, code and vcc waveforms of a trim search
* ==============================================================================
* search_case.sp  known search events for the search figures
* ==============================================================================

* ready rises at t_r1, falls at t_f1 and rises again at t_r2; the code moves
* from 16 to 17 by t_code and jumps to 19 at t_late; vcc reaches vcc_end at
* t_vcc and steps from there to vcc_top at t_top. Unused events sit past
* the end of the run.

.param t_r1 = 6u  t_f1 = 1  t_r2 = 2  t_code = 5.6u  t_late = 3
.param t_vcc = 2u  vcc_end = 2.4  t_top = 4  vcc_top = 2.4

vready  ready      0  pwl(0 0 {t_r1} 0 {t_r1+1n} 1.2 {t_f1} 1.2 {t_f1+1n} 0 {t_r2} 0 {t_r2+1n} 1.2)
vcode   trim_code  0  pwl(0 16 4u 16 4.01u 24 4.4u 24 4.41u 20 4.8u 20 4.81u 18 5.2u 18 5.21u 17
+                         {t_code} 17 {t_late} 17 {t_late+1n} 19)
vvcc    vcc        0  pwl(0 0 1u 0 {t_vcc} {vcc_end} {t_top} {vcc_end} {t_top+1n} {vcc_top})

.tran 10n 8u
.csparam hold_end   = 8u
.csparam hold_len   = 0.5u
.csparam ready_half = 0.6

.control
run
.endc

.include ../../bench/search.inc

.end
