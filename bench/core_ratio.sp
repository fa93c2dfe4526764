core_ratio: collector current of the output pairs against the replica at the trimmed bias
* ==============================================================================
* core_ratio.sp  pairs-to-replica current ratio of the core alone
* ==============================================================================

.include ../rf/core.sp
.include ../rf/casc_bias.sp

.param i_replica = 1m       ; replica share of the 8.0 mA target

* ---- supplies ----
vvcc    vcc     0       {vdd}
vvddl   en      0       {vddl}

* ---- cascode base and replica reference, the product's own block ----
xcasc   vcas vref en vcc 0                                          casc_bias

* ---- bench instruments in place of the mirror, OTA and reference ----
* The replica collector is held at vref, and a 100 kohm transresistance in
* place of the OTA drives vbref until the replica carries its target. Its
* output is held between 1.2 and 2.4 V, since an unbounded drive starts the
* op at tens of volts and the self-heating nodes then never converge.
erepc   repc_s  0       vref    0       1
vrepc   repc_s  repc    0
bota    vbref   0       v = 1.8 + 0.6 * tanh(1e5 * ({i_replica} - i(vrepc)) / 0.6)
iidet   idet    0       20u

* ---- DC paths of the transformers: driver collectors, bases, outputs ----
vdp     vcc     dp      0
vdn     vcc     dn      0
vinp    vbo     inp     0
vinn    vbo     inn     0
voap    vcc     oap     0
voan    vcc     oan     0
vobp    vcc     obp     0
vobn    vcc     obn     0

xdut    inp inn dp dn oap oan obp obn vbo vbd vbref vcas idet repc vcc 0  core


.control
* 32 output units of Nx=4 over 16 replica units of Nx=1
let ratio_design  = 8

op
let i_pairs       = i(voap) + i(voan) + i(vobp) + i(vobn)
let i_rep         = i(vrepc)
let ratio         = i_pairs / i_rep
let ratio_err_pct = 100 * (ratio / ratio_design - 1)
let iq_pairs_ma   = 1000 * i_pairs
let irep_ma       = 1000 * i_rep
print ratio_err_pct ratio iq_pairs_ma irep_ma
quit
.endc

.end
