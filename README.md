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
and the overall gain holds within a few tenths of a dB over the corners. R_L with the drawn
stage's own wiring and the wire to the core, about 9 fF on each B and B', sets the track
bandwidth near 6.3 GHz at tt and 4.8 GHz at ss_hot (run U), for the 3 GHz row with margin. B has
no MIM, because the kit's smallest one took ss_hot under 4.1 GHz once the stage was drawn. The
replica stage has the same devices, tails and loads. Every other current comes from IREF through
mirrors. MODE halves I_S and cuts the buffer current from 3 mA to 0.5 mA a side, through a gate
line of its own. The input and hold cascodes' base VCB is a mirrored drop plus a fixed fraction
of VCC below VCC. The replica cascodes sit on a tap of VCB's divider about 75 mV lower, because B'
runs up to 85 mV under B's hold level at ff, where the tails run 16 % high and I_H does not, and
the replica cascode would otherwise near saturation at the input's crest.

When EN falls, IREF is shunted and every mirror decays within about 20 ns. VCB's mirror stops
with them, so VCB rises to 0.83·VCC, the level its stiff path rests at with the mirror off. The
tail switches' gates discharge through a few µA, so the input stage's current ramps down and
stops about 60 ns after EN falls at tt and 95 ns at ss_hot (hand-run park decks, drawn blocks
extracted). The stiff paths that set VCB and VCT stay on until a sense on those gates shows them
below an NMOS threshold, with the tails under 5 % of their current (a DC sweep of the sense and
one tail switch at the five corners), so VCB holds its rest level under the input cascodes' base
current until the tails have stopped. Then the gate lines are grounded and weak always-on
dividers hold every cascode base, VCB at the same 0.83·VCC, so that no V_CE rises to VCC. A
trickle of a few µA through each input cascode holds its emitter near VCB less a V_BE. A small
switch at the emitter opens it while EN is high, so that neither its noise nor its long gate
reaches the signal. When EN rises the stiff paths join at once, VCB does not move because its
rest level equals the divider's, and the tails ramp on over about 20 ns as their gates charge, so
every cascode emitter follows its base. VCB's mirror joins once the tails are up. On the way down
the sinks under the cascode bases let go first and their pull-ups a fraction of a nanosecond
later, so the bases barely move as the paths open. The macro reaches its operating point from
either clock phase and either EN level with no starting guess.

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
| OUTP, OUTN | gain 0.765 at tt, 0.752 to 0.783 over corners (function bench, run U, drawn blocks extracted); 200 fF load each |
| IREF | 100 µA into the pin |
| MODE | 0 for 2 GS/s, VCC for 500 MS/s |
| EN | VCC on, 0 off |

## Drawn blocks

The core, the input stage and the output buffer are drawn, each by a short gdstk script in
layout/ from the kit's fixed npn13G2 cell and the kit's PCells, and `make layout` extracts them
(Magic, capacitance only). The bias and the clock switch are still schematics. `make pictures`
draws the pictures below with KLayout. The sizes and wiring capacitances in the table are from
the extracted layouts of `make layout` at commit 2ad517a, the circuit of runs U and V.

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
Metal3 and Metal5. The 80 µm trickle devices run up both sides and set the height. Substrate
ties on the ground risers, at the ends of the pair rows and on the axis below the tail switches'
35 µm fingers keep every part of the stage's NMOS within 20 µm of a tie (the kit's latch-up rule
LU.b). B has no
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
core, input stage and output buffer extracted by Magic (capacitance only), with the bias and the
clock switch as schematics and the wires between the blocks estimated. The runs, on 2026-12-22
unless said otherwise:

