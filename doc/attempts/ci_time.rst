CI time
=======

The clean-clone CI runs every bench at every corner, mode and sample of the specification on 8
cores. Its cowhold spec check is CPU-bound: 331 CPU-minutes in run R over 45 minutes of wall time,
and the packing of the runs on the cores is within about 1.4 minutes of the ideal. The only way to
a shorter CI without dropping a corner, sample or mode is fewer time points in the longest decks.
Before these attempts the sfdr bench took 112 CPU-minutes, enable 66 and start 48 (run S, from
the run folders' file times).

Runs Q, R and S took 53, 47 and 45.1 minutes on the same circuit and benches. The landing CI of
commit d10e017, on the owner's machine, took 2521 s (42 minutes).

Attempts
--------

Each attempt ran one bench by `signoff sim` on 2026-12-22 on a clone of commit d10e017, extracted
core, no mismatch, and was timed side by side with the deck at its old step where the times are
given.

1. **sfdr, low-power step from 3 ps to 6 ps** (1/700 of the input period, as in fast mode). Not
   kept. The sfdr_floor row on the ideal sampler fell from 87.4 to 72.4 dBc at tt in low power,
   under its 75 dBc. The ideal sampler's switch edge is 33.3 ps long in both modes, so the step
   is bound by the clock edge and not by the input period.
2. **enable, step from 5 ps to 10 ps.** Kept at first, then taken back. At ff_cold in fast mode
   the deck took 298 s against 401 s. The figures moved by at most 2 mV of V_CE (1.354 against
   1.352 V at ff_cold), 8 ps of mode-change time (0.457 against 0.449 ns at tt) and 3 ps of wake
   time, at tt in both modes and at ff_cold in fast mode. With the input stage and the buffer
   drawn, the run at ff in fast mode of run T stopped 6.75 ns into power-down ('timestep too
   small' at the replica cascode XQ2RP), with KLU and without it, and with tighter abstol and
   vntol. At 5 ps it ran through, so the deck is back at 5 ps.
3. **start, step from 4 ps to 8 ps.** Kept. At ff the four runs took 6.7 minutes against 9.2 in
   run S. V_CE moved by at most 2.3 mV (1.456 against 1.458 V in low power with EN raised early),
   the fit error by 0.0003 %FS and the power-down current not at all.

4. **KLU as the matrix solver** in every deck that includes benches/common.inc (not the im3
   bench, whose .noise KLU breaks). Kept. Run side by side on the same deck (sfdr, tt, fast
   mode, the input stage, core and buffer drawn), the deck took 414 s against 472 s and gave the
   same SFDR to the last digit printed (76.509 dBc). Every bench of that set at tt gave the same
   figures to within 0.0007 dB and 7 µV, and the operating points that once failed (mismatch
   samples at tt in the feedthrough bench, a start with EN low at ss_hot) solved.

Attempt 3 takes about 13 CPU-minutes off the spec check, and attempt 4 about 12 % of what is
left. Drawing the input stage and the output buffer works against them: side by
side, the sfdr deck at tt in fast mode took 8.3 minutes with the three blocks extracted against
7.1 minutes with the core alone. The effect on the wall time is in the README's CI table with the
run that measured it.

Two more step changes were tried on the sfdr deck's floor alone and not kept: 2 ps in fast mode
and 4 ps in low power put the ideal sampler's floor at 81.8 and 78.4 dBc, and 1.75 and 3.5 ps
at 83.6 and 80.3 dBc, against 88.0 and 87.4 dBc at 1.5 and 3 ps. Those floors are above the
75 dBc row, but they would eat into the 70.6 dBc that the fast mode has at ss_hot.
