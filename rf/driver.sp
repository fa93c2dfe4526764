* ==============================================================================
* driver.sp  neutralized cascode driver pair
* ==============================================================================

.subckt driver inp inn outp outn vcas vcc gnd

.param cn_w = 2.6u   ; neutralization, 10 fF

* ---- common-emitter devices ----
xq1     mp      inp     tail    gnd  npn13G2  Nx=4   ; 1 mA each, near half peak fT
xq2     mp      inp     tail    gnd  npn13G2  Nx=4
xq3     mp      inp     tail    gnd  npn13G2  Nx=4
xq4     mn      inn     tail    gnd  npn13G2  Nx=4
xq5     mn      inn     tail    gnd  npn13G2  Nx=4
xq6     mn      inn     tail    gnd  npn13G2  Nx=4

* ---- cascode devices ----
xq7     outp    vcas    mp      gnd  npn13G2  Nx=6   ; half the area of the side below
xq8     outp    vcas    mp      gnd  npn13G2  Nx=6
xq9     outn    vcas    mn      gnd  npn13G2  Nx=6
xq10    outn    vcas    mn      gnd  npn13G2  Nx=6

* ---- neutralization ----
xcn1    inp     mn      cap_cmim  w=cn_w  l=cn_w
xcn2    inn     mp      cap_cmim  w=cn_w  l=cn_w

* ---- tail ----
xrt1     tail    gnd     gnd  rppd  w=8u  l=0.5u    ; 10 x 25 ohm, sets 6 mA from vbd
xrt2     tail    gnd     gnd  rppd  w=8u  l=0.5u
xrt3     tail    gnd     gnd  rppd  w=8u  l=0.5u
xrt4     tail    gnd     gnd  rppd  w=8u  l=0.5u
xrt5     tail    gnd     gnd  rppd  w=8u  l=0.5u
xrt6     tail    gnd     gnd  rppd  w=8u  l=0.5u
xrt7     tail    gnd     gnd  rppd  w=8u  l=0.5u
xrt8     tail    gnd     gnd  rppd  w=8u  l=0.5u
xrt9     tail    gnd     gnd  rppd  w=8u  l=0.5u
xrt10    tail    gnd     gnd  rppd  w=8u  l=0.5u
xct     tail    gnd     cap_cmim  w=35u  l=35u     ; 1.8 pF, even-order bypass

* ---- cascode base decoupling ----
xcca    vcas    gnd     cap_cmim  w=20u  l=20u

* ---- wire loads ----
xw_inp  inp     gnd     cparasitic c=10f   ; three units, short feed
xw_inn  inn     gnd     cparasitic c=10f
xw_mp   mp      gnd     cparasitic c=4f
xw_mn   mn      gnd     cparasitic c=4f
xw_outp outp    gnd     cparasitic c=8f    ; to the interstage primary
xw_outn outn    gnd     cparasitic c=8f
xw_tail tail    gnd     cparasitic c=5f
xw_vcas vcas    gnd     cparasitic c=8f

.ends driver