- Run X: the clean-clone `.ci/run` of commit 6ed2590 on 2026-12-23, with an empty HOME and a copy
  of the locked files beside the clone, after the stiff paths were made to wait for the input
  stage's tails and the park bench to hold EN low for 200 ns. doc/datasheet.md is generated from
  its run folder. The three blocks' own configurations ended SIGNOFF PASS. cowhold ended SIGNOFF
  OPEN: 35 of its 37 spec items passed, the two missed rows are listed in signoff/pending, and its
  faults passed 2 of 2. It took 19.1 minutes on a host that ran the same spec check in 128
  CPU-minutes, against 323 in run U. Every figure of the function, track_ac, sfdr, feedthrough,
  settle, droop and im3 benches equals run U's to the digits printed below, except the hold margin
  (0.29992 against 0.29988 V) and the droop (0.216 against 0.215 mV).
- Run W: the same for commit cc90410, which ended SIGNOFF FAIL on runs that gave no value
  (doc/failures.rst). Its figures equal run X's wherever both have one.
- Run U: the clean-clone `.ci/run` of commit 2ad517a, with an empty HOME and a copy of the
  locked files beside the clone. The three blocks'
  own configurations ended SIGNOFF PASS. cowhold ended SIGNOFF OPEN: 34 of its 36 spec items
  passed, the two missed rows are listed in signoff/pending, and its faults passed 2 of 2. It
  took 48.6 minutes.
- Run T: the same for commit 99801a1, the same circuit and decks except the enable bench, which
  ran at a 10 ps step. Its enable run at ff in fast mode stopped in power-down, and the bench is
  back at 5 ps in run U. The figures of every other bench equal run U's.
- Run S: the clean-clone `.ci/run` of commit d10e017 on 2026-12-21, with only the core drawn and
  the input stage (with a 9.2 fF MIM on each B line) and the buffer as schematics. Both
  configurations ended SIGNOFF PASS in 45.1 minutes.
- Hand-run decks of the macro at single corners, named where used.

The runs before run S are described in the README of commit d10e017, and those of the earlier
input stage (split transistor tails), runs A to K, in the README of commit 125cd94. tt is 3.3 V
and 27 C.

