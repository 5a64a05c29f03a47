# Writes the wrdata test cases in this folder: good.wrdata, bad_line.wrdata and wrong_columns.wrdata.
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
POINTS = 11
STEP_S = 10e-12


def row(*values):
    return "".join(f" {value:.15e}" for value in values) + " \n"


def main():
    times = STEP_S * np.arange(POINTS)
    inputs = 0.25 * np.sin(2.0 * np.pi * 1e9 * times)
    outputs = 0.5 * inputs + 0.01
    good = [row(time, vin, time, vout) for time, vin, vout in zip(times, inputs, outputs)]
    (HERE / "good.wrdata").write_text("".join(good))

    # line cut short mid-number
    bad_line = list(good)
    bad_line[5] = " 5.000000000000000e-11 1.234e-\n"
    (HERE / "bad_line.wrdata").write_text("".join(bad_line))

    wrong_columns = list(good)
    wrong_columns[3] = row(times[3], inputs[3], times[3])
    (HERE / "wrong_columns.wrdata").write_text("".join(wrong_columns))


if __name__ == "__main__":
    main()
