* ==============================================================================
* pa26_open.inc  pa26 blocks as placed at the top, bias loops open
* ==============================================================================

* The instances are those of the top netlist except at the loop-break pairs
* of the driver and the reference, which the product ties closed, and at the
* OTA output. A test holds these lines equal to the top netlist.

.include ../rf/passive/balun_in.sp
.include ../rf/driver.sp
.include ../rf/passive/xfmr_is.sp
.include ../rf/core.sp
.include ../rf/passive/combiner.sp
.include ../rf/casc_bias.sp
.include ../bias/ota.sp
.include ../bias/ref.sp
.include ../bias/dac5.sp
.include ../bias/mirror.sp
.include ../bias/comp.sp

* ---- rf chain, terminated ----
rsrc    rf_in  0     50
xbalun  rf_in drv_inp drv_inn vbd 0                            balun_in
xdrv    drv_inp drv_inn dp dn vcas vbd idrv drv_base vcc 0     driver
xis     dp dn cip cin vcc vbo 0                                xfmr_is
xcore   cip cin oap oan obp obn vbo vbref vcas repc idd icap vcc 0  core
xcomb   oap oan obp obn rf_out vcco 0                          combiner
rload   rf_out 0     50

* ---- bias loop ----
xcasc   vcas vref en vcc 0                                     casc_bias
xota    repc vref ota_o ib_ota en vcc 0                        ota
xref    iu ib_ota en vcc 0 refc ref_gate                       ref

* ---- trim path ----
xdac    idac iu d0 d1 d2 d3 d4 vddl vcc 0                      dac5
xmir    idac iu repc icmp idd icap idrv en vcc 0               mirror
xcomp   icmp iref iu cmp rdy en vddl 0                         comp

* ---- loop breaks ----
* Every break is zero at DC, so each operating point is that of the closed
* loops. The OTA output reaches its break through rota, which the loop bench
* opens to hold vbref.
rota       ota_o     ota_x     1e-3
vinj_ota   ota_y     ota_x     dc 0 ac 0
iinj_ota   0         ota_y     dc 0 ac 0
vload_ota  ota_y     vbref     dc 0

vinj_drv   drv_y     idrv      dc 0 ac 0
iinj_drv   0         drv_y     dc 0 ac 0
vload_drv  drv_y     drv_base  dc 0

vinj_ref   ref_y     refc      dc 0 ac 0
iinj_ref   0         ref_y     dc 0 ac 0
vload_ref  ref_y     ref_gate  dc 0
