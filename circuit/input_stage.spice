* cowhold input stage and its replica

.subckt input_stage VCC GND INP INN BP BN BRP BRN VCB VGN

* MAIN PAIR
XQ1P C1P INP E1P GND npn13G2                 $ 1 mA in one Nx=1 cell, fT near its peak
XQ1N C1N INN E1N GND npn13G2
XRD E1P E1N GND rsil w=0.5u l=162u           $ 2.2 kohm, I_0*R_D = 2.2 V keeps i(R_D) under 0.3*I_0 at ff_cold
XMTP E1P VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 20 units, 1 mA
XMTN E1N VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* CASCODES
* INP pulls its own collector down, so it drives BN and the path stays non-inverting.
XQ2P BN VCB C1P GND npn13G2                  $ holds Q1 V_CE near 0.6 V
XQ2N BP VCB C1N GND npn13G2

* LOADS
XRLP VCC BP GND rppd w=2u l=4u               $ 550 ohm, I_0*R_L = 0.55 V sets the follower's V_CE
XRLN VCC BN GND rppd w=2u l=4u

* REPLICA PAIR
* Same devices and loads as the main pair, so B' has the B node's gain and pole.
XQ1RP C1RP INP E1RP GND npn13G2
XQ1RN C1RN INN E1RN GND npn13G2
XRDR E1RP E1RN GND rsil w=0.5u l=162u
XMTRP E1RP VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMTRN E1RN VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XQ2RP BRN VCB C1RP GND npn13G2
XQ2RN BRP VCB C1RN GND npn13G2
XRLRP VRC BRP GND rppd w=2u l=4u
XRLRN VRC BRN GND rppd w=2u l=4u

* The common resistor carries 2*I_0 and drops (I_H + 50 uA)*R_L, so B' sits at B's hold level in both phases.
XRC VCC VRC GND rppd w=4u l=4.59u            $ 316 ohm, 2 mA * 316 ohm = (I_H + keep-alive) * R_L

* WIRE LOADS
XCWBP BP GND cparasitic c=5f
XCWBN BN GND cparasitic c=5f
XCWBRP BRP GND cparasitic c=5f
XCWBRN BRN GND cparasitic c=5f

.ends input_stage
