import math
from dataclasses import dataclass

import pytest

from cowhold import model

VT = model.thermal_voltage(27.0)


@dataclass(frozen=True)
class Cubic:
    """Memoryless y = a1*x + a3*x**3."""

    a1: float
    a3: float

    def h1(self, s):
        return self.a1 + 0 * s

    def h2(self, s1, s2):
        return 0.0 * s1 * s2

    def h3(self, s1, s2, s3):
        return self.a3 + 0 * (s1 + s2 + s3)


def paper_follower(tau_f=0.2e-12, c_hold=600e-15, i_c=2e-3):
    # the paper's r_e is V_t/I_c
    return model.Follower.ideal(tau_f, VT / i_c, c_hold, i_c)


def test_pure_cubic_im3_is_three_quarters_of_a3_over_a1():
    stage = Cubic(0.5, -0.02)
    ratio = model.im3_ratio(stage, 1e9, 1.04e9, 0.15)
    assert ratio == pytest.approx(0.75 * 0.02 / 0.5 * 0.15**2, rel=1e-12)


def test_im3_grows_as_the_square_of_the_tone():
    path = model.Cascade(Cubic(0.5, -0.02), model.Differential(paper_follower()))
    low = model.im3_db(path, 0.94e9, 0.98e9, 0.075)
    high = model.im3_db(path, 0.94e9, 0.98e9, 0.15)
    assert high - low == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_split_into_sides_takes_half_the_differential_tone():
    side = Cubic(1.0, -0.3)
    vin = 0.15
    differential = model.im3_ratio(model.Differential(side), 0.94e9, 0.98e9, vin)
    assert differential == pytest.approx(model.im3_ratio(side, 0.94e9, 0.98e9, vin / 2), rel=1e-12)

    # feeding the whole differential tone into one side overstates IM3 by 12 dB
    unsplit = model.im3_db(side, 0.94e9, 0.98e9, vin)
    assert unsplit - 20 * math.log10(differential) == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_differential_pair_of_followers_cancels_even_order():
    pair = model.Differential(paper_follower())
    assert pair.h2(2j * math.pi * 1e9, 2j * math.pi * 1.1e9) == 0


def test_unequal_tones_give_the_same_figure_in_either_order():
    path = model.Cascade(Cubic(0.47, -0.001), model.Differential(paper_follower()))
    forward = model.im3_db(path, 0.94e9, 0.98e9, 0.15)
    backward = model.im3_db(path, 0.98e9, 0.94e9, 0.15)
    assert forward == pytest.approx(backward, abs=1e-12)


def test_worse_product_is_taken():
    follower = paper_follower()
    w1, w2 = 2j * math.pi * 0.5e9, 2j * math.pi * 2.0e9
    lower = abs(follower.h3(w1, w1, -w2))
    upper = abs(follower.h3(w2, w2, -w1))
    assert lower != pytest.approx(upper, rel=1e-3)
    tone = math.sqrt((abs(follower.h1(w1)) ** 2 + abs(follower.h1(w2)) ** 2) / 2)
    expected = 3 * max(lower, upper) * 0.1**2 / (4 * tone)
    assert model.im3_ratio(follower, 0.5e9, 2.0e9, 0.1) == pytest.approx(expected, rel=1e-12)


def test_first_kernel_is_equation_2():
    f = paper_follower()
    s = 2j * math.pi * 3e9
    expected = (1 + s * f.tau_f) / (1 + s * (f.tau_f + f.r_e * f.c_hold))
    assert f.h1(s) == pytest.approx(expected, rel=1e-12)


def test_second_kernel_is_equation_3_at_equal_frequencies():
    f = paper_follower()
    s = 2j * math.pi * 2e9
    one_minus_h1 = 1 - f.h1(s)
    expected = one_minus_h1**2 * (0.5 + s * f.tau_f) / (VT * (1 + 2 * s * (f.tau_f + f.r_e * f.c_hold)))
    assert f.h2(s, s) == pytest.approx(expected, rel=1e-9)


