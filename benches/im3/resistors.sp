* cowhold im3: the input stage's degeneration and load resistors at the corner

* The run adds the input stage's own XRD and XRLP lines from the netlist, between d and
* ground and between l and ground, so a changed size shows in the model.
VD d 0 1
VL l 0 0.55

.control
op
let r_d = 1/(-i(vd))
let r_l = 0.55/(-i(vl))
print r_d r_l
.endc
.end
