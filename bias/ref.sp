* ==============================================================================
* ref.sp  untrimmed Vbe/R currents for the DAC and the OTA
* ==============================================================================

.subckt ref iu ib en vcc gnd core fol

* ---- enable level shift ----
xmlsn   enx   en    gnd   gnd   sg13_hv_nmos w=2u    l=1u    ng=1  ; pulls enx low when en is high
xmlsp   enx   gnd   vcc   vcc   sg13_hv_pmos w=0.5u  l=30u   ng=1  ; 0.3 uA pull-up
xmivn   ens   enx   gnd   gnd   sg13_hv_nmos w=1u    l=0.5u  ng=1
xmivp   ens   enx   vcc   vcc   sg13_hv_pmos w=2u    l=0.5u  ng=1

* ---- Vbe/R core ----
* The top level ties fol to core; the loop bench opens the core loop there.
xq1     core  base  gnd   gnd   npn13G2 Nx=1                        ; 10 uA, well below peak fT
xmfol   pg    fol   base  gnd   sg13_hv_nmos w=20u   l=1u    ng=2  ; drives the Vbe across the resistor, small Vdsat
xrpd    base  rmid  gnd         rppd  w=1u   l=140u                 ; 37 k, half of the Vbe resistor
xrhi    rmid  gnd   gnd         rhigh w=1u   l=28u                  ; 38 k, its negative TC offsets the Vbe's
xmp1    pg    pg    vcc   vcc   sg13_hv_pmos w=64u   l=2u    ng=16 ; 10 uA diode, low Vsg so the core runs from 2 V at slow_cold
xmp2    core  pg    vcc   vcc   sg13_hv_pmos w=64u   l=2u    ng=16 ; feeds Q1 the same 10 uA
xcc     core  gnd               cap_cmim w=8u l=8u                  ; 0.1 pF, damps the core loop

* A small trickle into the collector node leaves no zero-current state.
xmst    core  enx   vcc   vcc   sg13_hv_pmos w=0.5u  l=4u    ng=1  ; 3 uA start-up trickle while enabled
xmoff   pg    ens   vcc   vcc   sg13_hv_pmos w=2u    l=0.5u  ng=1  ; holds the mirror off when disabled

* ---- outputs ----
xmiu    iu    pg    vcc   vcc   sg13_hv_pmos w=70u   l=2u    ng=16 ; 10.9 uA, twice the DAC LSB, centres code 16
xmib    ib    pg    vcc   vcc   sg13_hv_pmos w=64u   l=2u    ng=16 ; 10 uA OTA bias

* ---- wire loads ----
xcw1    pg    gnd   cparasitic c=80f                             ; 150 um of gate line
xcw2    core  gnd   cparasitic c=5f                              ; short local net
xcw4    iu    gnd   cparasitic c=15f                             ; route to the DAC
xcw5    ib    gnd   cparasitic c=15f                             ; route to the OTA
xcw7    enx   gnd   cparasitic c=3f                              ; short local net
xcw8    ens   gnd   cparasitic c=3f                              ; short local net
xcw9    base  gnd   cparasitic c=5f                              ; resistor head
xcw10   rmid  gnd   cparasitic c=5f                              ; resistor joint

.ends ref
