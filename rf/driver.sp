* ==============================================================================
* driver.sp  neutralized cascode driver pair
* ==============================================================================

.subckt driver inp inn outp outn vcas vbd ib ibase vcc gnd

.param cn_w = 3.00u  ; neutralization, 14 fF

* ---- common-emitter devices ----
xq1     mp      inp     tail    gnd  npn13G2  Nx=4   ; 1 mA each, 250 uA a finger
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
xrt1     tail    gnd     gnd  rppd  w=8u  l=0.65u   ; 12 x 30 ohm, 15 mV at 6 mA
xrt2     tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt3     tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt4     tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt5     tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt6     tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt7     tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt8     tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt9     tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt10    tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt11    tail    gnd     gnd  rppd  w=8u  l=0.65u
xrt12    tail    gnd     gnd  rppd  w=8u  l=0.65u
xct     tail    gnd     cap_cmim  w=35u  l=35u     ; 1.8 pF, even-order bypass

* ---- bias replica ----
* The mirror's trimmed current ib runs through a diode-connected 1/12 copy of
* the pair with a 1/12 tail, so the search sets the driver current with the
* output stage's. The top level ties ibase to ib; the loop bench opens the
* diode connection there.
xqr1    ib      ibase   tr      gnd  npn13G2  Nx=1   ; 250 uA each, the units' density
xqr2    ib      ibase   tr      gnd  npn13G2  Nx=1
xrtr    tr      gnd     gnd  rppd  w=8u  l=0.65u   ; one tail unit
xrbd    ibase   vbd     gnd  rppd  w=2u  l=0.5u    ; 100 ohm into the balun centre tap
xcbd    vbd     gnd     cap_cmim  w=35u  l=35u     ; 1.8 pF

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
xw_ib   ib      gnd     cparasitic c=5f
xw_tr   tr      gnd     cparasitic c=2f
xw_vbd  vbd     gnd     cparasitic c=10f   ; to the balun centre tap
xw_vcas vcas    gnd     cparasitic c=8f

.ends driver
