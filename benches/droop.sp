* cowhold droop: held full-scale DC, both polarities, scaled to a 250 ps hold

.include common.inc
.include nodeset.inc
.include clock.inc
.param kflip=8
.param kplus=6
.param kminus=14
.param tread={tclk/2+tedge/2+180p}
.param tstop={(kminus+1)*tclk+10p}

VEN en 0 {vdd}
VMODE mode 0 {lp*vdd}
VINP inp_s 0 PWL(0 {vcm_in+vfs/4} {kflip*tclk} {vcm_in+vfs/4} {kflip*tclk+20p} {vcm_in-vfs/4})
VINN inn_s 0 PWL(0 {vcm_in-vfs/4} {kflip*tclk} {vcm_in-vfs/4} {kflip*tclk+20p} {vcm_in+vfs/4})

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.tran 1p {tstop} 0 2p
.csparam plus_read={kplus*tclk+tread}
.csparam plus_end={(kplus+1)*tclk-10p}
.csparam minus_read={kminus*tclk+tread}
.csparam minus_end={(kminus+1)*tclk-10p}
.csparam span={tclk-10p-tread}

.control
.include vce_save.inc
run
let vout = v(outp)-v(outn)

* droop rate over the settled hold
meas tran plus_early find vout at=$&plus_read
meas tran plus_late find vout at=$&plus_end
meas tran minus_early find vout at=$&minus_read
meas tran minus_late find vout at=$&minus_end
let droop_plus = abs(plus_early-plus_late)
let droop_minus = abs(minus_early-minus_late)
let droop_mv = 1e3*250e-12/span*((droop_plus+droop_minus+abs(droop_plus-droop_minus))/2)
print droop_mv
.include vce_max.inc
.endc
.end
