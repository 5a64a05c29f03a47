Keep-alive current in B
=======================

The low-noise input stage asks that no keep-alive current flow in B. Two keep-alives did. The
input cascode's power-down trickle (2 to 3.5 µA) is now switched off while EN is high, through a
small switch at C1 that also hides the trickle's long gate from C1. Together they made 6 % of the
output noise power at tt in fast mode, and the output noise fell from 590.5 to 573.5 µV (.noise of
the track-mode macro, extracted core, hand-run deck on the im3 bench's noise analysis).

The hold cascode's keep-alive still flows in B: 7 µA mirrored from VGN plus an always-on trickle
of 2 to 3.5 µA, against 50 µA in the signed-off design. With its sinks it makes 3.8 % of the output
noise power at tt in fast mode (0.17 dB of SNR).

The hold cascode's current in track is set by its own V_BE, VCB less SHP, and by nothing else.
The I_H switch below it sees SHP less its emitter, which dips at each clock crossing. Every
decade taken off the cascode's current lifts SHP by 60 mV at tt and 70 mV at ff, and the I_H
switch's V_CE with it, whatever holds SHP there. The signed-off circuit has the I_H switch at
1.458 V in the start bench at ff (run O), as the stiff path holds VCB at its rest level of
0.83·VCC and the tails come up. That leaves 42 mV under the locked 1.5 V, so a keep-alive a
decade smaller does not fit there. A feeder that supplies SHP from VCC only while VCB's mirror
runs would need a tap that is off at rest and comes up slowly after VCB has fallen, and the
attempts below show that the steady state at ff has no room for it either.

Attempts
--------

Each attempt ran `signoff sim` of the named benches on 2026-12-21 on a copy of the working tree,
extracted core, no mismatch. The feeder was an npn13G2 per side in the clock switch, with its base
on a tap above VCB that a PMOS switch on TAILSX feeds from VCC, its emitter on SHP through a
resistor R_F, and a second switch that ties the tap to VCB while TAILSUP is low.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - Feeder with R_F = 15 kΩ, tap 0.34 V above VCB, 0.15 pF from the tap to VCB, I_H raised by
       25 µA a side for the feeder's share in hold (30 to 34 µA at the five corners)
     - Hold cascode at 23 nA in steady track at tt (10 µA before). The start bench at ff put
       1.484 V on the I_H switch, 1.476 V with EN high from the start.
   * - 2
     - Tap 0.29 V above VCB and 0.6 pF, so the tap comes up over about 65 ns
     - Output noise at tt 562.5 µV against 573.5 µV without the feeder (0.17 dB). In a fast-mode
       transient at tt the cascode carried 2.2 µA just before each hold edge, against 11 µA.
       The I_H switch saw 1.477 V in the start bench at ff, 1.484 V in the enable bench at
       ff_cold (1.352 V in run O) and 1.447 V in the function bench at ff (1.314 V in run O).
   * - 3
     - R_F = 30 kΩ and a tap 0.45 V above VCB, collector on VCC, so the feeder takes less of I_H
       in hold and less of the keep-alive with the tap at VCB
     - The start bench at ff put 1.474 V on the I_H switch, 1.416 V with EN high from the start.
       The other benches were not run.

None was adopted. The feeder lifts SHP by as much as it takes off the cascode's current in
log terms. With EN high from the start, the start bench at ff gave 1.476, 1.433 and 1.416 V on the
I_H switch in the three attempts, against 1.316 V in run O, and none came under run O's 1.458 V
with EN low at the start. The item stays in signoff/pending with the figure above.
