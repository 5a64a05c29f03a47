* cowhold im3: one follower cell in hold, for its junction capacitance

* The run sets vbase, vemit and vcoll: B one I_H*R_L step below its track level, H where it was.
VC coll 0 {vcoll}
VB base 0 {vbase}
VE emit 0 {vemit}
XQ coll base emit 0 npn13G2 selft=0

.control
op
let cje = @q.xq.qnpn13g2[cbe]+@q.xq.qnpn13g2[cbex]
print cje
.endc
.end
