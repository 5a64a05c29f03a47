* cowhold im3: common mode on B against a static differential input, for its second order

.include macro.inc
VD drive 0 0
BINP inp_s 0 V = vcm_in + v(drive)/2
BINN inn_s 0 V = vcm_in - v(drive)/2

.control
dc vd -0.15 0.15 0.01
let vcm = (v(xdut.bp)+v(xdut.bn))/2
wrdata cm_static.txt vcm
.endc
.end
