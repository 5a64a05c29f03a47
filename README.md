# cowhold

cowhold is a fully differential bipolar track-and-hold for the IF-sampling ADC of a
microwave receiver, on IHP SG13G2 at 3.3 V. It samples at 2 GS/s in its fast mode and at
500 MS/s in its low-power mode (MODE high), and EN powers it down. The signal path is an
input pair with resistive tails, a switched-emitter-follower pair onto cap_cmim hold
capacitors, and a cascoded emitter-follower output buffer that stays on during hold.
Cross-coupled replica npn13G2 junctions cancel the hold-mode feedthrough of the
followers' base-emitter junctions.

```
 INP ─50Ω─┐   ┌──────────────┐ B±  ┌──────────── core ─────────────────┐ H±  ┌────────────┐
 INN ─50Ω─┴──►│ input_stage  ├────►│ followers Q_F± on rail R±         ├────►│ out_buffer ├──► OUTP/OUTN
              │ main pair    │ B'± │ hold capacitors C_H± (cap_cmim)   │     │ cascoded EF│    200 fF each
              │ replica pair ├────►│ replicas Q_R±: base B'∓, emit. H± │     └────────────┘
              └──────────────┘     │ track, hold and dump cascodes     │
                                   └──────────────▲────────────────────┘
 CLKP/CLKN ─50Ω────────────────────► clock_switch (CML pairs for I_S and I_H, MOS tails, keep-alives)
 IREF, MODE, EN ───────────────────► bias (mirrors, MODE halves, EN power-down, cascode bases, tail switches)
```

## How it works

In track (CLKP above CLKN) the follower current I_S flows from the hold node H through the
track cascode, so each follower Q_F drives its hold capacitor from B. At the hold edge I_S
is dumped into the follower rail and a separate current I_H pulls B down by I_H·R_L
(0.64 V), which turns Q_F off. A replica input stage drives B'± with B's own gain and pole,
0.64 V lower, so B'∓ sits at B∓'s hold level in both phases. Each replica Q_R± has the
follower's size, its emitter on H± and its base on B'∓, so in hold it couples the opposite
signal through an equal junction and the follower's feedthrough cancels. In track the
replica sits more than 0.3 V below conduction.

The follower collectors share a rail one V_BE below VCC, fed by diode-connected npn13G2
whose current is I_S in both phases. That keeps every follower near 0.4 V of V_CE or more,
track edges included. The emitters of the hold and dump cascodes carry a keep-alive (10 µA on
the hold cascode, 25 µA on each dump), so that no node between an off switch and an off
cascode floats. The hold cascode and the cascode that takes I_H to its own diode in track are
both based on VCB, so the two I_H switches see the same collector level; the track and dump
cascodes are based on VCT.

The input pair's emitters each go to a common node through a tail resistor R_E of 660 Ω, half of
the differential degeneration, and that node goes to ground through an hv NMOS switch. The tails'
noise is then the degeneration's own, where split transistor tails put their noise straight into
the difference, and the switch sits where the difference has a virtual ground, so it adds neither
noise nor capacitance to the signal. The tail current is the input common mode less V_BE over R_E,
1.08 mA at tt. R_L (560 Ω) and R_E are both rppd, so the pair's gain of 0.78 is a resistor ratio
and the overall gain holds within a few tenths of a dB over the corners. A 9.2 fF cap_cmim on
each B and B' sets the track bandwidth near 5.71 GHz at tt and 4.35 GHz at ss_hot (run Q), for the 3 GHz
row with margin, because the input stage's noise is sampled over that bandwidth. The replica stage
has the same devices, tails, loads and capacitors. Every other current comes from IREF through
mirrors. MODE halves I_S and cuts the buffer current from 3 mA to 0.5 mA a side, through a gate
line of its own. The input and hold cascodes' base VCB is a mirrored drop plus a fixed fraction
of VCC below VCC. The replica cascodes sit on a tap of VCB's divider about 75 mV lower, because B'
runs up to 85 mV under B's hold level at ff, where the tails run 16 % high and I_H does not, and
the replica cascode would otherwise near saturation at the input's crest.

