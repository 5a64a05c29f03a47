* cowhold bias network

.subckt bias VCC GND IREF MODE EN VGN VGF VCB VCBR VCT VBC VTS ENB

* REFERENCE
XMREF IREF IREF GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ two units for 100 uA, 50 uA a unit
XRF IREF VGN GND rppd w=1u l=7.5u            $ 2 kohm with the gate line's 8 pF filters the pin

* ENABLE
XMPE ENB EN VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE ENB EN GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF IREF ENB GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ takes all of IREF at under 0.1 V

* STIFF-PATH ENABLE
* The stiff cascode-base paths stay on while EN is high or the input stage's tails still run.
* When EN falls they hold until the tail switches' gates are below an NMOS threshold, so VCB
* rises with B and no cascode emitter is left behind. On waking they join at once with EN.
* The sense watches VTS rather than the mirrors' gate line, because the tails outlast the mirrors
* by tens of ns, and on the weak divider alone VCB sags under the input cascodes' base current.
XMTS TAILSOFF VTS GND GND sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ trips with the tails under 5 %, small to keep VTS's ramp
XMTU TAILSOFF GND VCC VCC sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ weak pull-up, a few uA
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
* VCB sits a mirrored drop plus a fixed fraction of VCC below VCC. With the mirror off it rests at
* 0.83*VCC, the level the weak divider holds in power-down, so VCB does not move as the stiff path
* joins. The mirror runs only once the tails are nearly up: with B still near VCC, a VCB lower than
* 0.83*VCC put over 1.5 V across the input cascodes as the tails ramped.
XMPCB VCBT STIFFOFF VCC VCC sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u   $ on while EN is high or the tails run
XRCB1 VCBT VCB GND rppd w=1u l=20.2u         $ 5.33 kohm
XMCB VCBR VGN VCBS GND sg13_hv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ 60 uA, 0.32 V in R_CB1
XMCBS VCBS TAILSUP GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCB2 VCB VCBD GND rppd w=1u l=100.5u        $ 26.2 kohm, R_CB2/(R_CB1+R_CB2) = 0.83
XMNCB VCBD STIFFON GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCCB VCB GND cap_cmim w=20u l=20u

* The replica cascodes sit 75 mV under VCB, on the mirror's side of R_CBR. B' runs up to 85 mV
* under B's hold level at ff, where the tails run high and I_H does not, and on VCB the replica
* cascode there had 0.25 V of V_CE at full scale, where the transient stalled. The offset leaves
* with the mirror, before the tails fall and B' rises, and the replica bases draw a constant sum.
XRCBR VCB VCBR GND rppd w=1u l=4.8u          $ 1.25 kohm, 75 mV at the mirror's 60 uA
XCCBR VCBR GND cap_cmim w=20u l=20u

* Switch cascode base, stiff for 12 uA of base current while enabled (60 mV).
XMPCT VCTT STIFFOFF VCC VCC sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRCT1 VCTT VCT GND rppd w=1u l=30u           $ 7.87 kohm, 8 kohm with the switch
XRCT2 VCT VCTD GND rppd w=1u l=61.3u         $ 16 kohm, VCT = 0.67*VCC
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
XRWCB1 VCC VCB GND rppd w=1u l=130.3u        $ 33.9 kohm, VCB = 0.83*VCC, where the stiff path rests
XRWCB2 VCB GND GND rppd w=1u l=634u          $ 165 kohm
XRWCT1 VCC VCT GND rppd w=1u l=307.4u        $ 80 kohm, VCT = 0.67*VCC
XRWCT2 VCT GND GND rppd w=1u l=615u          $ 160 kohm
XRWBC VBC GND GND rppd w=1u l=967u           $ 250 kohm, 10 uA

* TAIL SWITCHES
* The input stage's tails switch with EN: their gates are charged and discharged by about 6 uA, so
* the tails ramp over about 20 ns and every cascode emitter follows its base. VCB's mirror joins only
* once the tails are up, and leaves as they start to fall, so B is already down whenever VCB is
* below its rest level. Switched in 0.2 ns, the tails pulled the input pair's emitters down before
* C1 had moved, and Q1 saw 1.6 V.
XMTW1 VTS ENB VCC VCC sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ about 6 uA into 0.25 pF
XMTW2 VTS ENB GND GND sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAILSUP rises once the ramp is about 0.2 V past an NMOS threshold, when the tails carry most of
* their current. The skewed inverter tracks the switches' own threshold over the corners.
XMTX1 TAILSX VTS VCC VCC sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTX2 TAILSX VTS GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTY1 TAILSUP TAILSX VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTY2 TAILSUP TAILSX GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
