"""Tests of code extraction from converter transients"""

import numpy as np
import pytest

from mossplit import converter, frames


def write_table(path, strobes, codes, vdd=1.8):
    time = np.arange(0, 3000e-9, 1e-9)
    columns = {"valid": np.zeros_like(time)}
    for name in frames.CODE_NODES:
        columns[name] = np.zeros_like(time)
    for at, code in zip(strobes, codes):
        window = (time >= at) & (time < at + 125e-9)
        columns["valid"][window] = vdd
        for bit, name in enumerate(frames.CODE_NODES):
            if code >> (9 - bit) & 1:
                columns[name][time >= at] = vdd
            else:
                columns[name][time >= at] = 0.0
    names = ["time"] + [f"v({n})" for n in columns]
    data = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, data, header=" ".join(names), comments="")


def test_codes_keep_their_bit_order(tmp_path):
    path = tmp_path / "codes.txt"
    write_table(path, [500e-9, 2500e-9], [0b1000000001, 0b0000000010])
    table = frames.read_table(path)
    assert frames.codes_at_strobes(table, 0.9, 62.5e-9) == [513, 2]


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "codes.txt"
    write_table(path, [500e-9], [5])
    table = frames.read_table(path)
    del table["code3"]
    with pytest.raises(ValueError):
        frames.codes_at_strobes(table, 0.9, 62.5e-9)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time v(valid)\n0 0\n1e-9 garbage\n")
    with pytest.raises(ValueError):
        frames.read_table(path)
    path.write_text("0 0\n1 1\n")
    with pytest.raises(ValueError):
        frames.read_table(path)
    path.write_text("time v(valid)\n")
    with pytest.raises(ValueError):
        frames.read_table(path)


def test_input_steps_at_each_frame_start():
    pwl = converter.input_pwl([0.1, -0.2], 0.6, +1).split()
    assert pwl[:2] == ["0.000n", "0.6500000"]
    start = converter.frame_start_ns(1)
    assert pwl[2] == f"{start:.3f}n" and pwl[3] == "0.6500000"
    assert pwl[5] == "0.5000000"
    negative = converter.input_pwl([0.1], 0.6, -1).split()
    assert negative[1] == "0.5500000"


def test_mid_range_keeps_the_extremes_in_either_order():
    runner = converter.Runner(".", "h", "n", ".", 1.8, 1.2)
    runner.track_mid("mid_min_p = -0.01\nmid_max_p = 1.0\nmid_min_n = 0.2\nmid_max_n = 1.21\n")
    runner.track_mid("mid_min_p = 0.0\nmid_max_p = 1.1\nmid_min_n = -0.03\nmid_max_n = 1.19\n")
    assert runner.mid_range == [-0.03, 1.21]
    with pytest.raises(RuntimeError):
        runner.track_mid("mid_min_p = 0.0\n")
