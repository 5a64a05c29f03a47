import csv
import math
from dataclasses import dataclass, fields
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
AREA_SIGMA = 0.10        # the kit's npn13G2 area mismatch, one sigma per instance
FULL_SCALE_VPPD = 0.6
PARAMETER_TABLE = Path(__file__).with_name("parameters.csv")


class ParameterError(ValueError):
    """A parameter set that the model cannot use."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# VOLTERRA KERNELS OF THE SWITCHED EMITTER FOLLOWER
# Jensen and Larson, "An 8bit 3GHz Si/SiGe HBT Sample-and-Hold", Section II.A, equations 2 to 4,
# written for three distinct frequencies. The emitter current is expanded in the base-emitter
# voltage u as g1*u + g2*u**2 + g3*u**3, and the diffusion charge tau_f*i_e puts the factor
# (1 + s*tau_f) on every order. With g1 = 1/r_e, g2 = I_c/(2*V_t**2) and g3 = I_c/(6*V_t**3)
# these are the paper's kernels for an ideal junction; the block runs measure g2 and g3 of the
# kit's device, whose emitter resistance and high injection soften the exponential.

@dataclass(frozen=True)
class Follower:
    tau_f: float             # forward transit time, s
    r_e: float               # small-signal emitter resistance 1/g1, ohm
    c_hold: float            # whole capacitance on the emitter in track, F
    i_c: float               # collector current, A
    g2: float                # A/V**2
    g3: float                # A/V**3

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"follower {field.name} must be a finite number, got {value!r}")
        for name in ("r_e", "c_hold", "i_c"):
            if getattr(self, name) <= 0.0:
                raise ParameterError(f"follower {name} must be positive, got {getattr(self, name)!r}")
        if self.tau_f < 0.0:
            raise ParameterError(f"follower tau_f must not be negative, got {self.tau_f!r}")

    @classmethod
    def ideal(cls, tau_f, r_e, c_hold, i_c, temp_c=27.0):
        """The paper's follower: an exponential junction behind no resistance."""
        vt = thermal_voltage(temp_c)
        return cls(tau_f, r_e, c_hold, i_c, i_c / (2 * vt**2), i_c / (6 * vt**3))

    def admittance(self, s):
        return (1 + s * self.tau_f) / self.r_e + s * self.c_hold

    def u1(self, s):
        # base-emitter voltage per volt at the base
        return s * self.c_hold / self.admittance(s)

    def h1(self, s):
        return 1 - self.u1(s)

    def h2(self, s1, s2):
        s = s1 + s2
        return (1 + s * self.tau_f) * self.g2 * self.u1(s1) * self.u1(s2) / self.admittance(s)

    def h3(self, s1, s2, s3):
        s = s1 + s2 + s3
        u = self.u1
        cubic = self.g3 * u(s1) * u(s2) * u(s3)
        # u2 = -h2: the second-order base-emitter voltage mixes with the first order through g2
        mixed = -(2.0 / 3.0) * self.g2 * (
            u(s1) * self.h2(s2, s3) + u(s2) * self.h2(s1, s3) + u(s3) * self.h2(s1, s2)
        )
        return (1 + s * self.tau_f) * (cubic + mixed) / self.admittance(s)


# INPUT STAGE
# A degenerated pair whose emitters each go to a common node through half of R_D. That node
# carries no difference, so the difference sees R_D between the emitters and the pair is odd:
# with each side's V_BE(I_0 + i) = V_BE + r1*i + r2*i**2 + r3*i**3,
#   v_in = (R_D + 2*r1)*i + 2*r3*i**3,
# and the loads R_L with the node capacitance C_B turn 2*alpha*i into the differential B voltage.
# Each side's base-collector junction also moves a charge into the cascode that depends on its
# own base voltage v. Its cubic term q3*v**3 adds s*q3*(v_in/2)**3 to each side's current. At 85 C the junction
# is forward biased near the input's crest, and this term is most of the input stage's third
# order at 1 GHz. The linear part stays in C_B, which is fitted to the phase at B.
# Both B nodes also carry a common-mode second order, k2 + q2*(s_a + s_b) per volt squared of
# input: a static part from each side's own r2, and a part that grows with frequency. A
# follower's own second order mixes it back into the difference.

