* cowhold enable: EN dropped and raised with the clock and input running, then MODE changed and back

.include common.inc
.include nodeset.inc
.include clock.inc
.param fin={5/32*fs}
.param tfit={32*tclk}
.param toff=10n
.param ton=50n
.param tmode={ton+100n+tfit}
.param tback={tmode+20n}
.param tstop={tback+60n+tfit}
.param tramp=1n

VEN en 0 PWL(0 {vdd} {toff} {vdd} {toff+tramp} 0 {ton} 0 {ton+tramp} {vdd})
VMODE mode 0 PWL(0 {lp*vdd} {tmode} {lp*vdd} {tmode+tramp} {(1-lp)*vdd} {tback} {(1-lp)*vdd} {tback+tramp} {lp*vdd})
VINP inp_s 0 SIN({vcm_in} {vfs/4} {fin})
VINN inn_s 0 SIN({vcm_in} {-vfs/4} {fin})

.options method=gear reltol=1e-4
* At 10 ps the run at ff in fast mode stopped in power-down (timestep too small at a replica
* cascode) once the input stage was drawn.
.tran 5p {tstop}
.csparam pd_from={ton-15n}
.csparam pd_to={ton}

.control
save i(vcc) v(en) v(mode) v(inp_s) v(inn_s) v(clkp) v(clkn)
.include vce_save.inc
run

* supply current 25 to 40 ns into power-down, while the tails still ramp down; the settled
* figure is the start bench's
meas tran ioff avg i(vcc) from=$&pd_from to=$&pd_to
let pd_entry_ua = -ioff*1e6
print pd_entry_ua

let vout = v(outp)-v(outn)
let vin = v(inp_s)-v(inn_s)
let vclk = v(clkp)-v(clkn)
wrdata enable.txt vout vin vclk v(en) v(mode)
.include vce_max.inc
.endc
.end
