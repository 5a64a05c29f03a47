* cowhold input stage and its replica

.subckt input_stage VCC GND INP INN BP BN BRP BRN VCB VCBR VTS ENB

* Self-heating is off in every npn13G2 cell. The kit's thermal model gave NaN in the operating
* point at -40 C and at zero current (a start in hold, EN low). A cell's thermal time constant
* is about 5 ns, so its temperature follows its average power, and what is left out is a static
* V_BE shift of a few tens of mV and thermal tails far below the input frequencies.

* MAIN PAIR
XQ1P C1P INP E1P GND npn13G2 selft=0                 $ 1 mA in one Nx=1 cell, fT near its peak
XQ1N C1N INN E1N GND npn13G2 selft=0

* RESISTIVE TAILS
* Each emitter goes to ground through its half of the degeneration, so the tails' noise is the
* degeneration's own. The common node carries no differential signal, so the switch that cuts
* the current in power-down adds neither noise nor capacitance to the difference.
XREP E1P TP GND rppd w=4u l=9.88u            $ 660 ohm, the input common mode less V_BE sets 1.08 mA
XREN E1N TP GND rppd w=4u l=9.88u
XMTP TP VTS GND GND sg13_hv_nmos w=70u l=0.45u ng=2 as=23.8p ad=13.3p ps=141.36u pd=70.76u    $ 20 ohm, 5 % of the tail

* CASCODES
* INP pulls its own collector down, so it drives BN and the path stays non-inverting.
XQ2P BN VCB C1P GND npn13G2 selft=0                  $ Q1 V_CE is VCB less the input, 0.85 V at tt
XQ2N BP VCB C1N GND npn13G2 selft=0
* A trickle through each cascode holds C1 near VCB - V_BE in power-down. With no current, C1 rose
* 0.5 V above that level, and as the tails ramped on waking the side with the lower input saw its
* emitter pulled down through the tails before its own collector had moved (1.6 V at ff_cold).
* The trickle runs only while EN is low, through a small switch at C1. Left on, its own noise
* and its long gate at C1, which let the cascode's noise through, made 6 % of the output noise
* power at tt.
XMKP KP VCC GND GND sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 2 to 3.5 uA
XMKN KN VCC GND GND sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSKP C1P ENB KP GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ isolates C1 from the trickle's long gate while EN is high
XMSKN C1N ENB KN GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOADS
* R_L and the tails are both rppd, so the gain is a resistor ratio and the load drop follows the
* input common mode less V_BE.
XRLP VCC BP GND rppd w=4u l=8.35u            $ 560 ohm, pair gain 0.78, I_0*R_L 0.6 V for the followers' V_CE
XRLN VCC BN GND rppd w=4u l=8.35u
* Both R_E and R_L are 4 um wide so that their mismatch moves B' against B by well under 1 %;
* at 2 um one mismatch sample of the feedthrough bench took B' 2.1 % off B.

* REPLICA PAIR
* Same devices, tails and loads as the main pair, so B' has the B node's gain and pole.
XQ1RP C1RP INP E1RP GND npn13G2 selft=0
XQ1RN C1RN INN E1RN GND npn13G2 selft=0
XRERP E1RP TR GND rppd w=4u l=9.88u
XRERN E1RN TR GND rppd w=4u l=9.88u
XMTR TR VTS GND GND sg13_hv_nmos w=70u l=0.45u ng=2 as=23.8p ad=13.3p ps=141.36u pd=70.76u
XQ2RP BRN VCBR C1RP GND npn13G2 selft=0
XQ2RN BRP VCBR C1RN GND npn13G2 selft=0
XMKRP KRP VCC GND GND sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKRN KRN VCC GND GND sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSKRP C1RP ENB KRP GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSKRN C1RN ENB KRN GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRLRP VRC BRP GND rppd w=4u l=8.35u
XRLRN VRC BRN GND rppd w=4u l=8.35u

* The common resistor carries 2*I_0 and drops (I_H + 10 uA)*R_L, so B' sits at B's hold level in both phases.
XRC VCC VRC GND rppd w=4u l=4.33u            $ 299 ohm, 2*I_0*R_C = (I_H + keep-alive)*R_L

* BANDWIDTH
* B's pole is R_L with B's own wiring and the wire to the core, about 9 fF, for a track bandwidth
* near 6 GHz at tt and 4.6 GHz at ss_hot. The kit's smallest MIM that meets the TopMetal1 width,
* 2.4 um (9.2 fF), took ss_hot to 4.05 GHz once the stage was drawn, so B has none.

.ends input_stage
