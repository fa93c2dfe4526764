* ==============================================================================
* mirror.sp  cascoded PMOS mirror to replica and comparator
* ==============================================================================

.subckt mirror in iu rep cmp det cap drv en vcc gnd

* ---- input, low-voltage cascode ----
* The DAC current through the resistor sets the cascode gate 0.45 V below the mirror gate.
xmin    sin   gate  vcc   vcc   sg13_hv_pmos w=480u  l=2.4u  ng=40  ; 200 uA at code 16, 5 uA a finger
xcin    gate  in    sin   vcc   sg13_hv_pmos w=160u  l=1u    ng=40  ; input cascode
xrcas   gate  in    gnd         rppd  w=2u   l=17u                  ; 2.25 k, 0.45 V at 200 uA

* ---- replica and bias outputs ----
* The big outputs hang off the mirror gate through a resistor. They carry no DC
* gate current, but they keep about 50 pF of gate off the node that the
* comparator copy follows during the search.
xrgate  gate  grep  gnd         rppd  w=2u   l=6u                   ; 800 ohm, 40 ns with the gate
xmrep   srep  grep  vcc   vcc   sg13_hv_pmos w=9600u l=2.4u  ng=800 ; 4 mA replica current, k = 20
xcrep   rep   in    srep  vcc   sg13_hv_pmos w=3200u l=1u    ng=800 ; keeps repc off the ratio
xcrp    rep   gnd               cap_cmim w=115u l=115u              ; 20 pF, slows the replica node for the loop
xmdet   det   grep  vcc   vcc   sg13_hv_pmos w=60u   l=2.4u  ng=5   ; 25 uA, detector bias diode
xmcap   cap   grep  vcc   vcc   sg13_hv_pmos w=960u  l=2.4u  ng=80  ; 400 uA, detector collectors, sets the boost cap
xmdrv   sdrv  grep  vcc   vcc   sg13_hv_pmos w=1200u l=2.4u  ng=100 ; 500 uA, driver replica
xcdrv   drv   in    sdrv  vcc   sg13_hv_pmos w=400u  l=1u    ng=100

* ---- comparator output ----
xmcmp   scmp  gate  vcc   vcc   sg13_hv_pmos w=96u   l=2.4u  ng=8   ; 230 um2 copy, 40 uA at target
xccmp   dcmp  in    scmp  vcc   sg13_hv_pmos w=32u   l=1u    ng=8   ; comparator cascode
xmpass  cmp   hokb  dcmp  vcc   sg13_hv_pmos w=4u    l=0.5u  ng=1   ; passes the copy only with headroom

* ---- headroom sense ----
* The copy is blocked until the replica has pulled repc a PMOS threshold below vcc, which
* happens only once the loop regulates with the mirror saturated.
xmsen   hraw  rep   vcc   vcc   sg13_hv_pmos w=1u    l=2u    ng=1   ; turns on near 0.85 V of headroom
xmsnk   hraw  en    gnd   gnd   sg13_hv_nmos w=0.5u  l=20u   ng=1   ; 0.4 uA sink while enabled
xmh1p   hb    hraw  vcc   vcc   sg13_hv_pmos w=1u    l=0.5u  ng=1
xmh1n   hb    hraw  gnd   gnd   sg13_hv_nmos w=1u    l=0.5u  ng=1

