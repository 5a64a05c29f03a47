Design failures
===============

Each entry is a failure met while building the design, with its cause and its fix. The runs
named are `signoff sim` of one bench or a whole `signoff run`. The first cut's runs were all on
the schematic. Once the core was drawn, every `signoff sim` and `signoff run` simulated its
extraction, with the other blocks as schematics.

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

Input-stage tails of one cell
-----------------------------

The first npn13G2 tail was one cell at 1 mA a side. At ss it loaded E1 with 24 µS at
E1 = 0.45 V and 1.06 mS at 0.35 V, near quasi-saturation, and added 15 fF. Two cells of
0.5 mA a side, each with its own 400 Ω emitter resistor, give 1 µS and 67 µS there.

Tail mismatch with self-heating off
-----------------------------------

With self-heating off in the new tails, main and replica tail currents came out 2.5 % apart at
identical bias, and with it on they agreed to 1e-6. The cause was not found. Self-heating is
left on in every tail cell.

Tails waking late
-----------------

With 0.6 pF on VBT and 10 µm / 2 µm PMOS mirror gates, the tails came on about 15 ns after
VGN, and the hold cascode reached 1.59 V in the enable bench at ff_cold while B was still near
VCC. VBT lost its capacitor and the PMOS devices were made small, which gave 1.41 V there.

Tails fully off with EN low
---------------------------

With no current at all in the tails, the input pair's emitters floated up to the input's peak
less a leakage V_BE, and the tails saw 1.549 V at ff and 1.542 V at ss_hot in the enable bench.
An EN-gated trickle kicked VBT to 1.4 V at EN rising (1.9 V on the input cascodes at ss_hot), and
a constant trickle in the tails put 1.545 V on the input cascodes at ff_cold. VBT now rests on a
four-unit NMOS diode fed by an always-on trickle of 0.15 to 0.35 µA once power-down is complete.

HD3 deck of the input stage
---------------------------

ngspice read `$&tstop-$&tstart` as one variable name, and the slow thermal drift after the
warm-up biased a rectangular window (-86.0 against -90.2 dBc at tt and 238 MHz). The window's
length is now a deck parameter, and the record has a Hann taper.

Cascode bases when EN falls
---------------------------

The first cut opened VCB's stiff path with EN, while its mirror still pulled current for a few
nanoseconds, so VCB fell to 2.23 V at tt as B rose to VCC and the hold cascode saw 1.85 V
(1.90 V at ff_cold). The stiff paths of VCB and VCT now stay on until a sense device on VGN
shows the tails below about a tenth of their current. The sinks and the clamp let go one stage
before the pull-ups, because in the other order VCB fell 0.12 V and the emitters followed
(1.52 V). With a single inverter driving both ends, VCT rose to 3.28 V while only the top was on
(1.91 V at ff_cold), hence the NAND and buffer stages. Tails left at a few percent pulled the
cascode emitters down after VCB (1.57 V at ff_cold), so both gate lines are grounded once the
stiff paths are off. The clamp's subthreshold current held VCB at 2.61 V in power-down
(1.63 V at ff_cold), so it is switched off in power-down and the weak divider sits at
0.82·VCC. A 10 µm VCB capacitor made VCB jump at the switch-over (1.59 V), so it stays 20 µm.

Tail reference against the sequencing
-------------------------------------

The tail reference and the power-down sequence were first built apart. The reference cut its
tails at once with EN while VCB still followed the slower gate line, which would have left B
at VCC with VCB at its operating level. Its pull-up and its power-down diode now switch with the
sequence (STIFFON and STIFFB), so the tails die with VGN as the VCB mirror does.

Operating point of a start in hold
----------------------------------

A start with the clock parked in hold and no .nodeset gave NaN at tt from the self-heating model
of the buffer-bias diode, and then of cells in the core that carry no current in hold. Self-heating
is off in the buffer-bias diode, the replicas, the B' dummies and the I_H dump cascodes and their
diodes. Magic's netlist drops instance parameters, so the named extraction now carries selft from
the schematic too. The same start at tt then put 1.53 V across the I_H dump cascode, whose emitter
had no current in hold. It now has a keep-alive of its own (25 µA), paid for by halving the dump
cascodes' keep-alives.

