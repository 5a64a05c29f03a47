* cowhold im3: two tones of 0.15 V each in track, clock parked, coherent over 50 ns

.include macro.inc

* TWO TONES
* The run sets f1 and f2 on 20 MHz bins: 0.94 and 0.98 GHz in fast mode, 0.22 and 0.26 GHz
* in low power.
* Each tone is 0.15 V differential, split evenly between the pins.
.param tone=0.15
.param twarm=5n
.param tstop={twarm+50n}
VINP inp_m 0 SIN({vcm_in} {tone/2} {f1})
VINP2 inp_s inp_m SIN(0 {tone/2} {f2})
VINN inn_m 0 SIN({vcm_in} {-tone/2} {f1})
VINN2 inn_s inn_m SIN(0 {-tone/2} {f2})

* TOLERANCES
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8 chgtol=1e-17
.param tmax={1p+1p*lp}
.tran 1p {tstop} 0 {tmax}

.control
save v(outp) v(outn) v(xdut.bp) v(xdut.bn) v(xdut.hp) v(xdut.hn)
.include vce_save.inc
run
let vout = v(outp)-v(outn)
let vb = v(xdut.bp)-v(xdut.bn)
let vh = v(xdut.hp)-v(xdut.hn)
wrdata two_tone.txt vout vb vh
.include vce_max.inc
.endc
.end
