* ==============================================================================
* core.sp  output pairs, replica, detector and bias follower
* ==============================================================================

.subckt core inp inn dp dn oap oan obp obn vbo vbd vbref vcas idet repc vcc gnd

.param cn_w   = 4.6u    ; neutralization, 32 fF, about Cbc
.param cd1_w  = 12u     ; detector divider, top
.param cd2_w  = 3u      ; detector divider, bottom
.param roff_l = 0.5u    ; R_off 165 ohm, detector near conduction
.param riso_l = 1.3u    ; R_iso unit length
.param rx_l   = 18u     ; detector diode feed, 150 uA

* ---- output pairs, common-emitter units ----
xqo1     ma_p    inp     ta      gnd  npn13G2  Nx=4   ; 0.25 mA quiescent, 3 mA peak
xqo2     ma_p    inp     ta      gnd  npn13G2  Nx=4
xqo3     ma_p    inp     ta      gnd  npn13G2  Nx=4
xqo4     ma_p    inp     ta      gnd  npn13G2  Nx=4
xqo5     ma_p    inp     ta      gnd  npn13G2  Nx=4
xqo6     ma_p    inp     ta      gnd  npn13G2  Nx=4
xqo7     ma_p    inp     ta      gnd  npn13G2  Nx=4
xqo8     ma_p    inp     ta      gnd  npn13G2  Nx=4
xqo9     ma_n    inn     ta      gnd  npn13G2  Nx=4   ; 0.25 mA quiescent, 3 mA peak
xqo10    ma_n    inn     ta      gnd  npn13G2  Nx=4
xqo11    ma_n    inn     ta      gnd  npn13G2  Nx=4
xqo12    ma_n    inn     ta      gnd  npn13G2  Nx=4
xqo13    ma_n    inn     ta      gnd  npn13G2  Nx=4
xqo14    ma_n    inn     ta      gnd  npn13G2  Nx=4
xqo15    ma_n    inn     ta      gnd  npn13G2  Nx=4
xqo16    ma_n    inn     ta      gnd  npn13G2  Nx=4
xqo17    mb_p    inp     tb      gnd  npn13G2  Nx=4   ; 0.25 mA quiescent, 3 mA peak
xqo18    mb_p    inp     tb      gnd  npn13G2  Nx=4
xqo19    mb_p    inp     tb      gnd  npn13G2  Nx=4
xqo20    mb_p    inp     tb      gnd  npn13G2  Nx=4
xqo21    mb_p    inp     tb      gnd  npn13G2  Nx=4
xqo22    mb_p    inp     tb      gnd  npn13G2  Nx=4
xqo23    mb_p    inp     tb      gnd  npn13G2  Nx=4
xqo24    mb_p    inp     tb      gnd  npn13G2  Nx=4
xqo25    mb_n    inn     tb      gnd  npn13G2  Nx=4   ; 0.25 mA quiescent, 3 mA peak
xqo26    mb_n    inn     tb      gnd  npn13G2  Nx=4
xqo27    mb_n    inn     tb      gnd  npn13G2  Nx=4
xqo28    mb_n    inn     tb      gnd  npn13G2  Nx=4
xqo29    mb_n    inn     tb      gnd  npn13G2  Nx=4
xqo30    mb_n    inn     tb      gnd  npn13G2  Nx=4
xqo31    mb_n    inn     tb      gnd  npn13G2  Nx=4
xqo32    mb_n    inn     tb      gnd  npn13G2  Nx=4

