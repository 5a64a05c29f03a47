* cowhold track-and-hold

.subckt cowhold VCC GND INP INN CLKP CLKN OUTP OUTN IREF MODE EN
XBIAS VCC GND IREF MODE EN VGN VGF VCB VCBR VCT VBC VTS ENB bias
XIN VCC GND INP INN BP BN BRP BRN VCB VCBR VTS ENB input_stage
XCORE VCC GND BP BN BRP BRN HP HN VCB VCT STP STN SHP SHN SDP SDN SXP SXN core
XCLK VCC GND CLKP CLKN STP STN SHP SHN SDP SDN SXP SXN VGN VGF clock_switch
XBUF VCC GND HP HN OUTP OUTN VBC VGN VGF out_buffer
.ends cowhold

.include bias.spice
.include input_stage.spice
.include core.spice
.include clock_switch.spice
.include out_buffer.spice
