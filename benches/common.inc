* CONDITIONS
.param lp=0
.param fs={2e9/(1+3*lp)}
.param tclk={1/fs}
.param tedge=33.3p
.param vcm_in=1.65
.param vfs=0.6

* SIMULATOR
* A 1 Tohm shunt on every node gives the floating emitters a DC path. Without it the operating
* point failed for mismatch sample 2 at tt and for a start with EN low at ss_hot.
.option rshunt=1e12
* KLU solves the same matrices about 12 % faster than the default solver (sfdr at tt, the same
* SFDR to the last digit printed). It breaks .noise, which no deck that includes this file runs.
.option klu

* SUPPLY AND REFERENCE
VCC vcc 0 {vdd}
IREF 0 iref 100u

* LOADS AND SOURCE RESISTANCE
RINP inp_s inp 50
RINN inn_s inn 50
CLOADP outp 0 200f
CLOADN outn 0 200f

XDUT vcc 0 inp inn clkp clkn outp outn iref mode en cowhold
.include ../circuit/cowhold.spice

