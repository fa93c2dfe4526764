* ==============================================================================
* comp.sp  current comparator with a half-LSB offset and ready flag
* ==============================================================================

.subckt comp iin iref iu out rdy en vddl gnd

* ---- input and reference mirrors ----
* Both NMOS mirrors are built from one unit at one current density, and both copies
* drain into nodes held at the PMOS diode's voltage, so their drain-voltage errors
* are equal and cancel. Separate cascoded mirrors ran out of headroom at 1.08 V,
* which moved the trip point from 1.2 to 2.5 % over the corners.
xmi1a   iin   iin   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1  ; 40 uA diode, four units
xmi1b   iin   iin   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1
xmi1c   iin   iin   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1
xmi1d   iin   iin   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1
xmi2a   ycmp  iin   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1  ; full copy of iin
xmi2b   ycmp  iin   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1
xmi2c   ycmp  iin   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1
xmi2d   ycmp  iin   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1
xmi3    yrdy  iin   gnd   gnd   sg13_lv_nmos w=1.1u  l=14u   ng=1  ; a sixteenth for the ready flag
xmr1    iref  iref  gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1  ; 10 uA diode, one unit
xmr2a   zref  iref  gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1  ; four times iref
xmr2b   zref  iref  gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1
xmr2c   zref  iref  gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1
xmr2d   zref  iref  gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1

* ---- reference to the decision node ----
* The search keeps the largest code below the trip, so the current lands within one
* LSB under it. The trip sits half an LSB above four times iref at every code: xmlo
* copies a tenth of one DAC unit (the node sees a fifth of the DAC current) into the
* diode. One spare diode finger takes 0.31 % off, about the mean of the trip's remaining
* error over the corners (0.0 % at slow_hot to +0.8 % at fast_cold, at the codes that
* the search ends on, output current against iref, extracted core). A fixed offset
* of 1.25 % put the trip 2.3 % above target at slow_hot and left fast_cold's window
* reaching 1.9 % below it.
xmp1    zref  zref  vddl  vddl  sg13_lv_pmos w=160.5u l=5u    ng=321 ; 320 fingers for 4 x iref, one for the ratio
xmp2    ycmp  zref  vddl  vddl  sg13_lv_pmos w=160u  l=5u    ng=320 ; sources 320/321 of the diode current
xmlo    zref  iu    gnd   gnd   sg13_hv_nmos w=0.8u  l=2u    ng=1   ; a tenth of a DAC unit, half an LSB at the node
xmp3    yrdy  zref  vddl  vddl  sg13_lv_pmos w=2.5u  l=5u    ng=5   ; iref/16 against the sixteenth

* ---- compare output ----
* The resistor holds the decision node near zref, so both mirrors' copies see the
* diode's drain voltage at the trip and the node never slews back from a rail. A
* differential pair then compares the node with zref itself. Its loads are long, so
* the pair balances within a few mV whatever the next stage's threshold.
xrhold  ycmp  zref  gnd         rhigh w=0.5u l=55u                  ; 150 k, 150 mV an LSB
xmdt    dt    zref  vddl  vddl  sg13_lv_pmos w=16u   l=5u    ng=32  ; 4 uA tail, 32 reference fingers
xmd1    c1    ycmp  dt    dt    sg13_lv_pmos w=4u    l=1u    ng=1   ; own well
xmd2    c1n   zref  dt    dt    sg13_lv_pmos w=4u    l=1u    ng=1   ; own well
xml1    c1n   c1n   gnd   gnd   sg13_lv_nmos w=0.5u  l=10u   ng=1
xml2    c1    c1n   gnd   gnd   sg13_lv_nmos w=0.5u  l=10u   ng=1
xmc2p   c2    c1    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmc2n   c2    c1    gnd   gnd   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmc3pa  c3    c2    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmc3pb  c3    en    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmc3na  c3    c2    c3m   gnd   sg13_lv_nmos w=1u    l=0.13u ng=1
xmc3nb  c3m   en    gnd   gnd   sg13_lv_nmos w=1u    l=0.13u ng=1
xmc4p   out   c3    vddl  vddl  sg13_lv_pmos w=2u    l=0.13u ng=1  ; drives the route to the logic
xmc4n   out   c3    gnd   gnd   sg13_lv_nmos w=1u    l=0.13u ng=1

* ---- ready output ----
xmr1p   r1    yrdy  vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmr1n   r1    yrdy  gnd   gnd   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmr3pa  r3    r1    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmr3pb  r3    en    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmr3na  r3    r1    r3m   gnd   sg13_lv_nmos w=1u    l=0.13u ng=1
xmr3nb  r3m   en    gnd   gnd   sg13_lv_nmos w=1u    l=0.13u ng=1
xmr4p   rdy   r3    vddl  vddl  sg13_lv_pmos w=2u    l=0.13u ng=1  ; drives the route to the logic
xmr4n   rdy   r3    gnd   gnd   sg13_lv_nmos w=1u    l=0.13u ng=1

* ---- wire loads ----
xcw1    iin   gnd   cparasitic c=20f                             ; input pin and gate line
xcw2    iref  gnd   cparasitic c=20f                             ; input pin and gate line
xcw3    zref  gnd   cparasitic c=40f                             ; gate line across 678 fingers
xcw4    ycmp  gnd   cparasitic c=5f                              ; decision node, kept short
xcw5    yrdy  gnd   cparasitic c=5f                              ; decision node, kept short
xcw6    out   gnd   cparasitic c=30f                             ; route to the logic
xcw7    rdy   gnd   cparasitic c=30f                             ; route to the logic
xcw8    dt    gnd   cparasitic c=3f                              ; short local net
xcw9    c1n   gnd   cparasitic c=2f                              ; short local net
xcw10   c1    gnd   cparasitic c=3f                              ; short local net
xcw11   c2    gnd   cparasitic c=2f                              ; short local net
xcw12   c3    gnd   cparasitic c=2f                              ; short local net
xcw13   r1    gnd   cparasitic c=2f                              ; short local net
xcw14   r3    gnd   cparasitic c=2f                              ; short local net

.ends comp
