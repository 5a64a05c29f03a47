Design review
=============

The plan was broken by independent reads before design work, and again after the
architecture changed. Each finding below has its fix and the test or run that covers
it. Findings DR1 to DR11 come from the first review of the plan. S1 to S3 come from a
second review of the plan that was done by reading only. R1 to R5 come from a review of
the changed architecture, which worked the cases by hand and by single-device ngspice runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A replica poled like the follower takes half of I_S in track, so the track gain is
       zero. Poled the other way its junction bias in hold differs from the follower's and
       caps the cancellation at 23.6 dB.
     - high
     - Replica base on B'∓, which sits at B∓'s hold level in both phases. B' now comes from
       a replica input stage (see S2).
     - track_ac ``replica_leak_pct`` (row replica_leak), function, feedthrough
   * - DR2
     - Input stage at gain 1 with a small I_0·R_D gives HD3 of -44 dBc at ff_cold.
     - high
     - I_0·R_D = 2.2 V with rsil, gain 2R_L/R_D about 0.5.
     - sfdr_fast and sfdr_lp at ff_cold; the block run of the input stage's HD3 is not
       built yet and is listed in signoff/pending
   * - DR3
     - The first SFDR contributors summed in phase to -50 dBc.
     - high
     - Contributors re-budgeted to sum to -54 dBc.
     - sfdr_fast, sfdr_lp
   * - DR4
     - A fit of gain and offset alone fails a working circuit on its track delay.
     - high
     - The function bench fits gain, delay and offset. An inverted output or a delay past
       100 ps gives 100 %FS.
     - function_tt, function; tests of ``fit_sine`` on a delayed and an inverted sine
   * - DR5
     - 10 % area mismatch per npn13G2 instance leaves -48 dB feedthrough in the worst of
       8 samples.
     - high
     - Raw C_je/C_H near -42 dB (C_H 550 fF), follower and replica as separate instances.
     - feedthrough, 8 samples at every corner and both modes
   * - DR6
     - A long stopped hold droops until the follower conducts.
     - high
     - Stopped hold of 2 ns, tone and line fitted, hold margin printed.
     - feedthrough, vce_feedthrough, row hold_margin
   * - DR7
     - A follower-only model against a whole-path transient, and vin fed unsplit into the
       per-side kernels.
     - high
     - The model cascades input stage, follower and buffer, with vin the differential
       per-tone amplitude, split between the sides.
     - row im3_model (im3 bench, every corner, both modes, floor_dbc printed); unit tests of
       the split, a pure cubic and the paper's kernels (tests/test_model.py)
   * - DR8
     - Q_F V_CE past 1.5 V at ss with the track-edge dip, and a narrow I_S·R_L window.
     - high
     - Follower collectors on a rail one V_BE below VCC (see S1). The hold step comes from
       its own current I_H, so its window no longer depends on I_S.
     - every vce row; row follower_headroom
   * - DR9
     - With EN low the cascode bases rise to VCC.
     - high
     - Always-on dividers hold every cascode base; VCB also follows the load drop (see R1).
     - vce_enable, vce_droop
   * - DR10
     - The follower's own emitter resistance limits the pole for a large C_H.
     - medium
     - C_H between 380 and 550 fF; 550 fF chosen.
     - track_bw
   * - DR11
     - kT/C and input-stage noise exceed a 0.4 mV noise target.
     - medium
     - Target restated as SNR ≥ 47 dB with C_H ≥ 380 fF.
     - the im3 bench's snr_estimate_db from .noise of the track-mode circuit (an estimate,
       doc/model.rst); the target is not met (README)