| Row | Limit | tt, fast | tt, low power | Worst, run X | Worst, run U |
|---|---|---|---|---|---|
| Function, fit error | ≤ 1 %FS | 0.0051 %FS | 0.0050 %FS | 0.0096 %FS (ss_hot, fast) | 0.0096 %FS |
| DC gain, fitted | 0.677 to 0.853 (project, 0.76 ± 1 dB) | 0.765 | 0.770 | 0.752 (ss_hot, fast) to 0.783 (ff_cold, low power) | 0.752 to 0.783 |
| SNR at full scale, .noise estimate | ≥ 47 dB (project) | 48.9 dB | 51.3 dB | 48.1 dB (ff, fast) | 48.1 dB |
| Track bandwidth | ≥ 3 GHz; ≥ 4 GHz (project) | 6.33 GHz | | 4.80 GHz (ss_hot) | 4.80 GHz |
| Track peaking; gain at 1 GHz | ≤ 1 dB; ±0.5 dB (project) | 0 dB; -0.04 dB | | 0 dB; -0.09 dB (ss_hot) | 0 dB; -0.09 dB |
| Sampled SFDR, 953 MHz fast, 238 MHz low power | ≥ 48, ≥ 50 dBc | 76.5 dBc | 80.7 dBc | 71.9 dBc fast (ss_hot); 78.0 dBc low power (ss_hot) | 71.9; 78.0 dBc |
| Sampled SFDR in 3 mismatch samples, fast, tt | ≥ 48 dBc (project) | 76.6 dBc worst | | 76.6 dBc (sample 2) | 76.6 dBc |
| Hold feedthrough at 1 GHz, 8 mismatch samples | ≤ -50 dB | | | -61.9 dB (ff, fast, sample 5) | -61.9 dB |
| Hold margin, 8 samples | ≥ 0.3 V (project) | | | 0.29992 V (ff_cold, low power, sample 5), listed | 0.29988 V |
| B' against B, 8 samples | ≤ 2 % (project) | | | 2.08 % (ff, low power, sample 4), listed | 2.08 % |
| Settling 180 ps after the hold edge | ≤ 1.2 mV | 0.018 mV | 0.036 mV | 0.11 mV (ss_hot, low power) | 0.11 mV |
| Power, tt | ≤ 125 mW, ≤ 36 mW | 58.5 mW | 33.8 mW | typical only | 58.5, 33.8 mW |
| Model IM3 against the transistors | ≤ 3 dB | 0.99 dB | 0.63 dB | 1.26 dB (ss_hot, fast) | 1.26 dB |
| Follower V_CE over full-scale steps | ≥ 0.35 V (project) | 0.394 V | 0.421 V | 0.359 V (ss, fast) | 0.359 V |
| Replica leakage in track | ≤ 0.1 % (project) | 0.0088 % | | 0.010 % (ss) | 0.010 % |
| Supply current with EN low, settled | ≤ 100 µA (project) | 56.5 µA | 56.5 µA | 74.0 µA (ff_cold) | 74.0 µA |
| Wake after EN low for 40 ns (from a settled power-down longer, not measured); mode change | ≤ 200 ns; ≤ 50 ns (project) | 20.4 ns; 0.45 ns | 14.7 ns; 0.70 ns | 21.9 ns; 12.5 ns (ss_hot, fast) | 35.0; 12.5 ns |
| Start with no starting guess | ≤ 1 %FS (project) | 0.0078 %FS | 0.0079 %FS | 0.021 %FS (ss_hot, low power) | 0.020 %FS |
| Largest npn13G2 V_CE, enable; start; park (EN low 50 ns, then 200 ns) | ≤ 1.5 V | 1.229; 1.434; 1.355 V | 1.230; 1.411; 1.341 V | 1.365 (ff_cold); 1.453 (ff); 1.424 V (ff_cold) | 1.437; 1.449; 1.489 V (park with EN low 50 ns only) |
| Largest V_CE in enable; park, ss at 3.465 V | ≤ 1.5 V | | | 1.352; 1.432 V (fast) | 1.352 V; park not run there |
| Largest V_CE, every other bench | ≤ 1.5 V | 1.21 V | 1.21 V | 1.32 V (feedthrough and sfdr, ff) | 1.32 V |
| Droop over 250 ps at 85 C (stretch) | ≤ 2 mV | 0.14 mV | | 0.22 mV (ss) | 0.22 mV |

The IM3 rows use two tones of 0.15 V each (0.94 and 0.98 GHz fast, 0.22 and 0.26 GHz low power).
doc/model.rst has the model's agreement at every corner. The SNR is an estimate from .noise of the
track-mode macro integrated from 1 MHz to 200 GHz at the output, since ngspice has no periodic
noise analysis.

With the two blocks drawn, the track bandwidth rose from 5.71 to 6.33 GHz at tt and from 4.35 to
4.80 GHz at ss_hot, because B lost its MIM (doc/failures.rst). The SNR estimate fell by 0.3 dB in
fast mode (48.1 dB at ff against 48.4 dB) and the fast-mode SFDR at ss_hot rose from 70.6 to
71.9 dBc. The two mismatch rows of the feedthrough bench missed: B' against B reached 2.08 %
(sample 4 at ff, against 2 %) and the hold margin 0.29988 V (sample 5 at ff_cold in low power,
against 0.3 V). The extraction draws the mismatch samples afresh. The nominal figures at ff
moved little (B' against B 0.60 against 0.55 %, hold margin 0.386 against 0.387 V, hand-run
feedthrough bench), and the same samples with the input stage as a schematic gave 0.51 % for
sample 4 at ff. With 24 samples at ff the schematic reaches 1.85 % as well, and most of the spread
comes from the stage's rppd (doc/attempts/replica_drive_hold_margin.rst). Both rows are in
signoff/pending with two recorded attempts.

### Noise at tt in fast mode

