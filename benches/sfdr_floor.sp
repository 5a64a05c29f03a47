* cowhold sfdr floor: the sfdr deck's stimulus and tolerances on an ideal sample-and-hold

.param lp=0
.param fs={2e9/(1+3*lp)}
.param tclk={1/fs}
.param tedge=33.3p
.param vcm_in=1.65
.param vfs=0.6
.include clock.inc

* IDEAL SAMPLER
* A linear switch onto a capacitor behind a gain of 0.5, as the track-and-hold has.
RINP inp_s inp 50
RINN inn_s inn 50
RTERMP inp 0 1meg
RTERMN inn 0 1meg
EDRIVE drive 0 inp inn 0.5
.model sampler sw vt=0 vh=0 ron=20 roff=1e12
SHOLD drive outp clkp clkn sampler
CHOLD outp 0 450f
ROUTN outn 0 1
.include sfdr_stimulus.inc

.control
save v(outp) v(outn) v(clkp) v(clkn)
run
let vout = v(outp)-v(outn)
let vclk = v(clkp)-v(clkn)
wrdata sfdr.txt vout vclk
.endc
.end