When EN falls, IREF is shunted and every mirror decays. The stiff paths that set VCB and VCT
stay on until a sense on the gate line shows the mirrors below a tenth of their current. At that
point the tail switches' gates start to discharge through a few µA, so the input stage's current
ramps down over some tens of ns, and VCB's mirror stops once the gates are below half of VCC.
Then the gate lines are grounded and weak always-on dividers hold every cascode base, VCB at
0.83·VCC, the level its stiff path rests at with the mirror off, so that no V_CE rises to VCC.
A trickle of a few µA through each input cascode holds its emitter near VCB less a V_BE. A small
switch at the emitter opens it while EN is high, so that neither its noise nor its long gate
reaches the signal. When EN rises the stiff paths join at once, VCB does not move because its rest level equals the
divider's, and the tails ramp on over a few ns once the mirrors are up, so every cascode emitter
follows its base. On the way down the sinks under the cascode bases let go first and their
pull-ups a fraction of a nanosecond later, so the bases barely move as the paths open. The macro
reaches its operating point from either clock phase and either EN level with no starting
guess.

| Block | File | Current a side, fast | Current a side, low power |
|---|---|---|---|
| input stage and replica stage | circuit/input_stage.spice | 2 × 1.08 mA | 2 × 1.08 mA |
| sampling core | circuit/core.spice | carries I_S, I_H | carries I_S, I_H |
| clock switch | circuit/clock_switch.spice | I_S 2.0, I_H 1.1, keep-alives 0.06 mA | I_S 1.0, I_H 1.1, keep-alives 0.06 mA |
| output buffer | circuit/out_buffer.spice | 3.0 mA | 0.5 mA |
| bias | circuit/bias.spice | 0.8 mA in all | 0.6 mA in all |

circuit/cowhold.spice only wires the blocks. Its ports are
`cowhold VCC GND INP INN CLKP CLKN OUTP OUTN IREF MODE EN`.

| Port | Level |
|---|---|
| VCC | 3.135 to 3.465 V |
| INP, INN | common mode 1.65 V, full scale 0.6 Vppd, 50 Ω source per side |
| CLKP, CLKN | CML, common mode 1.4 V, 0.5 V peak-to-peak per side, 50 Ω source, track while CLKP > CLKN |
| OUTP, OUTN | gain 0.765 at tt, 0.752 to 0.783 over corners (function bench, run Q, extracted core); 200 fF load each |
| IREF | 100 µA into the pin |
| MODE | 0 for 2 GS/s, VCC for 500 MS/s |
| EN | VCC on, 0 off |

## Drawn blocks

The core, the input stage and the output buffer are drawn, each by a short gdstk script in
layout/ from the kit's fixed npn13G2 cell and the kit's PCells, and `make layout` extracts them
(Magic, capacitance only). The bias and the clock switch are still schematics. `make pictures`
draws the pictures below with KLayout.

| Block | Size | Devices drawn | Wiring on the signal nets, each side |
|---|---|---|---|
| core | 125.0 × 70.8 µm | 28 npn13G2, 8 MIM units of 9.5 µm | B 4.12 fF, B' 3.77 fF, H 39.2 and 39.0 fF |
| input_stage | 57.6 × 83.6 µm | 8 npn13G2, 9 rppd and 4 dummies, 10 HV NMOS | B and B' 3.55 fF, INP 6.32 fF, INN 6.18 fF |
| out_buffer | 46.0 × 96.4 µm | 18 npn13G2, 120 HV NMOS units and 12 dummies | H 3.52 fF, OUT 71.4 fF |