Probes on the extracted core
----------------------------

signoff keeps a device's name in the extraction only when it is alone on its three nets, and every
probed follower and replica has a twin, so track_ac stopped on a missing vector. Reading the
replica share from base-emitter voltages instead gave 2.6e-5 % against 0.0132 % from the
currents, so it was dropped. tools/name_twins.py gives each twin a schematic name, and the
configuration points the core's extracted key at that netlist.

Core layout coupling
--------------------

In the first track order of the drawn core, the I_S switch node ran next to B in the middle
channel, and B, B' and H ran out to the cell edge. BP coupled 1.86 fF into STP, and the extracted
feedthrough with no mismatch was -66.5 dB instead of -102.7 dB. B and B' now run beside quiet
nets and end at their last device, which removed the coupling and raised the bandwidth from 19.7
to 22.0 GHz (first-cut input stage, tt).

Pin labels
----------

The first layout put its labels on the text layer 63/0, and LVS found no ports. The labels are
now on each metal's own pin-text layer (datatype 25), over the pin shapes.

Operating point NaN at ff_cold
------------------------------

The first whole sign-off run of the npn13G2 tails lost the fast-mode sfdr run at ff_cold to a
failed operating point (the kit's thermal model received NaN, then 'Transient op failed'). The
independent review had found the same at 85 C with EN low, and at 3.465 V with a full-scale DC
input. Self-heating is now off in every npn13G2 cell, with the reason beside each block's devices,
and the same operating point solves.

Power-down trickle on the cascode emitters
------------------------------------------

To hold the hold, dump and I_H dump cascodes' emitters in power-down, a long NMOS (0.5 µm by
200 µm) from each to ground was switched on once power-down was complete. Each drew several
microamps, not one, so the supply current with EN low rose to 105 to 129 µA, and the enable
bench printed V_CE figures of 13 to 16 V in the clock switch at tt and ff_cold, which we take to
be a failed solution rather than a circuit state. The trickle was taken out, and the stress it
was meant to remove is listed as open.

Operating point of mismatch samples at the cold corners
-------------------------------------------------------

The clean-clone run of commit 52fd4b7 lost 15 of the 80 feedthrough mismatch runs, all at ss and
ff_cold in both modes, to 'Transient op failed, timestep too small', each time on another
npn13G2. The first cut had lost none there. The starting guesses do not cause it: the same
corners without any .nodeset lost 13 of 32 (`signoff sim` of feedthrough at ss and ff_cold),
and raising the iteration limits and stepping counts lost all 16 at ff_cold. A bisection at
ff_cold with 8 samples in both modes (`signoff sim` of feedthrough on scratch copies) points at
the npn13G2 tails: with the first cut's NMOS tails and this version's bias, all 16 runs solved;
with the npn tails and the first cut's power-down, 4 of 16 failed. The cause inside the tail
stage is not found yet, and the feedthrough rows are not measured at those corners.

Found in the next session: the trickle diode of the tail reference (XMTH, from the power-down
work that came with the npn tails) had a drain node with no DC path while EN was high, since the
switch above it is open then. At -40 C only the leakage of that open switch set the node. In a
hand-run operating point of one failing sample (ff_cold, fast mode, sample 2), a 1 TΩ resistor on
that node alone let all 32 failing and passing runs at ss and ff_cold solve, where one on the
NAND's stack node did not. The fix is in the circuit: an NMOS grounds the diode's drain while the
tails run. After it, `signoff sim` of feedthrough at ss and ff_cold, 8 samples, both modes,
solved all 32 runs (worst feedthrough -58.5 dB at ss in low power), and the start bench solved at
ss_hot and ff, where it had failed before.

I_H dump cascode on VCT
-----------------------

The cascode that takes I_H to its own diode in track was based on VCT, like the track and dump
cascodes. Its collector sits one V_BE below VCC, so it held 1.15 V in steady track at ff, and a
start with EN low at time zero put 1.538 V across it at ff while the diode above was still near
VCC and the first hold phases pulled its emitter down (`signoff sim` of start, extracted core,
after the operating-point fix). It is now based on VCB, like the hold cascode, so the two I_H
switches see the same collector level. The same run then gave 1.487 V at worst, at ff in low
power, on the I_H dump switch below it. The drawn core's base wire moved to the VCB track.


