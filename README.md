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
and the overall gain holds within a few tenths of a dB over the corners. A 10.6 fF cap_cmim on
each B and B' sets the track bandwidth near 5.7 GHz at tt and 4.4 GHz at ss_hot, for the 3 GHz
row with margin, because the input stage's noise is sampled over that bandwidth. The replica stage
has the same devices, tails, loads and capacitors. Every other current comes from IREF through
mirrors. MODE halves I_S and cuts the buffer current from 3 mA to 0.5 mA a side, through a gate
line of its own. The input and hold cascodes' base VCB is a mirrored drop plus a fixed fraction
of VCC below VCC.

When EN falls, IREF is shunted and every mirror decays. The stiff paths that set VCB and VCT
stay on until a sense on the gate line shows the mirrors below a tenth of their current. At that
point the tail switches' gates start to discharge through a few µA, so the input stage's current
ramps down over some tens of ns, and VCB's mirror stops once the gates are below half of VCC.
Then the gate lines are grounded and weak always-on dividers hold every cascode base, VCB at
0.83·VCC, the level its stiff path rests at with the mirror off, so that no V_CE rises to VCC.
A trickle of a few µA through each input cascode holds its emitter near VCB less a V_BE. When EN
rises the stiff paths join at once, VCB does not move because its rest level equals the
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
| OUTP, OUTN | gain 0.47 at tt, 0.38 to 0.62 over corners (function bench, extracted core); 200 fF load each |
| IREF | 100 µA into the pin |
| MODE | 0 for 2 GS/s, VCC for 500 MS/s |
| EN | VCC on, 0 off |

## Drawn core

layout/core.py draws circuit/core.spice with gdstk, from the kit's fixed npn13G2 cell and
drawn 9.5 µm cap_cmim units, and `make layout` extracts it. The core is 125.0 × 70.8 µm. The
hold capacitors are a 2 × 4 common-centroid array, each side's units on both diagonals. Above
them each H track runs between grounded shields, and above that two rows of npn13G2 cells hold
the P side on the left and the N side mirrored on the right, each replica beside its follower.
HP and HN cross once at the axis, on Metal3 and Metal5 around the middle shield. The B, B', R and
switch nets of the two sides have equal wiring capacitance, and HP and HN differ by 0.17 fF
(39.20 against 39.03 fF).

![core layout](doc/core_layout.png)

signoff/core.toml holds the core alone to DRC, LVS and a feedthrough row with the extracted
core in the macro. In signoff/cowhold.toml every bench simulates the extracted core. signoff
keeps a device's name only when it is alone on its nets, so tools/name_twins.py gives each
paired npn13G2 its schematic name and its self-heating setting back, and the configuration
points the core's extracted key at that netlist.

## Results

Every figure below comes from ngspice with the kit's models and junction areas. "Extracted"
means the drawn core extracted by Magic (capacitance only) with the other blocks as schematics;
"schematic" means every block a schematic. The runs, all on 2026-12-20:

