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
crossed` runs function, track_ac, settle, feedthrough, enable and start at each of them, with no
mismatch. In this version only part of ss_cold_high finished before the run was stopped, on the
extracted core (`signoff sim` of commit 8b8c8bf):

.. list-table::
   :header-rows: 1

   * - Bench at ss_cold_high
     - Fast mode
     - Low power
   * - function, fit error and largest V_CE
     - 0.0051 %FS, 1.283 V
     - 0.0022 %FS, 1.279 V
   * - settle, error, follower V_CE and largest V_CE
     - 0.012 mV, 0.432 V, 1.286 V
     - 0.031 mV, 0.468 V, 1.281 V
   * - track_ac, bandwidth, peaking, flatness, largest V_CE
     - 6.71 GHz, 0 dB, -0.024 dB, 1.271 V
     -

Nothing failed in what ran. The feedthrough, enable and start benches at ss_cold_high, and every
bench at the other three crossings, were not run.
