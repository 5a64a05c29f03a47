Model
=====

cowhold/model.py is the design's model of errors and noise. Its main figure is the track-mode
IM3 of the whole signal path, which the im3 bench holds against a two-tone transient of the
macro at every corner and both modes. Every parameter comes from runs that the im3 bench makes
at the same corner before its transient: single devices and resistors of the blocks at their
bias, and the macro's operating point, AC response and a single-tone run in track. The bench
never reads a stored table.

Signal path
-----------

The path is a cascade of Volterra systems, one side at a time.

* Each emitter of the input pair goes to a common node through its tail resistor R_E, half of
  the differential degeneration R_D. The common node carries no difference, so for the
  difference the pair is the same as one with R_D between its emitters, and it is odd. With each
  side's V_BE expanded around I_0 as ``r1*i + r2*i**2 + r3*i**3``, the input is
  ``v = (R_D + 2*r1)*i + 2*r3*i**3``, which is reverted for the current. The loads turn
  ``2*alpha*i`` into the differential B voltage, with an effective pole ``R_L*C_B``.
* Each side's base-collector junction moves a charge into its cascode that depends on the side's
  own base voltage. Its cubic ``q3*v**3`` adds ``s*q3*(v_in/2)**3`` to each side's current. The
  pair's collector sits one cascode V_BE under VCB, so at 85 C the junction is forward biased by
  a few tenths of a volt near the input's crest, where its depletion charge bends most. The term
  is in quadrature with the static cubic and grows with frequency. Its linear part stays in
  ``C_B``, which is fitted to the phase at B.
* Both B nodes also carry a common-mode second order, ``k2 + q2*(s1 + s2)`` per volt squared of
  input. The follower's own second order mixes it back into the difference (see below).
* The follower is the switched emitter follower of "An 8bit 3GHz Si/SiGe HBT Sample-and-Hold"
  (Jensen and Larson), Section II.A. Its kernels H1, H2 and H3 are equations 2 to 4 written
  for three distinct frequencies: the emitter current is ``g1*u + g2*u**2 + g3*u**3`` in the
  base-emitter voltage u, the diffusion charge puts ``1 + s*tau_F`` on every order, and
  ``r_e = 1/g1``. With ``g2 = I_c/(2*V_t**2)`` and ``g3 = I_c/(6*V_t**3)`` these are the
  paper's kernels, which the unit tests check at equal frequencies.
* The buffer is a second follower onto its own load.
* Each side sees half the differential input with the odd kernels and the full common mode, so
  the difference of the sides keeps twice the odd part of the side's cascade.

IM3 is the specification's output-referred form, ``3*|H3|*vin**2/(4*|H1|)``, with vin the
per-tone differential amplitude at INP/INN, and the worse of the two products over the mean
tone, as the bench's FFT reads it. The paper's equation 5 divides by ``|H1|**3`` and refers IM3
to the input; we do not use it. IIP3 is the per-tone input amplitude at which the extrapolated
products reach the tones, given in dBm into 100 Ω differential.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameter
     - Block run
     - tt, fast (run Q of the README, extracted core)
   * - I_c, I_0, alpha, buffer current
     - operating point of the macro in track, clock parked
     - 2.007 mA, 1.086 mA, 0.9985, 3.14 mA
   * - g1, g2, g3 of follower, buffer and pair device
     - one npn13G2 cell at its current and terminal voltages, V_BE swept over ±20 % of the
       emitter current and fitted to fifth order, then reverted
     - follower r_e 31.1 Ω, g2 0.118 A/V², g3 -0.33 A/V³ (an ideal junction: 1.50 and 19.4);
       pair r1 60.0 Ω, r3 7.07e6 V/A³
   * - tau_F
     - the same cell's base-emitter capacitance at 0.8 and 1.2 times its current, over the
       change in g_m
     - 0.214 ps
   * - C_hold, buffer load
     - phase of the macro's AC response from B to H (and H to the output) at the lower tone,
       solved for C with equation 2
     - 621 fF, 497 fF
   * - R_D, R_L
     - the input stage's own XREP (R_D is twice it) and XRLP lines taken from the run's
       netlist, alone at the corner
     - 1316 Ω, 559 Ω
   * - C_B
     - phase of the macro's AC response at B
     - 33.5 fF (effective)
   * - q3
     - one side of the pair with its cascode and R_D/2, its load, cascode base and tail node
       held at the macro's operating point, one AC point at the lower tone at 31 base levels over
       the input's ±0.15 V; the quadrature current over ω is the incremental charge, fitted to
       fifth order, and q3 is a third of its square term
     - -4.14e-16 F/V³ (-3.22e-15 F/V³ at ss_hot)
   * - k2
     - common mode on B against a static differential input from -0.15 to 0.15 V, fitted to
       fourth order
     - -4.12e-3 /V
   * - q2
     - one tone of 0.15 V, common mode on B fitted at twice the tone, less k2
     - (-0.08 - 0.96j)e-14 s/V
   * - C_je in hold, buffer beta
     - the follower cell with B one hold step (0.6 V) down; the buffer cell's operating point
     - for the hold-mode estimates

