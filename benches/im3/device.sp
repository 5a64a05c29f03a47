* cowhold im3: one npn13G2 cell at its track bias, for its V_BE expansion and transit time

* The run sets ic, vbase and vcoll from the macro's operating point.
VC coll 0 {vcoll}
VB base 0 {vbase}
IE emit 0 {ic}
XQ coll base emit 0 npn13G2 selft=0
.csparam ic={ic}

* The expansion's third order is a few tens of microvolts across the sweep.
.options reltol=1e-9 vntol=1e-12 abstol=1e-18

.control
* these go into the const plot, which every analysis can read
let ilow = ic*0.8
let ihigh = ic*1.2
let step = ic/100

op
let beta = @q.xq.qnpn13g2[beta]
print beta

* diffusion capacitance at 0.8 and 1.2 times the bias, for the transit time
alter ie dc = $&ilow
op
let gm_low = @q.xq.qnpn13g2[gm]
let cbe_low = @q.xq.qnpn13g2[cbe]
print gm_low cbe_low
alter ie dc = $&ihigh
op
let gm_high = @q.xq.qnpn13g2[gm]
let cbe_high = @q.xq.qnpn13g2[cbe]
print gm_high cbe_high

* V_BE against emitter current around the bias
dc ie $&ilow $&ihigh $&step
let vbe = v(base)-v(emit)
wrdata device.txt vbe
.endc
.end
