* STARTING GUESS
* Typical track-phase levels. The emitters between an off switch and an off cascode have
* no DC path, and the operating point of a mismatch sample can stall without a guess.
.nodeset v(xdut.bp)=2.75 v(xdut.bn)=2.75 v(xdut.brp)=2.16 v(xdut.brn)=2.16 v(xdut.hp)=1.87 v(xdut.hn)=1.87
.nodeset v(xdut.xcore.rp)=2.4 v(xdut.xcore.rn)=2.4 v(xdut.stp)=1.3 v(xdut.stn)=1.3 v(xdut.sdp)=1.33 v(xdut.sdn)=1.33
.nodeset v(xdut.shp)=1.6 v(xdut.shn)=1.6 v(outp)=0.99 v(outn)=0.99 v(xdut.vgn)=0.82 v(iref)=0.82
.nodeset v(xdut.vct)=2.2 v(xdut.vcb)=2.39 v(xdut.sxp)=1.33 v(xdut.sxn)=1.33 v(xdut.vbc)=2.5
.nodeset v(xdut.xclk.esp)=0.77 v(xdut.xclk.esn)=0.77 v(xdut.xclk.ehp)=0.77 v(xdut.xclk.ehn)=0.77
