* ==============================================================================
* dac5.sp  5-bit binary current DAC, 24 + code LSBs
* ==============================================================================

.subckt dac5 out iu d0 d1 d2 d3 d4 vddl vcc gnd

* ---- LSB reference ----
* Every unit below carries one LSB, 4.85 uA at typ and 4.76 to 4.94 uA over
* the corners from the 10 uA reference.
xmref   iu    iu    gnd   gnd   sg13_hv_nmos w=16u   l=2u    ng=2  ; two LSBs for 10 uA, charges the gate line fast

* ---- bit complements ----
xmin0p  d0b   d0    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmin0n  d0b   d0    gnd   gnd   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmin1p  d1b   d1    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmin1n  d1b   d1    gnd   gnd   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmin2p  d2b   d2    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmin2n  d2b   d2    gnd   gnd   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmin3p  d3b   d3    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmin3n  d3b   d3    gnd   gnd   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmin4p  d4b   d4    vddl  vddl  sg13_lv_pmos w=1u    l=0.13u ng=1
xmin4n  d4b   d4    gnd   gnd   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ---- fixed 24 LSBs ----
xmf1    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf2    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf3    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf4    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf5    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf6    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf7    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf8    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf9    sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf10   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf11   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf12   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf13   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf14   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf15   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf16   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf17   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf18   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf19   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf20   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf21   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf22   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf23   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmf24   sf    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmfc    out   vddl  sf    gnd   sg13_hv_nmos w=48u   l=0.5u  ng=4  ; cascode at the same bias as a selected bit

* ---- bit 0, 1 LSB ----
xmb0u1  s0    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xms0on  out   d0    s0    gnd   sg13_hv_nmos w=2u    l=0.5u  ng=1  ; steers bit 0 to the mirror
xms0off vcc   d0b   s0    gnd   sg13_hv_nmos w=2u    l=0.5u  ng=1  ; dumps it to vcc

* ---- bit 1, 2 LSBs ----
xmb1u1  s1    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb1u2  s1    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xms1on  out   d1    s1    gnd   sg13_hv_nmos w=4u    l=0.5u  ng=1  ; steers bit 1 to the mirror
xms1off vcc   d1b   s1    gnd   sg13_hv_nmos w=4u    l=0.5u  ng=1  ; dumps it to vcc

* ---- bit 2, 4 LSBs ----
xmb2u1  s2    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb2u2  s2    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb2u3  s2    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb2u4  s2    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xms2on  out   d2    s2    gnd   sg13_hv_nmos w=8u    l=0.5u  ng=1  ; steers bit 2 to the mirror
xms2off vcc   d2b   s2    gnd   sg13_hv_nmos w=8u    l=0.5u  ng=1  ; dumps it to vcc

* ---- bit 3, 8 LSBs ----
xmb3u1  s3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb3u2  s3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb3u3  s3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb3u4  s3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb3u5  s3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb3u6  s3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb3u7  s3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb3u8  s3    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xms3on  out   d3    s3    gnd   sg13_hv_nmos w=16u   l=0.5u  ng=2  ; steers bit 3 to the mirror
xms3off vcc   d3b   s3    gnd   sg13_hv_nmos w=16u   l=0.5u  ng=2  ; dumps it to vcc

* ---- bit 4, 16 LSBs ----
xmb4u1  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u2  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u3  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u4  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u5  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u6  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u7  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u8  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u9  s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u10 s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u11 s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u12 s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u13 s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u14 s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u15 s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xmb4u16 s4    iu    gnd   gnd   sg13_hv_nmos w=8u    l=2u    ng=1
xms4on  out   d4    s4    gnd   sg13_hv_nmos w=32u   l=0.5u  ng=4  ; steers bit 4 to the mirror
xms4off vcc   d4b   s4    gnd   sg13_hv_nmos w=32u   l=0.5u  ng=4  ; dumps it to vcc

* ---- wire loads ----
xcw1    iu    gnd   cparasitic c=60f                             ; gate line along 55 units
xcw2    out   gnd   cparasitic c=40f                             ; route to the mirror
xcw3    sf    gnd   cparasitic c=20f                             ; fixed-unit drains
xcw4    s0    gnd   cparasitic c=3f                              ; bit 0 unit drains
xcw5    s1    gnd   cparasitic c=10f                             ; bit 1 unit drains
xcw6    s2    gnd   cparasitic c=20f                             ; bit 2 unit drains
xcw7    s3    gnd   cparasitic c=40f                             ; bit 3 unit drains
xcw8    s4    gnd   cparasitic c=80f                             ; bit 4 unit drains
xcw9    d0b   gnd   cparasitic c=3f                              ; bit complement
xcw10   d1b   gnd   cparasitic c=3f                              ; bit complement
xcw11   d2b   gnd   cparasitic c=3f                              ; bit complement
xcw12   d3b   gnd   cparasitic c=3f                              ; bit complement
xcw13   d4b   gnd   cparasitic c=3f                              ; bit complement

.ends dac5
