* cowhold track-and-hold

.subckt cowhold VCC GND INP INN CLKP CLKN OUTP OUTN IREF MODE EN
XBIAS VCC GND IREF MODE EN VGN VGF VCB VCBR VCT VBC VTS ENB bias
XIN VCC GND INP INN BP BN BRP BRN VCB VCBR VTS ENB input_stage
XCORE VCC GND BP BN BRP BRN HP HN VCB VCT STP STN SHP SHN SDP SDN SXP SXN core
XCLK VCC GND CLKP CLKN STP STN SHP SHN SDP SDN SXP SXN VGN VGF clock_switch
XBUF VCC GND HP HN OUTP OUTN VBC VGN VGF out_buffer

* WIRE LOADS
* Wires between the blocks, estimated from the drawn blocks' pin positions with the input stage
* above the core and the buffer below it. A Metal5 wire over Metal4 tracks at the core's pitch
* extracted 0.13 fF/um, and alone 0.06 fF/um (0.09 fF/um at 3 um wide): B 30 um and B' 32 um
* over the core, H 60 um beside and under it, the outputs 25 um to the macro's edge.
XCWBP BP GND cparasitic c=3.9f
XCWBN BN GND cparasitic c=3.9f
XCWBRP BRP GND cparasitic c=4.2f
XCWBRN BRN GND cparasitic c=4.2f
XCWHP HP GND cparasitic c=3.6f
XCWHN HN GND cparasitic c=3.6f
XCWOP OUTP GND cparasitic c=2.3f
XCWON OUTN GND cparasitic c=2.3f
.ends cowhold

.include bias.spice
.include input_stage.spice
.include core.spice
.include clock_switch.spice
.include out_buffer.spice
