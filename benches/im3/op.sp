* cowhold im3: track-mode operating point and small-signal response of the macro

.include macro.inc
VINP inp_s 0 DC {vcm_in} AC 0.5
VINN inn_s 0 DC {vcm_in} AC 0.5 180

.control
op
let ic_follower = @q.xdut.xcore.xqf1p.qnpn13g2[ic]+@q.xdut.xcore.xqf2p.qnpn13g2[ic]
let ic_buffer = @q.xdut.xbuf.xqb1p.qnpn13g2[ic]+@q.xdut.xbuf.xqb2p.qnpn13g2[ic]+@q.xdut.xbuf.xqb3p.qnpn13g2[ic]
let i_0 = @q.xdut.xin.xq1p.qnpn13g2[ic]
let alpha = @q.xdut.xin.xq2p.qnpn13g2[ic]/@q.xdut.xin.xq1p.qnpn13g2[ic]
let v_b = v(xdut.bp)
let v_rail = v(xdut.xcore.rp)
let v_h = v(xdut.hp)
let v_out = v(outp)
let v_e1 = v(xdut.xin.e1p)
let v_c1 = v(xdut.xin.c1p)
let v_in = v(inp)
let v_cb = v(xdut.xbuf.cbp)
let v_bn = v(xdut.bn)
let v_vcb = v(xdut.vcb)
let v_tail = v(xdut.xin.tp)
print ic_follower ic_buffer i_0 alpha v_b v_rail v_h v_out v_e1 v_c1 v_in v_cb v_bn v_vcb v_tail

* responses of B, H and the output at the tones and the products
ac lin 9 0.18g 0.34g
let vb = v(xdut.bp)-v(xdut.bn)
let vh = v(xdut.hp)-v(xdut.hn)
let vout = v(outp)-v(outn)
wrdata ac_low.txt vb vh vout
ac lin 5 0.9g 1.06g
let vb = v(xdut.bp)-v(xdut.bn)
let vh = v(xdut.hp)-v(xdut.hn)
let vout = v(outp)-v(outn)
wrdata ac_fast.txt vb vh vout
ac lin 2 1meg 2meg
let vb = v(xdut.bp)-v(xdut.bn)
let vh = v(xdut.hp)-v(xdut.hn)
let vout = v(outp)-v(outn)
wrdata ac_dc.txt vb vh vout
.endc
.end