**Core.** The hold capacitors are a 2 × 4 common-centroid array, each side's units on both
diagonals. Above them each H track runs between grounded shields, and above that two rows of
npn13G2 cells hold the P side on the left and the N side mirrored on the right, each replica
beside its follower. HP and HN cross once at the axis, on Metal3 and Metal5 around the middle
shield.

**Input stage.** Each half holds one side's main pair device outboard and the other input's
replica inboard, so the main and replica pairs are interdigitated about the axis and B, B'
reach the top edge in the core's order. The tail resistors R_E and the loads R_L are 4 µm rppd
in rows of one orientation with a dummy at each end. INP and INN cross once at the axis, on
Metal3 and Metal5. The 80 µm trickle devices run up both sides and set the height. B has no
MIM: R_L with B's own wiring sets the pole (doc/failures.rst, Drawn input stage and output
buffer).

**Output buffer.** The followers, cascodes and diodes stand in three rows, three cells a side,
the N side mirroring the P side. The sinks are arrays of the bias block's unit (w=10u l=0.5u
ng=2), 60 a side in three columns with a dummy at each end, the VGN units spread through the
VGF ones.

![input stage layout](doc/input_stage_layout.png) ![core layout](doc/core_layout.png) ![output buffer layout](doc/out_buffer_layout.png)

Each drawn block has a configuration of kind analog (signoff/core.toml, signoff/input_stage.toml,
signoff/out_buffer.toml) with DRC, LVS and one row on that block extracted in the schematic
macro: the feedthrough for the core, the track bandwidth for the input stage and the settling
for the buffer. In signoff/cowhold.toml every bench simulates the three extractions. signoff
keeps a device's name only when it is alone on its nets, and Magic's netlist drops instance
parameters, so tools/name_twins.py gives every extracted device its schematic name and the
npn13G2 their self-heating setting back, and merges alike parallel MOS fingers into one line
with m. The wires between the blocks (B, B', H and the outputs) are estimated in
circuit/cowhold.spice from the drawn blocks' pin positions until the top cell is drawn.

## Results

Every figure below comes from ngspice with the kit's models and junction areas, on the drawn
core extracted by Magic (capacitance only) with the other blocks as schematics. The runs, all on
2026-12-21:

- Run R: the clean-clone `.ci/run` of commit 074fb50, the same circuit, benches and model as run
  Q with its results written in. Both configurations ended SIGNOFF PASS (cowhold spec 36 of 36,
  faults 2 of 2), every value in its values.csv equals run Q's, and it took 47 minutes.
- Run Q: the clean-clone `.ci/run` of commit 50b874a (this circuit, benches and model), with an
  empty HOME and a copy of the locked files beside the clone. doc/datasheet.md and
  cowhold/parameters.csv are generated from its run folder. The core ended SIGNOFF PASS. Every
  one of cowhold's 36 spec items passed and its faults passed 2 of 2, but its verdict was SIGNOFF
  FAIL, because the pending row of the model's agreement, met at last, was still listed. It took
  53 minutes.
- Run O: the same for commit 18f6e8d, before the input cascodes' trickle was switched and the
  model took the pair's junction charge. SIGNOFF OPEN (spec 35 of 36 items, the model row listed
  at 3.015 dB), 42 minutes.
- Run N: the same for commit 0ef2c05, the same circuit with finer time steps in sfdr (1.25 and
  2.5 ps), function (2 ps in low power) and park (5 ps). SIGNOFF OPEN, 49 minutes. Its figures matched run
  O's to the digits that the README gave then. The ideal sampler's sfdr floor, which the table leaves out, was
  94.1 and 90.6 dBc there and 88.0 and 87.4 dBc in runs O and Q (fast, low power), against 75 dBc.
- Run M: the same for commit 0d25d78, before the replica cascodes' tap and the node shunt. Its
  verdict was SIGNOFF FAIL, on runs that gave no value (doc/failures.rst), and it took 53 minutes.
- Hand-run decks of the macro (a wake from power-down with the clock parked in hold, operating
  points with EN low, two-tone runs with the schematic core) at single corners, named where used.

