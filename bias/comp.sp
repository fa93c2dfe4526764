* ==============================================================================
* comp.sp  current comparator with half-LSB offset and ready flag
* ==============================================================================

.subckt comp iin iref out rdy en vddl gnd

* ---- copy input ----
* Each input diode sits under a diode-connected cascode, and the copies take their
* cascode gates from the pins, so every copy sees the drain voltage of its diode.
xmi1c   iin   iin   ib1   gnd   sg13_lv_nmos w=16u   l=1u    ng=4  ; stacked cascode diode
xmi1    ib1   ib1   gnd   gnd   sg13_lv_nmos w=18u   l=14u   ng=4  ; 40 uA diode, four copy widths, 6 MHz pole
xmi2    ci2   ib1   gnd   gnd   sg13_lv_nmos w=4.5u  l=14u   ng=1  ; a quarter of iin against iref
xmi2c   ycmp  iin   ci2   gnd   sg13_lv_nmos w=4u    l=1u    ng=1  ; keeps the decision node small
xmi3    ci3   ib1   gnd   gnd   sg13_lv_nmos w=1.1u  l=14u   ng=1  ; a sixteenth for the ready flag
xmi3c   yrdy  iin   ci3   gnd   sg13_lv_nmos w=1u    l=1u    ng=1

* ---- reference ----
xmr1c   iref  iref  rb1   gnd   sg13_lv_nmos w=4u    l=1u    ng=1  ; stacked cascode diode
xmr1    rb1   rb1   gnd   gnd   sg13_lv_nmos w=12u   l=40u   ng=1  ; 10 uA diode, large for matching
xmr2    cr2   rb1   gnd   gnd   sg13_lv_nmos w=12u   l=40u   ng=1
xmr2c   zref  iref  cr2   gnd   sg13_lv_nmos w=4u    l=1u    ng=1
xmp1    zref  zref  vddl  vddl  sg13_lv_pmos w=40u   l=5u    ng=80 ; 80 fingers carry iref
xmp2    ycmp  zref  vddl  vddl  sg13_lv_pmos w=40.5u l=5u    ng=81 ; 81 fingers, half an LSB above iref
xmp3    yrdy  zref  vddl  vddl  sg13_lv_pmos w=2.5u  l=5u    ng=5  ; iref/16 against the quarter copy

* ---- compare output ----
* The first stage runs at the current density of the reference diode, so it trips where
* the 81-finger copy sees the diode's own drain voltage. A diode copy of the stage gives
* that trip voltage (ztrip). The resistor to it carries no current at the trip point but
* holds the decision node near it, so the node never slews back from a rail.
xmxr    ztrip ztrip vddl  vddl  sg13_lv_pmos w=4u    l=2.5u  ng=16 ; 16 first-stage fingers, low impedance
xmxl    ztrip rb1   gnd   gnd   sg13_lv_nmos w=0.3u  l=2u    ng=2  ; two load fingers, about 5 uA
xrhold  ycmp  ztrip gnd         rhigh w=0.5u l=55u                  ; 150 k, 10 ns with the node
xmc1p   c1    ycmp  vddl  vddl  sg13_lv_pmos w=2u    l=2.5u  ng=8  ; eight half-size reference fingers
xmc1n   c1    rb1   gnd   gnd   sg13_lv_nmos w=0.15u l=2u    ng=1  ; about 2.5 uA, short so c1 stays light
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
xcw3    zref  gnd   cparasitic c=20f                             ; gate line across 166 fingers
xcw4    ycmp  gnd   cparasitic c=5f                              ; decision node, kept short
xcw5    yrdy  gnd   cparasitic c=5f                              ; decision node, kept short
xcw6    out   gnd   cparasitic c=30f                             ; route to the logic
xcw7    rdy   gnd   cparasitic c=30f                             ; route to the logic
xcw8    ib1   gnd   cparasitic c=5f                              ; short local net
xcw9    rb1   gnd   cparasitic c=5f                              ; short local net
xcw10   ztrip gnd   cparasitic c=3f                              ; short local net
xcw11   c1    gnd   cparasitic c=3f                              ; short local net
xcw12   c2    gnd   cparasitic c=2f                              ; short local net
xcw13   c3    gnd   cparasitic c=2f                              ; short local net
xcw14   r1    gnd   cparasitic c=2f                              ; short local net
xcw15   r3    gnd   cparasitic c=2f                              ; short local net
xcw16   ci2   gnd   cparasitic c=2f                              ; short local net
xcw17   ci3   gnd   cparasitic c=2f                              ; short local net
xcw18   cr2   gnd   cparasitic c=2f                              ; short local net

.ends comp
