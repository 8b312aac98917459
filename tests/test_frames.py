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


def mid_log(p_min, p_max, n_min, n_max, glitch):
    lines = [f"mid_min_p0 = {p_min}", f"mid_max_p0 = {p_max}", f"mid_min_n0 = {n_min}", f"mid_max_n0 = {n_max}"]
    lines += [f"glitch_min_p = {glitch[0]}", f"glitch_max_p = {glitch[1]}",
              f"glitch_min_n = {glitch[0]}", f"glitch_max_n = {glitch[1]}"]
    return "\n".join(lines) + "\n"


def test_mid_range_keeps_the_extremes_in_either_order():
    runner = converter.Runner(".", "h", "n", ".", 1.8, 1.2)
    runner.track_mid(mid_log(-0.01, 1.0, 0.2, 1.21, (-0.1, 1.3)), 1)
    runner.track_mid(mid_log(0.0, 1.1, -0.03, 1.19, (-0.2, 1.25)), 1)
    assert runner.mid_range == [-0.03, 1.21]
    assert runner.glitch_range == [-0.2, 1.3]
    with pytest.raises(RuntimeError):
        runner.track_mid("mid_min_p0 = 0.0\n", 1)


def test_mid_windows_cover_each_frame():
    text = converter.mid_measures(2)
    assert text.count("meas tran mid_min_p") == 2
    start = converter.frame_start_ns(1) + 5 * converter.CLOCK_NS
    assert f"mid_min_p1 min v(xcore.mid_p) from={start}n" in text


def test_measures_are_read_and_failures_caught():
    log = "i_avdd              =  -1.5e-06 from= 1e-06 to= 2e-06\nfirst_valid = 2.1e-06\n"
    values = converter.measures(log, ["i_avdd", "first_valid"])
    assert values == {"i_avdd": -1.5e-06, "first_valid": 2.1e-06}
    with pytest.raises(RuntimeError):
        converter.measures(log, ["i_vref"])
    with pytest.raises(RuntimeError):
        converter.measures(log + " meas tran first_valid when v(valid)=0.9 rise=1 failed!\n", ["first_valid"])