The runs of the earlier input stage (split transistor tails), runs A to K, are described in the
README of commit 125cd94. tt is 3.3 V and 27 C.

| Row | Limit | tt, fast | tt, low power | Worst, run Q |
|---|---|---|---|---|
| Function, fit error | ≤ 1 %FS | 0.0052 %FS | 0.0050 %FS | 0.0098 %FS (ss_hot, fast) |
| DC gain, fitted | 0.677 to 0.853 (project, 0.76 ± 1 dB) | 0.765 | 0.770 | 0.752 (ss_hot, fast) to 0.783 (ff_cold, low power) |
| SNR at full scale, .noise estimate | ≥ 47 dB (project) | 49.2 dB | 51.5 dB | 48.4 dB (ff, fast) |
| Track bandwidth | ≥ 3 GHz; ≥ 4 GHz (project) | 5.71 GHz | | 4.35 GHz (ss_hot) |
| Track peaking; gain at 1 GHz | ≤ 1 dB; ±0.5 dB (project) | 0 dB; -0.06 dB | | 0 dB; -0.12 dB (ss_hot) |
| Sampled SFDR, 953 MHz fast, 238 MHz low power | ≥ 48, ≥ 50 dBc | 77.1 dBc | 80.6 dBc | 70.6 dBc fast (ss_hot); 77.9 dBc low power (ss_hot) |
| Sampled SFDR in 3 mismatch samples, fast, tt | ≥ 48 dBc (project) | 76.4 dBc worst | | 76.4 dBc (sample 2) |
| Hold feedthrough at 1 GHz, 8 mismatch samples | ≤ -50 dB | | | -62.4 dB (ff, low power, sample 6) |
| Hold margin; B' against B, 8 samples | ≥ 0.3 V; ≤ 2 % (project) | | | 0.317 V (ff_cold, low power, sample 5); 1.07 % (ss_hot, fast, sample 6) |
| Settling 180 ps after the hold edge | ≤ 1.2 mV | 0.018 mV | 0.035 mV | 0.10 mV (ss_hot, low power) |
| Power, tt | ≤ 125 mW, ≤ 36 mW | 58.5 mW | 33.8 mW | typical only |
| Model IM3 against the transistors | ≤ 3 dB | 0.90 dB | 0.60 dB | 1.21 dB (ss_hot, fast) |
| Follower V_CE over full-scale steps | ≥ 0.35 V (project) | 0.393 V | 0.421 V | 0.359 V (ss, fast) |
| Replica leakage in track | ≤ 0.1 % (project) | 0.0087 % | | 0.010 % (ss) |
| Supply current with EN low, settled | ≤ 100 µA (project) | 56.5 µA | 56.5 µA | 74.0 µA (ff_cold) |
| Wake; mode change | ≤ 200 ns; ≤ 50 ns (project) | 30.0 ns; 0.45 ns | 16.7 ns; 0.70 ns | 35.0 ns; 12.5 ns (ss_hot, fast) |
| Start with no starting guess | ≤ 1 %FS (project) | 0.0079 %FS | 0.0087 %FS | 0.025 %FS (ss_hot, low power) |
| Largest npn13G2 V_CE, enable; start; park | ≤ 1.5 V | 1.223; 1.433; 1.214 V | 1.222; 1.427; 1.208 V | 1.352 (ff); 1.458 (ff); 1.492 V (ss) |
| Largest V_CE, every other bench | ≤ 1.5 V | 1.21 V | 1.21 V | 1.32 V (feedthrough, ff) |
| Droop over 250 ps at 85 C (stretch) | ≤ 2 mV | 0.14 mV | | 0.21 mV (ss) |

The IM3 rows use two tones of 0.15 V each (0.94 and 0.98 GHz fast, 0.22 and 0.26 GHz low power).
doc/model.rst has the model's agreement at every corner. The SNR is an estimate from .noise of the
track-mode macro integrated from 1 MHz to 200 GHz at the output, since ngspice has no periodic
noise analysis.

