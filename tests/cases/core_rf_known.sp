core_rf_known: RC gains and a two-tank reverse transfer of known value
* ==============================================================================
* core_rf_known.sp  sweeps of known transfer in the core_rf file format
* ==============================================================================

* Forward:  out_a / base_diff = 1 / (1 + jw ra ca)
*           out_b / base_diff = kb / (1 + jw rb cb)
* Reverse:  base_diff / out_a = gm (Z1 + Z2), Z = R || L || C of each tank

.param ra = 100   ca = 60.06f
.param rb = 100   cb = 104.0f   kb = 4
.param gm = 1m
.param r1 = 100   l1 = 0.6366n  c1 = 1.5915p
.param r2 = 50    l2 = 39.79p   c2 = 0.3979p

* ---- differential source ----
vsp     sp      0       dc 0  ac 1 0
vsn     sn      0       dc 0  ac 1 180
rsp     sp      inp     50
rsn     sn      inn     50

* ---- pair A, RC low-pass ----
rap     inp     oap     {ra}
cap     oap     0       {ca}
ran     inn     oan     {ra}
can     oan     0       {ca}

* ---- pair B, gain then RC low-pass ----
ebp     bp      0       inp     0       {kb}
ebn     bn      0       inn     0       {kb}
rbp     bp      obp     {rb}
cbp     obp     0       {cb}
rbn     bn      obn     {rb}
cbn     obn     0       {cb}

* ---- reverse, output drive through 150 ohm a side ----
vlap    lap     0       dc 0  ac 1 0
vlan    lan     0       dc 0  ac 1 180
rlap    lap     rop     150
rlan    lan     ron     150
rrop    rop     0       150
rron    ron     0       150

* ---- reverse, current into two tanks in series ----
grp     0       rip     rop     0       {gm}
r1p     rip     mip     {r1}
l1p     rip     mip     {l1}
c1p     rip     mip     {c1}
r2p     mip     0       {r2}
l2p     mip     0       {l2}
c2p     mip     0       {c2}
grn     0       rin     ron     0       {gm}
r1n     rin     min     {r1}
l1n     rin     min     {l1}
c1n     rin     min     {c1}
r2n     min     0       {r2}
l2n     min     0       {l2}
c2n     min     0       {c2}

.control
set wr_singlescale
set wr_vecnames

ac dec 50 0.9621568451407686e9 80.02872059065343e9

let base_diff = v(inp) - v(inn)
let out_a     = v(oap) - v(oan)
let out_b     = v(obp) - v(obn)
wrdata core_rf_forward.dat base_diff out_a out_b

let base_diff = v(rip) - v(rin)
let out_a     = v(rop) - v(ron)
wrdata core_rf_reverse.dat base_diff out_a
quit
.endc

.end
