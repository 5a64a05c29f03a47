Model agreement within the 1.5 dB budget
========================================

The model's IM3 was optimistic at every corner of run O (extracted core), and by the most at the
two hot corners in fast mode (ss_hot 3.015 dB, ff 1.99 dB). At both of them most of the miss was already at B.
The cause is the input pair's base-collector junction. Each pair device sits with its collector
one cascode V_BE below VCB, so at ss_hot its base-collector junction is 0.24 V forward at rest
and about 0.39 V at the input's crest, and at 85 C that is close to where the kit's depletion
charge is linearised (fc = 0.8 of a built-in voltage that falls with temperature). The charge
this junction moves into the cascode is a cubic function of the base voltage. Its current grows
with frequency, lies in quadrature with the pair's static third order, and comes to more than
half of it at 1 GHz. The cascode's emitter moves with the signal current, which widens the
junction's swing and makes the term larger than on a device with a held collector.

The model now carries this term. A new block run (benches/im3/pair_charge.sp) takes one side of
the pair with its own cascode, emitter resistor R_D/2 and tail node, with the cascode's base, the
load level and the tail taken from the macro's operating point at the corner. At 31 base levels
over the input's ±0.15 V swing it runs one AC point at the lower tone and reads the current into
the cascode's collector. The quadrature part over ω is the incremental charge, fitted to fifth
order. Its square term over three is the cubic q3 of the charge, and each side adds
``s*q3*(v_in/2)**3`` to its current (InputStage.q3). At ss_hot in fast mode q3 is -3.22e-15 F/V³,
against -0.14e-15 F/V³ in the same side run by hand with the pair's junction grading made a
thousand times smaller.

Figures
-------

The figures below are the im3 bench of run Q of the README, the clean-clone CI of commit 50b874a
(extracted core, clock parked in track, two tones of 0.15 V). That commit also switched the input
cascodes' trickle off while EN is high, which moved the transistors' IM3 by 0.1 to 0.4 dB, and by
1.0 dB at ff in fast mode. The errors in brackets are run O's, before both changes. The block runs
of attempt 12 on run O's circuit gave 1.15, 1.41, 1.43, 1.80 and 0.82 dB in fast mode at the five
corners in this order.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast: transistors, model, error (run O error)
     - Low power: transistors, model, error (run O error)
   * - tt
     - -72.82, -73.72 dBc, 0.90 dB (1.43 dB)
     - -77.39, -77.99 dBc, 0.60 dB (0.81 dB)
   * - ss
     - -71.78, -72.94 dBc, 1.16 dB (1.84 dB)
     - -77.35, -78.21 dBc, 0.86 dB (1.16 dB)
   * - ss_hot
     - -67.48, -68.68 dBc, 1.21 dB (3.015 dB)
     - -74.56, -75.29 dBc, 0.74 dB (1.69 dB)
   * - ff
     - -74.09, -74.93 dBc, 0.85 dB (1.99 dB)
     - -77.59, -78.12 dBc, 0.53 dB (1.03 dB)
   * - ff_cold
     - -77.58, -78.08 dBc, 0.51 dB (0.98 dB)
     - -79.63, -80.30 dBc, 0.67 dB (0.80 dB)

Every corner and mode is now within the 1.5 dB budget, at 1.21 dB at worst. The model stays
optimistic everywhere. On run O's circuit, with q3 alone, ff in fast mode was still at 1.80 dB:
there the pair's junction is 0.15 V reverse biased at rest, q3 hardly moves the model at B
(-81.49 dBc), and the transistors were 1.56 dB worse there (-79.93 dBc). That part of the miss at
B was not found, and run Q's 0.85 dB there comes from the transistors, not from the model.

Attempts
--------

Every attempt ran at ss_hot in fast mode on run O's two-tone deck, extracted core, with one
change, unless the row says otherwise. The figures are the transistors' IM3 at the output, at B
and at H. Changes to a device were made on a copy of the kit's npn13G2 cell with one model
parameter scaled. The decks are under build/helper_model/hand.

