* ==============================================================================
* pa26.sp  pa26 top level, RF chain with its bias and trim
* ==============================================================================

.subckt pa26 rf_in rf_out vcc vcco vddl gnd en iref d0 d1 d2 d3 d4 cmp rdy

* rf chain
xbalun  rf_in drv_inp drv_inn vbd gnd                          balun_in
xdrv    drv_inp drv_inn dp dn vcas vbd idrv idrv vcc gnd       driver
xis     dp dn cip cin vcc vbo gnd                              xfmr_is
xcore   cip cin oap oan obp obn vbo vbref vcas repc idd icap vcc gnd  core
xcomb   oap oan obp obn rf_out vcco gnd                        combiner

* bias loop
xcasc   vcas vref en vcc gnd                                   casc_bias
xota    repc vref vbref ib_ota en vcc gnd                      ota
xref    iu ib_ota en vcc gnd refc refc                         ref

* quiescent current trim
xdac    idac iu d0 d1 d2 d3 d4 vddl vcc gnd                    dac5
xmir    idac iu repc icmp idd icap idrv en vcc gnd             mirror
xcomp   icmp iref iu cmp rdy en vddl gnd                       comp

.ends pa26
