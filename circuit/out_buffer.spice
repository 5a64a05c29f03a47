* cowhold output buffer

.subckt out_buffer VCC GND HP HN OUTP OUTN VBC VGN VGF

* Self-heating is off in every npn13G2 cell. The kit's thermal model gave NaN in the operating
* point at -40 C and at zero current (a start in hold, EN low). A cell's thermal time constant
* is about 5 ns, so its temperature follows its average power, and what is left out is a static
* V_BE shift of a few tens of mV and thermal tails far below the input frequencies.

* FOLLOWERS
XQB1P CBP HP OUTP GND npn13G2 selft=0                $ three cells for 3 mA
XQB2P CBP HP OUTP GND npn13G2 selft=0
XQB3P CBP HP OUTP GND npn13G2 selft=0
XQB1N CBN HN OUTN GND npn13G2 selft=0
XQB2N CBN HN OUTN GND npn13G2 selft=0
XQB3N CBN HN OUTN GND npn13G2 selft=0

* CASCODES
* Base one V_BE below VCC and collector on a diode, so both sit near one V_BE of V_CE.
XQBC1P DBP VBC CBP GND npn13G2 selft=0
XQBC2P DBP VBC CBP GND npn13G2 selft=0
XQBC3P DBP VBC CBP GND npn13G2 selft=0
XQBC1N DBN VBC CBN GND npn13G2 selft=0
XQBC2N DBN VBC CBN GND npn13G2 selft=0
XQBC3N DBN VBC CBN GND npn13G2 selft=0
XQBD1P VCC VCC DBP GND npn13G2 selft=0
XQBD2P VCC VCC DBP GND npn13G2 selft=0
XQBD3P VCC VCC DBP GND npn13G2 selft=0
XQBD1N VCC VCC DBN GND npn13G2 selft=0
XQBD2N VCC VCC DBN GND npn13G2 selft=0
XQBD3N VCC VCC DBN GND npn13G2 selft=0

* SINKS
XMBP OUTP VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u    $ 0.5 mA in both modes
XMBFP OUTP VGF GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=50 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 2.5 mA more in fast mode
XMBN OUTN VGN GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMBFN OUTN VGF GND GND sg13_hv_nmos w=10u l=0.5u ng=2 m=50 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends out_buffer
