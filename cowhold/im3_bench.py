import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import model
from . import noise as noise_parts
from .sampling import read_wrdata
from .spectrum import RecordError, im3_dbc

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "im3"
TONE_V = 0.15
RECORD_S = 50e-9
WARM_S = 5e-9
RECORD_POINTS = 1024
SINGLE_WARM_S = 5e-9
TONES = {0: (0.94e9, 0.98e9), 1: (0.22e9, 0.26e9)}
HOLD_STEP_V = 0.64       # I_H*R_L
HOLD_S = {0: 0.25e-9, 1: 1e-9}
FOLLOWER_CELLS = 2
BUFFER_CELLS = 3
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
{osdi}
setcs sourcepath = ( $sourcepath '{decks}' '{benches}' )
"""
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A block run that did not give its figures."""


# RUNS

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise BenchError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(
            osdi="\n".join(f"osdi {path}" for path in osdi),
            decks=DECKS, benches=DECKS.parent))

        # the top cell without its includes: the netlist brings the blocks
        top = (ROOT / "circuit" / "cowhold.spice").read_text().splitlines()
        (self.folder / "top.spice").write_text(
            "\n".join(line for line in top if not line.lower().startswith(".include")) + "\n")

    def run(self, deck, name, macro=True, params=None, extra=()):
        lines = (DECKS / deck).read_text().splitlines()
        text = [lines[0], f".include {self.header}"]
        if macro:
            text += [f".include {self.netlist}", ".include top.spice"]
        if params:
            text.append(".param " + " ".join(f"{key}={value:.10g}" for key, value in params.items()))
        text += list(extra) + lines[1:]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")

        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*Error\b|simulation interrupted|aborted", log,
                                               re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{name}: ngspice failed, see {name}.log")
        return log


def instances(netlist, cell, names):
    """The named instance lines of one cell in the netlist, as written there."""
    found, inside = {}, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper() in names:
            found[words[0].upper()] = words
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{cell} in {netlist} has no {', '.join(missing)}")
    return found


def printed(log, name, source):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if not found:
        raise BenchError(f"{source}: no '{name} = number' line")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{source}: {name} is not finite")
    return value


def complex_columns(path, vectors):
    """AC wrdata: frequency, then real and imaginary parts a vector, the frequency repeated."""
    table = read_wrdata(path, 3 * vectors)
    frequency = table[:, 0]
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise BenchError(f"no AC point at {target:g} Hz")
    return values[index]


# BLOCK PARAMETERS

def expansion(path, bias, cells):
    """V_BE = V0 + r1*i + r2*i**2 + r3*i**3 around the bias, for `cells` equal cells in parallel."""
    table = read_wrdata(path, 2)
    current, vbe = table[:, 0] * cells, table[:, 1]
    coefficients = np.polynomial.polynomial.polyfit(current - bias, vbe, 5)
    return coefficients[1], coefficients[2], coefficients[3]


def conductances(r1, r2, r3):
    """Series reversion: i = g1*u + g2*u**2 + g3*u**3."""
    return 1 / r1, -r2 / r1**3, (2 * r2**2 - r1 * r3) / r1**5


def device(runner, name, current, cells, vbase, vcoll):
    log = runner.run("device.sp", name, macro=False,
                     params={"ic": current / cells, "vbase": vbase, "vcoll": vcoll})
    (runner.folder / "device.txt").rename(runner.folder / f"{name}.txt")
    dgm = printed(log, "gm_high", name) - printed(log, "gm_low", name)
    dcbe = printed(log, "cbe_high", name) - printed(log, "cbe_low", name)
    tau_f = dcbe / dgm
    return tau_f, expansion(runner.folder / f"{name}.txt", current, cells)


def phasors(time, values, frequency, harmonics=3):
    """Least-squares DC and complex amplitudes at frequency*k, k = 1..harmonics: v = Re(P*exp(j*w*k*t))."""
    columns = [np.ones_like(time)]
    for k in range(1, harmonics + 1):
        angle = 2 * math.pi * frequency * k * time
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    if not np.all(np.isfinite(solution)):
        raise RecordError("the tone fit did not converge")
    return [complex(solution[2 * k - 1], -solution[2 * k]) for k in range(1, harmonics + 1)]


def common_mode_k2(folder):
    """Static common-mode second order at B per volt squared of differential input."""
    table = read_wrdata(folder / "cm_static.txt", 2)
    drive, common = table[:, 0], table[:, 1]
    if len(drive) < 9 or drive.min() > -0.1 or drive.max() < 0.1:
        raise RecordError("the static common-mode sweep is too short")
    return np.polynomial.polynomial.polyfit(drive, common, 4)[2]


