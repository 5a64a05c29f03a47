* cowhold bias network

.subckt bias VCC GND IREF MODE EN VGN VGF VCB VCT VBC

* REFERENCE
XMREF IREF IREF GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ two units for 100 uA, 50 uA a unit
XRF IREF VGN GND rppd w=1u l=7.5u            $ 2 kohm with the gate line's 8 pF filters the pin

* ENABLE
XMPE ENB EN VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE ENB EN GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF IREF ENB GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ takes all of IREF at under 0.1 V

* MODE
* The fast-mode half of each switched tail takes VGN through a pass device, or is grounded.
XMPM MODEB MODE VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNM MODEB MODE GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPASS VGN MODEB VGF GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPD VGF MODE GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CASCODE BASES
* VCB follows the load drop: a mirrored copy of I_0*R_L plus a fixed 0.36 V. The input and hold
* cascodes then keep their V_CE through every partial-current state of a wake-up, and with EN low
* the divider alone leaves VCB about 0.5 V below VCC.
XRCB1 VCC VCB GND rppd w=2u l=10.34u         $ 1.375 kohm, 2.5*R_L
XMCB VCB VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=7 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ 0.4 mA at its V_DS of 2.4 V, drops 0.55 V = I_0*R_L
XRCB2 VCB GND GND rppd w=1u l=34.9u          $ 9.1 kohm, 0.26 mA in R_CB1 gives the 0.36 V
XCCB VCB GND cap_cmim w=20u l=20u
* Always-on divider for the switch cascodes, stiff for 12 uA of base current.
XRCT1 VCC VCT GND rppd w=1u l=15.2u          $ 4 kohm
XRCT2 VCT GND GND rppd w=1u l=30.7u          $ 8 kohm, VCT = 0.67*VCC
XCCT VCT GND cap_cmim w=20u l=20u
XQBIAS VCC VCC VBC GND npn13G2               $ VBC one V_BE below VCC
XRBC VBC GND GND rppd w=1u l=96.4u           $ 25 kohm, 100 uA
XCBC VBC GND cap_cmim w=20u l=20u

.ends bias
