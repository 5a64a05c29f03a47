* STIMULUS
* 61 cycles in 128 samples, so every held sample falls on a new phase.
.param fin={61/128*fs}
.param twarm={4*tclk}
.param tstop={twarm+128*tclk+tclk/2+tedge/2+200p}
VINP inp_s 0 SIN({vcm_in} {vfs/4} {fin} {twarm})
VINN inn_s 0 SIN({vcm_in} {-vfs/4} {fin} {twarm})

* TOLERANCES
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8 chgtol=1e-17
* The step is 1/700 of the input period in fast mode and 1/1400 in low power. The sfdr_floor
* row holds the ideal sampler's floor at this step.
.param tmax={1.5p+1.5p*lp}
.tran 1p {tstop} 0 {tmax}
