* ==============================================================================
* ota.sp  degenerated one-stage bias-loop OTA
* ==============================================================================

.subckt ota inp inn out ib en vcc gnd

* ---- enable level shift ----
xmlsn   enx   en    gnd   gnd   sg13_hv_nmos w=2u    l=1u    ng=1  ; pulls enx low when en is high
xmlsp   enx   gnd   vcc   vcc   sg13_hv_pmos w=0.5u  l=30u   ng=1  ; 0.3 uA pull-up
xmoff   out   enx   gnd   gnd   sg13_hv_nmos w=2u    l=0.5u  ng=1  ; holds vbref low when disabled

* While disabled the tails' subthreshold current would charge vo and its
* 20 pF towards vcc, and an enable from there drives the output pairs at
* several times their current until the OTA slews vo back down. vo is held
* at ground instead, so the loop always starts from below.
xmhold  vo    enx   gnd   gnd   sg13_hv_nmos w=1u    l=0.5u  ng=1  ; 3.2 k at most, drains 20 pF within 1 us

* ---- bias currents ----
xmtb    ib    ib    gnd   gnd   sg13_hv_nmos w=4u    l=4u    ng=1  ; 10 uA bias diode
xmtp    pb    ib    gnd   gnd   sg13_hv_nmos w=4u    l=4u    ng=1  ; 10 uA into the PMOS diode
xmpb    pb    pb    vcc   vcc   sg13_hv_pmos w=16u   l=4u    ng=4  ; 10 uA PMOS bias diode
xmt1    s1    pb    vcc   vcc   sg13_hv_pmos w=64u   l=4u    ng=16 ; 40 uA a side, long for a small offset
xmt2    s2    pb    vcc   vcc   sg13_hv_pmos w=64u   l=4u    ng=16 ; 40 uA a side, long for a small offset

* ---- input pair ----
* vref sits one Vbe above ground, which suits a PMOS pair. The resistor between the
* sources sets gm near 2.7 uS and carries no DC current, because the stage drives only
* the gate of the output follower. The diode-connected devices across it conduct only
* for large errors, so start-up still slews with most of the tail current. They see at
* most 0.7 V, so thin-oxide devices are safe.
xm1     d1    inp   s1    s1    sg13_hv_pmos w=40u   l=2u    ng=4  ; own well, no body effect
xm2     vo    inn   s2    s2    sg13_hv_pmos w=40u   l=2u    ng=4  ; own well, no body effect
xrdeg   s1    s2    gnd         rhigh w=1u   l=255u                 ; 350 k degeneration
xmsl1   s2    s2    s1    s1    sg13_lv_pmos w=10u   l=0.5u  ng=1  ; own well, bypasses the resistor beyond 0.4 V
xmsl2   s1    s1    s2    s2    sg13_lv_pmos w=10u   l=0.5u  ng=1  ; own well, bypasses the resistor beyond 0.4 V

* ---- mirror load ----
xm3     d1    d1    gnd   gnd   sg13_hv_nmos w=16u   l=4u    ng=4  ; 40 uA diode
xm4     vo    d1    gnd   gnd   sg13_hv_nmos w=16u   l=4u    ng=4

* ---- compensation ----
xrz     vo    cz    gnd         rppd  w=1u   l=15u                  ; 4 k, zero near 2 MHz
xcc     cz    gnd               cap_cmim w=115u l=115u              ; 20 pF dominant pole

* ---- output follower ----
* The follower lifts vo by one PMOS Vsg and supplies the bias follower's base current,
* so that no DC current has to flow through the degenerated pair.
xmbs    out   pb    vcc   vcc   sg13_hv_pmos w=32u   l=4u    ng=8  ; 20 uA, vbref reaches vcc - 0.2 V
xmbuf   gnd   vo    out   out   sg13_hv_pmos w=20u   l=1u    ng=2  ; own well, low output impedance

* ---- wire loads ----
xcw1    out   gnd   cparasitic c=40f                             ; route to the bias follower
xcw2    d1    gnd   cparasitic c=10f                             ; mirror gate line
xcw3    s1    gnd   cparasitic c=5f                              ; short local net
xcw4    s2    gnd   cparasitic c=5f                              ; short local net
xcw5    ib    gnd   cparasitic c=10f                             ; short local net
xcw6    enx   gnd   cparasitic c=3f                              ; short local net
xcw7    vo    gnd   cparasitic c=5f                              ; short local net
xcw8    pb    gnd   cparasitic c=10f                             ; bias line
xcw9    inp   gnd   cparasitic c=20f                             ; route from the replica
xcw10   inn   gnd   cparasitic c=20f                             ; route from the reference
xcw11   cz    gnd   cparasitic c=5f                              ; short local net

.ends ota