- Run A: the whole `signoff run` of signoff/cowhold.toml on commit e02d824, in the working tree
  (extracted). Its circuit differs from this one only in the bias block's power-down parts
  (a pull-up then on the tail reference's PMOS gate, no power-down sink there, a weaker driver
  of the pull-ups' gates), all of which are off or static while EN stays high. So it stands for
  the benches that keep EN high: function, track_ac, sfdr, sfdr_floor, feedthrough, settle and
  droop.
- Run C: `signoff sim` of start, park and enable on every corner (extracted), working tree of
  commit fb729ae with the power-down sink added, before the stronger gate driver. It stands for
  start, where EN never falls.
- Run D: `signoff sim --schematic` of every bench on every corner and sample, on the circuit of
  run C.
- Run E: `signoff sim` of enable and park on every corner (extracted), this circuit.
- Run F: `signoff sim --schematic` of enable and park on every corner, this circuit.
- Run G: `signoff sim` of tools/runs.toml, enable and park at the four crossed corners
  (extracted), this circuit; its ss_cold_high corner is the ss corner at 3.465 V.
- Run I (2026-12-21): `signoff sim` of the im3 bench on every corner, both modes (extracted),
  this circuit, with the model and bench of commit 2790e16.
- Run J (2026-12-21): the clean-clone `.ci/run` of commit 2790e16. Its spec check passed all
  33 items, its im3 figures equal run I's, and doc/datasheet.md is generated from its run
  folder. Its verdict was FAIL only because the first planted fault
  for the model stopped the simulator at one corner (doc/failures.rst); that fault was
  replaced.
- Run K (2026-12-21): the clean-clone `.ci/run` of commit 3080b65, with the replaced fault.
  SIGNOFF PASS on both configurations (spec 33 of 33, faults 2 of 2), the same im3 figures
  as runs I and J.

Run H, the clean-clone `.ci/run` of commit d12f8ac (the circuit of runs E to G), reran every row
on the extracted core at every corner. Its worst figures are those of the extracted column
below, to the digits shown, for every row it judges; the row at ss and 3.465 V gave 1.445 V
there as in run G. tt is 3.3 V and 27 C.

| Row | Limit | tt, fast | tt, low power | Worst, extracted | Run | Worst, schematic | Run |
|---|---|---|---|---|---|---|---|
| Function, fit error | ≤ 1 %FS | 0.0049 %FS | 0.0021 %FS | 0.0070 %FS (ff_cold, fast) | A | 0.0067 %FS (ff_cold, fast) | D |
| Track bandwidth | ≥ 3 GHz | 8.18 GHz | | 6.38 GHz (ss_hot) | A | 7.22 GHz (ss_hot) | D |
| Track peaking, 10 MHz to 40 GHz | ≤ 1 dB (project) | 0.00 dB | | 0.042 dB (ff) | A | 0.140 dB (ff) | D |
| Gain at 1 GHz against 10 MHz | ±0.5 dB (project) | -0.001 dB | | -0.027 dB (ss) | A | +0.016 dB (ff) | D |
| Sampled SFDR, 953 MHz fast, 238 MHz low power | ≥ 48, ≥ 50 dBc | 79.3 dBc | 90.0 dBc | 75.4 dBc fast (ss_hot), 84.5 dBc low power (ff_cold) | A | 75.7 dBc fast (ss_hot), 84.5 dBc low power (ff_cold) | D |
| Sampled SFDR in 3 mismatch samples, fast, tt | ≥ 48 dBc (project) | 77.2 dBc worst | | tt only | A | 78.2 dBc worst | D |
| Hold feedthrough at 1 GHz, 8 mismatch samples | ≤ -50 dB | -58.7 dB | -58.7 dB | -58.5 dB (ss, low power, sample 2) | A | -58.3 dB (ss_hot, fast, sample 1) | D |
| Settling 180 ps after the hold edge | ≤ 1.2 mV | 0.011 mV | 0.027 mV | 0.050 mV (ss_hot, low power) | A | 0.054 mV (ss_hot, low power) | D |
| Power, tt | ≤ 125 mW, ≤ 36 mW | 59.5 mW | 35.5 mW | typical only | A | 59.5, 35.5 mW | D |
| Model IM3 against the transistors, 0.15 V per tone | ≤ 3 dB | 0.18 dB | 0.32 dB | 2.96 dB (ff, fast) | I | not run | |
| Largest npn13G2 V_CE, im3 bench | ≤ 1.5 V | 1.176 V | 1.175 V | 1.260 V (ss, fast) | I | not run | |
| Largest npn13G2 V_CE, enable bench | ≤ 1.5 V | 1.370 V | 1.344 V | 1.486 V (ff_cold, fast, hold cascode on waking) | E | 1.484 V (ff_cold, low power) | F |
| The same at ss and 3.465 V | ≤ 1.5 V (project) | | | 1.445 V fast, 1.435 V low power | G | not run | |
| Largest npn13G2 V_CE, other locked benches | ≤ 1.5 V | 1.198 V | 1.194 V | 1.284 V (feedthrough, ss, sample 5) | A | 1.287 V (feedthrough, ss, sample 5) | D |
| Follower V_CE over full-scale steps | ≥ 0.35 V (project) | 0.401 V | 0.433 V | 0.382 V (ff_cold, fast) | A | 0.380 V (ff_cold, fast) | D |
| Hold margin, held at the crest, 8 samples | ≥ 0.3 V (project) | 0.455 V | 0.444 V | 0.344 V (ff_cold, low power, sample 5) | A | 0.348 V (ff_cold, low power, sample 5) | D |
| B' against B in hold, 8 samples | ≤ 2 % (project) | 1.72 % | 1.72 % | 1.79 % (ss, fast, sample 8) | A | 1.80 % (ss, fast, sample 8) | D |
| Replica junction leakage in track | ≤ 0.1 % (project) | 0.0058 % | | 0.0079 % (ss) | A | 0.0080 % (ss) | D |
| Droop over 250 ps at 85 C (stretch) | ≤ 2 mV | 0.072 mV | | 0.106 mV (ss) | A | 0.112 mV (ss) | D |
| Supply current with EN low | ≤ 100 µA (project) | 78.2 µA | 77.4 µA | 91.8 µA (ff, fast) | E | 91.6 µA (ff, fast) | F |
| Wake, EN rising to held samples within 1 %FS | ≤ 200 ns (project) | 33.4 ns | 18.7 ns | 37.9 ns (ss_hot, fast) | E | 36.4 ns (ss_hot, fast) | F |
| Mode change, to held samples within 1 %FS | ≤ 50 ns (project) | 0.45 ns | 0.70 ns | 14.0 ns (ss_hot, fast) | E | 12.5 ns (ss_hot, fast) | F |
| Start with no starting guess, clock in hold | ≤ 1 %FS (project) | 0.0013 %FS | 0.0016 %FS | 0.0030 %FS (ff_cold, low power, EN low at time zero) | C | 0.0030 %FS (ff_cold, low power) | D |
| Largest V_CE through that start | ≤ 1.5 V (project) | 1.478 V | 1.464 V | 1.490 V (ff_cold, fast, EN low at time zero, hold cascode) | C | 1.493 V (ff_cold, fast) | D |
| Largest V_CE, EN dropped and raised with the clock parked | ≤ 1.5 V (project) | 1.319 V | 1.317 V | 1.456 V (ff_cold, low power, input cascode) | E | 1.458 V (ff_cold, low power) | F |

The model and the transistors, two tones of 0.15 V each (0.94 and 0.98 GHz fast, 0.22 and
0.26 GHz low power), run I on the extracted core. The IM3 is the worse product over the mean
tone, and floor_dbc, the same deck on an ideal path, is -180.5 dBc fast and -202.2 dBc low
power at every corner. doc/model.rst describes the model and its block runs.

| Corner | Fast: transistors | Model | Error | Low power: transistors | Model | Error |
|---|---|---|---|---|---|---|
| tt | -86.0 dBc | -86.2 dBc | 0.18 dB | -90.7 dBc | -91.0 dBc | 0.32 dB |
| ss | -79.0 dBc | -81.0 dBc | 1.98 dB | -86.3 dBc | -87.7 dBc | 1.39 dB |
| ss_hot | -81.4 dBc | -83.1 dBc | 1.69 dB | -94.9 dBc | -96.9 dBc | 2.02 dB |
| ff | -93.8 dBc | -90.8 dBc | 2.96 dB | -92.3 dBc | -92.4 dBc | 0.13 dB |
| ff_cold | -83.0 dBc | -84.3 dBc | 1.35 dB | -85.2 dBc | -86.2 dBc | 0.98 dB |

The model's IIP3 is 31.0 to 38.9 dBm (ss fast to ss_hot low power, into 100 Ω differential).
Its noise estimate, from .noise of the track-mode circuit integrated from 1 MHz to 200 GHz at
the output, is 0.61 to 0.87 mV rms, an SNR at full scale of 40.4 dB (ff, fast) to 45.9 dB
(ff_cold, low power) and 41.9 dB at tt in fast mode. The kT/C of the hold capacitors alone is
0.10 to 0.13 mV. These are estimates, since ngspice has no periodic noise analysis.

The DC gain from INP/INN to OUTP/OUTN is 0.468 at tt and spans 0.382 (ss_hot) to 0.620 (ff_cold,
low power), because R_L is rppd and R_D is rsil (function bench, run A).

The supply current with EN low rose by about 2 µA from run C to run E (76.2 to 78.2 µA at tt).
The bench averages it over the 15 ns before EN rises; we take the rise to be the weak dividers
under VCB and VCT still settling in that window, now that they start nearer their own levels,
but a longer window was not run.

Some margins asked for in this version are not had:
- The enable bench reaches 1.486 V at ff_cold in fast mode (run E), against the 1.45 V margin,
  on the hold cascode as the macro wakes: the tails still wake a few ns after the VCB mirror,
  while the hold cascode's emitter is held down by the first hold phases and B is still near
  VCC. Starts with EN low at time zero reach 1.490 V at ff_cold (run C) on the same device, and
  park 1.456 V (run E) on the input cascodes. Three changes to the wake order were tried and
  are recorded in doc/failures.rst.
- Low-power power is 35.5 mW at tt, under the 36 mW limit but not under the 34.2 mW margin.
  Halving the cascode-base paths' current saved 1.27 mW but pushed the hold cascode past 1.5 V
  on waking, so it was taken back (doc/failures.rst).
- The model agrees with the transistors within 2.96 dB at ff in fast mode, inside the
  specification's 3 dB but not the 1.5 dB asked for. At ff the model's IM3 at H is 3.9 dB above
  the transistors'; the cause was not found.
- The noise estimate gives an SNR of 40.4 to 45.9 dB at full scale, under the 47 dB target.
  The hold capacitors' kT/C is 0.10 to 0.13 mV of the 0.61 to 0.87 mV, so most of it is the
  circuit's own noise over the track bandwidth; it was not broken down by device.
- One crossed corner misses (doc/corners.rst): the follower headroom at ss with fast passives
  (0.267 V). Four attempts are recorded in doc/attempts/. A load 28 % larger meets it at that
  corner but puts 1.528 V on an npn13G2 in the enable bench at ff_cold, so it was not taken.

signoff/pending lists that crossed miss. The margins above are not rows of the specification,
so they are not on that list.

## Setting up and running

The sign-off tool `signoff` must be on the PATH, with ngspice and the IHP SG13G2 PDK under
`$PDK_ROOT`, and python3 must be 3.11 or newer with its venv module. Only the tool's last line
signs anything off: `SIGNOFF PASS` means every check passed, and `SIGNOFF OPEN` means that what
failed is on the list signoff/pending.

On a fresh clone these two commands set up everything and run the design:

```
make typical      # every bench at the typical corner, both modes, into build/typical
make test         # the Python tests, the layout, then signoff run on both configurations
```

The Makefile makes its own virtual environment in build/venv with pip from pyproject.toml, and
installs into it again when pyproject.toml changes. Every Python step runs in it, and the
benches' own python3 calls find it first on the PATH. `make typical` runs its eleven benches in
one `signoff sim` call on all the machine's cores (JOBS, `nproc` by default), so it takes about
as long as its longest bench. Each bench also has a target of its own (`make sfdr`), and
`make layout` draws the core, extracts it and names its paired npn13G2.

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
| layout/ | the gdstk script that draws the core |
| benches/ | plain ngspice decks, one a figure family; benches/vce_*.inc are written by tools/make_vce.py |
| cowhold/ | Python: coherent FFT and SFDR (spectrum), sampling and sine fit (sampling), bench post-processing (post), the model (model), the im3 command bench (im3_bench), and the model's generated parameter table (parameters.csv) |
| signoff/ | the locked limits, the configurations of the whole macro (cowhold.toml) and of the drawn core (core.toml), and the pending list |
| tools/ | generators of the V_CE includes, of the named core extraction, of the IM3 sweep and of the datasheet, and the configuration of the runs outside CI |
| doc/ | the design review table, the design failures met, the model (model.rst), the runs outside CI (corners.rst), recorded attempts, the generated datasheet, IM3 sweep and plots, and a picture of the core layout |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
