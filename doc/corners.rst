Corners
=======

The specification's corners are locked in its limits: tt, ss (slow and cold at 3.135 V), ss_hot
(slow and hot at 3.135 V), ff (fast and hot at 3.465 V) and ff_cold (fast and cold at 3.465 V),
each with transistors, resistors and capacitors moved together. The whole sign-off runs every
row at each of them. The runs below add what those five do not cover, and none of them is part
of CI.

Input stage HD3
---------------

The input stage at full scale (0.6 Vppd), clock parked in track, third harmonic of the
differential B voltage over a coherent window with a Hann taper (benches/input_hd3.sp, run with
`make input-hd3`). Schematic, with the npn13G2 tails, `signoff sim` on the input stage's own
branch before it was merged.

.. list-table::
   :header-rows: 1

   * - Corner
     - 953 MHz
     - 238 MHz
   * - ff_cold
     - -83.3 dBc
     - -84.1 dBc
   * - tt
     - -111.4 dBc
     - -90.2 dBc

The ff_cold figures were also checked against a separate FFT in Python (-83.34 and -84.07 dBc).
The tt figure at 953 MHz is far below the others, and we take it to be two terms cancelling,
which was not confirmed. The review of the plan expected about -69 dBc at ff_cold for this
degeneration.

Crossed corners
---------------

tools/runs.toml adds four crossings: ss_cold_high (ss, 3.465 V, -40 C), ff_hot_low (ff, 3.135 V,
85 C), ss_passives_fast (ss transistors with bcs resistors and capacitors, 3.135 V, -40 C) and
ff_passives_slow (ff transistors with wcs resistors and capacitors, 3.465 V, -40 C). `make
crossed` runs function, track_ac, settle, feedthrough, enable, start and park at each of them,
once, with no mismatch; the feedthrough rows are mismatch rows, so their bench ran in fast mode
only and its rows were not judged. The figures below are from `signoff sim` of tools/runs.toml
with those seven benches at the four corners, on the extracted core of commit 8972123 (the
working tree of 5386c3d with a README change), while the clean-clone CI run of the same commit
shared the machine. Each cell gives fast mode, then low power.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_passives_fast
     - ff_passives_slow
   * - function, fit error (%FS)
     - 0.0051, 0.0022
     - 0.0067, 0.0023
     - 0.0113, 0.0057
     - 0.0041, 0.0017
   * - track_ac, bandwidth (GHz), peaking (dB), flatness (dB), fast only
     - 6.71, 0, -0.024
     - 9.66, 0.021, 0.007
     - 7.56, 0, -0.023
     - 9.25, 0.007, 0.004
   * - settle, error (mV)
     - 0.012, 0.030
     - 0.008, 0.023
     - 0.015, 0.040
     - 0.004, 0.009
   * - settle, smallest follower V_CE (V), project row at least 0.35
     - 0.432, 0.468
     - 0.365, 0.393
     - **0.267, 0.303**
     - 0.526, 0.554
   * - feedthrough, no mismatch, fast only (dB), hold margin (V)
     - -99.4, 0.485
     - -90.4, 0.458
     - -79.2, 0.368
     - -83.8, 0.516
   * - enable, largest V_CE (V), limit 1.5
     - **1.518, 1.518**
     - 1.378, 1.377
     - 1.352, 1.360
     - 1.492, 1.481
   * - enable, supply current with EN low (µA), wake (ns)
     - 72.1, 71.6; 28.4, 18.7
     - 81.2, 79.9; 32.0, 20.7
     - 79.5, 78.9; 24.0, 24.7
     - 72.9, 72.4; 28.4, 18.7
   * - start, fit error (%FS), worst of EN high and low at time zero
     - 0.0017, 0.0017
     - 0.0028, 0.0016
     - 0.0059, 0.0051
     - 0.0012, 0.0013
   * - start, largest V_CE (V), worst of both EN levels
     - 1.469, 1.465
     - 1.343, 1.341
     - 1.373, 1.354
     - 1.490, 1.460
   * - park, largest V_CE (V), worst of both clock states
     - 1.459, 1.457
     - 1.382, 1.380
     - 1.333, 1.323
     - 1.451, 1.452
   * - largest V_CE of function, track_ac, settle and feedthrough (V)
     - 1.288
     - 1.134
     - 1.329
     - 1.220

Two cases failed at the crossings on commit 8972123:

