margin_loop: three-pole loop of known gain, broken between finite impedances
* ==============================================================================
* margin_loop.sp  loop of known phase margin for the double injection
* ==============================================================================

* T(s) = a0 rl/(rs + rl) / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), negative feedback.
* The driving side has the output resistance rs and the driven side the load rl.

.param a0 = 1000  f1 = 1e4  f2 = 1e6  f3 = 1e9  rs = 10k  rl = 10k

* ---- forward path, one pole a stage ----
g1      0       n1      case_y  0  1m
r1      n1      0       1k
c1      n1      0       {1/(6.283185307179586*f1*1k)}
e2      n2a     0       n1  0  1
r2      n2a     n2      1k
c2      n2      0       {1/(6.283185307179586*f2*1k)}
e3      n3a     0       n2  0  1
r3      n3a     n3      1k
c3      n3      0       {1/(6.283185307179586*f3*1k)}
e4      n4      0       n3  0  {-a0}
rsrc    n4      case_x  {rs}

* ---- break ----
vinj_case   case_y  case_x  dc 0 ac 0
iinj_case   0       case_y  dc 0 ac 0
vload_case  case_y  load    dc 0
rload       load    0       {rl}

.control
set loop = case
set loop_from = case_x
let loop_fstart = 1e3
let loop_fstop = 1e9
.endc

.include ../../bench/margin.inc

.end
