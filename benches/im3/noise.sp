* cowhold im3 noise: output noise of the track-mode macro, for the held-sample estimate

.include macro.inc
VINP inp_s 0 DC {vcm_in} AC 0.5
VINN inn_s 0 DC {vcm_in} AC 0.5 180

.control
* everything in the track bandwidth folds into the held sample
* The trailing 1 (points per summary) makes ngspice keep every element's output noise density,
* and each of its generators, in the noise1 plot. The noise2 totals of the OSDI devices are
* wrong, so cowhold.noise integrates these densities instead.
noise v(outp,outn) vinp dec 20 1meg 200g 1

* the whole noise1 plot, in ascii for cowhold.noise
setplot noise1
set filetype=ascii
write noise_spectra.raw

setplot noise2
print onoise_total

* the held part: noise at H, before the buffer
noise v(xdut.hp,xdut.hn) vinp dec 20 1meg 200g
setplot noise4
let onoise_hold = onoise_total
print onoise_hold
.endc
.end
