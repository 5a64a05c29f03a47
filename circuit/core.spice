* cowhold sampling core

.subckt core VCC GND BP BN BRP BRN HP HN VCB VCT STP STN SHP SHN SDP SDN SXP SXN

* Self-heating is off in every npn13G2 cell. The kit's thermal model gave NaN in the operating
* point at -40 C and at zero current (a start in hold, EN low). A cell's thermal time constant
* is about 5 ns, so its temperature follows its average power, and what is left out is a static
* V_BE shift of a few tens of mV and thermal tails far below the input frequencies.

* FOLLOWERS
* Two Nx=1 cells a side, so each carries 1 mA in fast mode and sits below the fT peak.
* A cell peaks at 3.16 mA for 9 ps at the track edge after a full-scale step (ff_cold, fast),
* just past the 3 mA per Nx=1 cell that the kit model is good for. The rail diodes see the same.
XQF1P RP BP HP GND npn13G2 selft=0
XQF2P RP BP HP GND npn13G2 selft=0
XQF1N RN BN HN GND npn13G2 selft=0
XQF2N RN BN HN GND npn13G2 selft=0

* REPLICAS
* Base on the opposite side's B', emitter on this side's H. Two separate cells match the
* followers' junction area and draw their own mismatch.
XQR1P RP BRN HP GND npn13G2 selft=0
XQR2P RP BRN HP GND npn13G2 selft=0
XQR1N RN BRP HN GND npn13G2 selft=0
XQR2N RN BRP HN GND npn13G2 selft=0

* RAIL CASCODES
* The rail carries I_S in both phases, so it stays one V_BE below VCC.
XQFC1P VCC VCC RP GND npn13G2 selft=0
XQFC2P VCC VCC RP GND npn13G2 selft=0
XQFC1N VCC VCC RN GND npn13G2 selft=0
XQFC2N VCC VCC RN GND npn13G2 selft=0

* HOLD CAPACITORS
XCH1P HP GND cap_cmim w=9.5u l=9.5u          $ 4 units of 137 fF: C_H 550 fF, raw C_je/C_H near -42 dB, follower pole still past 10 GHz
XCH2P HP GND cap_cmim w=9.5u l=9.5u
XCH3P HP GND cap_cmim w=9.5u l=9.5u
XCH4P HP GND cap_cmim w=9.5u l=9.5u
XCH1N HN GND cap_cmim w=9.5u l=9.5u
XCH2N HN GND cap_cmim w=9.5u l=9.5u
XCH3N HN GND cap_cmim w=9.5u l=9.5u
XCH4N HN GND cap_cmim w=9.5u l=9.5u

* TRACK CASCODES
XQCT1P HP VCT STP GND npn13G2 selft=0                $ two cells for I_S = 2 mA
XQCT2P HP VCT STP GND npn13G2 selft=0
XQCT1N HN VCT STN GND npn13G2 selft=0
XQCT2N HN VCT STN GND npn13G2 selft=0

* HOLD CASCODES AND THEIR DUMMIES
* Based on VCB, not VCT: its emitter is left at VCB - V_BE after each hold, and B's
* jump at the next track edge would otherwise put 1.5 V across it.
XQCHP BP VCB SHP GND npn13G2 selft=0                 $ one cell for I_H = 1.1 mA
XQCHN BN VCB SHN GND npn13G2 selft=0
* The dummy gives B' the hold cascode's collector capacitance, so B' keeps B's pole in hold.
XQDP BRP VCB VCB GND npn13G2 selft=0
XQDN BRN VCB VCB GND npn13G2 selft=0

* DUMP CASCODES
XQCD1P RP VCT SDP GND npn13G2 selft=0                $ I_S in hold
XQCD2P RP VCT SDP GND npn13G2 selft=0
XQCD1N RN VCT SDN GND npn13G2 selft=0
XQCD2N RN VCT SDN GND npn13G2 selft=0
* I_H in track goes to its own diode, not to the rail. Based on VCB like the hold cascode, so
* the two I_H switches see the same collector level. On VCT it held 1.15 V in steady track at ff,
* and a start with EN low put 1.54 V across it while the diode above was still near VCC.
XQCXP XDP VCB SXP GND npn13G2 selft=0
XQCXN XDN VCB SXN GND npn13G2 selft=0
XQXDP VCC VCC XDP GND npn13G2 selft=0
XQXDN VCC VCC XDN GND npn13G2 selft=0

.ends core
