* SUPPLY, REFERENCE, SOURCES AND LOADS
* The corner's header sets vdd and lp, and the cells come from the run's netlist.
.param vcm_in=1.65
VCC vcc 0 {vdd}
IREF 0 iref 100u
RINP inp_s inp 50
RINN inn_s inn 50
CLOADP outp 0 200f
CLOADN outn 0 200f
XDUT vcc 0 inp inn clkp clkn outp outn iref mode en cowhold
VEN en 0 {vdd}
VMODE mode 0 {lp*vdd}

* CLOCK PARKED IN TRACK
VCLKP clkp_s 0 1.65
VCLKN clkn_s 0 1.15
RCLKP clkp_s clkp 50
RCLKN clkn_s clkn 50
.include nodeset.inc
