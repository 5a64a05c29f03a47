* cowhold bias network

.subckt bias VCC GND IREF MODE EN VGN VGF VCB VCT VBC VBT

* REFERENCE
XMREF IREF IREF GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ two units for 100 uA, 50 uA a unit
XRF IREF VGN GND rppd w=1u l=7.5u            $ 2 kohm with the gate line's 8 pF filters the pin

* ENABLE
XMPE ENB EN VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE ENB EN GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF IREF ENB GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ takes all of IREF at under 0.1 V

* STIFF-PATH ENABLE
* The stiff cascode-base paths stay on while EN is high or the tails still run. When EN falls
* they hold until the tails have died, so VCB rises with B and no cascode emitter is left
* behind. On waking they join at once with EN.
XMTS TAILSOFF VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ one tail unit, 50 uA
XMTU TAILSOFF GND VCC VCC sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ weak pull-up, so the sense trips near a tenth of the tail current
XMSA1 STIFF ENB VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSA2 STIFF TAILSOFF VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSA3 STIFF ENB STACK GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSA4 STACK TAILSOFF GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSB1 STIFFB STIFF VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSB2 STIFFB STIFF GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSC1 STIFFON STIFFB VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC2 STIFFON STIFFB GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The pull-ups take the last stage, so the sinks below VCB let go before its pull-up does. In
* the other order VCB fell 0.12 V as the paths opened, and the emitters fell with it.
* The gap between them must be short: with a 2u pull-up here, the two 20u pull-up gates took
* 0.8 ns to turn off, VCB rose 0.12 V and VCT 0.19 V meanwhile, and the I_H dump switch saw
* 1.518 V at ss, 3.465 V, -40 C (hand-run enable deck).
XMSD1 STIFFOFF STIFFON VCC VCC sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ turns the pull-ups off within 0.3 ns of the sinks
XMSD2 STIFFOFF STIFFON GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Once the stiff paths are off, both gate lines are grounded, so the last few percent of the
* tails stop at once. Left to the 16 ns decay of the line, they pulled the cascode emitters down
* after VCB as it fell back to its divider.
XMKN VGN STIFFB GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKF VGF STIFFB GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MODE
* The fast-mode halves of the switched tails get a gate line of their own, fed by a mirrored
* copy of IREF. Sharing VGN through a pass device dumped the 3.4 pF of the fast line onto VGN at
* each switch to fast mode and dipped every tail by a quarter.
XMPM MODEB MODE VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNM MODEB MODE GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFS PFS GFS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ 100 uA copy of IREF
XMFP VGN MODEB GFS GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ its 50 fF of gate barely loads VGN
XMFG GFS MODE GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFU PFS MODEB VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ holds the off mirror at VCC
XMPFD PFS PFS VCC VCC sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u          $ long, for the mirror's V_DS difference
XMPF VGF PFS VCC VCC sg13_hv_pmos w=17.5u l=2u as=5.95p ad=5.95p ps=35.68u pd=35.68u   $ 7/8 of its diode, because the copy above runs 14% high at 2 V of V_DS
XMFD VGF VGF GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ the same two units as the reference
XMPD VGF MODE GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CASCODE BASES
* VCB follows the load drop: a mirrored copy of I_0*R_L plus a fixed 0.24 V. The input and hold
* cascodes then keep their V_CE through every partial-current state of a wake-up.
XMPCB VCBT STIFFOFF VCC VCC sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u   $ on while EN is high or the tails run
XRCB1 VCBT VCB GND rppd w=2u l=10u           $ 1.33 kohm, with the switch 2.5*R_L
XMCB VCB VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=5 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ about 0.3 mA at its V_DS of 2.4 V, so its drop tracks I_0*R_L
XRCB2 VCB VCBD GND rppd w=1u l=55.8u         $ 14.5 kohm, 0.17 mA in R_CB1 gives the 0.24 V
XMNCB VCBD STIFFON GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCCB VCB GND cap_cmim w=20u l=20u
* While the tails wake, VCB would sit near VCC - 0.24 V and put 1.58 V across the input pair
* (ff, bottom of the input swing). This follower caps VCB near 0.82*VCC until the mirror takes over.
* The clamp is switched off with the stiff paths. Left on in power-down, its subthreshold
* current pulled VCB 0.3 V below the level it had reached, and the cascode emitters followed.
XMCL CLAMPD VGCL VCB VCC sg13_hv_pmos w=100u l=0.45u ng=10 as=17p ad=17p ps=134u pd=134u       $ wide, to take 0.3 mA at little overdrive
XMCLS CLAMPD STIFFON GND GND sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 0.4 mA at under 0.1 V