@dataclass(frozen=True)
class InputStage:
    i_0: float               # tail current a side, A
    r_d: float               # degeneration between the emitters, ohm
    r_l: float               # load a side, ohm
    c_b: float               # effective capacitance on B a side, F; the emitter node's zero can make it negative
    r1: float                # V_BE expansion of the pair's device at I_0, ohm
    r3: float                # V/A**3
    alpha: float = 1.0       # cascode and base-current loss
    q2_re: float = 0.0       # common-mode second order at B, s/V
    q2_im: float = 0.0
    k2: float = 0.0          # its static part, 1/V
    q3: float = 0.0          # cubic of the charge a side's pair moves into its cascode, F/V**3

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"input stage {field.name} must be a finite number, got {value!r}")
        for name in ("i_0", "r_d", "r_l", "r1", "alpha"):
            if getattr(self, name) <= 0.0:
                raise ParameterError(f"input stage {name} must be positive, got {getattr(self, name)!r}")

    @property
    def a1(self):
        return self.r_d + 2 * self.r1

    @property
    def a3(self):
        return 2 * self.r3

    def load(self, s):
        return 2 * self.alpha * self.r_l / (1 + s * self.r_l * self.c_b)

    def h1(self, s):
        return self.load(s) / self.a1

    def h2(self, s1, s2):
        return 0.0 * s1 * s2

    def h3(self, s1, s2, s3):
        # series reversion of v = a1*i + a3*i**3, and the junction charge of both sides
        s = s1 + s2 + s3
        return (-self.a3 / self.a1**4 + s * self.q3 / 8) * self.load(s)

    def common_mode(self, s1, s2):
        return self.k2 + complex(self.q2_re, self.q2_im) * (s1 + s2)


@dataclass(frozen=True)
class InputSide:
    """One B node against the differential input: half the odd kernels and the common mode."""

    stage: InputStage

    def h1(self, s):
        return self.stage.h1(s) / 2

    def h2(self, s1, s2):
        return self.stage.common_mode(s1, s2)

    def h3(self, s1, s2, s3):
        return self.stage.h3(s1, s2, s3) / 2


# CASCADE AND THE SPLIT INTO SIDES

@dataclass(frozen=True)
class Cascade:
    first: object
    second: object

    def h1(self, s):
        return self.second.h1(s) * self.first.h1(s)

    def h2(self, s1, s2):
        f, g = self.first, self.second
        return g.h1(s1 + s2) * f.h2(s1, s2) + g.h2(s1, s2) * f.h1(s1) * f.h1(s2)

    def h3(self, s1, s2, s3):
        f, g = self.first, self.second
        mixed = (2.0 / 3.0) * (
            g.h2(s1, s2 + s3) * f.h1(s1) * f.h2(s2, s3)
            + g.h2(s2, s1 + s3) * f.h1(s2) * f.h2(s1, s3)
            + g.h2(s3, s1 + s2) * f.h1(s3) * f.h2(s1, s2)
        )
        return g.h1(s1 + s2 + s3) * f.h3(s1, s2, s3) + mixed + g.h3(s1, s2, s3) * f.h1(s1) * f.h1(s2) * f.h1(s3)


@dataclass(frozen=True)
class Differential:
    """Two equal sides driven with +x/2 and -x/2, read as their difference."""

    side: object

    def h1(self, s):
        return self.side.h1(s)

    def h2(self, s1, s2):
        return 0.0 * s1 * s2

    def h3(self, s1, s2, s3):
        # each side sees half the differential signal; the odd terms add, the even ones cancel
        return self.side.h3(s1, s2, s3) / 4


@dataclass(frozen=True)
class DifferenceOfSides:
    """The difference of two sides whose kernels from the differential input are odd-symmetric
    in h1 and h3 and equal in h2, as InputSide makes them."""

    side: object

    def h1(self, s):
        return 2 * self.side.h1(s)

    def h2(self, s1, s2):
        return 0.0 * s1 * s2

    def h3(self, s1, s2, s3):
        return 2 * self.side.h3(s1, s2, s3)


# PARAMETER SET OF ONE CORNER AND MODE