Low-power supply margin from the cascode-base paths
---------------------------------------------------

To bring the low-power supply to the 34.2 mW margin at tt, the VCB path was run at half its
current (resistors doubled, switch and mirror halved) and the VCT divider at half its current,
which saved 1.27 mW in a hand-run operating point at tt with VCB and VCT within 3 mV of before.
The weaker VCB pull-up then lost more ground to the wake-up clamp: `signoff sim` of enable and
start on the extracted core gave 1.549 V (enable, ff_cold, fast) and 1.541 V (start, ff_cold,
EN low at time zero) on the hold cascode, past the 1.5 V limit, against 1.498 V before. The
change was taken back, and the low-power margin stays unmet (attempt 1).

Tails waking late: the enable bench stopped at ss_hot
-----------------------------------------------------

The whole `signoff run` of commit 3167ca3 (extracted core) lost the enable run at ss_hot in low
power: 'Timestep too small' at 65 ns, the first hold edge 15 ns after EN rose, on a follower.
The same deck with a 5 ps step limit, with rshunt, or with tighter tolerances stopped at the
same point (hand-run decks). The node voltages showed why the step was hard: B still sat at VCC
while the rail was one V_BE below it, so the followers were saturated. The tails had not woken.
In power-down a PMOS pulled the tail reference's PMOS gate to VCC, and on waking the NMOS copy
had to bring it back down a threshold, which it barely does below its own threshold; its gate
charge even pushed that gate 0.1 V above VCC as VGN rose. So the tails woke about 8 ns after the
VCB mirror.

Three changes were tried on hand-run enable decks at ss_hot (low power) and ff_cold (fast):

- A wake kick, a long NMOS drawing about 10 µA from the copy's drain while EN was high and the
  gate-line sense still read the tails off: ss_hot passed, but at ff_cold the tails came on
  while VCB was still in its wake dip, and the input cascodes reached 1.519 V (`signoff sim` of
  enable at every corner). Its 20 µm² gate also slowed the sense in power-down. A weaker kick
  gave 1.500 V there, and the kick with its devices swapped 1.562 V.
- A kick with no current limit overshot the tail current by 27 % and dropped it again when the
  sense tripped.
- No pull-up at all: the PMOS gate is left a few hundred mV below VCC, held by the copy's
  leakage. ss_hot passed its first hold edge (1.358 V), and ff_cold gave 1.485 V against 1.499 V
  before. This is the change kept. The tails still wake a few ns after the VCB mirror, so the
  wake stress is lower but not gone.

No pull-up, no DC path with EN low
----------------------------------

With the tail reference's PMOS gate no longer pulled to VCC in power-down, the clean-clone run of
commit 8972123 lost the start with EN low at time zero at ss_hot in fast mode: 'Transient op
failed' on an input tail. With VGN grounded and the copy off, that gate is held only by
leakage, as the trickle diode's drain was before. The run was stopped there, and the start rows
were listed open. The gate now has a path: in power-down a small NMOS mirrors a fortieth of the
trickle diode's current (a few nA) out of the copy's drain, and it turns off with the diode's
drain when the tails run, so the enabled circuit is unchanged. A hand-run copy of the failing
deck then found its operating point by gmin stepping, and `signoff sim` of start, park and
enable on the extracted core (run C in the README) solved every run: start fit error at most
0.0030 %FS, vce_start 1.490 V (ff_cold, EN low at time zero, hold cascode), vce_park 1.444 V,
vce_enable 1.486 V (ff_cold, fast).

Cascode bases jumping as the stiff paths open
---------------------------------------------

