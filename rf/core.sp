* ==============================================================================
* core.sp  output pairs, replica, detector and bias follower
* ==============================================================================

.subckt core inp inn oap oan obp obn vbo vbref vcas repc idd icap vcc gnd

.param cn_w   = 3.25u   ; neutralization, 16 fF, about Cbc of sixteen units
.param cc_w   = 8u      ; detector coupling from the pair bases
.param cd_w   = 5u      ; detector divider to ground

* ---- output pairs, common-emitter units ----
* Sixteen Nx=1 units a side at 125 uA keep fT near its peak slope, so the
* phase moves less with the class-AB current than with larger units.
xqo1    ma_p    inp     ta      gnd  npn13G2  Nx=1 ; 125 uA quiescent, pair A plus
xqo2    ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo3    ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo4    ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo5    ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo6    ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo7    ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo8    ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo9    ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo10   ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo11   ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo12   ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo13   ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo14   ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo15   ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo16   ma_p    inp     ta      gnd  npn13G2  Nx=1
xqo17   ma_n    inn     ta      gnd  npn13G2  Nx=1 ; 125 uA quiescent, pair A minus
xqo18   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo19   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo20   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo21   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo22   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo23   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo24   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo25   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo26   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo27   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo28   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo29   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo30   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo31   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo32   ma_n    inn     ta      gnd  npn13G2  Nx=1
xqo33   mb_p    inp     tb      gnd  npn13G2  Nx=1 ; 125 uA quiescent, pair B plus
xqo34   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo35   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo36   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo37   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo38   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo39   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo40   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo41   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo42   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo43   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo44   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo45   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo46   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo47   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo48   mb_p    inp     tb      gnd  npn13G2  Nx=1
xqo49   mb_n    inn     tb      gnd  npn13G2  Nx=1 ; 125 uA quiescent, pair B minus
xqo50   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo51   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo52   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo53   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo54   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo55   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo56   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo57   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo58   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo59   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo60   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo61   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo62   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo63   mb_n    inn     tb      gnd  npn13G2  Nx=1
xqo64   mb_n    inn     tb      gnd  npn13G2  Nx=1

* ---- output pairs, cascode devices ----
xqc1    oap     vcas    ma_p    gnd  npn13G2  Nx=2 ; 8 Nx a side, 2 mA quiescent, 20 mA peak
xqc2    oap     vcas    ma_p    gnd  npn13G2  Nx=2
xqc3    oap     vcas    ma_p    gnd  npn13G2  Nx=2
xqc4    oap     vcas    ma_p    gnd  npn13G2  Nx=2
xqc5    oan     vcas    ma_n    gnd  npn13G2  Nx=2
xqc6    oan     vcas    ma_n    gnd  npn13G2  Nx=2
xqc7    oan     vcas    ma_n    gnd  npn13G2  Nx=2
xqc8    oan     vcas    ma_n    gnd  npn13G2  Nx=2
xqc9    obp     vcas    mb_p    gnd  npn13G2  Nx=2
xqc10   obp     vcas    mb_p    gnd  npn13G2  Nx=2
xqc11   obp     vcas    mb_p    gnd  npn13G2  Nx=2
xqc12   obp     vcas    mb_p    gnd  npn13G2  Nx=2
xqc13   obn     vcas    mb_n    gnd  npn13G2  Nx=2
xqc14   obn     vcas    mb_n    gnd  npn13G2  Nx=2
xqc15   obn     vcas    mb_n    gnd  npn13G2  Nx=2
xqc16   obn     vcas    mb_n    gnd  npn13G2  Nx=2

* ---- neutralization, base to opposite collector ----
xcna1   inp     ma_n    cap_cmim  w=cn_w  l=cn_w
xcna2   inn     ma_p    cap_cmim  w=cn_w  l=cn_w
xcnb1   inp     mb_n    cap_cmim  w=cn_w  l=cn_w
xcnb2   inn     mb_p    cap_cmim  w=cn_w  l=cn_w

