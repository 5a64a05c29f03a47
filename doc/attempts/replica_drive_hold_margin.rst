B' against B and the hold margin on the drawn input stage
=========================================================

The feedthrough bench holds a full-scale 1 GHz tone at its crest for 2 ns in 8 mismatch samples
at every corner and mode. Two project rows read it: B' against B (at most 2 %) and the followers'
hold margin (at least 0.3 V). With the input stage drawn and extracted, run U gave 2.08 % (sample
4 at ff, low power) and 0.29988 V (sample 5 at ff_cold, low power). Run S, with the stage as a
schematic, gave 1.07 % and 0.317 V.

The extraction changes the order of the instances, so every sample is a new draw. The nominal
figures moved little: at ff in fast mode B' against B went from 0.55 to 0.60 % and the hold
margin from 0.387 to 0.386 V (hand-run feedthrough bench, no mismatch).

Spread
------

We ran the feedthrough bench at ff in fast mode with 24 samples (`signoff sim` of
signoff/cowhold.toml, 2026-12-22, commit 45f1744):

.. list-table::
   :header-rows: 1

   * - Netlist of the input stage
     - B' against B: mean, sd, largest
     - Hold margin: mean, sd, smallest
   * - drawn and extracted
     - 0.74, 0.43, 2.08 %
     - 0.392, 0.016, 0.348 V
   * - schematic, the same circuit
     - 0.57, 0.34, 1.85 %
     - 0.393, 0.017, 0.363 V
   * - drawn, rppd mismatch off in the stage
     - 0.69, 0.29, 1.30 %
     - 0.393, 0.015, 0.367 V
   * - drawn, npn13G2 mismatch off in the stage
     - 0.76, 0.37, 1.92 %
     - 0.393, 0.016, 0.365 V

The schematic reaches 1.85 % as well once it has more samples, so the 2 % row was met in run S
with about 3 σ of the spread and no more. The stage's rppd (R_L, R_E and the common resistor)
make most of the spread of B' against B. Mismatch was turned off with `mm_ok=0` on the named
extraction's lines, which may also move the draws of other devices, so the last two rows are a
guide and not a breakdown. The hold margin's spread is the same in all four, and its mean is
0.39 V at ff, so its miss at ff_cold in low power is a tail of 8 draws.

Attempts
--------

1. **The 2.4 µm MIM back on each B and B'** (9.2 fF), drawn as before and extracted
   (feedthrough bench at every corner and mode with 8 samples, and track_ac at tt and ss_hot, on
   a copy of commit 45f1744). Not kept. The samples were new draws again. B' against B was
   1.92 % at worst (sample 3 at ss) and the hold margin 0.323 V (sample 1 at ff_cold, low power),
   but sample 2 at tt had no operating point in either mode ('timestep too small'), and the
   track bandwidth at ss_hot fell to 4.16 GHz against the 4 GHz row.

2. **Every rppd of the stage twice as wide and twice as long** (R_E w=8u l=19.76u, R_L w=8u
   l=16.7u, the common resistor w=8u l=8.66u), in the schematic only, not drawn (feedthrough
   bench at ff in fast mode with 24 samples, function and track_ac at tt and ss_hot, on a copy of
   commit 572e0b1 with the stage as a schematic). Not kept, because it is not drawn yet. B'
   against B fell to a mean of 0.42 %, sd 0.28 % and 1.49 % at worst, against 0.57, 0.34 and
   1.85 % for the schematic of 4 µm resistors. The hold margin's mean fell by 8 mV to 0.385 V
   (smallest 0.354 V). The gain went from 0.765 to 0.763 at tt, because the resistors' heads
   halve, and the track bandwidth was 6.30 GHz at tt and 4.77 GHz at ss_hot.

Drawing attempt 2 needs a wider column for each resistor, since an 8 µm rppd does not fit the
input stage's 6.7 µm pitch, and the hold margin's 8 mV loss needs a cause before it is kept.
