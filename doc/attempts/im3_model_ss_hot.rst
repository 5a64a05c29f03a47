Model agreement at ss_hot in fast mode
======================================

The locked row im3_model asks the model's two-tone IM3 to agree with the transistors' within
3 dB at every corner and both modes. With the resistive-tail input stage, run L of the README
(the whole sign-off run on the extracted core, commit 1057eb9) gives 3.08 dB at ss_hot in fast
mode: the transistors -67.2 dBc, the model -70.3 dBc. Every other corner and mode agrees within
1.94 dB. Run M, the clean-clone CI of commit 0d25d78 with the tail and load resistors widened
and I_H at 1.15 mA, gives 3.10 dB there (-67.2 against -70.2 dBc). At ss_hot the model is 5.0 dB under the transistors at B (-81.3 against -76.2 dBc) and
3.2 dB under at H, while at tt it is within 0.2 dB at B. So most of the miss is in the input
stage at ss_hot, and it is not in the pair's static expansion, which the attempts below checked.

A second finding narrows the follower's part. At tt in fast mode the model matches a two-tone run
of the macro with the schematic core at H within 0.05 dB (-74.83 against -74.78 dBc, hand-run
deck), while the extracted core is 1.35 dB worse there (-73.43 dBc). Something in the drawn
core's parasitics adds third order at H that the model does not have. The extracted core's
largest couplings on H are 8.8 fF between HP and HN and 3.2 fF from each H to its rail; which
of them matters was not found.

Each attempt below ran `signoff sim` of the im3 bench (or of the model's block runs alone) at
ss_hot in fast mode on 2026-12-21, on a copy of the working tree with one change.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Change
     - Model, transistors
     - Agreement
   * - 0
     - none (run L)
     - -70.30, -67.22 dBc
     - 3.08 dB
   * - 1
     - The model's pair expansion taken from one side of the pair with its own tail resistor,
       base swept ±0.2 V against a held collector (so the pair's base-collector modulation is
       kept), instead of the device's V_BE against its emitter current. Block runs alone,
       against run L's transistors.
     - -70.40, -67.22 dBc
     - 3.18 dB
   * - 2
     - VCB 35 mV higher at ss_hot (its mirror at 45 µA instead of 60 µA), in case the pair's
       V_CE of 0.46 V at the input's crest brought on quasi-saturation
     - -70.40, -67.12 dBc
     - 3.28 dB
   * - 3
     - Tail switches of 9 Ω instead of 20 Ω (m=16), in case the pair's common-mode second order
       on the tail node mixed back into the difference
     - -70.41, -67.26 dBc
     - 3.15 dB

None was adopted. The row stays in signoff/pending with its best figure, 3.08 dB, and the owner is
asked to decide on out_of_reach. The model meets the 3 dB row at the nine other corners and
modes of run L, and the 1.5 dB budget at tt (1.44 dB) but not at ss, ss_hot and ff in fast mode.

The cause was found later: the input pair's base-collector junction, forward biased near the
input's crest at 85 C, whose charge moves a cubic current into the cascode that grows with
frequency. The model now takes that charge from a block run (Model agreement within the 1.5 dB
budget). In run Q of the README, the clean-clone CI of commit 50b874a, the row is met at 1.21 dB
at ss_hot in fast mode, and it has left signoff/pending.
