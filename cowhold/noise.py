import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPECTRA = "noise_spectra.raw"
DUT = "xdut"
TOP_CELL = "cowhold"
BENCH = "bench"
SUM_TOLERANCE_PCT = 0.1          # parts against the integrated onoise_spectrum
GENERATOR_TOLERANCE_PCT = 0.1    # a device's generators against its own density, of the output power
TOTAL_TOLERANCE_PCT = 2.0        # trapezoid against ngspice's own onoise_total
PRIMITIVES = {"c": "capacitor", "d": "diode", "l": "inductor", "m": "mosfet", "q": "bjt", "r": "resistor"}


class NoiseError(RuntimeError):
    """Noise spectra that cannot be read or do not add up."""


@dataclass(frozen=True)
class Device:
    name: str       # instance path, e.g. xdut.xin.xq1p
    kind: str       # kit cell, or the element type for a bare element
    block: str
    power: float    # V^2 at the output


@dataclass(frozen=True)
class Breakdown:
    devices: tuple          # largest power first
    spectrum_power: float   # integrated onoise_spectrum, V^2
    ngspice_total: float | None = None   # onoise_total, V

    @property
    def parts_power(self):
        return math.fsum(device.power for device in self.devices)

    @property
    def sum_error_pct(self):
        return 100 * (self.parts_power - self.spectrum_power) / self.spectrum_power

    @property
    def total_error_pct(self):
        reference = self.ngspice_total**2
        return 100 * (self.spectrum_power - reference) / reference

    def shares(self, field):
        """Percent of the output noise power by block or by kind, largest first."""
        powers = {}
        for device in self.devices:
            key = getattr(device, field)
            powers[key] = powers.get(key, 0.0) + device.power
        ranked = sorted(powers.items(), key=lambda item: -item[1])
        return {key: 100 * power / self.spectrum_power for key, power in ranked}


# READING

def read_raw(path):
    """Names and values of the one real plot in an ngspice ascii raw file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None

    header = {}
    for start, line in enumerate(lines):
        if line.strip() == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path} has no Variables: line, so it is no ngspice raw file")
    if "real" not in header.get("Flags", "").split():
        raise NoiseError(f"{path} does not hold a real plot (flags {header.get('Flags')!r})")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} gives no variable or point count") from None
    if count < 2 or points < 2:
        raise NoiseError(f"{path} holds {count} variables at {points} points")

    # variables, tab-separated because the OSDI generator names hold spaces
    names = []
    for offset, line in enumerate(lines[start + 1:start + 1 + count]):
        fields = line.strip().split("\t")
        if len(fields) < 3 or fields[0] != str(offset) or not fields[1]:
            raise NoiseError(f"{path}:{start + 2 + offset}: cannot parse variable line {line.strip()!r}")
        names.append(fields[1])
    values_line = start + 1 + count
    if len(names) != count or values_line >= len(lines) or lines[values_line].strip() != "Values:":
        raise NoiseError(f"{path} has no Values: line after its {count} variables (a binary file?)")

    # values, each point starting with its index
    values = []
    for number, line in enumerate(lines[values_line + 1:], start=values_line + 2):
        fields = line.split()
        if not fields:
            continue
        if len(values) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(values) // count):
                raise NoiseError(f"{path}:{number}: expected point {len(values) // count}, found {line.strip()!r}")
            fields = fields[1:]
        elif len(fields) != 1:
            raise NoiseError(f"{path}:{number}: cannot parse {line.strip()!r}")
        try:
            values.append(float(fields[0]))
        except ValueError:
            raise NoiseError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if len(values) != count * points:
        raise NoiseError(f"{path} holds {len(values)} values, {count} variables at {points} points need {count * points}")

    table = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds non-finite values")
    return names, table


def spectra(path):
    """Frequency, onoise_spectrum and {element: (density, generator densities)} from a noise1 raw file."""
    names, table = read_raw(path)
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in names:
            raise NoiseError(f"{path} has no {needed} vector")
    frequency = table[:, names.index("frequency")]
    output = table[:, names.index("onoise_spectrum")]

    # ngspice writes every element's total, then its generators under the same name and a suffix
    columns, element = {}, None
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        body = name.removeprefix("onoise_")
        if element and body.startswith(element + "_"):
            columns[element][1].append(column)
            continue
        if body in columns:
            raise NoiseError(f"{path} holds {name} twice")
        columns[body] = (column, [])
        element = body
    if not columns:
        raise NoiseError(f"{path} holds no device noise, so its noise command lacks the points-per-summary count")

    elements = {body: (table[:, total], table[:, generators]) for body, (total, generators) in columns.items()}
    return frequency, output, elements


def integrate(frequency, density):
    """Power of a V/sqrt(Hz) density (or of each column) over linear frequency, trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or density.shape[0] != len(frequency):
        raise NoiseError(f"{len(frequency)} frequencies against densities of shape {density.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("non-finite frequency or density")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequency grid does not increase")
    if np.any(density < 0):
        raise NoiseError("negative noise density")
    power = density**2
    steps = np.diff(frequency).reshape((-1,) + (1,) * (power.ndim - 1))
    return np.sum(steps * (power[1:] + power[:-1]) / 2, axis=0)


