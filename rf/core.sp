* ==============================================================================
* core.sp  output pairs, replica, detector and bias follower
* ==============================================================================

.subckt core inp inn oap oan obp obn vbo vbref vcas repc idd icap vcc gnd

.param cn_w   = 1.6u    ; neutralization, 4 fF a group
.param cc_w   = 8u      ; detector coupling from the pair bases
.param cd_w   = 5u      ; detector divider to ground

* ---- output pairs ----
* Each Nx=2 cascode sits on its own four Nx=1 units, so every cascode emitter
* node stays local. The units run at 125 uA, where fT is still climbing, so
* the phase moves less with the class-AB current than with larger units.
xqc1    oap     vcas    ma_p1   gnd  npn13G2  Nx=2 ; 2 mA quiescent, about 20 mA peak a side
xqo1    ma_p1   inp     ta      gnd  npn13G2  Nx=1 ; 125 uA quiescent
xqo2    ma_p1   inp     ta      gnd  npn13G2  Nx=1
xqo3    ma_p1   inp     ta      gnd  npn13G2  Nx=1
xqo4    ma_p1   inp     ta      gnd  npn13G2  Nx=1
xqc2    oap     vcas    ma_p2   gnd  npn13G2  Nx=2
xqo5    ma_p2   inp     ta      gnd  npn13G2  Nx=1
xqo6    ma_p2   inp     ta      gnd  npn13G2  Nx=1
xqo7    ma_p2   inp     ta      gnd  npn13G2  Nx=1
xqo8    ma_p2   inp     ta      gnd  npn13G2  Nx=1
xqc3    oap     vcas    ma_p3   gnd  npn13G2  Nx=2
xqo9    ma_p3   inp     ta      gnd  npn13G2  Nx=1
xqo10   ma_p3   inp     ta      gnd  npn13G2  Nx=1
xqo11   ma_p3   inp     ta      gnd  npn13G2  Nx=1
xqo12   ma_p3   inp     ta      gnd  npn13G2  Nx=1
xqc4    oap     vcas    ma_p4   gnd  npn13G2  Nx=2
xqo13   ma_p4   inp     ta      gnd  npn13G2  Nx=1
xqo14   ma_p4   inp     ta      gnd  npn13G2  Nx=1
xqo15   ma_p4   inp     ta      gnd  npn13G2  Nx=1
xqo16   ma_p4   inp     ta      gnd  npn13G2  Nx=1
xqc5    oan     vcas    ma_n1   gnd  npn13G2  Nx=2
xqo17   ma_n1   inn     ta      gnd  npn13G2  Nx=1
xqo18   ma_n1   inn     ta      gnd  npn13G2  Nx=1
xqo19   ma_n1   inn     ta      gnd  npn13G2  Nx=1
xqo20   ma_n1   inn     ta      gnd  npn13G2  Nx=1
xqc6    oan     vcas    ma_n2   gnd  npn13G2  Nx=2
xqo21   ma_n2   inn     ta      gnd  npn13G2  Nx=1
xqo22   ma_n2   inn     ta      gnd  npn13G2  Nx=1
xqo23   ma_n2   inn     ta      gnd  npn13G2  Nx=1
xqo24   ma_n2   inn     ta      gnd  npn13G2  Nx=1
xqc7    oan     vcas    ma_n3   gnd  npn13G2  Nx=2
xqo25   ma_n3   inn     ta      gnd  npn13G2  Nx=1
xqo26   ma_n3   inn     ta      gnd  npn13G2  Nx=1
xqo27   ma_n3   inn     ta      gnd  npn13G2  Nx=1
xqo28   ma_n3   inn     ta      gnd  npn13G2  Nx=1
xqc8    oan     vcas    ma_n4   gnd  npn13G2  Nx=2
xqo29   ma_n4   inn     ta      gnd  npn13G2  Nx=1
xqo30   ma_n4   inn     ta      gnd  npn13G2  Nx=1
xqo31   ma_n4   inn     ta      gnd  npn13G2  Nx=1
xqo32   ma_n4   inn     ta      gnd  npn13G2  Nx=1
xqc9    obp     vcas    mb_p1   gnd  npn13G2  Nx=2
xqo33   mb_p1   inp     tb      gnd  npn13G2  Nx=1
xqo34   mb_p1   inp     tb      gnd  npn13G2  Nx=1
xqo35   mb_p1   inp     tb      gnd  npn13G2  Nx=1
xqo36   mb_p1   inp     tb      gnd  npn13G2  Nx=1
xqc10   obp     vcas    mb_p2   gnd  npn13G2  Nx=2
xqo37   mb_p2   inp     tb      gnd  npn13G2  Nx=1
xqo38   mb_p2   inp     tb      gnd  npn13G2  Nx=1
xqo39   mb_p2   inp     tb      gnd  npn13G2  Nx=1
xqo40   mb_p2   inp     tb      gnd  npn13G2  Nx=1
xqc11   obp     vcas    mb_p3   gnd  npn13G2  Nx=2
xqo41   mb_p3   inp     tb      gnd  npn13G2  Nx=1
xqo42   mb_p3   inp     tb      gnd  npn13G2  Nx=1
xqo43   mb_p3   inp     tb      gnd  npn13G2  Nx=1
xqo44   mb_p3   inp     tb      gnd  npn13G2  Nx=1
xqc12   obp     vcas    mb_p4   gnd  npn13G2  Nx=2
xqo45   mb_p4   inp     tb      gnd  npn13G2  Nx=1
xqo46   mb_p4   inp     tb      gnd  npn13G2  Nx=1
xqo47   mb_p4   inp     tb      gnd  npn13G2  Nx=1
xqo48   mb_p4   inp     tb      gnd  npn13G2  Nx=1
xqc13   obn     vcas    mb_n1   gnd  npn13G2  Nx=2
xqo49   mb_n1   inn     tb      gnd  npn13G2  Nx=1
xqo50   mb_n1   inn     tb      gnd  npn13G2  Nx=1
xqo51   mb_n1   inn     tb      gnd  npn13G2  Nx=1
xqo52   mb_n1   inn     tb      gnd  npn13G2  Nx=1
xqc14   obn     vcas    mb_n2   gnd  npn13G2  Nx=2
xqo53   mb_n2   inn     tb      gnd  npn13G2  Nx=1
xqo54   mb_n2   inn     tb      gnd  npn13G2  Nx=1
xqo55   mb_n2   inn     tb      gnd  npn13G2  Nx=1
xqo56   mb_n2   inn     tb      gnd  npn13G2  Nx=1
xqc15   obn     vcas    mb_n3   gnd  npn13G2  Nx=2
xqo57   mb_n3   inn     tb      gnd  npn13G2  Nx=1
xqo58   mb_n3   inn     tb      gnd  npn13G2  Nx=1
xqo59   mb_n3   inn     tb      gnd  npn13G2  Nx=1
xqo60   mb_n3   inn     tb      gnd  npn13G2  Nx=1
xqc16   obn     vcas    mb_n4   gnd  npn13G2  Nx=2
xqo61   mb_n4   inn     tb      gnd  npn13G2  Nx=1
xqo62   mb_n4   inn     tb      gnd  npn13G2  Nx=1
xqo63   mb_n4   inn     tb      gnd  npn13G2  Nx=1
xqo64   mb_n4   inn     tb      gnd  npn13G2  Nx=1

