* ==============================================================================
* casc_bias.sp  cascode base and bias reference voltages
* ==============================================================================

* vcas is two diode drops and vref one below it. The upper diode runs at the
* output cascodes' current density, so vref sits where the replica collector
* must sit to copy the output units' Vce.

.subckt casc_bias vcas vref en vcc gnd

* ---- diode stack ----
xrs1    vcc     vcas    gnd  rppd  w=2u  l=12.8u   ; 0.5 mA into the stack
xqu     vcas    vcas    vref    gnd  npn13G2  Nx=8   ; 62.5 uA per Nx, as the output cascodes
xql     vref    vref    sw      gnd  npn13G2  Nx=8
xmen    sw      en      gnd     gnd  sg13_lv_nmos  w=20u  l=0.13u  ng=4   ; 6 mV drop at 0.5 mA

* ---- vcas decoupling and damping ----
xcv1    vcas    gnd     cap_cmim  w=40u  l=40u     ; 2.4 pF at the node
xrd     vcas    vd      gnd  rppd  w=8u  l=0.5u     ; damps the supply loop resonance
xcv2    vd      gnd     cap_cmim  w=40u  l=40u

* ---- vref filter ----
xcr     vref    gnd     cap_cmim  w=20u  l=20u

* ---- wire loads ----
xw_vcas vcas    gnd     cparasitic c=30f   ; runs to driver and core
xw_vref vref    gnd     cparasitic c=15f   ; runs to the OTA
xw_sw   sw      gnd     cparasitic c=3f
xw_vd   vd      gnd     cparasitic c=3f

.ends casc_bias