* ---- tails, equal rppd units ----
xrta1    ta      gnd     gnd  rppd  w=4u  l=2.13u ; 16 x 156 ohm, 1.5 Vt at 4 mA
xrta2    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta3    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta4    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta5    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta6    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta7    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta8    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta9    ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta10   ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta11   ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta12   ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta13   ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta14   ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta15   ta      gnd     gnd  rppd  w=4u  l=2.13u
xrta16   ta      gnd     gnd  rppd  w=4u  l=2.13u
xrtb1    tb      gnd     gnd  rppd  w=4u  l=2.13u ; 16 x 156 ohm, 1.5 Vt at 4 mA
xrtb2    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb3    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb4    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb5    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb6    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb7    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb8    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb9    tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb10   tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb11   tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb12   tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb13   tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb14   tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb15   tb      gnd     gnd  rppd  w=4u  l=2.13u
xrtb16   tb      gnd     gnd  rppd  w=4u  l=2.13u
xcta    ta      gnd     cap_cmim  w=30u  l=30u     ; 1.35 pF, 2.2 ohm at 53 GHz
xctb    tb      gnd     cap_cmim  w=30u  l=30u

* ---- replica ----
* Twenty-four units at the output units' density. The base resistor is eight
* R_iso units against three for R_iso, so the 3 mA replica drops what the
* 8 mA pairs drop.
xqr1    repc    rb      tr      gnd  npn13G2  Nx=1 ; 125 uA each, 3 mA in all
xqr2    repc    rb      tr      gnd  npn13G2  Nx=1
xqr3    repc    rb      tr      gnd  npn13G2  Nx=1
xqr4    repc    rb      tr      gnd  npn13G2  Nx=1
xqr5    repc    rb      tr      gnd  npn13G2  Nx=1
xqr6    repc    rb      tr      gnd  npn13G2  Nx=1
xqr7    repc    rb      tr      gnd  npn13G2  Nx=1
xqr8    repc    rb      tr      gnd  npn13G2  Nx=1
xqr9    repc    rb      tr      gnd  npn13G2  Nx=1
xqr10   repc    rb      tr      gnd  npn13G2  Nx=1
xqr11   repc    rb      tr      gnd  npn13G2  Nx=1
xqr12   repc    rb      tr      gnd  npn13G2  Nx=1
xqr13   repc    rb      tr      gnd  npn13G2  Nx=1
xqr14   repc    rb      tr      gnd  npn13G2  Nx=1
xqr15   repc    rb      tr      gnd  npn13G2  Nx=1
xqr16   repc    rb      tr      gnd  npn13G2  Nx=1
xqr17   repc    rb      tr      gnd  npn13G2  Nx=1
xqr18   repc    rb      tr      gnd  npn13G2  Nx=1
xqr19   repc    rb      tr      gnd  npn13G2  Nx=1
xqr20   repc    rb      tr      gnd  npn13G2  Nx=1
xqr21   repc    rb      tr      gnd  npn13G2  Nx=1
xqr22   repc    rb      tr      gnd  npn13G2  Nx=1
xqr23   repc    rb      tr      gnd  npn13G2  Nx=1
xqr24   repc    rb      tr      gnd  npn13G2  Nx=1
xrtr1   tr      gnd     gnd  rppd  w=4u  l=2.13u ; 12 x 156 ohm, 1.5 Vt at 3 mA
xrtr2   tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr3   tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr4   tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr5   tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr6   tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr7   tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr8   tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr9   tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr10  tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr11  tr      gnd     gnd  rppd  w=4u  l=2.13u
xrtr12  tr      gnd     gnd  rppd  w=4u  l=2.13u
xctr    tr      gnd     cap_cmim  w=25u  l=25u
xrrb1   vbf     rb1     gnd  rppd  w=4u  l=0.5u   ; 8 x 50 ohm
xrrb2   rb1     rb2     gnd  rppd  w=4u  l=0.5u
xrrb3   rb2     rb3     gnd  rppd  w=4u  l=0.5u
xrrb4   rb3     rb4     gnd  rppd  w=4u  l=0.5u
xrrb5   rb4     rb5     gnd  rppd  w=4u  l=0.5u
xrrb6   rb5     rb6     gnd  rppd  w=4u  l=0.5u
xrrb7   rb6     rb7     gnd  rppd  w=4u  l=0.5u
xrrb8   rb7     rb      gnd  rppd  w=4u  l=0.5u
xcrb    rb      gnd     cap_cmim  w=35u  l=35u     ; 1.8 pF, filter corner near 220 MHz