@dataclass(frozen=True)
class Parameters:
    input_stage: InputStage
    follower: Follower
    buffer: Follower
    temp_c: float
    c_je_hold: float         # follower junction capacitance a side in hold, F
    beta_buffer: float       # buffer current gain, for the droop
    hold_s: float            # hold phase, s

    def __post_init__(self):
        for name in ("temp_c", "c_je_hold", "beta_buffer", "hold_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a finite number, got {value!r}")
        for name in ("c_je_hold", "beta_buffer", "hold_s"):
            if getattr(self, name) <= 0.0:
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)!r}")

    def flat(self):
        row = {"temp_c": self.temp_c, "c_je_hold": self.c_je_hold, "beta_buffer": self.beta_buffer,
               "hold_s": self.hold_s}
        for prefix, block in (("input", self.input_stage), ("follower", self.follower), ("buffer", self.buffer)):
            for field in fields(block):
                row[f"{prefix}_{field.name}"] = getattr(block, field.name)
        return row

    @classmethod
    def from_flat(cls, row):
        def number(key):
            if key not in row:
                raise ParameterError(f"parameter {key} is missing")
            try:
                value = float(row[key])
            except (TypeError, ValueError):
                raise ParameterError(f"parameter {key} is not a number: {row[key]!r}") from None
            if not math.isfinite(value):
                raise ParameterError(f"parameter {key} is not finite: {row[key]!r}")
            return value

        def block(kind, prefix):
            return kind(**{field.name: number(f"{prefix}_{field.name}") for field in fields(kind)})

        return cls(block(InputStage, "input"), block(Follower, "follower"), block(Follower, "buffer"),
                   number("temp_c"), number("c_je_hold"), number("beta_buffer"), number("hold_s"))


def signal_path(params):
    side = Cascade(InputSide(params.input_stage), Cascade(params.follower, params.buffer))
    return DifferenceOfSides(side)


def path_to_hold(params):
    return DifferenceOfSides(Cascade(InputSide(params.input_stage), params.follower))


# FIGURES

def im3_ratio(path, f1, f2, vin):
    """Worse IM3 product over the mean tone, output-referred: 3|H3|vin**2/(4|H1|)."""
    if not (vin > 0 and f1 > 0 and f2 > 0 and f1 != f2):
        raise ParameterError(f"need positive, distinct tones and amplitude, got f1={f1}, f2={f2}, vin={vin}")
    w1, w2 = 2j * math.pi * f1, 2j * math.pi * f2
    tone = math.sqrt((abs(path.h1(w1)) ** 2 + abs(path.h1(w2)) ** 2) / 2)
    lower = abs(path.h3(w1, w1, -w2))
    upper = abs(path.h3(w2, w2, -w1))
    return 3 * max(lower, upper) * vin**2 / (4 * tone)


def im3_db(path, f1, f2, vin):
    return 20 * math.log10(im3_ratio(path, f1, f2, vin))


def iip3_v(path, f1, f2, vin=0.15):
    """Per-tone differential input amplitude where the extrapolated IM3 reaches the tones."""
    return vin / math.sqrt(im3_ratio(path, f1, f2, vin))


def volts_to_dbm(amplitude, resistance=100.0):
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def full_scale_output(params):
    """Differential output amplitude at a full-scale input, at low frequency."""
    return FULL_SCALE_VPPD / 2 * abs(signal_path(params).h1(0.0))


# HOLD-MODE ERRORS
# Each estimate is a first-order charge balance on C_hold. The kit draws the area of every
# npn13G2 instance with a 10 % sigma, and the follower and replica of a side are two cells each.

def ktc_noise_v(params):
    """Sampled kT/C noise of the differential held output, rms."""
    return math.sqrt(2 * BOLTZMANN * (params.temp_c + 273.15) / params.follower.c_hold)


def pedestal_v(params, b_step=0.6):
    """Common-mode hold step: the follower's junction carries B's fall onto C_hold once it is off.

    The follower stays on for the first few V_t of the fall and its diffusion charge
    tau_f*I_c leaves through the emitter as it turns off."""
    f = params.follower
    vt = thermal_voltage(params.temp_c)
    coupled = params.c_je_hold * (b_step - 4 * vt) + f.tau_f * f.i_c
    return coupled / (f.c_hold + params.c_je_hold)


