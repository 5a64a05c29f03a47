* cowhold im3 noise: output noise of the track-mode macro, for the held-sample estimate

.include macro.inc
VINP inp_s 0 DC {vcm_in} AC 0.5
VINN inn_s 0 DC {vcm_in} AC 0.5 180

.control
* everything in the track bandwidth folds into the held sample
noise v(outp,outn) vinp dec 20 1meg 200g
setplot noise2
print onoise_total
.endc
.end
