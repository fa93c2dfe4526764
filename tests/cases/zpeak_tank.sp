zpeak_tank: tank of known impedance for the peaking figures
* ==============================================================================
* zpeak_tank.sp  known impedance for the closed-loop impedance figures
* ==============================================================================

* Z = r0 || (rl + jwL) || 1/(jwC) || -1/gneg at the node tank.

.param r0 = 1k  rl = 10  lt = 1n  ct = 1p  gneg = 0

r0      tank    0       {r0}
rl      tank    nl      {rl}
lt      nl      0       {lt}
ct      tank    0       {ct}
gneg    tank    0       tank  0  {gneg}

iz_case 0       tank    dc 0 ac 0

.control
set zloop = case
set znode = tank
let zfstart = 1e6
let zfstop = 1e11
op
.endc

.include ../../bench/zpeak.inc

.end
