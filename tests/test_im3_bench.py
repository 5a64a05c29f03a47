import numpy as np
import pytest

from cowhold import im3_bench
from cowhold.spectrum import RecordError


def write_sweep(folder, drive, common):
    lines = [f" {d:.12e}\t{c:.12e}" for d, c in zip(drive, common)]
    (folder / "cm_static.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("k2", [0.03, -0.03])
def test_static_common_mode_takes_the_square_term_only(tmp_path, k2):
    drive = np.arange(-0.15, 0.1501, 0.01)
    write_sweep(tmp_path, drive, 2.8 + 0.02 * drive + k2 * drive**2 + 0.4 * drive**3)
    assert im3_bench.common_mode_k2(tmp_path) == pytest.approx(k2, rel=1e-6)


def test_static_common_mode_needs_the_whole_sweep(tmp_path):
    drive = np.arange(0.0, 0.1501, 0.01)
    write_sweep(tmp_path, drive, 2.8 + 0.03 * drive**2)
    with pytest.raises(RecordError):
        im3_bench.common_mode_k2(tmp_path)


def test_static_common_mode_refuses_a_garbled_record(tmp_path):
    (tmp_path / "cm_static.txt").write_text(" -1.5e-01\t2.8\n -1.4e-01\tnot-a-number\n")
    with pytest.raises(RecordError):
        im3_bench.common_mode_k2(tmp_path)
