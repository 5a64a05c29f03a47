* STARTING GUESS
* Track-phase levels. The emitters between an off switch and an off cascode have no DC path,
* and the operating point of a mismatch sample can stall without a guess.
.nodeset v(xdut.bp)={vdd-0.58} v(xdut.bn)={vdd-0.58} v(xdut.brp)={vdd-1.17} v(xdut.brn)={vdd-1.17}
.nodeset v(xdut.hp)={vdd-1.46} v(xdut.hn)={vdd-1.46} v(outp)={vdd-2.34} v(outn)={vdd-2.34}
.nodeset v(xdut.xcore.rp)={vdd-0.88} v(xdut.xcore.rn)={vdd-0.88} v(xdut.shp)={vdd-1.65} v(xdut.shn)={vdd-1.65}
.nodeset v(xdut.stp)={0.667*vdd-0.88} v(xdut.stn)={0.667*vdd-0.88} v(xdut.sdp)={0.667*vdd-0.78} v(xdut.sdn)={0.667*vdd-0.78}
.nodeset v(xdut.sxp)={0.667*vdd-0.88} v(xdut.sxn)={0.667*vdd-0.88}
.nodeset v(xdut.vct)={0.667*vdd} v(xdut.vcb)={vdd-0.87} v(xdut.vcbr)={vdd-0.95} v(xdut.vbc)={vdd-0.8} v(xdut.vgn)=0.82 v(iref)=0.82
.nodeset v(xdut.xin.e1p)=0.77 v(xdut.xin.e1n)=0.77 v(xdut.xin.e1rp)=0.77 v(xdut.xin.e1rn)=0.77
.nodeset v(xdut.xin.c1p)={vdd-1.69} v(xdut.xin.c1n)={vdd-1.69} v(xdut.xin.c1rp)={vdd-1.69} v(xdut.xin.c1rn)={vdd-1.69}
.nodeset v(xdut.xin.kp)=0 v(xdut.xin.kn)=0 v(xdut.xin.krp)=0 v(xdut.xin.krn)=0
.nodeset v(xdut.xclk.esp)=0.77 v(xdut.xclk.esn)=0.77 v(xdut.xclk.ehp)=0.77 v(xdut.xclk.ehn)=0.77
.nodeset v(xdut.xbias.tailsoff)=0 v(xdut.xbias.stiff)={vdd} v(xdut.xbias.stiffb)=0 v(xdut.xbias.stiffon)={vdd} v(xdut.xbias.stiffoff)=0
.nodeset v(xdut.xbias.vcbd)=0 v(xdut.xbias.vctd)=0
