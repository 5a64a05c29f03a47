* cowhold park: EN dropped and raised with the clock parked, in track (trk=1) or in hold (trk=0)

* A clock that stops with EN still high is parked in whichever phase it stopped in. The enable
* bench runs its clock throughout; this one keeps it still, so every node that only a switching
* edge would otherwise reset shows its stress as the tails die and wake.

.include common.inc
.include nodeset.inc
.param trk=1
.param fin={5/32*fs}
.param toff=10n
.param ton=60n
.param tlong={ton+60n}
.param tback={tlong+200n}
.param tstop={tback+60n}
.param tramp=1n

* EN is raised again 50 ns after it falls, while the input stage's tails still ramp down, and
* then falls once more and stays low for 200 ns, past the point where the tails have stopped.
VEN en 0 PWL(0 {vdd} {toff} {vdd} {toff+tramp} 0 {ton} 0 {ton+tramp} {vdd}
+ {tlong} {vdd} {tlong+tramp} 0 {tback} 0 {tback+tramp} {vdd})
VMODE mode 0 {lp*vdd}
VINP inp_s 0 SIN({vcm_in} {vfs/4} {fin})
VINN inn_s 0 SIN({vcm_in} {-vfs/4} {fin})

* CLOCK
* Parked: CLKP high in track, low in hold.
VCLKP clkp_s 0 {1.15+0.5*trk}
VCLKN clkn_s 0 {1.65-0.5*trk}
RCLKP clkp_s clkp 50
RCLKN clkn_s clkn 50

.options method=gear reltol=1e-4
* With the clock still, the fastest edges are EN's 1 ns ramps. The run is 380 ns long, and a 25 ps
* step gave the same largest V_CE as 10 ps to 0.4 mV in less than half the time (ss and ss_hot, fast).
.tran 25p {tstop}

.control
save v(en) v(inp_s) v(inn_s)
.include vce_save.inc
run
.include vce_max.inc
.endc
.end
