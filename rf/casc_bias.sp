* ==============================================================================
* casc_bias.sp  cascode base and bias reference voltages
* ==============================================================================

* vcas is two diode drops and vref one below it. The upper diode runs at the
* output cascodes' current density, so vref sits where the replica collector
* must sit to copy the output units' Vce. While en is low the stack is cut
* from vcc and vcas is held at ground, so the cascodes' emitters never charge
* towards vcc and the stage turns on from below when en rises.

.subckt casc_bias vcas vref en vcc gnd

* ---- enable level shift ----
* A ratioed inverter, not a latch: it follows en at any vcc, so a supply that
* rises with en already high finds the stack on.
xmlsn   enx     en      gnd     gnd  sg13_hv_nmos  w=2u    l=1u   ng=1   ; pulls enx low when en is high
xmlsp   enx     gnd     vcc     vcc  sg13_hv_pmos  w=0.5u  l=30u  ng=1   ; 0.3 uA pull-up

* ---- diode stack ----
xmsw    top     enx     vcc     vcc  sg13_hv_pmos  w=40u   l=0.45u ng=4  ; about 170 ohm (80 mV at typ), cuts the stack while disabled
xrs1    top     vcas    gnd  rppd  w=2u  l=12.8u   ; 0.5 mA into the stack
xqu     vcas    vcas    vref    gnd  npn13G2  Nx=8   ; 62.5 uA per Nx, as the output cascodes
xql     vref    vref    sw      gnd  npn13G2  Nx=8
xmen    sw      en      gnd     gnd  sg13_lv_nmos  w=20u  l=0.13u  ng=4   ; 6 mV drop at 0.5 mA
xmhd    vcas    enx     gnd     gnd  sg13_hv_nmos  w=2u    l=0.5u ng=1   ; holds vcas at ground while disabled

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
xw_enx  enx     gnd     cparasitic c=3f
xw_top  top     gnd     cparasitic c=3f

.ends casc_bias
