* cowhold settle: full-scale steps both ways at the start of a track phase

.include common.inc
.include nodeset.inc
.include clock.inc
.param kup=6
.param kdown=12
.param tstep={tedge}
.param tread={tclk/2+tedge/2+180p}
.param tstop={(kdown+1)*tclk+10p}

VEN en 0 {vdd}
VMODE mode 0 {lp*vdd}
VINP inp_s 0 PWL(0 {vcm_in-vfs/4} {kup*tclk} {vcm_in-vfs/4} {kup*tclk+tstep} {vcm_in+vfs/4}
+ {kdown*tclk} {vcm_in+vfs/4} {kdown*tclk+tstep} {vcm_in-vfs/4})
VINN inn_s 0 PWL(0 {vcm_in+vfs/4} {kup*tclk} {vcm_in+vfs/4} {kup*tclk+tstep} {vcm_in-vfs/4}
+ {kdown*tclk} {vcm_in-vfs/4} {kdown*tclk+tstep} {vcm_in+vfs/4})

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.tran 1p {tstop} 0 2p
.csparam up_read={kup*tclk+tread}
.csparam up_end={(kup+1)*tclk-10p}
.csparam down_read={kdown*tclk+tread}
.csparam down_end={(kdown+1)*tclk-10p}

.control
.include vce_save.inc
run
let vout = v(outp)-v(outn)

* held value against the end of its hold, both step directions
meas tran up_early find vout at=$&up_read
meas tran up_late find vout at=$&up_end
meas tran down_early find vout at=$&down_read
meas tran down_late find vout at=$&down_end
let error_up = abs(up_early-up_late)
let error_down = abs(down_early-down_late)
let settle_mv = 1e3*((error_up+error_down+abs(error_up-error_down))/2)
print settle_mv
.include vce_max.inc
.endc
.end
