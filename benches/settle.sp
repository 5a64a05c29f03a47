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
.csparam tstop={tstop}

.control
.include vce_save.inc
save @q.xdut.xcore.xqf1p.qnpn13g2[ic] @q.xdut.xcore.xqf2p.qnpn13g2[ic] @q.xdut.xcore.xqf1n.qnpn13g2[ic] @q.xdut.xcore.xqf2n.qnpn13g2[ic]
save @q.xdut.xcore.xqfc1p.qnpn13g2[ic] @q.xdut.xcore.xqfc2p.qnpn13g2[ic] @q.xdut.xcore.xqfc1n.qnpn13g2[ic] @q.xdut.xcore.xqfc2n.qnpn13g2[ic]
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

* follower headroom over the whole run, track edges included
let headroom_p = v(xdut.xcore.rp)-v(xdut.hp)
let headroom_n = v(xdut.xcore.rn)-v(xdut.hn)
meas tran qf_p min headroom_p from=0.5n to=$&tstop
meas tran qf_n min headroom_n from=0.5n to=$&tstop
let qf_vce_min_v = (qf_p+qf_n-abs(qf_p-qf_n))/2
print qf_vce_min_v

* largest collector current of any follower and rail cell
meas tran qf1p max @q.xdut.xcore.xqf1p.qnpn13g2[ic] from=0.5n to=$&tstop
meas tran qf2p max @q.xdut.xcore.xqf2p.qnpn13g2[ic] from=0.5n to=$&tstop
meas tran qf1n max @q.xdut.xcore.xqf1n.qnpn13g2[ic] from=0.5n to=$&tstop
meas tran qf2n max @q.xdut.xcore.xqf2n.qnpn13g2[ic] from=0.5n to=$&tstop
meas tran qfc1p max @q.xdut.xcore.xqfc1p.qnpn13g2[ic] from=0.5n to=$&tstop
meas tran qfc2p max @q.xdut.xcore.xqfc2p.qnpn13g2[ic] from=0.5n to=$&tstop
meas tran qfc1n max @q.xdut.xcore.xqfc1n.qnpn13g2[ic] from=0.5n to=$&tstop
meas tran qfc2n max @q.xdut.xcore.xqfc2n.qnpn13g2[ic] from=0.5n to=$&tstop
let follower_list = vector(4)
let follower_list[0] = qf1p
let follower_list[1] = qf2p
let follower_list[2] = qf1n
let follower_list[3] = qf2n
let rail_list = vector(4)
let rail_list[0] = qfc1p
let rail_list[1] = qfc2p
let rail_list[2] = qfc1n
let rail_list[3] = qfc2n
let follower_peak_ma = 1e3*vecmax(follower_list)
let rail_peak_ma = 1e3*vecmax(rail_list)
print follower_peak_ma rail_peak_ma
.include vce_max.inc
.endc
.end
