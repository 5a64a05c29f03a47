* cowhold track_ac: track-mode response with the clock static, and replica leakage at full scale

.include common.inc
.include nodeset.inc
.param tflip=4n
.param tstop=7n

VEN en 0 {vdd}
VMODE mode 0 {lp*vdd}

* CLOCK STATIC IN TRACK
VCLKP clkp_s 0 1.65
VCLKN clkn_s 0 1.15
RCLKP clkp_s clkp 50
RCLKN clkn_s clkn 50

* INPUT
* AC drive of 1 V differential, and a slow full-scale swing both ways for the DC levels.
VINP inp_s 0 dc {vcm_in} ac 0.5 PWL(0 {vcm_in} 1n {vcm_in+vfs/4} {tflip} {vcm_in+vfs/4} {tflip+1n} {vcm_in-vfs/4})
VINN inn_s 0 dc {vcm_in} ac 0.5 180 PWL(0 {vcm_in} 1n {vcm_in-vfs/4} {tflip} {vcm_in-vfs/4} {tflip+1n} {vcm_in+vfs/4})

.options method=gear reltol=1e-4

.control
.include vce_save.inc
save @q.xdut.xcore.xqr1p.qnpn13g2[ic] @q.xdut.xcore.xqr2p.qnpn13g2[ic]
save @q.xdut.xcore.xqr1n.qnpn13g2[ic] @q.xdut.xcore.xqr2n.qnpn13g2[ic]
save @q.xdut.xcore.xqf1p.qnpn13g2[ic] @q.xdut.xcore.xqf2p.qnpn13g2[ic]
save @q.xdut.xcore.xqf1n.qnpn13g2[ic] @q.xdut.xcore.xqf2n.qnpn13g2[ic]

* bandwidth
ac dec 40 10meg 40g
let gain = vdb(outp,outn)
wrdata track_response.txt gain
meas ac gain_db find gain at=10meg
let level = gain_db-3
meas ac f3db when gain=$&level fall=1
let bw_ghz = f3db/1e9
print gain_db bw_ghz

* peaking and flatness against the 10 MHz gain
meas ac gain_max max gain from=10meg to=40g
meas ac gain_1g find gain at=1g
let peaking_db = gain_max-gain_db
let flatness_db = gain_1g-gain_db
print peaking_db flatness_db

* replica leakage at full scale both ways
tran 2p 7n
let replica_p = @q.xdut.xcore.xqr1p.qnpn13g2[ic]+@q.xdut.xcore.xqr2p.qnpn13g2[ic]
let replica_n = @q.xdut.xcore.xqr1n.qnpn13g2[ic]+@q.xdut.xcore.xqr2n.qnpn13g2[ic]
let follower_p = @q.xdut.xcore.xqf1p.qnpn13g2[ic]+@q.xdut.xcore.xqf2p.qnpn13g2[ic]
let follower_n = @q.xdut.xcore.xqf1n.qnpn13g2[ic]+@q.xdut.xcore.xqf2n.qnpn13g2[ic]
meas tran leak_p max replica_p from=0.5n to=7n
meas tran leak_n max replica_n from=0.5n to=7n
meas tran follow_p min follower_p from=0.5n to=7n
meas tran follow_n min follower_n from=0.5n to=7n
let ratio_p = leak_p/follow_p
let ratio_n = leak_n/follow_n
let replica_leak_pct = 100*((ratio_p+ratio_n+abs(ratio_p-ratio_n))/2)
print replica_leak_pct

.include vce_max.inc
.endc
.end
