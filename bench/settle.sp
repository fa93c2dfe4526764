settle: power-down operating point with en low, ahead of the wake run
* ==============================================================================
* settle.sp  settled power-down state with every supply up
* ==============================================================================

.include ../rf/pa26.sp

* ---- supplies, en low ----
* Leakage alone sets the nodes of a disabled block, over milliseconds at hot
* and far longer at cold, so an enable after an ordinary power-down meets
* the DC state with en low. It is reached by a sweep of ramp from the
* all-zero point, each point starting from the one below it, with vcc or
* vddl and iref leading. Near zero current the HBTs' self-heating stops
* some sweeps at some point, and which one depends on the path and the
* step, so the wake bench sets both and tries the next on a failure.
.param settle_step = 5m
.param vcc_lead    = 2
.param vddl_lead   = 1

vramp   ramp   0     0
bvcc    vcc    0     v = {vdd}*min({vcc_lead}*v(ramp), 1)
vvcco   vcc    vcco  0
bvddl   vddl   0     v = {vddl}*min({vddl_lead}*v(ramp), 1)
ven     en_s   0     0
ren     en_s   en    1k
biref   0      iref  i = 10u*min({vddl_lead}*v(ramp), 1)

* ---- code pins at the reset code, through a logic cell's output resistance ----
bd4     d4_s   0     v = {vddl}*min({vddl_lead}*v(ramp), 1)
vd3     d3_s   0     0
vd2     d2_s   0     0
vd1     d1_s   0     0
vd0     d0_s   0     0
rd4     d4_s   d4    2k
rd3     d3_s   d3    2k
rd2     d2_s   d2    2k
rd1     d1_s   d1    2k
rd0     d0_s   d0    2k

* ---- device, no RF ----
rsrc    rf_in  0     50
xdut    rf_in rf_out vcc vcco vddl 0 en iref d0 d1 d2 d3 d4 cmp rdy pa26
rload   rf_out 0     50

.dc vramp 0 1 {settle_step}

.control
* The same shunt and gmin as the wake run's, so both solve one circuit. With
* vcas held at ground every driver HBT is at zero current while en is low,
* and at the cold crossings every sweep stopped there at the default gmin
* (failures, 2.25); 1e-11 S carries some 10 pA a junction.
option rshunt=1e12
option gmin=1e-11
run
wrnodev settled.ic
.endc

.end
