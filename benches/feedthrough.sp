* cowhold feedthrough: a full-scale 1 GHz tone through a 2 ns stopped hold

.include common.inc
.include nodeset.inc
.param fin=1e9
* The hold edge falls on the input's crest, so B swings its whole range against the held H.
.param thold=4.25n
.param tstop={thold+2n+tedge}

VEN en 0 {vdd}
VMODE mode 0 {lp*vdd}
VINP inp_s 0 SIN({vcm_in} {vfs/4} {fin})
VINN inn_s 0 SIN({vcm_in} {-vfs/4} {fin})

* CLOCK
* Track from the start, one hold edge at thold, then held to the end.
VCLKP clkp_s 0 PWL(0 1.65 {thold} 1.65 {thold+tedge} 1.15)
VCLKN clkn_s 0 PWL(0 1.15 {thold} 1.15 {thold+tedge} 1.65)
RCLKP clkp_s clkp 50
RCLKN clkn_s clkn 50

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.tran 1p {tstop} 0 2p
.csparam track_from={thold-1n}
.csparam track_to={thold-0.1n}
.csparam hold_from={thold+0.2n}
.csparam tstop={tstop}

.control
save v(clkp) v(clkn)
.include vce_save.inc
run
let vout = v(outp)-v(outn)
let vclk = v(clkp)-v(clkn)
let vbase = v(xdut.bp)-v(xdut.bn)
let vreplica = v(xdut.brp)-v(xdut.brn)
wrdata feedthrough.txt vout vclk vbase vreplica

* hold margin: how far each follower's V_BE stays below its track value
let vbe_p = v(xdut.bp)-v(xdut.hp)
let vbe_n = v(xdut.bn)-v(xdut.hn)
meas tran vbe_track_p avg vbe_p from=$&track_from to=$&track_to
meas tran vbe_track_n avg vbe_n from=$&track_from to=$&track_to
meas tran vbe_hold_p max vbe_p from=$&hold_from to=$&tstop
meas tran vbe_hold_n max vbe_n from=$&hold_from to=$&tstop
let margin_p = vbe_track_p-vbe_hold_p
let margin_n = vbe_track_n-vbe_hold_n
let hold_margin_v = (margin_p+margin_n-abs(margin_p-margin_n))/2
print hold_margin_v
.include vce_max.inc
.endc
.end
