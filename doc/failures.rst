Design failures
===============

Each entry is a failure met while building the first cut, with its cause and its fix. The
runs named are `signoff sim` of one bench, or the one whole `signoff run` of the first cut,
all on the schematic.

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

Gate-line charge sharing at a mode change
-----------------------------------------

The enable bench at tt printed vce_max_v = 1.48 V on the input cascode, 1 ns after MODE
returned to fast. The fast-mode tails took their gate line from VGN through a pass device, so
the 3.4 pF of the discharged fast line was dumped onto VGN and every tail dipped by about a
quarter. The fast line now has its own diode, fed by a PMOS mirror copy of IREF that MODE
switches off.

Power-down current
------------------

The first enable run at tt printed pd_ua = 481 µA, then 641 µA once VCB had its own path. The
always-on cascode dividers were stiff enough for the base currents of normal operation. With EN
low no base current flows, so the always-on dividers are now weak (about 70 µA in all at tt),
and the stiff paths are switched by EN.

Operating point NaN in the rail diodes
--------------------------------------

The whole sign-off run of the first cut lost 3 of 80 feedthrough runs at ff in low-power mode
(sample 1 among them) to a failed operating point. Every node voltage went to NaN, after the
model's warning that its temperature function received NaN. Turning self-heating off block by
block, and then device by device, showed that only the four diode-connected rail cells Q_FC
caused it. They carry a constant current, so their self-heating is now off, with the reason
beside them. Starting guesses that follow VDD did not help by themselves.

Two other samples at ff in low-power mode (2 and 5) still failed after that, and no single
block with self-heating off cured them. Their common cause was nodes with no DC path in
low-power mode: the source of the switched-off fast-line mirror, the PMOS diode above it, and
the I_S dump node in track. The fast-line mirror is now switched at its gate, with a pull-up on
its PMOS diode, and the dump nodes have the same 50 µA keep-alive as the hold cascode's
emitter. All 16 feedthrough runs at ff then converged (`signoff sim` of feedthrough at ff),
and the I_S switch's largest V_CE fell from 1.35 V to 1.26 V there.

Input cascode V_CE on a full-scale step at ff_cold
--------------------------------------------------

The same run printed vce_max_v = 1.51 V (fast) and 1.54 V (low power) in the settle bench at
ff_cold, on the input cascode. Its V_CE at the top of the track swing is the VCB offset plus a
cold V_BE, the swing, and about 0.14 V of step overshoot. The overshoot comes from the tails'
drain capacitance, which bypasses R_D above about 1.2 GHz (estimated by hand, not simulated
alone). The VCB offset was lowered from 0.32 V to 0.24 V by design (0.26 V at tt in a
hand-run operating point). The clean-clone CI run then gave 1.480 V there, 20 mV inside the
limit.

Input pair V_CE while waking
----------------------------

The same run printed vce_max_v = 1.53 V at ff and 1.51 V at ff_cold in the enable bench, on
the input pair, 14 ns after EN rose. While the tails carry a few microamps, VCB sits near
VCC - 0.24 V, and the input pair's V_CE is close to VCB less the input. A DC sweep of IREF with
EN high, run by hand on a scratch deck that is not committed, reproduced it (1.58 V at ff). A wide PMOS follower from VCB, with its gate at
0.53·VCC, now caps VCB near 2.9 V at ff until the mirror takes over. The same sweep then gives
1.39 V at ff and 1.46 V at ff_cold.

Enable bench stall at ff
------------------------

The second whole sign-off run lost the enable bench at ff to 'Timestep too small' at 51.03 ns,
31 ns after EN rose, each time on another npn13G2. Looser tolerances, a smaller time step and
a smaller gmin all failed at the same instant. With self-heating off in the core or in the
clock switch alone, the run finished. Self-heating is now off in the twelve switch cells, whose
temperature follows the average power anyway because their thermal time constant (about 5 ns)
is ten clock periods.

SFDR deck floor in low-power mode
---------------------------------

To shorten the low-power sfdr run, its largest time step was raised from 1 ps to 4 ps. The
second whole run then gave a floor of 78.4 dBc on the ideal sampler in low-power mode,
within 6 dB of the transistors' own figure. By hand on the floor deck, 3 ps gives 87 dBc,
2 ps gives 101 dBc and 1 ps gives 122 dBc. The step is now 2 ps, which leaves the floor at
least 18 dB under every low-power figure of that run.