The crossed corner ss_cold_high (ss, 3.465 V, -40 C) put 1.518 V on the I_H dump switch in the
enable bench, and the schematic-only run of every bench (run D in the README) put 1.515 V on the
same switch at ff in low power. A hand-run enable deck at ss_cold_high showed where: not on
waking, as first written, but 7 ns after EN fell, when the stiff paths open. The sinks under VCB
and VCT let go first, as intended, but the 2u PMOS that drives the pull-ups' gates took 0.8 ns to
turn the two 20u pull-ups off. Meanwhile VCB rose 0.12 V and VCT 0.19 V, and the dump switch's
collector followed while its emitter did not. With a 10u PMOS there, the same deck kept VCB
within 0.03 V and gave 1.445 V. `signoff sim` of enable and park then met vce_enable at every
locked corner on the extracted core and on the schematic (runs E and F in the README), and at
every crossed corner on the extracted core (run G; the crossings were not run on the schematic).

The model without the common mode on B
--------------------------------------

The first model cascaded the input pair's odd kernels, the follower and the buffer, and nothing
else. `signoff sim` of the im3 bench at tt in fast mode gave -83.4 dBc against the transistors'
-86.0 dBc, 2.6 dB apart with a 3 dB limit, and its IM3 at H was 2.8 dB off. Decks of the two
follower cells alone showed the follower's kernels right to 0.5 dB, and showed that the macro's B
nodes carry a common-mode second order, 0.6 mV at f1 + f2, which the follower mixes back into
the difference. It comes through the tails' bias line VBT: with an ideal 10 pF on VBT it fell 22
times. The model now takes that common mode from a single-tone run at each corner
(doc/model.rst), and gave -86.2 dBc at tt (run I of the README).

The floor deck overwrote the two-tone record
--------------------------------------------

The first im3 bench wrote both the macro's and the ideal path's records to two_tone.txt, so the
run folders kept only the floor's record and the per-stage phases could not be read back from
them. The figures were read in order and were right. The floor now writes floor.txt.

The pair's expansion at the simulator's default tolerances
----------------------------------------------------------

`signoff sim` of the im3 bench in low power at ss gave 5.6 dB between the model and the
transistors, over the 3 dB limit, with the model's IM3 at B 14 dB below the transistors'. The
input pair's third order r3 came out 8.8e6 V/A³ in fast mode and 1.9e6 V/A³ in low power, at the
same bias. Over the ±20 % sweep r3 is worth a few tens of microvolts of V_BE, and the device
deck ran at ngspice's default reltol of 1e-3. The device decks now run at reltol 1e-9 and
vntol 1e-12, which gave r3 = 9.0e6 V/A³ and -90.0 dBc at B against the transistors' -89.7 dBc
in the same case, 1.4 dB apart at the output.

The first model fault stopped the simulator instead of the model
----------------------------------------------------------------

The first planted fault for the model drew the main pair's R_D ten times short (l=16.2u, 220 Ω).
In the clean-clone `.ci/run` of commit 2790e16 it moved the model's IM3 from -86 to -43 dBc at tt
and failed im3_model at nine of ten corners and modes (3.4 to 11.8 dB), but at ss in fast mode
the two-tone transient stopped 0.3 ps before its end with 'Timestep too small' on the input
pair, which cut the pair off at the tones' peaks. A run that gives no value is no catch, so the
faults check failed and the verdict was FAIL. The same deck stopped at the same place 0.3 ps
before the end when the end was moved 20 ps later, and with a stop at 55 ns, so it was not the
bench's window. The fault is now the tail resistors' size pasted onto R_D (w=1u l=56u, 270 to
390 Ω). Hand runs of the im3 bench on that netlist at all ten corners and modes finished, moved
the model's IM3 at tt in fast mode to -51.3 dBc, and failed the row at four of them (ss, ss_hot
and ff_cold in fast mode, ff_cold in low power, 3.3 to 4.7 dB).

Tails switched at once with EN
------------------------------

The first cut of the resistive tails switched the common tail node with the stiff paths, so the
tails came on fully within a fraction of a nanosecond of EN rising. `signoff sim` of start,
enable and park at tt on the extracted core put 1.57 to 1.60 V on the input cascodes (B against
C1). The tails pulled C1 down to VCB less a V_BE before B had moved from VCC, and VCB itself was
still low from the clamp that held it as the stiff path joined. Three changes mended it, each
tried in a hand-run deck that wakes the macro with the clock parked in hold and a full-scale DC
input, at the five corners:

* The tails' switches now follow the mirrors' own sense (on once VGN is up, off once it has
  died), with their gates charged by about 6 µA, so the tails ramp over a few ns. With the gate
  driven through 5 kΩ instead, the tails still went from off to full within 0.3 ns of gate
  voltage and the deck gave 1.77 V at ff.
* The clamp on VCB pulled it from 2.84 V to 2.41 V at ff_cold as the stiff path joined, and the
  waking tails pulled C1 down with it. VCB's stiff path now rests at 0.83·VCC with its mirror off,
  the level of the power-down divider, and the clamp is gone. A rest at 0.82·VCC still gave
  1.56 V on a replica cascode at ff_cold, and 0.84·VCC put 1.51 V on an I_H dump switch at ff.
* In power-down C1 floated 0.5 V above VCB less a V_BE, and on waking the side with the lower
  input saw its emitter pulled down through the tails before its collector moved (1.68 V at ff).
  A trickle on the tails' common node did not help, because the two emitters are joined through
  their tail resistors and only the side with the higher input conducted. Each cascode now
  carries a trickle of its own.

The deck then gave 1.39 to 1.49 V over the corners, the largest on an I_H dump switch at ff.

The trickles' power-down current
--------------------------------

The independent review of the new stage (N1 in doc/design_review.rst) found the power-down
current over its 100 µA row: 103 µA at tt and 136 µA at ff_cold in an operating point with EN
low. The four trickles carried 8 to 13 µA each, not the 5 µA written beside them. They are now
four times longer and the weak dividers under VCB and VCT draw half their current, and the same
operating point gives 40 to 61 µA over the corners (hand-run, schematic blocks with the extracted
core).

Follower headroom with the first sizing
---------------------------------------

The first sizing of the resistive tails (R_E 710 Ω, R_L 550 Ω, pair gain 0.72) met every row at
tt, but `signoff sim` of settle at the other corners gave a follower V_CE of 0.334 V at ss in
fast mode, under the 0.35 V project row, and 0.351 V at ff_cold. The load drop I_0·R_L is the
pair's gain times the input common mode less V_BE, so it falls 11 % at -40 C, where the old
mirrored tails held it. R_E is now 660 Ω and R_L 560 Ω, for a load drop of 0.60 V at tt and a
pair gain of 0.78.

A longer time step in the sfdr deck
-----------------------------------

To shorten CI we tried the sfdr deck's step limit at twice its value (2 ps fast, 4 ps in low
power). `signoff sim` of sfdr_floor at tt gave 81.8 and 78.4 dBc against 98.2 and 100.8 dBc at
the present limit, and 1.5 ps in fast mode gave 88.0 dBc. The floor would then sit within 10 to
15 dB of the sampled SFDR at the worst corners, so the limit was left as it was.

VCB high while I_H woke
-----------------------

With the tails' switches following the mirrors' sense and VCB's mirror held off until the tails
were up, the start bench at ff with EN low at time zero put 1.52 V on the I_H hold switch (pair
SHN-EHN) about 30 ns after EN rose. I_H and the clock were running while VCB still sat at its rest
level of 0.83·VCC, so the hold cascode's emitter was high while the switch's emitter followed the
clock. An always-on trickle on the cascode emitters did not move it (1.524 V, hand-run copy of the
bench). The tails now ramp with EN itself, ahead of the mirrors, and VCB's mirror joins once their
gates are about 0.2 V past an NMOS threshold, so VCB is down before I_H is up: 1.46 V in the same
deck.

A starting guess that stopped the operating point
-------------------------------------------------

Moving VCB's .nodeset from VCC - 0.87 V to its new level of VCC - 0.79 V stopped the operating
point at tt in track_ac, sfdr and im3 ('timestep too small', a singular matrix at a buffer diode)
in the first whole sign-off run of the new stage. The old guess converged, so it was put back.
The start bench, which has no guess at all, converged at every corner.

B' against B in mismatch, and the hold margin at ff_cold
--------------------------------------------------------