def test_third_kernel_is_equation_4_at_equal_frequencies_without_transit_time():
    f = paper_follower(tau_f=0.0)
    s = 2j * math.pi * 2e9
    one_minus_h1 = 1 - f.h1(s)
    numerator = one_minus_h1**3 / 6 - one_minus_h1 * f.h2(s, s) * VT
    expected = numerator / (VT**2 * (1 + 3 * s * f.r_e * f.c_hold))
    assert f.h3(s, s, s) == pytest.approx(expected, rel=1e-9)


def test_follower_is_linear_at_low_frequency():
    f = paper_follower()
    s = 2j * math.pi * 1e3
    assert abs(f.h1(s)) == pytest.approx(1.0, abs=1e-9)
    assert abs(f.h3(s, s, -s)) < 1e-9


# PARAMETER SETS

def parameter_set():
    stage = model.InputStage(1e-3, 2200.0, 550.0, 5e-15, 27.0, 1e5, 0.998)
    follower = model.Follower(0.21e-12, 31.0, 620e-15, 2e-3, 0.12, -0.3)
    buffer = model.Follower(0.21e-12, 20.0, 500e-15, 3e-3, 0.2, 0.1)
    return model.Parameters(stage, follower, buffer, 27.0, 5e-15, 600.0, 0.25e-9)


def write(tmp_path, text):
    path = tmp_path / "parameters.csv"
    path.write_text(text)
    return path


def test_table_round_trip(tmp_path):
    params = parameter_set()
    path = tmp_path / "parameters.csv"
    model.write_table(path, [("tt", 0, params)])
    table = model.read_table(path)
    assert model.im3("tt", "fast", table=table) == pytest.approx(
        model.im3_db(model.signal_path(params), 0.94e9, 0.98e9, 0.15), abs=1e-6)


def test_missing_parameter_fails(tmp_path):
    params = parameter_set()
    path = tmp_path / "parameters.csv"
    model.write_table(path, [("tt", 0, params)])
    header, row = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    keys, values = header.split(","), row.split(",")
    drop = keys.index("follower_c_hold")
    del keys[drop], values[drop]
    with pytest.raises(model.ParameterError, match="follower_c_hold"):
        model.read_table(write(tmp_path, ",".join(keys) + "\n" + ",".join(values) + "\n"))


@pytest.mark.parametrize("garbled", ["abc", "nan", "", "inf"])
def test_garbled_parameter_fails(tmp_path, garbled):
    path = tmp_path / "parameters.csv"
    model.write_table(path, [("tt", 0, parameter_set())])
    header, row = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    values = row.split(",")
    values[header.split(",").index("follower_r_e")] = garbled
    with pytest.raises(model.ParameterError):
        model.read_table(write(tmp_path, header + "\n" + ",".join(values) + "\n"))


def test_short_row_fails(tmp_path):
    path = tmp_path / "parameters.csv"
    model.write_table(path, [("tt", 0, parameter_set())])
    header, row = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    with pytest.raises(model.ParameterError):
        model.read_table(write(tmp_path, header + "\n" + row.rsplit(",", 1)[0] + "\n"))


def test_unknown_corner_or_mode_fails(tmp_path):
    path = tmp_path / "parameters.csv"
    model.write_table(path, [("tt", 0, parameter_set())])
    table = model.read_table(path)
    with pytest.raises(model.ParameterError):
        model.im3("ss", "fast", table=table)
    with pytest.raises(model.ParameterError):
        model.im3("tt", "slow", table=table)


def test_empty_or_missing_table_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.read_table(write(tmp_path, "corner,lp\n"))
    with pytest.raises(model.ParameterError):
        model.read_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("field, value", [("r_e", -1.0), ("c_hold", 0.0), ("i_c", float("nan")), ("tau_f", -1e-12)])
def test_impossible_follower_fails(field, value):
    good = dict(tau_f=0.2e-12, r_e=13.0, c_hold=600e-15, i_c=2e-3, g2=1.0, g3=1.0)
    good[field] = value
    with pytest.raises(model.ParameterError):
        model.Follower(**good)