* ---- neutralization, base to opposite cascode emitter ----
xcnap1  inp     ma_n1  cap_cmim  w=cn_w  l=cn_w   ; 4 fF, about Cbc of four units
xcnan1  inn     ma_p1  cap_cmim  w=cn_w  l=cn_w
xcnap2  inp     ma_n2  cap_cmim  w=cn_w  l=cn_w
xcnan2  inn     ma_p2  cap_cmim  w=cn_w  l=cn_w
xcnap3  inp     ma_n3  cap_cmim  w=cn_w  l=cn_w
xcnan3  inn     ma_p3  cap_cmim  w=cn_w  l=cn_w
xcnap4  inp     ma_n4  cap_cmim  w=cn_w  l=cn_w
xcnan4  inn     ma_p4  cap_cmim  w=cn_w  l=cn_w
xcnbp1  inp     mb_n1  cap_cmim  w=cn_w  l=cn_w
xcnbn1  inn     mb_p1  cap_cmim  w=cn_w  l=cn_w
xcnbp2  inp     mb_n2  cap_cmim  w=cn_w  l=cn_w
xcnbn2  inn     mb_p2  cap_cmim  w=cn_w  l=cn_w
xcnbp3  inp     mb_n3  cap_cmim  w=cn_w  l=cn_w
xcnbn3  inn     mb_p3  cap_cmim  w=cn_w  l=cn_w
xcnbp4  inp     mb_n4  cap_cmim  w=cn_w  l=cn_w
xcnbn4  inn     mb_p4  cap_cmim  w=cn_w  l=cn_w

