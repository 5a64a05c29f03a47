* cowhold enable: power-down with the clock running, wake-up, then MODE toggled while running

.include common.inc
.include clock.inc
.param ton=20n
.param tmode=150n
.param tback=250n
.param tstop=300n

VEN en 0 PWL(0 0 {ton} 0 {ton+1n} {vdd})
VMODE mode 0 PWL(0 {lp*vdd} {tmode} {lp*vdd} {tmode+1n} {(1-lp)*vdd} {tback} {(1-lp)*vdd} {tback+1n} {lp*vdd})
VINP inp_s 0 SIN({vcm_in} {vfs/4} 101meg)
VINN inn_s 0 SIN({vcm_in} {-vfs/4} 101meg)

.options method=gear reltol=1e-4
.tran 5p {tstop}
.csparam ton={ton}
.csparam off_from={ton/2}
.csparam on_from={tmode-20n}
.csparam on_to={tmode}

.control
save i(vcc)
.include vce_save.inc
run

* power-down current
meas tran ioff avg i(vcc) from=$&off_from to=$&ton
let pd_ua = -ioff*1e6

* wake time: EN rising to 90% of the settled supply current
meas tran ion avg i(vcc) from=$&on_from to=$&on_to
let level = 0.9*ion
meas tran twake when i(vcc)=$&level fall=1 from=$&ton
let wake_ns = (twake-ton)*1e9
print pd_ua wake_ns
.include vce_max.inc
.endc
.end