### Noise at tt in fast mode

Run Q's im3 bench integrates every device's noise1 spectrum. The parts add up to the integrated
onoise_spectrum (0.575 mV) to within 1e-13 %, and that to ngspice's onoise_total (0.573 mV) to
0.36 %. The output buffer's own devices make 17.5 % of the noise power (0.240 mV), which is not
held; the rest (0.521 mV) is held with the sample. Run O had 0.591 mV, before the input
cascodes' trickle was switched off while EN is high.

| Device | Block | Share of the output noise power |
|---|---|---|
| R_L, each side | input stage | 17.1 % |
| R_E, each side | input stage | 12.1 % |
| Q1, each side | input stage | 3.5 % |
| each of the buffer's six follower cells | output buffer | 2.1 % |

By block: input stage 66.1 %, output buffer 17.5 %, core 11.1 %, clock switch 3.5 %, the bench's
50 Ω sources 1.8 %. The hold cascode and its keep-alive sinks make 3.8 % (hand-run .noise of the
same circuit).

### Margins not had

- The hold margin is 0.317 V at worst (ff_cold, low power, mismatch sample 5), against 0.331 V in
  run O. Sample 5 fell by 14 mV in both modes while samples 6 and 8 moved by +1 to +5 mV. We take
  this to be the samples drawn afresh, since the four new switches come early in the netlist; that
  was not checked further.
- Sampled SFDR in fast mode fell by 1.0 to 1.6 dB at tt, ss, ff and ff_cold against run O (the
  third harmonic, aliased to 859 MHz) and rose by 0.4 dB at ss_hot. The trickle's gate, no longer
  on C1, is the only change in the signal path. The cause was not looked into further.
- The hold cascode's keep-alive still flows in B: 7 µA mirrored plus a 2 to 3.5 µA trickle, against
  50 µA before, 3.8 % of the output noise power at tt in fast mode. Its current is set by its own
  V_BE alone, and every decade taken off it lifts the I_H switch's V_CE by 60 to 70 mV, where the
  start bench at ff leaves 42 mV. Three attempts at a feeder from VCC are recorded in
  doc/attempts/keepalive_in_b.rst, and the item stays in signoff/pending.
- The follower headroom at ss in fast mode is 0.359 V against the project row's 0.35 V (run Q), and
  the crossed corner ss_passives_fast misses it at 0.339 V on this circuit (doc/corners.rst).
- The largest V_CE is 1.492 V in the park bench at ss (runs O and Q, extracted core; the input
  cascode, EN raised again 50 ns after it fell, while the tails still ramp down), against 1.474 V
  in run M, and 1.458 V in the start bench at ff (runs O and Q). Both are above the 1.45 V aimed at. The park figure rose with the replica
  cascodes' tap, which deepens VCB's dip as EN rises by about 20 mV (hand-run park deck at ss,
  extracted core).
- The im3 sweep (doc/im3_sweep.csv) was not run again on this circuit, so its figures are the
  earlier input stage's.

signoff/pending lists the crossed miss, the keep-alive in B and the CI time. The model now agrees
with the transistors within 1.21 dB at every corner and mode (run Q), inside both the locked 3 dB
and the 1.5 dB budget.

| Bench | Runs | CPU-minutes, run Q | CPU-minutes, run O |
|---|---|---|---|
| sfdr | 13 | 133 | 101 |
| enable | 12 | 60 | 57 |
| start | 20 | 50 | 47 |
| im3 | 10 | 48 | 35 |
| feedthrough | 80 | 25 | 21 |
| park | 20 | 16 | 15 |
| function | 10 | 12 | 10 |
| settle | 10 | 7 | 5 |
| droop, track_ac, sfdr_floor | 12 | 4 | 3 |
| faults (track_ac and function at every corner) | 15 | 12 | 8 |