def feedthrough_sigma(params, cells=2):
    """Hold-mode feedthrough after the replica's cancellation, one sigma of the area mismatch.

    Each side keeps (C_F - C_R)/C_hold of its own B, and the differential output averages
    the two sides: 4*cells independent junctions of C_je/cells each."""
    unit = params.c_je_hold / cells
    sigma = AREA_SIGMA * unit * math.sqrt(4 * cells) / (2 * params.follower.c_hold)
    return sigma


def feedthrough_raw(params):
    return params.c_je_hold / (params.follower.c_hold + params.c_je_hold)


def droop_v(params):
    """Common-mode droop over one hold phase from the buffer's base current."""
    i_base = params.buffer.i_c / params.beta_buffer
    return i_base * params.hold_s / params.follower.c_hold


def snr_db(params, noise_rms):
    if not (noise_rms > 0 and math.isfinite(noise_rms)):
        raise ParameterError(f"noise must be a positive number, got {noise_rms!r}")
    return 20 * math.log10(full_scale_output(params) / math.sqrt(2) / noise_rms)


def db(ratio):
    return 20 * math.log10(ratio)


def summary(params, f1, f2, vin=0.15):
    """The model's figures of one corner and mode, in the units the benches print."""
    path = signal_path(params)
    return {
        "im3_model_dbc": im3_db(path, f1, f2, vin),
        "iip3_model_dbm": volts_to_dbm(iip3_v(path, f1, f2, vin)),
        "gain_model": abs(path.h1(0.0)),
        "ktc_uv": ktc_noise_v(params) * 1e6,
        "pedestal_mv": pedestal_v(params) * 1e3,
        "ft_raw_db": db(feedthrough_raw(params)),
        "ft_sigma_db": db(feedthrough_sigma(params)),
        "droop_cm_mv": droop_v(params) * 1e3,
        "tau_f_ps": params.follower.tau_f * 1e12,
        "r_e_ohm": params.follower.r_e,
        "c_hold_ff": params.follower.c_hold * 1e15,
        "i_c_ma": params.follower.i_c * 1e3,
        "c_b_ff": params.input_stage.c_b * 1e15,
        "c_load_ff": params.buffer.c_hold * 1e15,
    }


# PARAMETER TABLE
# cowhold/parameters.csv is written by make model-parameters from the im3 bench's block runs at
# every corner and mode. The im3 bench itself never reads it.

MODES = {"fast": 0, "lp": 1}


def write_table(path, rows, source="the im3 bench's block runs"):
    """rows: (corner, lp, Parameters) triples."""
    rows = list(rows)
    if not rows:
        raise ParameterError("no parameter sets to write")
    keys = list(rows[0][2].flat())
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by cowhold/im3_bench.py from {source}; do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "lp"] + keys)
        for corner, lp, params in rows:
            flat = params.flat()
            writer.writerow([corner, lp] + [f"{flat[key]:.9g}" for key in keys])


def read_table(path=PARAMETER_TABLE):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter table {path}: {error}") from None
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    table = {}
    for row in reader:
        if None in row or any(value is None for value in row.values()):
            raise ParameterError(f"{path}: a row has the wrong number of fields")
        try:
            key = (row["corner"], int(row["lp"]))
        except (KeyError, ValueError):
            raise ParameterError(f"{path}: a row has no corner or mode") from None
        table[key] = Parameters.from_flat(row)
    if not table:
        raise ParameterError(f"{path} holds no parameter sets")
    return table


def parameters(corner, mode, table=None):
    if mode not in MODES:
        raise ParameterError(f"mode must be one of {sorted(MODES)}, got {mode!r}")
    table = read_table() if table is None else table
    key = (corner, MODES[mode])
    if key not in table:
        raise ParameterError(f"no parameters for corner {corner!r} in {mode} mode")
    return table[key]


def im3(corner="ss", mode="fast", f1=0.94e9, f2=0.98e9, vin=0.15, table=None):
    """Track-mode IM3 in dBc, vin being the per-tone differential amplitude at INP/INN."""
    return im3_db(signal_path(parameters(corner, mode, table)), f1, f2, vin)


def iip3_dbm(corner="ss", mode="fast", f1=0.94e9, f2=0.98e9, table=None):
    return volts_to_dbm(iip3_v(signal_path(parameters(corner, mode, table)), f1, f2))
