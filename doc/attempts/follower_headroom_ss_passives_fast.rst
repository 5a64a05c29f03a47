Follower headroom at ss with fast passives
==========================================

The project row follower_headroom asks for at least 0.35 V of follower V_CE through a full-scale
step, track edges included. At the crossed corner ss_passives_fast (ss transistors, bcs resistors
and capacitors, 3.135 V, -40 C) the design gives 0.267 V in fast mode and 0.303 V in low power
(extracted core, commit 8972123, doc/corners.rst). The follower V_CE in track is about I_0·R_L
less the swing at B, and at the track edge the rail sags while H overshoots. Fast rppd lowers
R_L while slow transistors keep their V_BE, so the static room shrinks before the edge takes its
share.

Each attempt below is a copy of the working tree of this version with one change, run with
`signoff sim tools/runs.toml settle --corner ss_passives_fast --samples 0` on 2026-12-21. Each
cell gives fast mode, then low power.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Change
     - Netlist
     - Smallest follower V_CE
   * - 0
     - none (the schematic baseline for attempt 3)
     - schematic
     - 0.264, 0.300 V
   * - 1
     - R_L and the replica loads 10 % up (rppd l = 4.45 µm), the replica's common resistor and
       VCB's reference resistor scaled with them
     - extracted core
     - 0.306, 0.342 V
   * - 2
     - the same, 20 % up (l = 4.9 µm)
     - extracted core
     - 0.344, 0.381 V
   * - 3
     - a third rail diode cell a side, to cut the rail's sag at the track edge
     - schematic
     - 0.304, 0.328 V
   * - 4
     - the same as 1, 28 % up (l = 5.12 µm)
     - extracted core
     - 0.363, 0.400 V

Attempt 4 meets the row at this corner but breaks a locked row. `signoff sim` of the enable
bench at ff_cold with it (extracted core) put 1.528 V (fast) and 1.521 V (low power) on an
npn13G2, over the specification's 1.5 V for vce_enable, which this design meets with 14 mV to
spare. The larger load also raises the gain by about 28 % (0.47 to about 0.6 at tt), lowers B,
H and the outputs by about 0.13 V and makes the hold step I_H·R_L about 0.77 V. Attempt 3
changes the drawn core and gains only 40 mV.

None of the four was taken into the design. Within this architecture the follower's room at
this crossing is bought with the load drop I_0·R_L, and the enable bench's V_CE at ff_cold
leaves no room for more. The row stays in signoff/pending with the design's figure, 0.267 V.
