core_rf: forward gain and reverse isolation of the output pairs at the trimmed bias
* ==============================================================================
* core_rf.sp  small-signal gain and reverse isolation of the core
* ==============================================================================

.include ../rf/core.sp
.include ../rf/casc_bias.sp

.param i_replica = 4m
.param i_det     = 25u
.param i_cap     = 400u

* ---- supplies ----
vvcc    vcc     0       {vdd}
vvddl   en      0       {vddl}

* ---- cascode base and replica reference ----
xcasc   vcas vref en vcc 0                                          casc_bias

* ---- bias instruments of core_ratio ----
erepc   repc_s  0       vref    0       1
vrepc   repc_s  repc    0
bota    vbref   0       v = 1.8 + 0.6 * tanh(1e5 * ({i_replica} - i(vrepc)) / 0.6)
iidd    vcc     idd     {i_det}
bicap   vcc     icap    i = {i_cap} * tanh(max(v(vcc) - v(icap), 0) / 0.2)

* ---- input, 100 ohm differential source ----
vsp     sp      0       dc 0  ac 1 0
vsn     sn      0       dc 0  ac 1 180
rsp     sp      sp_r    50
rsn     sn      sn_r    50
cbp     sp_r    inp     100p
cbn     sn_r    inn     100p

* ---- base bias tees from vbo ----
lbp     vbo     inp     1u
lbn     vbo     inn     1u

* ---- output feeds from vcc ----
voap    vcc     oap_f   0
voan    vcc     oan_f   0
vobp    vcc     obp_f   0
vobn    vcc     obn_f   0
loap    oap_f   oap     1u
loan    oan_f   oan     1u
lobp    obp_f   obp     1u
lobn    obn_f   obn     1u

* ---- 150 ohm loads a side ----
* The pair A loads end in sources, which drive its outputs for the reverse
* sweep and are at AC ground otherwise.
coap    oap     oap_l   100p
coan    oan     oan_l   100p
cobp    obp     obp_l   100p
cobn    obn     obn_l   100p
rlap    oap_l   lap     150
rlan    oan_l   lan     150
rlbp    obp_l   0       150
rlbn    obn_l   0       150
vlap    lap     0       dc 0  ac 0 0
vlan    lan     0       dc 0  ac 0 180

xdut    inp inn oap oan obp obn vbo vbref vcas repc idd icap vcc 0  core


.control
set wr_singlescale
set wr_vecnames

* ---- bias ----
op
let iq_pairs_ma = 1000 * (i(voap) + i(voan) + i(vobp) + i(vobn))
let irep_ma     = 1000 * i(vrepc)
print iq_pairs_ma irep_ma

* ---- forward, 50 points a decade ----
* The start and stop put 26.5 GHz on the 73rd point, since no log sweep from
* 1 GHz lands on it.
ac dec 50 0.9621568451407686e9 80.02872059065343e9
let base_diff = v(inp) - v(inn)
let out_a     = v(oap) - v(oan)
let out_b     = v(obp) - v(obn)
wrdata core_rf_forward.dat base_diff out_a out_b

* ---- reverse, pair A outputs driven through their loads ----
alter @vsp[acmag]  = 0
alter @vsn[acmag]  = 0
alter @vlap[acmag] = 1
alter @vlan[acmag] = 1
ac dec 50 0.9621568451407686e9 80.02872059065343e9
let base_diff = v(inp) - v(inn)
let out_a     = v(oap) - v(oan)
wrdata core_rf_reverse.dat base_diff out_a
quit
.endc

.end
