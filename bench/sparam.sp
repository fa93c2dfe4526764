pa26 small-signal S-parameters after the trim search
* ==============================================================================
* sparam.sp  code search, then S-parameters from 1 to 80 GHz
* ==============================================================================

.include ../rf/pa26.sp

* Some trial codes fail every op homotopy at slow_hot without a 1 Tohm shunt
* on each node, and the failed op then costs a minute of transient op.
.option rshunt=1e12 noopiter

* ---- supplies and enable ----
vcc     vcc     0       {vdd}
vcco    vcc     vcco    0
vddl    vddl    0       {vddl}
ven     en_s    0       {vddl}
ren     en_s    en      1k

* ---- bench reference, 10 uA into the pin ----
iref    0       iref    10u
rrefp   iref    0       100meg

* ---- code bits, through a logic cell's output resistance ----
vd4     d4_s    0       {vddl}
vd3     d3_s    0       0
vd2     d2_s    0       0
vd1     d1_s    0       0
vd0     d0_s    0       0
rd4     d4_s    d4      1k
rd3     d3_s    d3      1k
rd2     d2_s    d2      1k
rd1     d1_s    d1      1k
rd0     d0_s    d0      1k

* ---- comparator outputs, light load ----
rcmp    cmp     0       1meg
rrdy    rdy     0       1meg

* ---- RF ports ----
vp1     rf_in   0       dc 0  ac 1  portnum=1  z0=50
vp2     rf_out  0       dc 0  ac 0  portnum=2  z0=50

xdut    rf_in rf_out vcc vcco vddl 0 en iref d0 d1 d2 d3 d4 cmp rdy  pa26

.include codesearch.inc

.control
* ---- S-parameters at the final code, 0.25 GHz grid ----
* The grid holds 26.5 GHz and both band edges.
if search_ok ne 1
  quit
end
sp lin 317 1e9 80e9
.endc

.include twoport.inc

.end
