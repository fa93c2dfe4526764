twoport_known: active bilateral two-port of known S-parameters
* ==============================================================================
* twoport_known.sp  two-port with a hand-computed mu and gain
* ==============================================================================

* Y11 = 1/r1 + 1/(r1s + jwL1 + 1/jwC1) + jwCf    Y12 = -jwCf
* Y21 = gm - jwCf                                Y22 = 1/r2 + jw(c2 + cf)

vp1     p1      0       dc 0  ac 1  portnum=1  z0=50
vp2     p2      0       dc 0  ac 0  portnum=2  z0=50

r1      p1      0       100
r1s     p1      n1      20
l1      n1      n2      1n
c1      n2      0       15f
cf      p1      p2      20f
g21     p2      0       p1  0  40m
r2      p2      0       200
c2      p2      0       50f

.control
sp lin 317 1e9 80e9
.endc

.include ../../bench/twoport.inc

.end
