stability: driver bias, reference core and detector sink loops
* ==============================================================================
* stability.sp  margins and impedance of the local bias loops
* ==============================================================================

.include pa26_open.inc

* Some codes fail every op homotopy at slow_hot without a 1 Tohm shunt on
* each node.
.option rshunt=1e12 noopiter

* The loops run at code 31, as in the loop bench, because a search would take
* the bench past its CPU budget. The reference loop does not depend on the
* code, and the driver's margin moves by a few degrees between codes 16 and 31.
.param code = 31

* ---- supplies and reference ----
vvcc    vcc    0     {vdd}
vvcco   vcc    vcco  0
vvddl   vddl   0     {vddl}
ven     en_s   0     {vddl}
ren     en_s   en    1k
iiref   0      iref  10u
rrefp   iref   0     100meg

* ---- code bits, through a logic cell's output resistance ----
vd4     d4_s   0     {floor(code/16)*vddl}
vd3     d3_s   0     {(floor(code/8) - 2*floor(code/16))*vddl}
vd2     d2_s   0     {(floor(code/4) - 2*floor(code/8))*vddl}
vd1     d1_s   0     {(floor(code/2) - 2*floor(code/4))*vddl}
vd0     d0_s   0     {(code - 2*floor(code/2))*vddl}
rd4     d4_s   d4    2k
rd3     d3_s   d3    2k
rd2     d2_s   d2    2k
rd1     d1_s   d1    2k
rd0     d0_s   d0    2k

* ---- comparator outputs, light load ----
rcmp    cmp    0     1meg
rrdy    rdy    0     1meg

* ---- impedance probe ----
iz_vbo   0        vbo       dc 0 ac 0

.control
* ---- isothermal ----
* The loops are linearized without self-heating, whose small-signal stamp in
* ngspice 45 has the wrong sign below about 30 MHz.
alterparam npn13G2 selft=0
reset

* ---- driver bias loop ----
set loop = drv
set loop_from = idrv
let loop_fstart = 1e4
let loop_fstop = 2e11
.endc

.include margin.inc

.control
* ---- reference core loop ----
set loop = ref
set loop_from = refc
let loop_fstart = 1e3
let loop_fstop = 1e10
.endc

.include margin.inc

.control
* ---- detector sink loop, closed ----
* The core is drawn, so the sink loop can't be opened. It closes through
* vbo, where an under-damped pole pair would show as peaking of the
* impedance and as a negative real part.
set zloop = vbo
set znode = vbo
let zfstart = 1e6
let zfstop = 2e10
.endc

.include zpeak.inc

.control
quit
.endc

.end
