codesearch_case: comparator of known decisions for the code search
* ==============================================================================
* codesearch_case.sp  known comparator table for the code search
* ==============================================================================

* The bits add up to the code on node level, and cmp is high (keep the bit)
* at every code below thr, and also at the codes extra_a and extra_b.

.param vl = 1.2  thr = 21.5  extra_a = -1  extra_b = -1

vvddl   vddl    0       {vl}
vd4     d4      0       {vl}
vd3     d3      0       0
vd2     d2      0       0
vd1     d1      0       0
vd0     d0      0       0
rd4     d4      0       1k
rd3     d3      0       1k
rd2     d2      0       1k
rd1     d1      0       1k
rd0     d0      0       1k

blevel  level   0       v = (16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/v(vddl)
bcmp    cmp     0       v = {vl}*((v(level) < {thr}) || (abs(v(level) - {extra_a}) < 0.1) || (abs(v(level) - {extra_b}) < 0.1))
rcmp    cmp     0       1meg

.include ../../bench/codesearch.inc

.end
