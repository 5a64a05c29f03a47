import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """XQF1P RP BP HP GND npn13G2
XQF2P RP BP HP GND npn13G2
XQR1P RP BRN HP GND npn13G2
XQR2P RP BRN HP GND npn13G2
XQCHP BP VCB SHP GND npn13G2
XQFC1P VCC VCC RP GND npn13G2 selft=0
XCH1P HP GND cap_cmim w=9.5u l=9.5u""".splitlines()

EXTRACTED = """X0 HP GND cap_cmim l=9.5u w=9.5u
X1 rp BRN HP GND npn13g2 nx=1
X2 rp BP HP GND npn13g2 nx=1
XQCHP BP VCB SHP GND npn13g2 nx=1
X4 rp BRN HP GND npn13g2 nx=1
X5 rp BP HP GND npn13g2 nx=1
Cw0 BP HP 3.7e-16
XQFC1P VCC VCC rp GND npn13g2 nx=1""".splitlines()


def load_tool():
    spec = importlib.util.spec_from_file_location("name_twins", ROOT / "tools" / "name_twins.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pairs_take_names_on_their_own_nets():
    lines = load_tool().rename(SCHEMATIC, EXTRACTED)

    assert lines[1] == "XQR1P rp BRN HP GND npn13g2 nx=1"
    assert lines[2] == "XQF1P rp BP HP GND npn13g2 nx=1"
    assert lines[4] == "XQR2P rp BRN HP GND npn13g2 nx=1"
    assert lines[5] == "XQF2P rp BP HP GND npn13g2 nx=1"


def test_named_devices_and_other_lines_are_kept():
    lines = load_tool().rename(SCHEMATIC, EXTRACTED)

    assert [lines[n] for n in (3, 6)] == [EXTRACTED[n] for n in (3, 6)]


def test_capacitor_takes_its_name():
    lines = load_tool().rename(SCHEMATIC, EXTRACTED)

    assert lines[0] == "XCH1P HP GND cap_cmim l=9.5u w=9.5u"


STAGE = """XREP E1P TP GND rppd w=4u l=9.88u
XMTP TP VTS GND GND sg13_hv_nmos w=70u l=0.45u ng=2
XQ1P C1P INP E1P GND npn13G2 selft=0""".splitlines()

STAGE_EXTRACTED = """X0 tp e1p GND rppd l=9.88u w=4u b=0
X1 GND VTS tp GND sg13_hv_nmos w=35u l=0.45u
X2 GND GND GND rppd l=9.88u w=4u b=0
X3 tp VTS GND GND sg13_hv_nmos w=35u l=0.45u
XQ1P c1p INP e1p GND npn13g2 nx=1""".splitlines()


def test_resistor_ends_and_mos_fingers_are_named():
    lines = load_tool().rename(STAGE, STAGE_EXTRACTED)

    assert lines[0].startswith("XREP tp e1p ")
    assert lines[1].startswith("XMTP GND VTS tp ")
    assert lines[3].startswith("XMTP_2 tp VTS GND ")
    assert lines[4] == "XQ1P c1p INP e1p GND npn13g2 nx=1 selft=0"


def test_dummy_on_one_net_keeps_its_number():
    lines = load_tool().rename(STAGE, STAGE_EXTRACTED)

    assert lines[2] == STAGE_EXTRACTED[2]


def test_schematic_device_not_drawn_fails():
    with pytest.raises(SystemExit):
        load_tool().rename(STAGE, STAGE_EXTRACTED[:1] + STAGE_EXTRACTED[2:3] + STAGE_EXTRACTED[4:])


def test_missing_device_fails():
    with pytest.raises(SystemExit):
        load_tool().rename(SCHEMATIC, EXTRACTED[:5])


def test_device_on_other_nets_fails():
    moved = EXTRACTED[:5] + ["X5 rp BP HN GND npn13g2 nx=1"] + EXTRACTED[6:]
    with pytest.raises(SystemExit):
        load_tool().rename(SCHEMATIC, moved)


def test_self_heating_setting_follows_the_schematic():
    lines = load_tool().rename(SCHEMATIC, EXTRACTED)

    assert lines[7] == "XQFC1P VCC VCC rp GND npn13g2 nx=1 selft=0"
    assert "selft" not in lines[2]


def test_alike_fingers_merge_into_one_line():
    lines = load_tool().merge_fingers(load_tool().rename(STAGE, STAGE_EXTRACTED))

    switches = [line for line in lines if "sg13_hv_nmos" in line]
    assert len(switches) == 1
    assert switches[0].startswith("XMTP GND VTS tp GND sg13_hv_nmos ")
    assert switches[0].endswith(" m=2")