The second whole sign-off run of the new stage (run L) met replica_drive at the nominal devices
(0.2 to 0.9 %), but mismatch sample 7 took B' 1.9 to 2.1 % off B at every corner, over the 2 %
project row at ss, ss_hot and tt. Each side now has two gain-setting resistors of its own, R_E and
R_L, and at 2 µm wide their mismatch moved the main and replica gains apart. Both are now 4 µm wide
at the same values, and `signoff sim` of feedthrough at ss gave 1.35 % at worst.

The same run gave a hold margin of 0.303 V at ff_cold in low power (sample 5) against the 0.3 V
row, and the wider resistors took it to 0.298 V. The hold step I_H·R_L is a fixed current in a
resistor that is 11 % low at ff_cold, while the pair's gain of 0.78 puts more swing on B than the
old 0.5 did. I_H is now 1.15 mA (hold step 0.64 V at tt), which gave 0.321 V, at the cost of
0.36 mW in each mode.

Runs that gave no value in the clean-clone CI
---------------------------------------------

The clean-clone CI of commit 0d25d78 (run M) ended SIGNOFF FAIL on runs that gave no value, not
on a missed figure. At ff in low power the sfdr and enable transients stopped with 'Timestep too
small' on the replica cascode Q2RP. A hand-run operating point in hold at ff, low power, with a
full-scale DC input gives that cascode 0.25 V of V_CE: B' sits 80 mV under B's hold level at ff,
because the resistive tails run 16 % high there while I_H stays fixed, and the last change (I_H
from 1.1 to 1.15 mA, with R_C raised to match) took B' 40 mV lower again. Mismatch sample 2 at tt
also lost its operating point in feedthrough (low power) and sfdr (fast). Run L, on the circuit
before that change, finished the same runs. Commit 0d25d78 mended neither, and the rows they fed
stood in signoff/pending until the mends below.

Two mends were tried on hand-run operating points in hold at full scale (low power, extracted core).
First I_H was made a copy of a scaled tail: an npn13G2 on the input common mode, taken from the
inputs through two 20 kΩ resistors, with a 34 kΩ rppd emitter resistor, mirrored 46 times onto the
I_H sinks. B' then stayed within 37 mV of B's hold level at every corner, against -39 to +85 mV
before, but I_H rose 16 % at ff with the tails, and the main input cascode's V_CE in hold fell from
0.33 to 0.25 V there. Basing VCB's mirror on the same copy took it back by only 24 mV, so this mend
was dropped.