* ---- bias follower and isolation ----
xqf      vcc     vbref   vbf     gnd  npn13G2  Nx=4   ; about 1.3 mA, low source impedance for vbo
xrpd    vbf     gnd     gnd  rppd  w=1u  l=3.6u    ; 1 kohm, above the detector cap
xri1    vbf     ri1     gnd  rppd  w=4u  l=0.5u   ; R_iso, 3 x 50 ohm
xri2    ri1     ri2     gnd  rppd  w=4u  l=0.5u
xri3    ri2     vbo     gnd  rppd  w=4u  l=0.5u
xcbf    vbf     gnd     cap_cmim  w=20u  l=20u
xcbo    vbo     gnd     cap_cmim  w=20u  l=20u     ; 0.6 pF, holds vbo against the 53 GHz detector current

* ---- detector current sink ----
* The sink takes from vbf what the detector returns through R_iso, so the
* follower's current, and with it vbf and vbref, stays put under a held tone.
xqt      vbf     vbo     tt      gnd  npn13G2  Nx=4   ; about 0.4 mA
xrt     tt      gnd     gnd  rppd  w=2u  l=0.4u    ; 87 ohm, with re about R_iso

* ---- envelope detector ----
* The detector takes the pair bases, so it rectifies the same swing as the
* units and its current rises with theirs. Its quiescent lift at vbo is
* about 10 mV.
xqdp1   icap    dtp     vbo     gnd  npn13G2  Nx=1 ; four units a side, 15 uA each
xqdp2   icap    dtp     vbo     gnd  npn13G2  Nx=1
xqdp3   icap    dtp     vbo     gnd  npn13G2  Nx=1
xqdp4   icap    dtp     vbo     gnd  npn13G2  Nx=1
xqdn1   icap    dtn     vbo     gnd  npn13G2  Nx=1
xqdn2   icap    dtn     vbo     gnd  npn13G2  Nx=1
xqdn3   icap    dtn     vbo     gnd  npn13G2  Nx=1
xqdn4   icap    dtn     vbo     gnd  npn13G2  Nx=1
xccol   icap    gnd     cap_cmim  w=35u  l=35u     ; carries the 53 GHz detector current
xccp    inp     dtp     cap_cmim  w=cc_w  l=cc_w   ; coupling from the pair base
xccn    inn     dtn     cap_cmim  w=cc_w  l=cc_w
xcdp    dtp     gnd     cap_cmim  w=cd_w  l=cd_w   ; sets the detector's share of the base swing
xcdn    dtn     gnd     cap_cmim  w=cd_w  l=cd_w
xrbp    idd     dtp     gnd  rppd  w=1u  l=19u     ; 5 kohm base feed
xrbn    idd     dtn     gnd  rppd  w=1u  l=19u

* ---- detector bias ----
* The trimmed mirror current idd runs through a diode of the detector's size,
* so the detector's quiescent current follows the pairs' trim. icap feeds the
* detector collectors and caps the boost at icap x R_iso.
xqdd1    idd     idd     vbf     gnd  npn13G2  Nx=1   ; same units as the detector
xqdd2    idd     idd     vbf     gnd  npn13G2  Nx=1
xqdd3    idd     idd     vbf     gnd  npn13G2  Nx=1
xqdd4    idd     idd     vbf     gnd  npn13G2  Nx=1
xqdd5    idd     idd     vbf     gnd  npn13G2  Nx=1
xqdd6    idd     idd     vbf     gnd  npn13G2  Nx=1
xqdd7    idd     idd     vbf     gnd  npn13G2  Nx=1
xqdd8    idd     idd     vbf     gnd  npn13G2  Nx=1
xcxd    idd     gnd     cap_cmim  w=20u  l=20u

* The dummy copies the detector's quiescent current into the replica's base
* path three units down, where it lifts the replica base as the detector
* lifts vbo, so the loop trims the lift out.
xqdr1   vcc     idd     rb3     gnd  npn13G2  Nx=1 ; full-size copy of the detector
xqdr2   vcc     idd     rb3     gnd  npn13G2  Nx=1
xqdr3   vcc     idd     rb3     gnd  npn13G2  Nx=1
xqdr4   vcc     idd     rb3     gnd  npn13G2  Nx=1
xqdr5   vcc     idd     rb3     gnd  npn13G2  Nx=1
xqdr6   vcc     idd     rb3     gnd  npn13G2  Nx=1
xqdr7   vcc     idd     rb3     gnd  npn13G2  Nx=1
xqdr8   vcc     idd     rb3     gnd  npn13G2  Nx=1

* ---- cascode base decoupling ----
xcca    vcas    gnd     cap_cmim  w=30u  l=30u

.ends core
