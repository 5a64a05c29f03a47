import importlib.util
import math
from pathlib import Path

import pytest

from cowhold import noise

NOISE = Path(__file__).resolve().parent / "cases" / "noise"
NETLIST = [NOISE / "cells.spice"]
UNIT = 1e-9
SPAN_HZ = 1e10 - 1e6


def run(name, ngspice_total=None):
    return noise.breakdown(NOISE / name, NETLIST, ngspice_total)


def test_cases_match_their_generator():
    spec = importlib.util.spec_from_file_location("make_cases", NOISE / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name, text in generator.render().items():
        assert (NOISE / name).read_text() == text, name


def test_flat_spectrum_integrates_to_density_squared_times_span():
    result = run("flat.raw")
    assert result.spectrum_power == pytest.approx(UNIT**2 * SPAN_HZ, rel=1e-12)
    assert result.devices[0].power == pytest.approx(UNIT**2 * SPAN_HZ, rel=1e-12)
    assert result.sum_error_pct == pytest.approx(0, abs=1e-9)


def test_ngspice_total_is_checked():
    total = UNIT * math.sqrt(SPAN_HZ)
    assert run("flat.raw", total).total_error_pct == pytest.approx(0, abs=1e-9)
    with pytest.raises(noise.NoiseError, match="onoise_total"):
        run("flat.raw", 1.1 * total)
    with pytest.raises(noise.NoiseError):
        run("flat.raw", float("nan"))


def test_twice_the_power_shows_in_either_order():
    for name in ("pair.raw", "pair_swapped.raw"):
        result = run(name)
        shares = {device: share for device, _, _, share in noise.top_devices(result)}
        assert list(shares) == ["rinn", "rinp"]
        assert shares["rinn"] == pytest.approx(200 / 3, rel=1e-9)
        assert shares["rinp"] == pytest.approx(100 / 3, rel=1e-9)
    assert run("pair.raw").devices == run("pair_swapped.raw").devices


def test_generator_names_keep_their_spaces():
    names, table = noise.read_raw(NOISE / "blocks.raw")
    assert "onoise_n.xdut.xbias.xrf.nr1_end 1 parasitic shot noise" in names
    assert names.count("onoise_n.xdut.xclk.xmk.nsg13_hv_nmos_flicker") == 2
    assert table.shape == (17, len(names))


def test_instance_paths_group_into_blocks_and_kinds():
    result = run("blocks.raw")
    places = {device.name: (device.kind, device.block) for device in result.devices}
    assert places == {
        "xdut.xin.xq1p": ("npn13g2", "input_stage"),
        "xdut.xbias.xrf": ("rppd", "bias"),
        "xdut.xbias.xrs": ("rsil", "bias"),
        "xdut.xcore.x0": ("cap_cmim", "core"),
        "xdut.xclk.xmk": ("sg13_hv_nmos", "clock_switch"),
        "xdut.xbuf.xh1.xq": ("npn13g2", "out_buffer"),
        "rinp": ("resistor", "bench"),
    }

    # flat densities of 3, 1, 0 (one npn13G2), 1, 1, 2, 2, 1 and 1 units
    assert result.shares("block") == pytest.approx(
        {"input_stage": 1000 / 22, "bias": 200 / 22, "core": 400 / 22, "clock_switch": 400 / 22,
         "out_buffer": 100 / 22, "bench": 100 / 22})
    assert result.shares("kind")["npn13g2"] == pytest.approx(1100 / 22)


def test_figures_and_top_devices():
    result = run("blocks.raw", UNIT * math.sqrt(22 * SPAN_HZ))
    lines = noise.figure_lines(result)
    assert "noise_share_input_stage_pct = 45.4545" in lines
    assert "noise_kind_rppd_pct = 4.54545" in lines
    assert any(line.startswith("noise_sum_error_pct = ") for line in lines)
    assert any(line.startswith("noise_total_error_pct = ") for line in lines)
    assert noise.top_devices(result, 1) == [("xdut.xin.xq1p", "npn13g2", "input_stage", pytest.approx(1000 / 22))]


def test_integrate_refuses_a_grid_that_does_not_increase():
    with pytest.raises(noise.NoiseError, match="does not increase"):
        noise.integrate([1.0, 2.0, 2.0], [1.0, 1.0, 1.0])


@pytest.mark.parametrize("name, message", [
    ("missing.raw", "cannot read"),
    ("no_output.raw", "no onoise_spectrum"),
    ("no_devices.raw", "no device noise"),
    ("garbled.raw", "cannot parse"),
    ("non_finite.raw", "non-finite"),
    ("short.raw", "values"),
    ("descending.raw", "does not increase"),
    ("sum_mismatch.raw", "add up"),
    ("generator_mismatch.raw", "generators"),
])
def test_bad_spectra_fail(name, message):
    with pytest.raises(noise.NoiseError, match=message):
        run(name)


def test_unknown_instance_fails():
    cells = noise.read_cells(NETLIST)
    with pytest.raises(noise.NoiseError, match="no instance"):
        noise.locate("q.xdut.xin.xq9.qnpn13g2", cells)
    assert noise.locate("q.xdut.xin.xq1p.qnpn13g2", cells) == ("xdut.xin.xq1p", "npn13g2", "input_stage")