* ---- output pairs, cascode devices ----
xqc1     oap     vcas    ma_p    gnd  npn13G2  Nx=8   ; same area as the units below
xqc2     oap     vcas    ma_p    gnd  npn13G2  Nx=8
xqc3     oap     vcas    ma_p    gnd  npn13G2  Nx=8
xqc4     oap     vcas    ma_p    gnd  npn13G2  Nx=8
xqc5     oan     vcas    ma_n    gnd  npn13G2  Nx=8   ; same area as the units below
xqc6     oan     vcas    ma_n    gnd  npn13G2  Nx=8
xqc7     oan     vcas    ma_n    gnd  npn13G2  Nx=8
xqc8     oan     vcas    ma_n    gnd  npn13G2  Nx=8
xqc9     obp     vcas    mb_p    gnd  npn13G2  Nx=8   ; same area as the units below
xqc10    obp     vcas    mb_p    gnd  npn13G2  Nx=8
xqc11    obp     vcas    mb_p    gnd  npn13G2  Nx=8
xqc12    obp     vcas    mb_p    gnd  npn13G2  Nx=8
xqc13    obn     vcas    mb_n    gnd  npn13G2  Nx=8   ; same area as the units below
xqc14    obn     vcas    mb_n    gnd  npn13G2  Nx=8
xqc15    obn     vcas    mb_n    gnd  npn13G2  Nx=8
xqc16    obn     vcas    mb_n    gnd  npn13G2  Nx=8

* ---- neutralization, base to opposite collector ----
xcna1   inp     ma_n    cap_cmim  w=cn_w  l=cn_w   ; about Cbc of eight units
xcna2   inn     ma_p    cap_cmim  w=cn_w  l=cn_w
xcnb1   inp     mb_n    cap_cmim  w=cn_w  l=cn_w
xcnb2   inn     mb_p    cap_cmim  w=cn_w  l=cn_w

* ---- tails, equal rppd units ----
xrta1    ta      gnd     gnd  rppd  w=4u  l=2.13u   ; 8 x 156 ohm, 3 Vt at 4 mA
xrta2    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta3    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta4    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta5    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta6    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta7    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta8    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrtb1    tb      gnd     gnd  rppd  w=4u  l=2.13u   ; 8 x 156 ohm, 3 Vt at 4 mA
xrtb2    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb3    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb4    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb5    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb6    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb7    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb8    tb      gnd     gnd  rppd  w=4u  l=2.13u
xcta    ta      gnd     cap_cmim  w=30u  l=30u     ; 1.35 pF, 4 ohm at 53 GHz
xctb    tb      gnd     cap_cmim  w=30u  l=30u

* ---- replica ----
xqr1     repc    rb      tr      gnd  npn13G2  Nx=1   ; 1/8 of the output area
xqr2     repc    rb      tr      gnd  npn13G2  Nx=1
xqr3     repc    rb      tr      gnd  npn13G2  Nx=1
xqr4     repc    rb      tr      gnd  npn13G2  Nx=1
xqr5     repc    rb      tr      gnd  npn13G2  Nx=1
xqr6     repc    rb      tr      gnd  npn13G2  Nx=1
xqr7     repc    rb      tr      gnd  npn13G2  Nx=1
xqr8     repc    rb      tr      gnd  npn13G2  Nx=1
xqr9     repc    rb      tr      gnd  npn13G2  Nx=1
xqr10    repc    rb      tr      gnd  npn13G2  Nx=1
xqr11    repc    rb      tr      gnd  npn13G2  Nx=1
xqr12    repc    rb      tr      gnd  npn13G2  Nx=1
xqr13    repc    rb      tr      gnd  npn13G2  Nx=1
xqr14    repc    rb      tr      gnd  npn13G2  Nx=1
xqr15    repc    rb      tr      gnd  npn13G2  Nx=1
xqr16    repc    rb      tr      gnd  npn13G2  Nx=1
xrtr1   tr      gnd     gnd  rppd  w=4u  l=2.13u   ; 2 x 156 ohm, 3 Vt at 1 mA
xrtr2   tr      gnd     gnd  rppd  w=4u  l=2.13u
xctr    tr      gnd     cap_cmim  w=15u  l=15u
xrrb1    vbf     rb1     gnd  rppd  w=2u  l=riso_l    ; 8 x R_iso, matches the pairs' base drop
xrrb2    rb1     rb2     gnd  rppd  w=2u  l=riso_l
xrrb3    rb2     rb3     gnd  rppd  w=2u  l=riso_l
xrrb4    rb3     rb4     gnd  rppd  w=2u  l=riso_l
xrrb5    rb4     rb5     gnd  rppd  w=2u  l=riso_l
xrrb6    rb5     rb6     gnd  rppd  w=2u  l=riso_l
xrrb7    rb6     rb7     gnd  rppd  w=2u  l=riso_l
xrrb8    rb7     rb      gnd  rppd  w=2u  l=riso_l
xcrb    rb      gnd     cap_cmim  w=35u  l=35u     ; 1.8 pF, filter corner near 50 MHz