The second mend based the replica cascodes on VCBR, a tap 0.8 kΩ down VCB's stiff divider, about
75 mV under VCB. The replica cascode then had 0.33 V at ff, the main cascode's own figure, and
`signoff sim` of sfdr and enable at ff finished both modes. The fast-mode sfdr run at ff took 9
minutes, against 36 minutes in run M, where it had crawled through the same region. But the
divider carries current as long as the stiff path is on, so the offset stayed while the tails
died, B' rose toward VCC and the replica cascode's emitter stayed 75 mV low, and the park bench
put 1.511 V across that cascode at ff_cold (the main cascode's 1.444 V plus the offset). The kept
mend puts the tap on the mirror's side instead: VCB's 60 µA mirror now draws through a 1.25 kΩ
rppd from VCB, and VCBR is its drain. The offset (68 to 81 mV over the corners) comes and goes
with the mirror, which leaves before the tails fall. `signoff sim` of park at ff_cold (extracted
core, as in every `signoff sim` here) then gave
1.459 V, start at ss_hot 1.432 V, enable at ff_cold 1.352 V, and sfdr at ff 80.0 dBc fast and
79.3 dBc low power. The replica's input pair loses the same 75 mV of its V_CE, which moves neither
the replica's gain nor its pole, and the two replica cascodes draw a constant sum of base current,
so the tap carries no signal.

The operating point of mismatch sample 2 at tt failed Newton, gmin stepping and source stepping
alike, from the benches' starting guess and from a fuller one. A 1 TΩ shunt on every node
(`.option rshunt`) found it in 7 s, and `signoff sim` of feedthrough at tt then finished all 16
samples. In a whole `signoff run` of the working tree, a start with EN low at ss_hot in low power,
which has no starting guess, then failed its operating point the same way, and the shunt found it. The shunt draws a few pA a node and is
in the include that every macro bench shares.

Keep-alive noise in B
---------------------

Run O's noise breakdown at tt in fast mode put 6 % of the output noise power on the input
cascode's power-down trickle. Part was the trickle's own channel noise, which rises with
frequency through its 80 µm gate, and part was the input cascode's noise, which that gate's
capacitance at C1 let through to B. The trickle now runs through a small switch at C1 that opens
while EN is high, and the output noise fell from 590.5 to 573.5 µV (hand-run .noise of the
track-mode macro). A gate on the trickle's own long device was tried first. It loaded ENB with
about 0.6 pF, the wake came about 2 ns later, and the start bench at ff put 1.484 V on the I_H
switch.

A feeder that supplied the hold cascode's emitter from VCC in track, so that its keep-alive left
B, was tried three times and not kept. It lifted the I_H switch's V_CE at ff by as much as it took
off the cascode's current, to 1.47 to 1.48 V in the start bench and 1.447 V in the function bench.
The attempts are recorded in the note Keep-alive current in B.

The first clean-clone CI of the switched trickle stopped in the core's own configuration: the
operating point of its feedthrough bench at tt failed in both modes ('Transient op failed,
timestep too small'), on Magic's netlist of the core. The node between each trickle and its
switch is now in the benches' starting guess at 0 V, and that operating point then solved.

Drawn input stage and output buffer
-----------------------------------

The first drawing of the input stage failed DRC TGO.e at the ends of the tail switches. The
shared ThickGateOx box over both switches stopped 0.27 µm past the fingers, where the PCell's own
box reaches 0.52 µm, and extending it fixed the rule. Its first extraction had 4.65 fF on BP
against 4.79 fF on BN, because the common resistor's VRC track ran beside BN only. Both ends of
the common resistor now sit on its far side and the VRC track reaches out equally, so the four
B and B' lines carry 4.79 to 4.88 fF.

Drawn with its 2.4 µm MIM on each B line, the input stage took the track bandwidth at ss_hot to
4.05 GHz, against the 4 GHz row, because its own wiring (about 4.9 fF) and the wire to the core
added to the MIM. A 1.8 µm MIM failed DRC TM1.a, since its TopMetal1 plate is under the 1.64 µm
minimum width, so 2.4 µm is the smallest MIM there is. B now has no MIM, and the bandwidth rose
to 6.0 GHz at tt and 4.56 GHz at ss_hot (`signoff sim` of track_ac with the drawn stage and core
and an estimated 100 fF on each output).

The first drawing of the output buffer drew each sink as one device of 67 µm fingers, to keep
the number of MOS in the extraction small. The kit's HV NMOS gives a wide finger about 25 % less
current per µm than the bias block's 5 µm unit, so at ss and 85 C the sinks ran 7.6 % high and
at ff and -40 C 10.6 % low against the units. The sinks are now arrays of the unit, and
tools/name_twins.py merges alike parallel fingers of the extraction into one line with m, the
same circuit in fewer instances. The sink currents of an operating point at tt on that netlist
agree with the schematic's to 0.01 µA. The first layout also had 138 fF of wiring from OUTP to
GND, from source and drain straps side by side on two metals. The unit arrays, with each column's drains on one Metal3 bus,
have 71 fF on each output, 46 fF of it to GND.

Magic's netlist drops instance parameters, so a drawn npn13G2 lost its `selft=0` and ran with
self-heating. The output buffer's extraction put OUTP at 0.920 V against 0.912 V at tt. The
renaming tool now gives every drawn block's npn13G2 their setting back, and signoff/cowhold.toml
points each drawn block at that netlist.

Moving the blocks' estimated wire loads into circuit/cowhold.spice broke tools/make_vce.py, which
read every instance of the top cell as a block (KeyError on `c=5f`). It now skips the kit's
devices.

The first clean-clone CI with the two blocks drawn (run T) failed three rows. The enable bench at
ff in fast mode stopped 6.75 ns into power-down with 'timestep too small' at the replica cascode
XQ2RP, on the 10 ps step that had been taken for CI time. The same deck ran through at 5 ps, with
KLU, so the step is back at 5 ps. The feedthrough bench's mismatch rows missed: B' against B
reached 2.08 % (sample 4 at ff) and the hold margin 0.29988 V (sample 5 at ff_cold, low power).
The extraction draws the mismatch samples afresh, and the same samples of the same circuit with
the stage as a schematic gave 0.51 % and a margin 20 mV higher at ff. Both rows are in
signoff/pending, and doc/attempts/replica_drive_hold_margin.rst has their spread over 24 samples.

The middle of the lower tail switch, at the axis, lay 20.5 µm from the nearest substrate tie, on
the ground risers, over the 20 µm of the kit's latch-up rule LU.b (distance measured on the
drawn input stage of commit aeb3a8d). The kit's KLayout deck passed it, since it flags only an
N+Activ shape with no part within reach, and the switch's ends are. A tie on the axis between
the ground rail and the lower switch now brings every part of both switches within 20 µm; in
the Magic extraction of `make layout` it moved INP and INN to GND by 0.02 aF.

Input cascode V_CE in a long power-down
---------------------------------------

With EN held low for 200 ns, the park bench put 1.523 V on the input cascode (BP to C1N) at
ss_hot in fast mode, 66 ns after EN fell, and 1.547 V at ss with the supply at 3.465 V (`signoff
sim` of park, drawn blocks extracted). The bench had raised EN again 50 ns after it fell, while
the tails still ran at ss_hot, and the start bench begins from a settled power-down, so no bench
had held EN low until the tails stopped. The sense that released the stiff paths of VCB and VCT
watched the mirrors' gate line and tripped about 10 ns after EN fell, while the tail switches'
gates, discharged by a few µA, kept the input stage running for another 80 ns. The input and
replica cascodes' base current then pulled VCB down on the weak divider alone, to 2.22 V against
its 2.60 V rest level, and when the tails stopped B rose to VCC before VCB recovered.

The sense device now has its gate on the tail switches' gates instead of the gate line, so the
stiff paths hold VCB at its rest level until the tails are under 5 % of their current. No device
was added or removed, because the kit's mismatch models draw four numbers for each MOS in netlist
order, and a new device in the bias block would move the draws of every block after it. `signoff
sim` of feedthrough at ff gave run U's figures to the last printed digit (replica_drive 2.07934 %
at sample 4). The sense was made 2 µm wide. At its former 10 µm its gate slowed the tail switches'
ramp by about 7 %, and the wake after the long power-down put 1.364 V on an input cascode at
ss_hot, against 1.346 V at 2 µm. A third input on the stiff paths' gate, from the tail switches'
own inverter, gave 1.329 V at ss_hot but added two MOS and was not kept.

