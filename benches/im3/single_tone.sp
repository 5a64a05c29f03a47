* cowhold im3: one tone of 0.15 V in track, for the common mode it leaves on B

.include macro.inc

* The run sets f1. The record after 5 ns is fitted, not transformed, so it needs no whole
* number of cycles.
.param tone=0.15
VINP inp_s 0 SIN({vcm_in} {tone/2} {f1})
VINN inn_s 0 SIN({vcm_in} {-tone/2} {f1})

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8 chgtol=1e-17
.param tmax={1p+1p*lp}
.tran 1p {5n+6/f1} 0 {tmax}

.control
save v(xdut.bp) v(xdut.bn)
run
let vb = v(xdut.bp)-v(xdut.bn)
let vcm = (v(xdut.bp)+v(xdut.bn))/2
wrdata single_tone.txt vb vcm
.endc
.end