The kit's npn13G2 has 28.5 Ω of extrinsic emitter resistance and a knee current of 2.25 mA a
cell, so at 1 mA a cell its emitter current is far softer than an exponential. The measured
g3 is even negative. Ideal-junction kernels put the IM3 more than 30 dB too high, which is why the
block runs measure the expansion instead of taking it from I_c.

The common mode on B
--------------------

The first model had no common-mode term. At tt in fast mode it gave -83.4 dBc against the
transistors' -86.0 dBc. Decks run by hand at tt in fast mode on 2026-12-21, with the kit's
devices and the macro's extracted-core netlist where the macro was used, showed where the
difference came from:

* Two follower cells driven from an ideal source onto an ideal 621 fF and I_S gave -85.0 dBc.
  The model's follower alone gave -85.5 dBc at the same phase.
* The same cells driven with the macro's own B waveform (its difference only) gave the
  model's answer, not the macro's. The same cells with the rail diodes, the track cascode,
  the replicas or the buffer added did not move it either.
* Driven with the macro's B node as it is, common mode included, they gave the macro's answer
  within 1.1 dB. B carries 0.6 mV of common mode at f1 + f2 for 36 mV tones, and B' twice as
  much through its common load resistor. The pair stage alone with ideal bias lines gives
  17 times less.
* With 10 pF on VBT in the macro the common mode fell 22 times and the transistors gave
  -85.0 dBc. The ripple comes through the tails' base line. The tails sit with their
  base-collector junctions 0.28 V forward and the emitter nodes swing on them.

The model took q2 from a single-tone run of the macro at the lower tone and treated it as a
charge, so it scaled with the sum frequency. At tt in fast mode it gave -86.2 dBc (run I of the
README).

The resistive tails changed where the common mode comes from. VBT and its tails are gone, and each
side of the pair is now its own degenerated stage, whose r2 leaves a static common-mode second
order on both B nodes. The model therefore takes a static part k2 from a DC sweep of the
differential input (the common mode on B fitted to fourth order, its square term) and the rest,
still as a charge q2, from the single tone less k2.

Agreement
---------

Run Q of the README (the clean-clone CI of commit 50b874a, extracted core) gives these, with two
tones of 0.15 V each:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast: transistors, model, error
     - Low power: transistors, model, error
   * - tt
     - -72.8, -73.7 dBc, 0.90 dB
     - -77.4, -78.0 dBc, 0.60 dB
   * - ss
     - -71.8, -72.9 dBc, 1.16 dB
     - -77.3, -78.2 dBc, 0.86 dB
   * - ss_hot
     - -67.5, -68.7 dBc, 1.21 dB
     - -74.6, -75.3 dBc, 0.74 dB
   * - ff
     - -74.1, -74.9 dBc, 0.85 dB
     - -77.6, -78.1 dBc, 0.53 dB
   * - ff_cold
     - -77.6, -78.1 dBc, 0.51 dB
     - -79.6, -80.3 dBc, 0.67 dB

