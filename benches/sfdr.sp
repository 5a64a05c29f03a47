* cowhold sfdr: 128 coherent held samples of a full-scale sine near 0.48 fs

.include common.inc
.include nodeset.inc
.include clock.inc
VEN en 0 {vdd}
VMODE mode 0 {lp*vdd}
.include sfdr_stimulus.inc
.csparam twarm={twarm}
.csparam tstop={tstop}
.csparam vdd={vdd}

.control
save v(clkp) v(clkn) i(vcc)
.include vce_save.inc
run
let vout = v(outp)-v(outn)
let vclk = v(clkp)-v(clkn)
wrdata sfdr.txt vout vclk
meas tran ivcc avg i(vcc) from=$&twarm to=$&tstop
let power_mw = -ivcc*vdd*1e3
print power_mw
.include vce_max.inc
.endc
.end
