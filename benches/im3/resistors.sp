* cowhold im3: the input stage's tail and load resistors at the corner

* The run adds the input stage's own XREP and XRLP lines from the netlist, between e and
* ground and between l and ground, so a changed size shows in the model.
VE e 0 0.75
VL l 0 0.55

.control
op
let r_e = 0.75/(-i(ve))
let r_l = 0.55/(-i(vl))
print r_e r_l
.endc
.end
