* cowhold input_hd3: third harmonic of the input stage at B, full scale, clock static in track

.include common.inc
.include nodeset.inc
.param fast_in={61/128*2e9}
.param lp_in={61/128*0.5e9}
.param twarm=3n
.param window={8/fast_in}
.param tstep={window/4096}

VEN en 0 {vdd}
VMODE mode 0 {lp*vdd}

* CLOCK STATIC IN TRACK
VCLKP clkp_s 0 1.65
VCLKN clkn_s 0 1.15
RCLKP clkp_s clkp 50
RCLKN clkn_s clkn 50

* INPUT
VINP inp_s 0 SIN({vcm_in} {vfs/4} {fast_in})
VINN inn_s 0 SIN({vcm_in} {-vfs/4} {fast_in})

* Harmonics well under -80 dBc need the step held far below the tone's period and tight
* tolerances. The window holds a whole number of periods at both tones. A Hann taper keeps
* the slow thermal drift left after the warm-up out of the third harmonic's bin.
.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9 chgtol=1e-18
.csparam vcm_in={vcm_in}
.csparam amplitude={vfs/4}
.csparam fast_in={fast_in}
.csparam lp_in={lp_in}
.csparam tstart={twarm}
.csparam tstop={twarm+window}
.csparam tstep={tstep}
.csparam span={window}

.control
save v(xdut.bp) v(xdut.bn)

* one tone per run, near 0.48 fs of each mode
foreach tone $&fast_in $&lp_in
  alter @vinp[sin] = [ $&vcm_in $&amplitude $tone ]
  alter @vinn[sin] = [ $&vcm_in -$&amplitude $tone ]
  tran $&tstep $&tstop $&tstart 0.5p
  linearize v(xdut.bp) v(xdut.bn)
  let last = length(time)-2
  let base = v(xdut.bp)[0,last]-v(xdut.bn)[0,last]
  let phase = 2*pi*$tone*time[0,last]
  let taper = base*(1-cos(2*pi*(time[0,last] - $&tstart)/$&span))
  let first = sqrt(mean(taper*sin(phase))^2+mean(taper*cos(phase))^2)
  let third = sqrt(mean(taper*sin(3*phase))^2+mean(taper*cos(3*phase))^2)
  let hd3_dbc = 20*log10(third/first)
  if $tone eq $&fast_in
    let hd3_fast_dbc = hd3_dbc
    print hd3_fast_dbc
  else
    let hd3_lp_dbc = hd3_dbc
    print hd3_lp_dbc
  end
end
.endc
.end