With the mend, `signoff sim` of park gave 1.355 V at tt, 1.389 V at ss, 1.346 V at ss_hot,
1.365 V at ff and 1.424 V at ff_cold, and 1.432 V at ss with the supply at 3.465 V. The park
bench now drops EN a second time and holds it low for 200 ns, at a 25 ps step, which gave the
10 ps step's largest V_CE to 0.4 mV at ss and ss_hot.

The first clean-clone CI of the mend (run W, commit cc90410) ended SIGNOFF FAIL on two runs that
gave no value, not on a missed figure. The operating point of mismatch sample 2 at tt in fast mode
failed in the feedthrough and sfdr benches ('Transient op failed, timestep too small' at the
follower XQF2N), as it had once before the 1 TΩ shunt. The same deck with the sense's gate back on
the gate line found it by source stepping, so the sense's new gate had changed the stepping's
path, not the solution. The starting guess now holds the stiff sinks' drains VCBD and VCTD at 0 V,
their level with EN high, and the operating point then solves by gmin stepping, with the hold
margin of that sample within 0.01 mV of the former circuit's (hand-run feedthrough deck).

In the same run one planted fault's build failed. Both faults rebuild the input stage at once, and
the kit's PCell library writes and deletes one fixed file in the temporary folder, so one build
removed the other's file. Two builds of the input stage side by side failed once in four rounds.
Each PCell run now has a temporary folder of its own, and six rounds side by side passed. The
extracted netlists of the three blocks are unchanged.
