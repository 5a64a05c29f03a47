* cowhold clock switch

.subckt clock_switch VCC GND CLKP CLKN STP STN SHP SHN SDP SDN SXP SXN VGN VGF

* Self-heating is off in every switch cell. Their temperature follows the average power, since
* the thermal time constant (about 5 ns) is ten clock periods, and with it on, the enable bench
* stalled at ff while the tails woke.

* FOLLOWER CURRENT I_S, PLUS SIDE
* Track while CLKP is high: I_S pulls H+ through the track cascode. In hold it goes to the rail.
XQS1P STP CLKP ESP GND npn13G2 selft=0       $ two cells a side for 2 mA
XQS2P STP CLKP ESP GND npn13G2 selft=0
XQS3P SDP CLKN ESP GND npn13G2 selft=0
XQS4P SDP CLKN ESP GND npn13G2 selft=0
XMSP ESP VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ 1 mA in both modes
XMSFP ESP VGF GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 1 mA more in fast mode

* FOLLOWER CURRENT I_S, MINUS SIDE
XQS1N STN CLKP ESN GND npn13G2 selft=0
XQS2N STN CLKP ESN GND npn13G2 selft=0
XQS3N SDN CLKN ESN GND npn13G2 selft=0
XQS4N SDN CLKN ESN GND npn13G2 selft=0
XMSN ESN VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMSFN ESN VGF GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* HOLD CURRENT I_H
* In hold I_H pulls B down through the hold cascode. In track it goes to its own dump.
XQH1P SHP CLKN EHP GND npn13G2 selft=0
XQH2P SXP CLKP EHP GND npn13G2 selft=0
XMHP EHP VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=23 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 1.15 mA, I_H*R_L = 0.64 V
XQH1N SHN CLKN EHN GND npn13G2 selft=0
XQH2N SXN CLKP EHN GND npn13G2 selft=0
XMHN EHN VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=23 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* KEEP-ALIVE
* A standing current holds the hold, dump and I_H dump cascodes' emitters at one V_BE below
* their bases while their switch is off. Left floating, they rise until the switch below sees
* 1.5 V at each clock crossing, and the operating point has no DC path to solve them.
* The hold cascode's 50 uA also flows in B, and the replica stage's common resistor drops it.
XMKP SHP VGN GND GND sg13_hv_nmos w=1.4u l=0.5u as=0.48p ad=0.48p ps=3.48u pd=3.48u         $ 7 uA
XMKN SHN VGN GND GND sg13_hv_nmos w=1.4u l=0.5u as=0.48p ad=0.48p ps=3.48u pd=3.48u
* An always-on trickle keeps the hold and I_H dump cascodes' emitters a V_BE under VCB in
* power-down too. Left to float there, they sat near VCB - 0.5 V, and as I_H woke in hold its
* switch saw 1.52 V (start bench, ff, EN low at time zero).
XMTKP SHP VCC GND GND sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 2 to 3.5 uA, with XMKP 10 uA in B
XMTKN SHN VCC GND GND sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTXP SXP VCC GND GND sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTXN SXN VCC GND GND sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKDP SDP VGN GND GND sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ 25 uA, half a unit
XMKDN SDN VGN GND GND sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* SXP and SXN had no current in hold, and a start parked in hold put 1.53 V across the I_H dump cascode.
XMKXP SXP VGN GND GND sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKXN SXN VGN GND GND sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends clock_switch