Second review (by reading)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The follower's collector cascode has no headroom: with its base at VCC, Q_F keeps
       only I_0·R_L less the swing, 0.17 V at ff_cold.
     - high
     - I_0·R_L raised to 0.55 V with rppd loads (TC +170 ppm/K). The follower collectors sit
       on a rail one V_BE below VCC whose current is I_S in both phases, because in hold
       I_S is dumped into the same rail.
     - row follower_headroom (track_ac ``qf_vce_min_v`` ≥ 0.35 V at every corner)
   * - S2
     - R_X delays the replica drive, so the phase error at 1 GHz leaves -50 to -53 dB
       before mismatch.
     - high
     - R_X and I_X removed. A replica input stage drives B' with the B node's own gain and
       pole, its loads returned to VCC through one resistor that drops the hold step. B'
       carries a dummy of the hold cascode.
     - feedthrough, 8 samples at every corner and both modes; row replica_drive (B' against
       B in a stopped hold at 1 GHz, at most 2 %)
   * - S3
     - A signed IM3 error passes the agreement row however optimistic the model is, and
       settle and droop could pass on one polarity.
     - high
     - im3_error_db is to be the absolute difference of the model and the transistors.
       settle_mv and droop_mv are the largest magnitude over both step directions.
     - settle, droop, im3 (im3_error_db is the absolute difference)