.. list-table::
   :header-rows: 1
   :widths: 6 54 28 12

   * - Attempt
     - Change
     - Output, B, H
     - Adopted
   * - 0
     - none (run O's deck re-run)
     - -67.22, -76.31, -67.94 dBc
     - reference
   * - 1
     - pair devices Q1P and Q1N without base-collector and collector-substrate capacitance
     - -68.31, -79.49, -69.16 dBc
     - no
   * - 2
     - the same on the cascodes Q2P and Q2N
     - -67.23, -76.41, -67.95 dBc
     - no
   * - 3
     - pair and cascodes without avalanche (avc1 = 0)
     - -67.23, -76.33, -67.94 dBc
     - no
   * - 4
     - pair without its base-collector junctions only (cjc, cjep)
     - -68.28, -79.43, -69.13 dBc
     - no
   * - 5
     - pair without its collector-substrate junction only (cjcp)
     - -67.23, -76.34, -67.95 dBc
     - no
   * - 6
     - pair without every junction and transit charge
     - -68.35, -79.59, -69.21 dBc
     - no
   * - 7
     - pair's base-collector grading mc 1000 times smaller, so its junctions keep their size but
       are linear
     - -68.25, -79.39, -69.10 dBc
     - no
   * - 8
     - as 4, at tt in fast mode (run O: -72.53, -81.64, -73.39 dBc)
     - -72.75, -81.99, -73.64 dBc
     - no
   * - 9
     - 10 pF on VCB and VCBR
     - -67.27, -76.46, -67.99 dBc
     - no
   * - 10
     - as 9, and as 7
     - -68.28, -79.54, -69.14 dBc
     - no
   * - 11
     - the model's H with its load at the sum frequency made 17.6 fF and 35 fF smaller, as the
       common mode does not see the 8.8 fF between HP and HN (model only, run O's parameters,
       at tt, ss_hot and ff in fast mode)
     - H moves by less than 0.01 dB
     - no
   * - 12
     - InputStage.q3 from the pair_charge block run (runs under build/helper_model/q3_<corner>)
     - see Figures
     - yes

Attempts 4 and 7 show that the nonlinearity of the pair's own base-collector junction is worth
3 dB at B at ss_hot, and attempt 8 that it is worth 0.35 dB at tt. The cascode's charges,
avalanche and the VCB line are not involved.

Smaller decks narrowed down how the term adds up. Each two-tone run is the worse product of B
(or of the side's collector current) at ss_hot in fast mode.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Deck
     - Kit devices
     - Pair linearised as in 7
   * - one pair device, collector held, R_D/2 to the tail
     - -80.10 dBc
     - -81.27 dBc
   * - the same with its cascode and an ideal 618 Ω load
     - -79.32 dBc
     - -80.99 dBc
   * - input stage alone, ideal bias lines
     - -78.40 dBc
     - -80.56 dBc
   * - whole macro (attempts 0 and 7)
     - -76.31 dBc
     - -79.39 dBc

The stage alone did not move with ideal resistors for R_L or R_E, with the tail switch replaced
by a source, with the replica pair's bases held, or with ideal capacitors for the MIM on B. An
ideal cascode (a controlled source) gave -79.76 dBc. A static sweep of the differential input on
the stage alone gives -81.6 dBc at B, against the model's -81.3 dBc from the single device, so
the static part of the model is right.

Open points
-----------

* The macro has 1.2 dB more at B than the input stage alone with the pair linearised (-79.4
  against -80.6 dBc), and the pair's junction term is larger in the macro than the block run
  gives. What the core adds at B was not found.
* In fast mode the model is still optimistic at H at every corner, by 1.11 dB at tt, 1.25 dB
  at ss, 1.44 dB at ss_hot, 1.83 dB at ff and 0.66 dB at ff_cold (the runs of attempt 12). At tt the
  extracted core is 1.35 dB worse than the schematic core at H (Model agreement at ss_hot in fast
  mode, first section),
  and attempt 11 rules out the HP-HN coupling through the follower's own second order. Which
  parasitic does it was not found.