def common_mode_q2(folder, f1, k2):
    """The rest of the common-mode second order at B, as a charge: C2(s1, s2) = k2 + q2*(s1 + s2)."""
    table = read_wrdata(folder / "single_tone.txt", 4)
    time = table[:, 0]
    window = time >= SINGLE_WARM_S
    if np.count_nonzero(window) < 100 or time[-1] < SINGLE_WARM_S + 5 / f1:
        raise RecordError("the single-tone record is too short")
    tone = -1j * TONE_V                       # the source is TONE_V*sin(w*t)
    second = phasors(time[window], table[window, 3], f1)[1]
    kernel = 2 * second / tone**2
    return (kernel - k2) / (2j * 2 * math.pi * f1)


def pair_charge(runner, r_d, f1, op):
    """Cubic of the charge one side of the pair moves into its cascode against its base voltage."""
    levels = {"re": r_d / 2, "f1": f1, "vload": op["v_bn"], "vcasc": op["v_vcb"], "vtail": op["v_tail"],
              "vmid": op["v_in"]}
    log = runner.run("pair_charge.sp", "pair_charge", macro=False, params=levels)
    rows = re.findall(rf"^side\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", log, re.MULTILINE)
    if len(rows) < 21:
        raise BenchError("pair_charge: too few base levels")
    table = np.array(rows, dtype=float)
    base, quadrature = table[:, 0] - op["v_in"], table[:, 2]
    if base.min() > -0.1 or base.max() < 0.1 or not np.all(np.isfinite(quadrature)):
        raise BenchError("pair_charge: the base levels do not span the input's swing")
    charge = np.polynomial.polynomial.polyfit(base, quadrature / (2 * math.pi * f1), 5)
    return charge[2] / 3


def emitter_load(tau_f, r_e, phase, omega):
    """Capacitance on a follower's emitter from the phase of its response, equation 2 solved for C."""
    return (math.tan(math.atan(omega * tau_f) - phase) / omega - tau_f) / r_e


def block_parameters(runner, lp, temp_c):
    f1, _ = TONES[lp]
    omega = 2 * math.pi * f1

    # operating point and responses of the macro in track
    log = runner.run("op.sp", "op")
    op = {name: printed(log, name, "op") for name in (
        "ic_follower", "ic_buffer", "i_0", "alpha", "v_b", "v_rail", "v_h", "v_in", "v_c1", "v_cb",
        "v_bn", "v_vcb", "v_tail")}
    frequency, (vb, vh, vout) = complex_columns(runner.folder / ("ac_low.txt" if lp else "ac_fast.txt"), 3)
    b, h, out = (at_frequency(frequency, values, f1) for values in (vb, vh, vout))

    # devices at their bias
    tau_f, (r1, r2, r3) = device(runner, "follower", op["ic_follower"], FOLLOWER_CELLS, op["v_b"], op["v_rail"])
    g1, g2, g3 = conductances(r1, r2, r3)
    c_hold = emitter_load(tau_f, 1 / g1, np.angle(h / b), omega)
    follower = model.Follower(tau_f, 1 / g1, c_hold, op["ic_follower"], g2, g3)

    log = runner.run("junction.sp", "junction", macro=False,
                     params={"vbase": op["v_b"] - HOLD_STEP_V, "vemit": op["v_h"], "vcoll": op["v_rail"]})
    c_je_hold = FOLLOWER_CELLS * printed(log, "cje", "junction")

    tau_b, (r1, r2, r3) = device(runner, "buffer", op["ic_buffer"], BUFFER_CELLS, op["v_h"], op["v_cb"])
    beta_buffer = printed(runner.folder.joinpath("buffer.log").read_text(), "beta", "buffer")
    g1, g2, g3 = conductances(r1, r2, r3)
    c_load = emitter_load(tau_b, 1 / g1, np.angle(out / h), omega)
    buffer = model.Follower(tau_b, 1 / g1, c_load, op["ic_buffer"], g2, g3)

    _, (pair_r1, _, pair_r3) = device(runner, "pair", op["i_0"], 1, op["v_in"], op["v_c1"])
    # the input stage's own resistor lines, moved onto the deck's nodes
    # each emitter's tail resistor is half of the differential degeneration R_D
    lines = instances(runner.netlist, "input_stage", ("XREP", "XRLP"))
    extra = [" ".join(["XREP", "e", "0", "0"] + lines["XREP"][4:]),
             " ".join(["XRLP", "l", "0", "0"] + lines["XRLP"][4:])]
    log = runner.run("resistors.sp", "resistors", macro=False, extra=extra)
    r_d, r_l = 2 * printed(log, "r_e", "resistors"), printed(log, "r_l", "resistors")
    c_b = math.tan(-np.angle(b)) / (omega * r_l)
    charge_q3 = pair_charge(runner, r_d, f1, op)

    # common mode on B, static from a sweep and the rest from one tone
    runner.run("cm_static.sp", "cm_static")
    k2 = common_mode_k2(runner.folder)
    runner.run("single_tone.sp", "single_tone", params={"f1": f1})
    q2 = common_mode_q2(runner.folder, f1, k2)
    stage = model.InputStage(op["i_0"], r_d, r_l, c_b, pair_r1, pair_r3, op["alpha"], q2.real, q2.imag, k2,
                             charge_q3)

    return model.Parameters(stage, follower, buffer, temp_c, c_je_hold, beta_buffer, HOLD_S[lp])


