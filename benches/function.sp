* cowhold function: held samples of a full-scale sine, fitted with gain, delay and offset

.include common.inc
.include nodeset.inc
.include clock.inc
.param fin={5/32*fs}
.param twarm={4*tclk}
.param tstop={twarm+33*tclk}

VEN en 0 {vdd}
VMODE mode 0 {lp*vdd}
VINP inp_s 0 SIN({vcm_in} {vfs/4} {fin} {twarm})
VINN inn_s 0 SIN({vcm_in} {-vfs/4} {fin} {twarm})

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
* The step is 1/1600 of the input period in fast mode and 1/3200 in low power.
.tran {2p+2p*lp} {tstop}

.control
save v(inp_s) v(inn_s) v(clkp) v(clkn)
.include vce_save.inc
run
let vout = v(outp)-v(outn)
let vin = v(inp_s)-v(inn_s)
let vclk = v(clkp)-v(clkn)
wrdata function.txt vout vin vclk
.include vce_max.inc
.endc
.end
