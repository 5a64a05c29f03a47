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
* The switch conductance follows the clock smoothly, as a transistor's does, so the solver
* resolves the hold instant instead of snapping to a time step.
BHOLD drive outp I=(0.05*(1+tanh((v(clkp)-v(clkn))/0.05))/2+1e-12)*(v(drive)-v(outp))
CHOLD outp 0 550f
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
