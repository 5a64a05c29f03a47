* cowhold input stage and its replica

.subckt input_stage VCC GND INP INN BP BN BRP BRN VCB VBT

* Self-heating is off in every npn13G2 cell. The kit's thermal model gave NaN in the operating
* point at -40 C and at zero current (a start in hold, EN low). A cell's thermal time constant
* is about 5 ns, so its temperature follows its average power, and what is left out is a static
* V_BE shift of a few tens of mV and thermal tails far below the input frequencies.

* MAIN PAIR
XQ1P C1P INP E1P GND npn13G2 selft=0                 $ 1 mA in one Nx=1 cell, fT near its peak
XQ1N C1N INN E1N GND npn13G2 selft=0
XRD E1P E1N GND rsil w=0.5u l=162u           $ 2.2 kohm, I_0*R_D = 2.2 V keeps i(R_D) under 0.3*I_0 at ff_cold

* TAILS
* Two npn13G2 cells a side put about 8 fF on the emitter node, far from bypassing R_D. At
* 0.5 mA a cell they stay out of quasi-saturation with E1 down to 0.45 V at ss. One cell at
* 1 mA would load E1 with 1 mS at 0.35 V.
XQT1P E1P VBT ET1P GND npn13G2 selft=0
XQT2P E1P VBT ET2P GND npn13G2 selft=0
XQT1N E1N VBT ET1N GND npn13G2 selft=0
XQT2N E1N VBT ET2N GND npn13G2 selft=0
XRT1P ET1P GND GND rsil w=1u l=56u           $ 400 ohm, 0.2 V at 0.5 mA
XRT2P ET2P GND GND rsil w=1u l=56u
XRT1N ET1N GND GND rsil w=1u l=56u
XRT2N ET2N GND GND rsil w=1u l=56u

* CASCODES
* INP pulls its own collector down, so it drives BN and the path stays non-inverting.
XQ2P BN VCB C1P GND npn13G2 selft=0                  $ holds Q1 V_CE near 0.6 V
XQ2N BP VCB C1N GND npn13G2 selft=0

* LOADS
XRLP VCC BP GND rppd w=2u l=4u               $ 550 ohm, I_0*R_L = 0.55 V sets the follower's V_CE
XRLN VCC BN GND rppd w=2u l=4u

* REPLICA PAIR
* Same devices and loads as the main pair, so B' has the B node's gain and pole.
XQ1RP C1RP INP E1RP GND npn13G2 selft=0
XQ1RN C1RN INN E1RN GND npn13G2 selft=0
XRDR E1RP E1RN GND rsil w=0.5u l=162u
XQT1RP E1RP VBT ET1RP GND npn13G2 selft=0
XQT2RP E1RP VBT ET2RP GND npn13G2 selft=0
XQT1RN E1RN VBT ET1RN GND npn13G2 selft=0
XQT2RN E1RN VBT ET2RN GND npn13G2 selft=0
XRT1RP ET1RP GND GND rsil w=1u l=56u
XRT2RP ET2RP GND GND rsil w=1u l=56u
XRT1RN ET1RN GND GND rsil w=1u l=56u
XRT2RN ET2RN GND GND rsil w=1u l=56u
XQ2RP BRN VCB C1RP GND npn13G2 selft=0
XQ2RN BRP VCB C1RN GND npn13G2 selft=0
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