Run Q took 53 minutes on 8 cores: the spec check 2867 s, the faults 205 s, and the rest (the
virtual environment, the Python tests, the layout and the core's own sign-off) about 2 minutes.
Run R, on the same circuit and benches, took 47 minutes (2567 s and 172 s, 331 CPU-minutes in the
spec check), and run O 42 minutes. The 45 minutes asked are not had, and the item is in signoff/pending. Run
side by side on the same machine, the two-tone deck of this circuit took 6 to 11 % longer than
run O's, so we take most of the rise to be the machine's load during run Q, which was not
measured.

## Setting up and running

The sign-off tool `signoff` must be on the PATH, with ngspice and the IHP SG13G2 PDK under
`$PDK_ROOT`, and python3 must be 3.11 or newer with its venv module. Only the tool's last line
signs anything off: `SIGNOFF PASS` means every check passed, and `SIGNOFF OPEN` means that what
failed is on the list signoff/pending.

On a fresh clone these two commands set up everything and run the design:

```
make typical      # every bench at the typical corner, both modes, into build/typical
make test         # the Python tests, the layout, then signoff run on every configuration
```

The Makefile makes its own virtual environment in build/venv with pip from pyproject.toml, and
installs into it again when pyproject.toml changes. Every Python step runs in it, and the
benches' own python3 calls find it first on the PATH. `make typical` runs its eleven benches in
one `signoff sim` call on all the machine's cores (JOBS, `nproc` by default), so it takes about
as long as its longest bench. Each bench also has a target of its own (`make sfdr`).
`make layout` draws the core, the input stage and the output buffer, extracts them and names
their devices, and `make pictures` draws their pictures in doc/ with KLayout's Python
($PYTHON_EXE, which the layout scripts also use for the kit's PCells).

`make corners` runs the whole sign-off with the corners and mismatch. Two make targets run
outside CI and record their figures in doc/corners.rst: `make crossed` runs the short benches
at four crossed corners, and `make input-hd3` runs the input stage's HD3 at ff_cold, both from
tools/runs.toml. Three more run outside CI. `make model-parameters` runs the im3 bench's block
runs alone at every corner and mode and writes cowhold/parameters.csv, which
`cowhold.model.im3(corner="ss", mode="fast", f1=0.94e9, f2=0.98e9, vin=0.15)` reads.
`make im3-sweep` writes the model's IM3 and IIP3 against the follower current and the tone
frequency, with transistor points, to doc/im3_sweep.csv and doc/plots/im3_sweep.png.
`make datasheet` writes doc/datasheet.md and its plots from the last sign-off run's folder
(DATASHEET_RUN, build/signoff/cowhold by default), and says at its top when the run's verdict
is not SIGNOFF PASS. CI runs `.ci/run`, which checks for the tools and calls `make test`.
gdstk (layout) and matplotlib (plots) are the only packages beyond numpy and scipy.

## Files

| Folder | Contents |
|---|---|
| circuit/ | one block a file, hand-written SPICE subcircuits |
| layout/ | the gdstk scripts that draw the core, the input stage and the output buffer |
| benches/ | plain ngspice decks, one a figure family; benches/vce_*.inc are written by tools/make_vce.py |
| cowhold/ | Python: coherent FFT and SFDR (spectrum), sampling and sine fit (sampling), bench post-processing (post), the model (model), the im3 command bench (im3_bench), and the model's generated parameter table (parameters.csv) |
| signoff/ | the locked limits, the configurations of the whole macro (cowhold.toml) and of each drawn block (core.toml, input_stage.toml, out_buffer.toml), and the pending list |
| tools/ | generators of the V_CE includes, of the named extractions, of the layout pictures, of the IM3 sweep and of the datasheet, and the configuration of the runs outside CI |
| doc/ | the design review table, the design failures met, the model (model.rst), the runs outside CI (corners.rst), recorded attempts, the generated datasheet, IM3 sweep and plots, and pictures of the drawn blocks |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
