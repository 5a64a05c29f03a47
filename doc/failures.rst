Design failures
===============

Each entry is a failure met while building the first cut at the typical corner, with its
cause and its fix.

Hold cascode V_CE at the track edge
-----------------------------------

The first core had the hold cascode Q_CH based on VCT. The settle bench at tt in low-power
mode printed vce_max_v = 1.55 V on Q_CH. Its emitter is left at VCT - V_BE when a hold ends,
and B jumps by I_H·R_L at the next track edge. Q_CH was moved to VCB, which is higher.

Hold switch V_CE at the clock crossing
--------------------------------------

With Q_CH on VCB, function and feedthrough at tt printed vce_max_v = 1.48 to 1.50 V on the
I_H switch Q_H1. Its collector floated up toward VCB in track while its emitter dipped at
each clock crossing. A 50 µA keep-alive now holds that node one V_BE below VCB in track. The
replica stage's common resistor drops the keep-alive's share too.

Input cascode V_CE on a full-scale step
---------------------------------------

The settle bench at tt printed vce_max_v = 1.55 V (fast) and 1.58 V (low power) on the input
cascode, with VCB at 2.32 V. The step overshoots B by about 0.15 V. VCB was raised to
VCC - I_0·R_L - 0.3 V, and the bench's step now has the clock's 20 ps 20-80 % edge instead of
a 20 ps ramp.

Operating point of mismatch samples
-----------------------------------

One feedthrough mismatch sample at tt (sample 7, fast mode) and the function bench in
low-power mode stopped with 'Transient op failed, timestep too small'. The emitters between
an off switch and an off cascode have no DC path, and the clock first started in hold, which
left H on leakage alone. The clocks now start in track, and the benches give typical levels
as a .nodeset. The option rshunt=1e12 was tried first and made the low-power function bench
fail, so it is not used.

Function fit inverted
---------------------

The function bench printed fit_error_pct = 100 with gain -0.577 at tt. The circuit was right.
The post-processing took the source's phase from a sine fit that picks the smallest delay and
so may flip the sign, and then dropped that sign. The source phase now comes from a direct
sine and cosine fit.

SFDR floor of the deck
----------------------

The sfdr deck on an ideal sampler gave 63 dBc in fast mode, under the 75 dBc floor. The ideal
sampler was ngspice's hard switch, whose hold instant snaps to a time step. It is now a
conductance that follows the clock smoothly, as a transistor's does.