* Switch cascode base, stiff for 12 uA of base current while enabled.
XMPCT VCTT STIFFOFF VCC VCC sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRCT1 VCTT VCT GND rppd w=1u l=14.9u         $ 3.93 kohm, 4 kohm with the switch
XRCT2 VCT VCTD GND rppd w=1u l=30.7u         $ 8 kohm, VCT = 0.67*VCC
XMNCT VCTD STIFFON GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCCT VCT GND cap_cmim w=20u l=20u

* Buffer cascode base, one V_BE below VCC.
* Self-heating is off in this diode and in the tail reference's, as in every npn13G2 cell of
* the macro. Its thermal model gave NaN in the operating point of a start in hold with no guess.
XQBIAS VCC VCC VBC GND npn13G2 selft=0
XMBC VBC VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ 100 uA
XCBC VBC GND cap_cmim w=20u l=20u

* POWER-DOWN HOLD
* Weak always-on dividers keep every cascode base near its operating level with EN low, when
* no base current flows, so no V_CE rises toward VCC.
XRWCB1 VCC VCB GND rppd w=1u l=65.3u         $ 16.9 kohm, VCB = 0.82*VCC, near the level the clamp leaves it at
XRWCB2 VCB VGCL GND rppd w=1u l=105u         $ 27.2 kohm
XRWCB3 VGCL GND GND rppd w=1u l=192.4u       $ 49.8 kohm, VGCL = 0.53*VCC sets the clamp
XRWCT1 VCC VCT GND rppd w=1u l=154.5u        $ 40 kohm, VCT = 0.67*VCC
XRWCT2 VCT GND GND rppd w=1u l=309.3u        $ 80 kohm
XRWBC VBC GND GND rppd w=1u l=967u           $ 250 kohm, 10 uA

* TAIL REFERENCE
* The input stage's npn13G2 tails mirror this diode, which a PMOS copy of IREF feeds. The diode
* runs at a fifth of a tail cell's current, and the V_BE step between them is close to PTAT.
* The emitter resistors are rsil on both sides because its large TC1 nearly cancels that drift.
XMTC DTC VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ 50 uA copy of IREF
XRTC PTC DTC GND rppd w=1u l=78u             $ 20 kohm takes the copy's V_DS down near its diode's
XMPTD PTC PTC VCC VCC sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ small gates, so the tails wake with VGN
XMPT PTO PTC VCC VCC sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u           $ twice its diode, 100 uA into the reference
XRTO PTO VBT GND rppd w=1u l=29u             $ 7.5 kohm, the same for the PMOS output
* VBT has no capacitor. The tails' signal currents cancel there, and 0.6 pF on VBT held the
* tails off for 15 ns after VGN woke, while the cascodes saw B near VCC.
XQTD VBT VBT ETD GND npn13G2 selft=0                 $ one cell at a fifth of a tail cell's current
XRTD ETD GND GND rsil w=0.5u l=206u          $ 2.8 kohm, 0.25 V: the tails' 0.2 V plus the V_BE step of a fifth of their current
* Once the stiff paths are off, VBT rests on a small NMOS diode that a trickle of a few hundred
* nA holds near 0.2 to 0.6 V. The tails then carry nA when hot and almost nothing when cold.
* The PMOS gate is not pulled up: it rests a few hundred mV below VCC (XMTKS below). Pulled all
* the way to VCC, it took the copy 8 ns after VGN woke to bring it back down a threshold, and the
* tails woke late while the VCB mirror ran ahead.
* With no tail current at all the input pair's emitters float up to the input's peak less a
* leakage V_BE, and the tails saw 1.55 V of V_CE at ff and ss_hot. A constant trickle in the
* tails instead puts 1.55 V on the input cascodes at ff_cold.
* The trickle source is always on. Gated by EN, its channel charge kicked VBT to 1.4 V.
XMTK VBT GND VCC VCC sg13_hv_pmos w=0.5u l=200u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ long, for 0.15 to 0.35 uA
XMTRS VBT STIFFB DTK GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTH DTK DTK GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ wide, for a low V_GS at a trickle
* In power-down the trickle diode also sinks a fortieth of its current from the PMOS copy's gate.
* With no path there, the copy's gate had no DC level with EN low, and a start in power-down at
* ss_hot found no operating point. A few nA keep the gate a few hundred mV below VCC, as before.
XMTKS DTC DTK GND GND sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 1/40 of the trickle diode, off while the tails run
* While the tails run, the diode's drain is grounded. Left to the leakage of the open switch above
* it, the node had no DC path, and the operating point failed in half of the mismatch runs at ss
* and ff_cold.
XMTG DTK STIFFON GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