def test_tones_must_differ():
    with pytest.raises(model.ParameterError):
        model.im3_ratio(paper_follower(), 1e9, 1e9, 0.15)


@dataclass(frozen=True)
class PairWithCommonMode:
    a1: float
    c2: float

    def h1(self, s):
        return self.a1 + 0 * s

    def h3(self, s1, s2, s3):
        return 0.0 * s1

    def common_mode(self, s1, s2):
        return self.c2 + 0 * (s1 + s2)


@dataclass(frozen=True)
class Square:
    b2: float

    def h1(self, s):
        return 1.0 + 0 * s

    def h2(self, s1, s2):
        return self.b2 + 0 * (s1 + s2)

    def h3(self, s1, s2, s3):
        return 0.0 * s1


def test_common_mode_second_order_mixes_into_the_difference():
    # each side: y = x + b2*x**2 with x = +-a1*v/2 + c2*v**2, so the difference has 2*b2*a1*c2*v**3
    path = model.DifferenceOfSides(model.Cascade(model.InputSide(PairWithCommonMode(0.5, 0.01)), Square(0.2)))
    w = 2j * math.pi * 1e9
    assert path.h1(w) == pytest.approx(0.5)
    assert path.h3(w, w, -w) == pytest.approx(2 * 0.2 * 0.5 * 0.01)


def test_sides_without_common_mode_match_the_split_cascade():
    params = parameter_set()
    split = model.Cascade(params.input_stage, model.Differential(model.Cascade(params.follower, params.buffer)))
    w1, w2 = 2j * math.pi * 0.94e9, 2j * math.pi * 0.98e9
    path = model.signal_path(params)
    assert path.h1(w1) == pytest.approx(split.h1(w1), rel=1e-12)
    assert path.h3(w1, w1, -w2) == pytest.approx(split.h3(w1, w1, -w2), rel=1e-12)


def test_input_stage_common_mode_adds_its_static_part():
    stage = model.InputStage(1e-3, 1420.0, 550.0, 5e-15, 54.0, 1e5, 0.998, q2_re=2e-12, q2_im=-1e-12, k2=0.03)
    w1, w2 = 2j * math.pi * 0.94e9, 2j * math.pi * 0.98e9
    assert stage.common_mode(w1, -w2) == pytest.approx(0.03 + complex(2e-12, -1e-12) * (w1 - w2))
    assert stage.common_mode(0.0, 0.0) == pytest.approx(0.03)
    swapped = model.InputStage(1e-3, 1420.0, 550.0, 5e-15, 54.0, 1e5, 0.998, q2_re=2e-12, q2_im=-1e-12, k2=-0.03)
    assert swapped.common_mode(0.0, 0.0) == pytest.approx(-0.03)


def test_input_stage_junction_charge_adds_in_quadrature():
    plain = model.InputStage(1e-3, 1420.0, 550.0, 5e-15, 54.0, 1e5, 0.998)
    charged = model.InputStage(1e-3, 1420.0, 550.0, 5e-15, 54.0, 1e5, 0.998, q3=-3e-15)
    w1, w2 = 2j * math.pi * 0.94e9, 2j * math.pi * 0.98e9
    s = 2 * w1 - w2
    assert charged.h1(w1) == plain.h1(w1)
    static = -plain.a3 / plain.a1**4
    assert charged.h3(w1, w1, -w2) == pytest.approx((static + s * -3e-15 / 8) * plain.load(s), rel=1e-12)
    assert charged.h3(0.0, 0.0, 0.0) == pytest.approx(plain.h3(0.0, 0.0, 0.0), rel=1e-12)
    assert model.im3_db(charged, 0.94e9, 0.98e9, 0.15) > model.im3_db(plain, 0.94e9, 0.98e9, 0.15)


def test_committed_table_serves_every_corner_and_mode():
    table = model.read_table()
    for corner in ("tt", "ss", "ss_hot", "ff", "ff_cold"):
        for mode in ("fast", "lp"):
            value = model.im3(corner=corner, mode=mode, table=table)
            assert -110 < value < -40
