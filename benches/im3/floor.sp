* cowhold im3 floor: the two-tone deck's stimulus and tolerances on an ideal linear track path

.param vcm_in=1.65
* The run sets f1 and f2, as for the two-tone deck.
.param tone=0.15
.param twarm=5n
.param tstop={twarm+50n}
VINP inp_m 0 SIN({vcm_in} {tone/2} {f1})
VINP2 inp_s inp_m SIN(0 {tone/2} {f2})
VINN inn_m 0 SIN({vcm_in} {-tone/2} {f1})
VINN2 inn_s inn_m SIN(0 {-tone/2} {f2})
RINP inp_s inp 50
RINN inn_s inn 50
RTERMP inp 0 1meg
RTERMN inn 0 1meg

* IDEAL PATH
* A gain of 0.47 and a 20 GHz pole, as the track path has.
EDRIVE drive 0 inp inn 0.47
RPOLE drive outp 13
CPOLE outp 0 620f
ROUTN outn 0 1

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8 chgtol=1e-17
.param tmax={1p+1p*lp}
.tran 1p {tstop} 0 {tmax}

.control
save v(outp) v(outn)
run
let vout = v(outp)-v(outn)
wrdata floor.txt vout vout vout
.endc
.end