- ss_cold_high, enable: 1.518 V in both modes on the I_H dump switch (Q_H2 of each side), past
  the 1.5 V limit of vce_enable. A hand-run deck later showed that it came 7 ns after EN fell, as
  the stiff paths opened, not on waking (doc/failures.rst, cascode bases jumping). The pull-ups'
  gate driver was made stronger, and the case is now the project row vce_enable_ss_high (ss,
  3.465 V, both modes).
- ss_passives_fast, settle: the follower V_CE dips to 0.267 V (fast) and 0.303 V (low power) at
  the track edge after a full-scale step, under the 0.35 V of the project row
  follower_headroom. We take the cause to be slow transistors' larger V_BE against the low
  resistors' smaller I·R_L, which leaves less room between B and the rail; that was not
  checked node by node. Settling itself stays at 0.015 mV. It is listed in signoff/pending, and
four attempts at it are recorded in doc/attempts/follower_headroom_ss_passives_fast.rst.

Two circuit changes came after that run, both in the bias block and both inactive while EN
stays high: a few nA out of the tail reference's PMOS gate in power-down (the start fix), and
the stronger pull-up gate driver. enable, start and park were run again at the four crossings
on the extracted core (`signoff sim` of tools/runs.toml): enable, start and park after the
first change, enable and park after the second (run G of the README). After the
first, only the start V_CE at ff_hot_low moved past the table's rounding, to 1.332 and 1.328 V.
After the second, enable gave at worst 1.445 and 1.435 V at ss_cold_high, and 1.492 and
1.481 V at ff_passives_slow (on the hold cascode, as before); park gave at worst 1.463 V
(ss_cold_high, fast). start was not run again after the second change, in which EN never
falls. The four other benches keep EN high and were not run again.

Everything else met its row at every crossing. sfdr, droop, feedthrough in mismatch and in
low power, and the im3 bench (not built) were not run at the crossings.

Settle at the crossings with the low-noise input stage
------------------------------------------------------

The input stage's resistive tails make the load drop I_0·R_L follow the input common mode less
V_BE, so the follower's headroom moves with temperature where the mirrored tails held it. The
settle bench was run again at the four crossings on the extracted core (`signoff sim` of
tools/runs.toml, settle alone, commit 1057eb9, 2026-12-21). Figures are fast mode, then low power.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_passives_fast
     - ff_passives_slow
   * - smallest follower V_CE (V)
     - 0.358, 0.389
     - 0.426, 0.450
     - 0.341, 0.373
     - 0.393, 0.416
   * - settling 180 ps after the hold edge (mV)
     - 0.016, 0.030
     - 0.022, 0.131
     - 0.019, 0.040
     - 0.006, 0.009
   * - largest V_CE (V)
     - 1.356, 1.352
     - 1.092, 1.088
     - 1.276, 1.272
     - 1.290, 1.286

The follower headroom at ss_passives_fast rose from 0.267 to 0.341 V in fast mode and from 0.303
to 0.373 V in low power, and still misses the project row's 0.35 V in fast mode. It stays in
signoff/pending. function, track_ac, feedthrough, enable, start and park were not run at the
crossings on this circuit.

The settle bench was run again at the four crossings on the circuit with the replica cascodes'
tap under VCB and the input cascodes' trickle switched off while EN is high (`signoff sim` of
tools/runs.toml, settle alone, extracted core, 2026-12-21). The smallest follower V_CE was
0.357 and 0.388 V at ss_cold_high, 0.425 and 0.449 V at ff_hot_low, 0.339 and 0.371 V at
ss_passives_fast and 0.392 and 0.415 V at ff_passives_slow (fast mode, then low power). Settling
was at most 0.128 mV and the largest V_CE 1.354 V. ss_passives_fast still misses the 0.35 V in
fast mode, by 11 mV.

With the input stage and the output buffer drawn (their extractions in every bench, B's MIM
removed), the settle bench was run once more at the four crossings (`signoff sim` of
tools/runs.toml, settle alone, 2026-12-22). The smallest follower V_CE was 0.357 and 0.389 V at
ss_cold_high, 0.426 and 0.450 V at ff_hot_low, 0.340 and 0.372 V at ss_passives_fast and 0.392
and 0.415 V at ff_passives_slow. Settling was at most 0.133 mV and the largest V_CE 1.355 V.
ss_passives_fast misses the 0.35 V in fast mode by 10 mV.