The model agrees within 1.21 dB at every corner and mode, inside the locked 3 dB and the
project's 1.5 dB budget. It is still optimistic everywhere. In run O, before the pair's junction
charge was modelled, it missed by 3.015 dB at ss_hot in fast mode, where the pair's
base-collector junction is forward biased near the input's crest (see the junction charge under
Signal path). doc/attempts/model_agreement_budget.rst records how that cause was found and what
is left. On the circuit of run O, the extracted core was 1.35 dB worse at H than the schematic
core at tt, and the macro had about 1.2 dB more third order at B than the input stage alone at
ss_hot. Neither was found.

With the input stage and the output buffer drawn and extracted (runs T and U of the README,
2026-12-22), the transistors and the model give -72.5 and -73.5 dBc at tt in fast mode, and the
error is at most 1.26 dB (ss_hot, fast: -67.2 against -68.5 dBc). Every other corner and mode is
within 0.12 dB of run Q's error.

Run Q also has the input cascodes' trickle switched off while EN is high, which took its long
gate off C1. The transistors' IM3 fell by 0.1 to 0.4 dB with it, and by 1.0 dB at ff in fast
mode, which brought the model's error there from 1.80 to 0.85 dB.

IM3 against frequency and current
---------------------------------

`make im3-sweep` (run on 2026-12-21 at tt in fast mode, extracted core, 27 points, none failed)
wrote doc/im3_sweep.csv and doc/plots/im3_sweep.png. That run was on the earlier input stage
(split tails, pair gain 0.5) and has not been repeated on this one, so its figures below describe
that circuit.

* Against frequency the model is flat near -92 dBc up to about 0.4 GHz, where the input pair's
  static cubic sets it, dips to -93 dBc near 0.6 GHz, where the follower's rising term starts to
  cancel it, and then climbs by about 16 dB an octave: -85.7 dBc at 0.96 GHz, -74.1 dBc at 1.52
  GHz, -58.8 dBc at 3 GHz. The transistor points are -92.0, -93.7, -86.0 and -72.5 dBc at
  0.30, 0.62, 0.94 and 1.50 GHz.
* Against the follower current a side, at 0.94 and 0.98 GHz, IM3 goes from -51.2 dBc at 0.5 mA
  to -86.2 dBc at the design's 2.0 mA and -96.4 dBc at 4 mA; IIP3 from 16.1 to 33.6 and
  38.7 dBm. Each point has its own block run of the follower cell at that current, with
  C_hold and the rest held at the design's values.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
figure is an estimate. The im3 bench runs .noise of the macro in track and integrates the
differential output noise from 1 MHz to 200 GHz. All of it folds into the held sample, since
the sampler's bandwidth is far wider than half the sample rate. The SNR estimate is the
full-scale output sine (0.6 Vppd at the input, times the gain) over that noise. The kT/C of
the hold capacitors alone, ``2*k*T/C_hold`` differential, is printed beside it.

cowhold/noise.py breaks the output noise down by device. The noise deck asks ngspice for every
element's output noise density (a points-per-summary count of 1 on the .noise line), and the
module integrates each over frequency, groups them by block and kind, and checks that the parts
add up to the integrated total and that total to ngspice's onoise_total. The output buffer's own
devices are the part that is not held with the sample; everything else is.

Hold-mode estimates
-------------------

These are first-order charge balances on C_hold, printed by the im3 bench for the datasheet.
None is held to a limit, and the transistor benches judge the rows.

* Pedestal: the follower's junction carries B's fall, less the first four V_t while it still
  conducts, onto C_hold, and its diffusion charge leaves through the emitter. It is common mode.
* Feedthrough: each side keeps ``(C_F - C_R)/C_hold`` of its own B once the replica cancels.
  The kit draws each npn13G2 instance's area with a 10 % sigma, and the follower and replica
  are two instances each, which gives the one-sigma figure ``ft_sigma_db``.
* Droop: the buffer's base current over one hold phase, common mode.

Python
------

``cowhold.model.im3(corner="ss", mode="fast", f1=0.94e9, f2=0.98e9, vin=0.15)`` returns the
model's IM3 in dBc from cowhold/parameters.csv. That table is generated by
``make model-parameters`` from the im3 bench's block runs at every corner and mode
(tools/runs.toml), and says so in its first line.