* ---- bias follower and isolation ----
xqf      vcc     vbref   vbf     gnd  npn13G2  Nx=8   ; 2.4 mA, 11 ohm source for vbo
xrpd    vbf     gnd     gnd  rppd  w=2u  l=2.04u   ; 300 ohm, above the detector limit
xriso   vbf     vbo     gnd  rppd  w=2u  l=riso_l  ; R_iso, 200 ohm with 2 pF gives 400 MHz
xcbf    vbf     gnd     cap_cmim  w=20u  l=20u
xrbd    vbf     vbd     gnd  rppd  w=2u  l=0.65u   ; driver bias filter
xcbd    vbd     gnd     cap_cmim  w=35u  l=35u

* ---- detector current sink ----
* The sink takes from vbf what the detector returns through R_iso, so the
* follower's current, and with it vbf and vbref, stays put under a held tone.
xqt      vbf     vbo     tt      gnd  npn13G2  Nx=8   ; 0.45 mA, 1/16 of the output area
xrt     tt      gnd     gnd  rppd  w=2u  l=1.1u    ; 180 ohm, with re about R_iso

* ---- envelope detector ----
xqdp1    dc      dtp     vbo     gnd  npn13G2  Nx=1   ; four units a side, matched to the dummy
xqdp2    dc      dtp     vbo     gnd  npn13G2  Nx=1
xqdp3    dc      dtp     vbo     gnd  npn13G2  Nx=1
xqdp4    dc      dtp     vbo     gnd  npn13G2  Nx=1
xqdn1    dc      dtn     vbo     gnd  npn13G2  Nx=1
xqdn2    dc      dtn     vbo     gnd  npn13G2  Nx=1
xqdn3    dc      dtn     vbo     gnd  npn13G2  Nx=1
xqdn4    dc      dtn     vbo     gnd  npn13G2  Nx=1
xrdc    vcc     dc      gnd  rppd  w=2u  l=6u      ; caps the detector current
xcdc    dc      gnd     cap_cmim  w=35u  l=35u
xcdp1   dp      dtp     cap_cmim  w=cd1_w  l=cd1_w  ; divider from the driver collector
xcdp2   dtp     gnd     cap_cmim  w=cd2_w  l=cd2_w
xcdn1   dn      dtn     cap_cmim  w=cd1_w  l=cd1_w
xcdn2   dtn     gnd     cap_cmim  w=cd2_w  l=cd2_w
xrbp    idet    dtp     gnd  rppd  w=1u  l=19u     ; 5 kohm base feed
xrbn    idet    dtn     gnd  rppd  w=1u  l=19u

* ---- detector offset ----
xqdd     xd      xd      vbf     gnd  npn13G2  Nx=4   ; sets the detector level
xrxd    vcc     xd      gnd  rppd  w=1u  l=rx_l    ; 150 uA
xroff   xd      idet    gnd  rppd  w=1u  l=roff_l  ; offset = idet x R_off
xcnd    idet    gnd     cap_cmim  w=20u  l=20u

* The dummy copies the detector's quiescent current into the first unit of
* the replica's base resistor, so the loop trims out the lift it gives vbo.
xqdr1    dc      idet    rb1     gnd  npn13G2  Nx=1   ; same units as the detector
xqdr2    dc      idet    rb1     gnd  npn13G2  Nx=1
xqdr3    dc      idet    rb1     gnd  npn13G2  Nx=1
xqdr4    dc      idet    rb1     gnd  npn13G2  Nx=1
xqdr5    dc      idet    rb1     gnd  npn13G2  Nx=1
xqdr6    dc      idet    rb1     gnd  npn13G2  Nx=1
xqdr7    dc      idet    rb1     gnd  npn13G2  Nx=1
xqdr8    dc      idet    rb1     gnd  npn13G2  Nx=1

* ---- cascode base decoupling ----
xcca    vcas    gnd     cap_cmim  w=30u  l=30u

.ends core