The im3 bench of runs T and U integrates every device's noise1 spectrum. The parts add up to the
integrated onoise_spectrum (0.595 mV) to within 1e-13 %, and that to ngspice's onoise_total
(0.594 mV) to 0.37 %. The output buffer's own devices make 15.9 % of the noise power
(0.237 mV), which is not held, and the rest (0.545 mV) is held with the sample. Run S had
0.573 mV with the input stage as a schematic, whose B poles were lower.

| Device | Block | Share of the output noise power |
|---|---|---|
| R_L, each side | input stage | 17.5 % |
| R_E, each side | input stage | 12.4 % |
| Q1, each side | input stage | 3.6 % |
| each of the core's four follower cells | core | 2.0 % |

By block: input stage 68.0 %, output buffer 15.9 %, core 10.9 %, clock switch 3.4 %, the bench's
50 Ω sources 1.9 %.

### Margins not had

- The two mismatch rows of the feedthrough bench, B' against B and the hold margin, miss on the
  drawn input stage (above) and are in signoff/pending.
- The hold cascode's keep-alive still flows in B: 7 µA mirrored plus a 2 to 3.5 µA trickle, against
  50 µA before, 3.8 % of the output noise power at tt in fast mode (run O's circuit). Its current
  is set by its own V_BE alone, and every decade taken off it lifts the I_H switch's V_CE by 60 to
  70 mV. Three attempts at a feeder from VCC are recorded in doc/attempts/keepalive_in_b.rst, and
  the item stays in signoff/pending.
- The follower headroom at ss in fast mode is 0.359 V against the project row's 0.35 V (run U),
  and the crossed corner ss_passives_fast misses it at 0.340 V (doc/corners.rst).
- The largest V_CE is 1.453 V on the I_H switch in the start bench at ff, low power, EN low at
  time zero (run X), above the 1.45 V aimed at. The park bench gives 1.432 V on the input cascodes
  at ss with the supply at 3.465 V and 1.424 V at ff_cold, and the enable bench 1.365 V at ff_cold.
- The im3 sweep (doc/im3_sweep.csv) was not run again on this circuit, so its figures are the
  earlier input stage's.

signoff/pending lists the two mismatch rows, the crossed miss, the keep-alive in B and the CI
time. The model agrees with the transistors within 1.26 dB at every corner and mode (run X),
inside both the locked 3 dB and the 1.5 dB budget.

| Bench | Runs, run X | CPU-minutes, run X | CPU-minutes, run U |
|---|---|---|---|
| sfdr | 13 | 44 | 124 |
| enable | 12 | 26 | 65 |
| im3 | 10 | 17 | 45 |
| start | 20 | 14 | 33 |
| park | 24 (20 in run U) | 10 | 18 |
| feedthrough | 80 | 9 | 20 |
| function | 10 | 4 | 9 |
| settle | 10 | 2 | 7 |
| droop, track_ac, sfdr_floor | 12 | 1 | 3 |

The CPU-minutes are the run folders' file times. Run X took 19.1 minutes on 8 cores: the cowhold
spec check 986 s (128 CPU-minutes) and its faults 84 s. It ran on a faster host than run U, whose
spec check took 323 CPU-minutes for benches that differ only in the park bench, so the two times
do not compare. The park bench now runs 380 ns at a 25 ps step, against 120 ns at 10 ps. Run U took 48.6 minutes on 8 cores: the
cowhold spec check 2540 s (323 CPU-minutes), its faults 210 s, and the rest (the virtual
environment, the Python tests, the layout and the three blocks' own sign-offs) about 2.8 minutes.
Run S, with only the core drawn, took 45.1 minutes, and the landing CI of its commit 42 minutes
on the owner's machine. Extracting the two blocks made the sfdr deck about 16 % slower (8.3
against 7.1 minutes at tt, side by side). The start deck's longer step and KLU took back most of
that, and the enable deck, whose longer step was taken back after it stopped at ff in run T, went
back to its old time. The landing CI of run U's work took 52 minutes on the owner's machine, so the
45 minutes asked are not shown there yet, and the item stays in signoff/pending with its attempts
(doc/attempts/ci_time.rst) until a landing CI shows them.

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