# INSTANCE PATHS

def read_cells(paths):
    """Instances of every subcircuit in the netlists, {cell: {instance: cell}}, in lower case."""
    cells, cell = {}, None
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise NoiseError(f"cannot read {path}: {error}") from None
        statements = []
        for line in text.lower().splitlines():
            line = line.split("$")[0]
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            else:
                statements.append(line)

        for statement in statements:
            words = statement.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt" and len(words) > 1:
                cell = words[1]
                cells[cell] = {}
            elif words[0] == ".ends":
                cell = None
            elif cell and words[0].startswith("x"):
                cells[cell][words[0]] = [word for word in words[1:] if "=" not in word][-1]
    if TOP_CELL not in cells:
        raise NoiseError(f"no subcircuit {TOP_CELL} in {', '.join(str(path) for path in paths)}")
    return cells


def locate(element, cells):
    """Instance path, kind and block of one noise element, e.g. q.xdut.xin.xq1p.qnpn13g2."""
    letter, dot, rest = element.partition(".")
    if not dot:
        return element, PRIMITIVES.get(element[0], "other"), BENCH
    path = rest.split(".")
    if path[0] != DUT:
        raise NoiseError(f"{element} sits in the bench's own subcircuit {path[0]}, which has no block")

    # walk down the project cells, and the first instance of anything else is the device
    cell = block = TOP_CELL
    for depth in range(1, len(path) - 1):
        target = cells.get(cell, {}).get(path[depth])
        if target is None:
            raise NoiseError(f"{element}: the netlist's {cell} has no instance {path[depth]}")
        if depth == 1:
            block = target
        if target not in cells:
            return ".".join(path[:depth + 1]), target, block
        cell = target
    return ".".join(path), PRIMITIVES.get(letter, "other"), block


# BREAKDOWN

def breakdown(path, netlists, ngspice_total=None):
    """Output noise power of every device from a noise1 raw file, checked against the total."""
    frequency, output, elements = spectra(path)
    cells = read_cells(netlists)
    spectrum_power = float(integrate(frequency, output))
    if spectrum_power <= 0:
        raise NoiseError(f"{path}: onoise_spectrum is zero over the sweep")

    powers, places = {}, {}
    for element, (density, generators) in elements.items():
        power = float(integrate(frequency, density))
        if generators.shape[1]:
            generated = math.fsum(integrate(frequency, generators))
            if abs(generated - power) > GENERATOR_TOLERANCE_PCT / 100 * spectrum_power:
                raise NoiseError(f"{path}: the generators of {element} give {generated:.4g} V^2, "
                                 f"its own density {power:.4g} V^2")
        name, kind, block = locate(element, cells)
        powers[name] = powers.get(name, 0.0) + power
        places[name] = (kind, block)

    devices = tuple(sorted((Device(name, *places[name], power) for name, power in powers.items()),
                           key=lambda device: -device.power))
    result = Breakdown(devices, spectrum_power, ngspice_total)
    check(result)
    return result


def check(result):
    if abs(result.sum_error_pct) > SUM_TOLERANCE_PCT:
        raise NoiseError(f"the devices add up to {result.parts_power:.4g} V^2, the output spectrum to "
                         f"{result.spectrum_power:.4g} V^2 ({result.sum_error_pct:+.3g} %, "
                         f"{SUM_TOLERANCE_PCT} % allowed)")
    if result.ngspice_total is not None:
        if not (math.isfinite(result.ngspice_total) and result.ngspice_total > 0):
            raise NoiseError(f"onoise_total is {result.ngspice_total}")
        if abs(result.total_error_pct) > TOTAL_TOLERANCE_PCT:
            raise NoiseError(f"the output spectrum integrates to {result.spectrum_power:.4g} V^2, ngspice's "
                             f"onoise_total squared is {result.ngspice_total**2:.4g} V^2 "
                             f"({result.total_error_pct:+.3g} %, {TOTAL_TOLERANCE_PCT} % allowed)")


# FIGURES

def figures(result):
    values = {"noise_spectrum_uv": math.sqrt(result.spectrum_power) * 1e6,
              "noise_sum_error_pct": result.sum_error_pct}
    if result.ngspice_total is not None:
        values["noise_total_error_pct"] = result.total_error_pct
    for block, share in result.shares("block").items():
        values[f"noise_share_{block}_pct"] = share
    for kind, share in result.shares("kind").items():
        values[f"noise_kind_{kind}_pct"] = share
    return values


def figure_lines(result):
    return [f"{name} = {value:.6g}" for name, value in figures(result).items()]


def top_devices(result, count=10):
    """The count largest devices as (name, kind, block, percent of the output noise power)."""
    return [(device.name, device.kind, device.block, 100 * device.power / result.spectrum_power)
            for device in result.devices[:count]]