# TWO-TONE TRANSIENT

def two_tone_im3(folder, lp, column=1, tones=None, record="two_tone.txt"):
    f1, f2 = tones or TONES[lp]
    table = read_wrdata(folder / record, 6)
    time = table[:, 0]
    samples = WARM_S + np.arange(RECORD_POINTS) * RECORD_S / RECORD_POINTS
    if time[0] > samples[0] or time[-1] < samples[-1]:
        raise RecordError("the two-tone record does not span its window")
    record = CubicSpline(time, table[:, column])(samples)
    bin_width = 1 / RECORD_S
    return im3_dbc(record, round(f1 / bin_width), round(f2 / bin_width), RECORD_POINTS)


def parameters_only():
    folder = Path(os.environ["SIGNOFF_DIR"])
    lp = int(round(float(os.environ["SIGNOFF_LP"])))
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    params = block_parameters(runner, lp, float(os.environ["SIGNOFF_TEMP"]))
    model.write_table(folder / "parameters.csv", [(os.environ["SIGNOFF_CORNER"], lp, params)])
    for name, value in model.summary(params, *TONES[lp], TONE_V).items():
        print(f"{name} = {value:.6g}")


def collect(run_folder, table):
    """One table from the parameters.csv of every corner and mode under a signoff run folder."""
    rows = []
    for path in sorted(Path(run_folder).glob("spec/*/*/parameters.csv")):
        for (corner, lp), params in model.read_table(path).items():
            rows.append((corner, lp, params))
    if not rows:
        raise BenchError(f"no parameters.csv under {run_folder}/spec")
    model.write_table(table, rows, source=f"the block runs of make model-parameters under {run_folder}")
    print(f"{len(rows)} parameter sets written to {table}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    lp = int(round(float(os.environ["SIGNOFF_LP"])))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    f1, f2 = TONES[lp]

    # model from the block runs
    params = block_parameters(runner, lp, temp_c)
    im3_model = model.im3_db(model.signal_path(params), f1, f2, TONE_V)

    # transistors
    log = runner.run("two_tone.sp", "two_tone", params={"f1": f1, "f2": f2})
    vce_max = printed(log, "vce_max_v", "two_tone")
    im3_tran = two_tone_im3(folder, lp)
    im3_b = two_tone_im3(folder, lp, column=3)
    im3_h = two_tone_im3(folder, lp, column=5)

    # the same deck on an ideal track path
    runner.run("floor.sp", "floor", macro=False, params={"f1": f1, "f2": f2})
    floor = two_tone_im3(folder, lp, record="floor.txt")

    # noise
    log = runner.run("noise.sp", "noise")
    noise = printed(re.split(r"^onoise_hold", log, flags=re.MULTILINE)[0], "onoise_total", "noise")
    noise_hold = printed(log, "onoise_hold", "noise")
    parts = noise_parts.breakdown(folder / noise_parts.SPECTRA, [runner.netlist, folder / "top.spice"], noise)
    (folder / "noise_devices.txt").write_text("".join(
        f"{name} {kind} {block} {share:.3g}\n" for name, kind, block, share in noise_parts.top_devices(parts, 10)))

    # the buffer's own devices are the part of the output noise that is not held
    buffer_share = parts.shares("block")["out_buffer"] / 100

    figures = {
        "im3_tran_dbc": im3_tran,
        "im3_model_dbc": im3_model,
        "im3_error_db": abs(im3_model - im3_tran),
        "floor_dbc": floor,
        "floor_margin_db": im3_tran - floor,
        "im3_b_tran_dbc": im3_b,
        "im3_b_model_dbc": model.im3_db(params.input_stage, f1, f2, TONE_V),
        "im3_h_tran_dbc": im3_h,
        "im3_h_model_dbc": model.im3_db(model.path_to_hold(params), f1, f2, TONE_V),
        "noise_out_uv": noise * 1e6,
        "snr_estimate_db": model.snr_db(params, noise),
        "noise_hold_uv": noise_hold * 1e6,
        "noise_sampled_uv": noise * math.sqrt(1 - buffer_share) * 1e6,
        "noise_buffer_uv": noise * math.sqrt(buffer_share) * 1e6,
        "vce_max_v": vce_max,
    }
    figures.update(noise_parts.figures(parts))
    for name, value in model.summary(params, f1, f2, TONE_V).items():
        figures.setdefault(name, value)
    model.write_table(folder / "parameters.csv", [(os.environ["SIGNOFF_CORNER"], lp, params)])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["parameters"]:
            parameters_only()
        elif len(sys.argv) == 4 and sys.argv[1] == "collect":
            collect(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 1:
            main()
        else:
            sys.exit("usage: python3 -m cowhold.im3_bench [parameters | collect RUN_FOLDER TABLE]")
    except (BenchError, RecordError, model.ParameterError, noise_parts.NoiseError, KeyError, OSError) as error:
        sys.exit(f"im3: {error}")