Review of the changed architecture
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Cascode bases set as fixed fractions of VCC pass 1.5 V V_CE while waking, when the
       tails carry tens of microamps and B is still near VCC (1.57 to 1.95 V worked by hand).
     - high
     - VCB is a mirrored copy of I_0·R_L plus about 0.25 V, so the input and hold cascodes keep
       their V_CE through partial-current states. A PMOS follower caps VCB near 0.82·VCC
       while the tails wake, for the input pair's sake. The hold and dump cascodes'
       emitters have a 50 µA keep-alive. Weak always-on dividers hold the bases with EN low.
     - vce_enable at every corner
   * - R2
     - Q_CT and the I_S switch share 0.88 V at ss_hot, which leaves Q_CT near 0.32 V in the
       track-edge dip.
     - medium
     - Not fixed. Both are two Nx=1 cells a side already. The stack is set by the clock's
       common mode.
     - sfdr_fast and settling at ss_hot, both met in the clean-clone CI run (68.4 dBc,
       0.116 mV, schematic); Q_CT's own V_CE is not printed by any bench
   * - R3
     - The rail current steps by I_H at each clock edge, because I_H was dumped into it in
       track.
     - low
     - I_H's track side has its own dump cascode and diode. The rail now carries I_S and the
       dump keep-alive in both phases.
     - function, sfdr
   * - R4
     - A replica collector at VCC would see 1.6 V.
     - medium
     - The replica collectors are on the rail.
     - every vce row
   * - R5
     - MOS drain capacitance (about 5 fF per 50 µA unit) was left out of the pole budgets.
     - low
     - Counted in simulation. No row fails on it at typical.
     - track_bw, settling

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and run against independent decks. Each finding
below has its fix and the test or run that covers it. Figures name their run and say schematic or
extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The input stage's hv NMOS tails put about 100 fF on each emitter and bypassed R_D above
       1 GHz: 9.4 dB of track peaking near 7 GHz at tt, and a step overshoot that set the worst
       V_CE.
     - high
     - Two npn13G2 cells a side with 400 Ω rsil emitter resistors, in the main and the replica
       pair, mirrored from a tail reference in the bias (about 8 fF a node). Peaking fell to
       0.004 dB and the bandwidth to 8.1 GHz at tt (`signoff sim` of track_ac, extracted core).
       In the clean-clone run of 52fd4b7 the worst peaking is 0.042 dB (ff) and the lowest
       bandwidth 6.38 GHz (ss_hot), extracted core. The npn tails are also where the
       operating-point failures of cold mismatch samples point (doc/failures.rst), still open.
     - rows peaking (≤ 1 dB) and flatness (±0.5 dB at 1 GHz), track_ac at every corner
   * - F2
     - EN falling opened VCB's stiff path at once while the tails died within 2 ns, and the hold
       cascode saw 1.85 V at tt and 1.90 V at ff_cold.
     - high
     - The stiff cascode-base paths stay on until a sense on the gate line shows the tails
       below a tenth of their current. Then the gate lines are grounded and the tail reference
       rests on a trickle-fed diode. Its PMOS gate is no longer pulled to VCC in power-down:
       that left the tails waking about 8 ns after the VCB mirror, and the enable run at
       ss_hot in low power stopped on a timestep with the followers saturated. The pull-ups'
       gates are now driven by a 10u PMOS, so they let go within 0.3 ns of the sinks: with a
       2u one, VCB and VCT rose 0.12 and 0.19 V as the paths opened, and the I_H dump switch
       saw 1.518 V at ss, 3.465 V (crossed corner) and 1.515 V at ff on the schematic.
     - the enable bench drops EN, holds it low, raises it and changes MODE, in both modes;
       vce_enable (locked) at every corner, and vce_enable_ss_high (ss at 3.465 V)
   * - F3
     - The follower V_CE dipped to 0.20 V at the track edge after a full-scale step, while the
       row read only a static track.
     - medium
     - F1 removed the overshoot. The row reads the whole settle transient.
     - row follower_headroom on settle.qf_vce_min_v, both modes, every corner
   * - F4
     - A deck that starts in hold with no .nodeset had no operating point (NaN).
     - high
     - Self-heating off in the cells that carry no current or a constant one (buffer-bias
       diode, replicas, dummies, I_H dump), and a keep-alive on the I_H dump cascode's emitter.
       Then self-heating off in every cell, the tail reference's trickle diode grounded while
       the tails run (its drain had no DC path, and half the mismatch runs at ss and ff_cold
       had no operating point), and the I_H dump cascode based on VCB, not VCT (a start with EN
       low put 1.54 V across it at ff). With the tail reference's PMOS gate no longer pulled
       to VCC in power-down, a start at ss_hot with EN low at time zero had no operating point
       again (clean-clone run of commit 8972123). A few nA mirrored from the trickle diode out
       of that gate's node in power-down give it a DC path; every start then solved (run C of
       the README: fit error at most 0.0030 %FS, V_CE at most 1.490 V).
     - rows start (fit error ≤ 1 %FS) and vce_start, both modes and both EN levels at time
       zero, every corner
   * - F5
     - The wake time was read from the supply current, and no figure followed a MODE change.
     - medium
     - Wake and mode-change times are read at the output from held samples (within 1 %FS of
       a settled fit and staying there).
     - rows wake (≤ 200 ns) and mode_change (≤ 50 ns), both modes, every corner
   * - F6
     - Follower and rail-diode cells carried 3.1 to 3.3 mA at a step's track edge.
     - low
     - After F1 the peak is 2.29 mA a cell at tt and 3.16 mA at ff_cold in fast mode, for
       9 ps at one track edge (settle, schematic core, the input stage's own runs). The
       excursion is stated beside the devices.
     - settle prints follower_peak_ma and rail_peak_ma
   * - F7
     - hold_margin held at the sine's zero crossing, so B swung half its range.
     - low
     - The hold edge falls on the input's crest.
     - row hold_margin
   * - F8
     - Mismatch reached only the feedthrough row.
     - medium
     - replica_drive and hold_margin run on the feedthrough bench's 8 samples, and a short
       sfdr mismatch run was added.
     - rows replica_drive, hold_margin (8 samples, every corner), sfdr_mismatch (3 samples, tt)
   * - F9
     - The pending list was not printed in CI.
     - low
     - make test prints signoff/pending after the sign-off run.
     - CI log
   * - F10
     - DC gain spreads over corners because R_L is rppd and R_D rsil.
     - low
     - Reported over corners in the README. With the npn tails the gain spans 0.38 (ss_hot)
       to 0.62 (ff_cold), function bench, clean-clone run of 52fd4b7, extracted core.
     - function bench gain

Review of the changed input stage and power-down
------------------------------------------------

The changed plan (npn13G2 tails mirrored from a tail reference, and the sequenced power-down)
was given with the specification and its netlists to an independent reviewer, who worked cases
with hand-run operating points, AC sweeps and EN transients at single corners, with a static
clock and no input tone. The reviewer did not run mismatch, a running clock, MODE changes or
low-power mode.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - EN falling at 3.465 V with the clock parked in track: the hold switch Q_H1 reached
       1.523 V at tt and 27 C, 1.540 V at ss and 85 C. Between the sinks' release and the
       pull-ups' release, VCB rises to 3.01 V and the hold cascode's emitter follows it and
       floats.
     - high
     - A park bench (benches/park.sp) now drops EN and raises it again with the clock parked
       in track or in hold, and the project row vce_park (at most 1.5 V) runs it at every
       corner, both modes and both clock states. With the I_H dump cascode moved onto VCB,
       `signoff sim` of park on the extracted core of commit 3167ca3 (before the tail
       reference's power-down pull-up was removed) gave 1.457 V at worst over the locked
       corners (ff_cold, on the replica cascodes), and at the review's own conditions, run
       as tt and ss_hot at 3.465 V: 1.420 V on the hold switch at tt with the clock parked in
       track, and 1.457 V at ss_hot (on the input pair). These runs did not show which change
       since the review lowered the hold switch's figure; the review's hand-run decks were
       not rerun. After the power-down sink, park gave 1.444 V at worst (run C of the README),
       and after the stronger driver of the pull-ups' gates 1.456 V (run E), both at ff_cold
       in low power, on an input cascode.
     - park (vce_park) at every corner, both modes, clock parked in track and in hold
   * - V2
     - The operating point failed with no .nodeset with EN low at 85 C, and with EN high at
       3.465 V and a full-scale DC input, from the kit's thermal model at zero current. The
       whole sign-off run of this version lost sfdr at ff_cold in fast mode to the same NaN.
     - high
     - Self-heating is off in every npn13G2 cell, with the reason beside each block's devices.
     - rows start and vce_start at every corner, both modes and both EN levels; every bench
   * - V3
     - B' against B's hold level moves from +10 mV (tt) to -83 mV (ss, 85 C) and +71 mV (ff,
       -40 C), because B' follows the tail reference (npn and rsil) while the hold step
       follows an NMOS copy of IREF. The tail mirror spreads from -14 % to +11 %, partly from
       base current.
     - medium
     - Not changed. The feedthrough row with 8 mismatch samples at every corner judges what
       this does, and the spread of the hold level is the reason we keep replica_drive.
     - feedthrough, replica_drive, hold_margin (8 samples, every corner)
   * - V4
     - With EN low, XMOFF still takes IREF's 100 µA to ground. If IREF came from VCC the
       power-down current would be about 186 µA.
     - low
     - No change. IREF is the system's reference input, and the row counts the supply
       current. The system must gate IREF to reach the power-down figure, which the README
       states.
     - power_down

Review of the signed-off specification
--------------------------------------

The specification was read again as netlists and runs once it was signed off (findings G1 to
G10), and the plan for dynamic range that followed was worked by hand and with short runs (P1 to
P5). Run M is the clean-clone CI of the low-noise input stage (commit 0d25d78) on the extracted
core; the README lists it with the other runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - SNR 41.4 dB at full scale at tt in fast mode, against the 47 dB target. Half the noise
       power came from the split tails, whose noise enters each side as a differential current.
     - high
     - The input stage now has resistive tails on a switched common node, R_L and R_E both rppd,
       a pair gain of 0.78 and a track bandwidth near 5.7 GHz at tt. The hold cascode's
       keep-alive in B is 7 µA mirrored plus a 2 to 3.5 µA always-on trickle instead of 50 µA. The input cascodes' power-down trickle is switched off while EN is high, which took 6 % off the output noise power at tt. In run Q the SNR estimate is 48.4 to 50.2 dB in fast mode (worst ff) and 51.0 to 52.1 dB in low power, against 40.4 to 45.9 dB before. The hold cascode's keep-alive is still in B (3.8 % of the noise power at tt); three attempts at a feeder are recorded in doc/attempts/keepalive_in_b.rst and the item is in signoff/pending.
     - row snr (im3 bench, every corner and both modes); the per-device breakdown printed by the
       im3 bench and its sum against the integrated total
   * - G2
     - The DC gain spread 4.2 dB over corners, since R_L was rppd and R_D rsil.
     - medium
     - R_L and the tails are both rppd, so the gain is their ratio. In runs O and Q the fitted gain is 0.752 (ss_hot, fast) to 0.783 (ff_cold, low power), 0.35 dB, against 4.2 dB before.
     - row gain (function bench, within 1 dB of 0.76 at every corner and both modes)
   * - G3
     - Track bandwidth 8.2 GHz at tt for a 3 GHz row, so every source above was sampled.
     - medium
     - A 9.2 fF cap_cmim on each B and B' sets the bandwidth. In run Q the bandwidth is 5.71 GHz at tt and 4.35 GHz at ss_hot, with no peaking and at most 0.12 dB of droop at 1 GHz.
     - rows track_bw, track_bw_margin (4 GHz), peaking and flatness
   * - G4
     - Thin margins: the model at 2.96 dB against 3 dB at ff, the hold cascode at 1.486 V on
       waking, low-power power at 35.5 mW.
     - high
     - The model now takes the common mode's static part from a DC sweep and the input pair's base-collector charge from a block run. In run Q it agrees within 1.21 dB at every corner and mode, inside the locked 3 dB and the 1.5 dB budget (doc/attempts/model_agreement_budget.rst). In run Q the largest V_CE is 1.352 V in the enable bench (ff), 1.458 V through a start (ff) and 1.492 V in park (ss, the input cascode), above the 1.45 V aimed at. Low-power power is 33.8 mW at tt in run Q (fast 58.5 mW).
     - im3_model, the V_CE rows, power_lp; the README's margin list
   * - G5
     - CI took 63 minutes on 8 cores.
     - medium
     - The start and enable windows were shortened to what the wake needs (80 ns and 100 ns after the edge), the fast-mode sfdr step limit went from 1 to 1.25 ps (sfdr_floor 94.1 dBc, against 98.2), and the model's planted fault now fails the gain row in the function bench instead of the im3 bench. Run M still took 53 minutes (389 CPU-minutes). Later the sfdr step went to 1.5 and 3 ps (sfdr_floor 88.0 and 87.4 dBc), function to 4 ps in low power and park to 10 ps, and run O took 42 minutes. Run Q, with the input trickle's switch, took 53 minutes again, so the 45 minutes are not had and the item is back in signoff/pending (CPU-minutes per bench in the README).
     - the clean-clone CI (runs O and Q of the README)
   * - G6
     - The power-down current was averaged 25 to 40 ns into power-down, before the weak dividers
       settled.
     - low
     - The row power_down now reads the start bench's operating point with EN low, which is the
       settled state. In run Q the settled power-down current is 45 to 74 µA (ff_cold).
     - power_down (start bench, EN low at time zero, every corner and both modes)
   * - G7
     - ngspice's noise2 totals are wrong for the kit's OSDI devices.
     - low
     - cowhold/noise.py integrates every device's noise1 spectrum (the noise deck asks ngspice
       for them with a points-per-summary count of 1), groups them by block and kind, and fails
       unless the parts add up to the integrated total within 0.1 % and that total to ngspice's
       onoise_total within 2 %.
     - im3 bench (noise_sum_error_pct, noise_total_error_pct); tests/test_noise.py
   * - G8
     - The datasheet came from a run whose verdict was FAIL and printed four or five digits.
     - low
     - tools/datasheet.py rounds each figure by its unit and states the run's verdict at its top.
       doc/datasheet.md is generated from run Q.
     - tests/test_datasheet.py; doc/datasheet.md
   * - G9
     - A new user needed a pip line before `make typical`.
     - low
     - The Makefile makes its own virtual environment in build/venv, and `make typical` runs its
       benches in one `signoff sim` call on every core.
     - `.ci/run` calls only `make test`; a fresh clone ran the venv rule (not a new machine)
   * - G10
     - Self-heating off and 20 ps clock edges are idealisations worth a few dB of SFDR.
     - low
     - None needed; both are stated in the README beside the clock's port levels.
     - the held-out runs of the review
   * - P1
     - Split transistor tails cannot get their noise under 2.7 times R_D's within the headroom.
     - high
     - Resistive tails, whose noise is R_D's own. In run Q at tt in fast mode the tail resistors
       carry 24.2 % of the output noise power and the loads 34.2 %.
     - snr; the breakdown in the datasheet
   * - P2
     - A pair gain toward 1 saturates the input and hold cascodes at ss_hot in hold.
     - high
     - Pair gain 0.78 with I_0·R_D of 1.42 V. VCB now sits lower in operation (2.51 V at tt), which
       gives the input cascode 0.46 V of V_CE for the pair at the input's crest and about 0.3 V for the input cascode in hold at ss_hot (hand-run operating points at full-scale DC input), and a follower V_CE of at least 0.360 V (settle, run O).
     - hold_margin, follower_headroom, the V_CE rows at ss_hot
   * - P3
     - Followers, buffer and the I_S switch put 0.31 mV at the output, which caps the SNR.
     - medium
     - Budgeted. In run Q at tt in fast mode the buffer's own devices make 17.5 % of the output noise power (0.24 of 0.57 mV), and the part held with the sample is 0.52 mV.
     - the breakdown
   * - P4
     - The low-power mode has no power to give, and switching the tails with MODE needs switches
       on B or the emitters.
     - medium
     - The tails run at about 1 mA in both modes. Their switch sits on the common node, which
       carries no difference, so it loads neither B nor the emitters.
     - snr in both modes
   * - P5
     - Low power at ss_hot only just reached 47 dB, and the low-power power needed 1.3 mW to meet
       34.2 mW.
     - medium
     - Resistive tails; the buffer runs 0.5 mA a side in low power, the tail reference is gone,
       and the VCB and VCT paths draw half their current. Run M gives 33.8 mW at tt.
     - snr; power_lp

Review of the low-noise input stage
-----------------------------------

The new stage was given with the specification and architecture.md, and nothing else of the
project, to an independent reviewer, who worked operating points, EN and MODE transients and
.noise at the five corners with hand-written decks on the schematic (blocks as they stood when the
review started: tails of 710 Ω, loads of 550 Ω, trickles of l=20u, VTS following the mirrors'
sense). The reviewer did not run mismatch, sampled SFDR, settling, droop or the model.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - N1
     - Supply current with EN low, from an operating point with no nodesets: 102.7 µA at tt,
       114.3 µA at ff and 136.1 µA at ff_cold, against the 100 µA row. The four always-on C1
       trickles carried 7.8 to 13 µA each.
     - high
     - The trickles are four times longer and the weak dividers under VCB and VCT draw half their
       current. In run Q the settled power-down current is 45 to 74 µA (ff_cold).
     - power_down at every corner and both modes
   * - N2
     - Not a failure, but margins the review measured: 1.495 V on the input cascodes 0.8 ns after
       EN rose at ff_cold (a 0.1 V dip of VCB as its stiff sink joined), B' off B's hold level by
       +77 mV at ff and -65 mV at ss (the tails follow V_BE and R_E while I_H follows IREF), and
       the SNR at ff in fast mode at 47.40 dB.
     - low
     - VCB's stiff path now rests at the power-down divider's level and its mirror joins only
       once the tails are up (doc/failures.rst). The replica cascodes now sit about 75 mV under
       VCB, on a tap that comes and goes with VCB's mirror, so the replica cascode keeps the main
       cascode's headroom where B' runs under B's hold level (doc/failures.rst). The B' offset is
       judged by the feedthrough row in mismatch, -62.4 dB at worst in run Q with every run
       finished. The SNR at ff is 48.4 dB in run Q.
     - vce_enable, vce_start, vce_park; feedthrough and replica_drive (8 samples); snr
   * - N3
     - EN falling at ff could not be completed by the reviewer: 'timestep too small' at Q2RP.
     - medium
     - The replica cascode sat near saturation at ff (0.25 V at the input's crest). It is now
       based on the tap under VCB, and has 0.32 V there (hand-run operating point). In run O
       every enable and park run finished at every corner and both modes.
     - enable, park

Finding after sign-off
----------------------

Found after run U with EN held low for 200 ns in the park bench (`signoff sim`, drawn blocks
extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A1
     - EN low for 200 ns at ss_hot: 1.523 V on an input cascode, as VCB sagged on the weak
       divider before the tails stopped.
     - high
     - The stiff paths now wait for the tails (doc/failures.rst).
     - vce_park, vce_park_ss_high
