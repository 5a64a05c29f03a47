* cowhold start: no starting guess, clock parked in hold at time zero, then a full-scale sine

.include common.inc
.param en0=1
.param fin={5/32*fs}
.param tenable=2n
.param tstart=5n
.param tstop={tstart+80n+32*tclk}

* EN starts at en0 and is raised early when it starts low.
VEN en 0 PWL(0 {en0*vdd} {tenable} {en0*vdd} {tenable+1n} {vdd})
VMODE mode 0 {lp*vdd}
VINP inp_s 0 SIN({vcm_in} {vfs/4} {fin} {tstart})
VINN inn_s 0 SIN({vcm_in} {-vfs/4} {fin} {tstart})

* CLOCK
* In hold until tstart, then running.
VCLKP clkp_s 0 PULSE(1.15 1.65 {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
VCLKN clkn_s 0 PULSE(1.65 1.15 {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLKP clkp_s clkp 50
RCLKN clkn_s clkn 50

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
* An 8 ps step gave the 4 ps step's figures within 2.3 mV of V_CE and 0.0003 %FS of the fit at
* ff, in three quarters of the time.
.tran 8p {tstop}

.control
save v(inp_s) v(inn_s) v(clkp) v(clkn) i(vcc)
.include vce_save.inc
run

* supply current at the operating point, settled in power-down when EN starts low
meas tran isupply avg i(vcc) from=0 to=1n
let pd_ua = -isupply*1e6
print pd_ua

let vout = v(outp)-v(outn)
let vin = v(inp_s)-v(inn_s)
let vclk = v(clkp)-v(clkn)
wrdata start.txt vout vin vclk
.include vce_max.inc
.endc
.end
