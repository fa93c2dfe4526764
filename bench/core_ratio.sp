core_ratio: collector current of the output pairs against the replica at the trimmed bias
* ==============================================================================
* core_ratio.sp  pairs-to-replica current ratio of the core alone
* ==============================================================================

.include ../rf/core.sp
.include ../rf/casc_bias.sp

.param i_replica = 4m       ; replica share of the 8.0 mA target
.param i_det     = 25u     ; detector bias diode, mirror output at the target
.param i_cap     = 400u     ; detector collectors, mirror output at the target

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
iidd    vcc     idd     {i_det}

* The detector collectors draw less than the mirror's 400 uA at rest, so the
* mirror output leaves saturation. The source fades out within 0.2 V of vcc
* as the PMOS does, since a stiff source would push icap far above vcc.
bicap   vcc     icap    i = {i_cap} * tanh(max(v(vcc) - v(icap), 0) / 0.2)

* ---- DC paths of the transformers: bases from vbo, outputs from vcc ----
vinp    vbo     inp     0
vinn    vbo     inn     0
voap    vcc     oap     0
voan    vcc     oan     0
vobp    vcc     obp     0
vobn    vcc     obn     0

xdut    inp inn oap oan obp obn vbo vbref vcas repc idd icap vcc 0  core


.control
* 64 output units of Nx=1 over 32 replica units of Nx=1
let ratio_design  = 64 / 32

op
let i_pairs       = i(voap) + i(voan) + i(vobp) + i(vobn)
let i_rep         = i(vrepc)
let ratio         = i_pairs / i_rep
let ratio_err_pct = 100 * (ratio / ratio_design - 1)
let iq_pairs_ma   = 1000 * i_pairs
let irep_ma       = 1000 * i_rep
let vicap         = v(icap)
print ratio_err_pct ratio iq_pairs_ma irep_ma vicap
quit
.endc

.end