* ---- tails, equal rsil units ----
* Silicided poly rises about as fast as Vt, so the tails' drop stays near
* 1.5 Vt from cold to hot and the class-AB dip changes little with temperature.
xrta1    ta      gnd     gnd  rsil  w=1u  l=21.4u ; 16 x 156 ohm, 1.5 Vt at 4 mA
xrta2    ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta3    ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta4    ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta5    ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta6    ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta7    ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta8    ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta9    ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta10   ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta11   ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta12   ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta13   ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta14   ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta15   ta      gnd     gnd  rsil  w=1u  l=21.4u
xrta16   ta      gnd     gnd  rsil  w=1u  l=21.4u
xrtb1    tb      gnd     gnd  rsil  w=1u  l=21.4u ; 16 x 156 ohm, 1.5 Vt at 4 mA
xrtb2    tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb3    tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb4    tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb5    tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb6    tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb7    tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb8    tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb9    tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb10   tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb11   tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb12   tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb13   tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb14   tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb15   tb      gnd     gnd  rsil  w=1u  l=21.4u
xrtb16   tb      gnd     gnd  rsil  w=1u  l=21.4u
xcta    ta      gnd     cap_cmim  w=30u  l=30u     ; 1.35 pF, 2.2 ohm at 53 GHz
xctb    tb      gnd     cap_cmim  w=30u  l=30u

* ---- replica ----
* Thirty-two units at the output units' density. The base resistor is six
* R_iso units against three for R_iso, so the 4 mA replica drops what the
* 8 mA pairs drop.
xqr1    repc    rb      tr      gnd  npn13G2  Nx=1 ; 125 uA each, 4 mA in all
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
xqr25   repc    rb      tr      gnd  npn13G2  Nx=1
xqr26   repc    rb      tr      gnd  npn13G2  Nx=1
xqr27   repc    rb      tr      gnd  npn13G2  Nx=1
xqr28   repc    rb      tr      gnd  npn13G2  Nx=1
xqr29   repc    rb      tr      gnd  npn13G2  Nx=1
xqr30   repc    rb      tr      gnd  npn13G2  Nx=1
xqr31   repc    rb      tr      gnd  npn13G2  Nx=1
xqr32   repc    rb      tr      gnd  npn13G2  Nx=1
xrtr1   tr      gnd     gnd  rsil  w=1u  l=21.4u ; 16 x 156 ohm, 1.5 Vt at 4 mA
xrtr2   tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr3   tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr4   tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr5   tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr6   tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr7   tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr8   tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr9   tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr10  tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr11  tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr12  tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr13  tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr14  tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr15  tr      gnd     gnd  rsil  w=1u  l=21.4u
xrtr16  tr      gnd     gnd  rsil  w=1u  l=21.4u
xctr    tr      gnd     cap_cmim  w=25u  l=25u
xrrb1   vbf     rb1     gnd  rsil  w=1u  l=6u     ; 6 x 50 ohm
xrrb2   rb1     rb2     gnd  rsil  w=1u  l=6u
xrrb3   rb2     rb3     gnd  rsil  w=1u  l=6u
xrrb4   rb3     rb4     gnd  rsil  w=1u  l=6u
xrrb5   rb4     rb5     gnd  rsil  w=1u  l=6u
xrrb6   rb5     rb      gnd  rsil  w=1u  l=6u
xcrb    rb      gnd     cap_cmim  w=35u  l=35u     ; 1.8 pF, filter corner near 300 MHz

* ---- bias follower and isolation ----
xqf      vcc     vbref   vbf     gnd  npn13G2  Nx=6   ; about 1.3 mA, low source impedance for vbo
xrpd    vbf     gnd     gnd  rppd  w=1u  l=3.6u    ; 1 kohm, above the detector cap
xri1    vbf     ri1     gnd  rsil  w=1u  l=6u     ; R_iso, 3 x 50 ohm, tracks the tails
xri2    ri1     ri2     gnd  rsil  w=1u  l=6u
xri3    ri2     vbo     gnd  rsil  w=1u  l=6u
xcbf    vbf     gnd     cap_cmim  w=20u  l=20u
xcbo    vbo     gnd     cap_cmim  w=20u  l=20u     ; 0.6 pF, holds vbo against the 53 GHz detector current

* ---- detector current sink ----
* The sink takes from vbf what the detector returns through R_iso, so the
* follower's current, and with it vbf and vbref, stays put under a held tone.
xqt      vbf     vbo     tt      gnd  npn13G2  Nx=3   ; about 0.4 mA
xrt     tt      gnd     gnd  rsil  w=1u  l=11.3u   ; 87 ohm, with re about R_iso

* ---- envelope detector ----
* The detector takes the pair bases, so it rectifies the same swing as the
* units and its current rises with theirs. Its quiescent lift at vbo is
* about 3 mV.
xqdp1   icap    dtp     vbo     gnd  npn13G2  Nx=1 ; four units a side, 2.5 uA each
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