* ---- supply canary ----
* The loop can regulate from about 1.7 V, where the reference current is still 2 to 4 %
* short of its value at the supply. The canary stacks the reference core's PMOS diode and
* Vbe over a margin resistor and passes the copy only above 1.76 V (fast_hot) to 2.08 V
* (slow_cold), 0.20 V or more below the lowest supply. Its sinks copy the DAC's LSB
* reference (iu), so the threshold is the same at every code, and its margin resistor
* is split like the reference's, so the margin drop is a fixed share of a Vbe at every
* corner. Sinks gated by en alone moved the threshold from 1.5 to 2.7 V with the MOS
* corner, vddl and rhigh; sinks that copied the coded DAC current raised it 0.13 V from
* code 16 to 31, so a slow supply restarted the search.
xmkp    k1    k1    vcc   vcc   sg13_hv_pmos w=4u    l=3u    ng=1   ; reference diode stand-in
xqk     k1    k1    k2    gnd   npn13G2 Nx=1                        ; reference Vbe stand-in
xrkp    k2    km    gnd         rppd  w=1u   l=102u                 ; 27 k margin
xrkh    km    k3    gnd         rhigh w=1u   l=19.8u                ; 27 k margin
xmks1   k3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1   ; one DAC unit, one LSB into the stack
xmkc    k4    k1    vcc   vcc   sg13_hv_pmos w=4u    l=3u    ng=1   ; copies the stack current
xmks2   k4    iu    gnd   gnd   sg13_hv_nmos w=4u    l=2u    ng=1   ; half an LSB
xmkl    k4    en    gnd   gnd   sg13_hv_nmos w=0.5u  l=40u   ng=1   ; holds k4 low before the reference conducts
xmk1p   kb    k4    vcc   vcc   sg13_hv_pmos w=1u    l=0.5u  ng=1
xmk1n   kb    k4    gnd   gnd   sg13_hv_nmos w=1u    l=0.5u  ng=1

* ---- pass gate drive ----
xmnrpa  hok   hb    nrm   vcc   sg13_hv_pmos w=2u    l=0.5u  ng=1   ; hok = headroom and supply
xmnrpb  nrm   kb    vcc   vcc   sg13_hv_pmos w=2u    l=0.5u  ng=1
xmnrna  hok   hb    gnd   gnd   sg13_hv_nmos w=1u    l=0.5u  ng=1
xmnrnb  hok   kb    gnd   gnd   sg13_hv_nmos w=1u    l=0.5u  ng=1
xmpgp   hokb  hok   vcc   vcc   sg13_hv_pmos w=1u    l=0.5u  ng=1   ; PMOS pass gate, full drive at a low vcc
xmpgn   hokb  hok   gnd   gnd   sg13_hv_nmos w=1u    l=0.5u  ng=1

* ---- wire loads ----
xcw1    gate  gnd   cparasitic c=30f                             ; gate line across 48 fingers
xcw2    in    gnd   cparasitic c=100f                            ; cascode gates and DAC route
xcw3    rep   gnd   cparasitic c=80f                             ; route to the replica
xcw4    cmp   gnd   cparasitic c=40f                             ; route to the comparator
xcw5    srep  gnd   cparasitic c=50f                             ; wide internal node
xcw6    sin   gnd   cparasitic c=30f                             ; wide internal node
xcw7    scmp  gnd   cparasitic c=3f                              ; short local net
xcw8    dcmp  gnd   cparasitic c=3f                              ; short local net
xcw9    hraw  gnd   cparasitic c=3f                              ; short local net
xcw10   hok   gnd   cparasitic c=3f                              ; short local net
xcw11   grep  gnd   cparasitic c=250f                            ; gate line across 985 fingers
xcw12   hb    gnd   cparasitic c=2f                              ; short local net
xcw13   k1    gnd   cparasitic c=3f                              ; short local net
xcw14   k2    gnd   cparasitic c=3f                              ; short local net
xcw15   k3    gnd   cparasitic c=3f                              ; short local net
xcw16   k4    gnd   cparasitic c=3f                              ; short local net
xcw17   kb    gnd   cparasitic c=2f                              ; short local net
xcw25   km    gnd   cparasitic c=3f                              ; short local net
xcw18   nrm   gnd   cparasitic c=2f                              ; short local net
xcw19   hokb  gnd   cparasitic c=3f                              ; short local net
xcw20   det   gnd   cparasitic c=40f                             ; route to the core
xcw21   cap   gnd   cparasitic c=40f                             ; route to the core
xcw22   drv   gnd   cparasitic c=40f                             ; route to the driver
xcw23   sdrv  gnd   cparasitic c=20f                             ; wide internal node

.ends mirror
