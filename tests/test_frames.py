"""Tests of code extraction from converter transients"""

import numpy as np
import pytest

from mossplit import converter, frames


def write_table(path, strobes, codes, vdd=1.8):
    time = np.arange(0, max(3000e-9, max(strobes, default=0) + 300e-9), 1e-9)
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


def test_input_steps_in_the_decisions_of_the_frame_before():
    pwl = converter.input_pwl([0.1, -0.2], 0.6, +1).split()
    assert pwl[:2] == ["0.000n", "0.6500000"]
    start = converter.frame_start_ns(1) - 6 * converter.CLOCK_NS
    assert converter.frame_start_ns(0) + 5 * converter.CLOCK_NS < start < converter.frame_start_ns(1) - converter.CLOCK_NS
    assert pwl[2] == f"{start:.3f}n" and pwl[3] == "0.6500000"
    assert pwl[5] == "0.5000000"
    negative = converter.input_pwl([0.1], 0.6, -1).split()
    assert negative[1] == "0.5500000"


def array_log(low, high, preset_low, preset_high, vref_drop):
    lines = []
    for group, nodes in converter.ARRAY_NODES.items():
        for index in range(len(nodes)):
            lines += [f"{group}{index}_lo = {low[group] if index == 1 else 0.5}",
                      f"{group}{index}_hi = {high[group] if index == 0 else 0.6}",
                      f"{group}{index}_plo = {preset_low[group] if index == len(nodes) - 1 else 0.4}",
                      f"{group}{index}_phi = {preset_high[group] if index == 0 else 0.7}"]
    lines.append(f"vref_drop = {vref_drop}")
    return "\n".join(lines) + "\n"


def test_extremes_keep_each_group_apart_in_either_order():
    extremes = converter.Extremes()
    extremes.update(array_log({"top": 0.1, "mid": -0.05, "plate": -0.3}, {"top": 1.1, "mid": 1.25, "plate": 1.5},
                              {"top": 0.02, "mid": -0.01, "plate": -0.06}, {"top": 1.3, "mid": 1.22, "plate": 1.24},
                              2e-4))
    extremes.update(array_log({"top": 0.2, "mid": -0.08, "plate": -0.2}, {"top": 1.0, "mid": 1.28, "plate": 1.4},
                              {"top": 0.03, "mid": -0.02, "plate": -0.05}, {"top": 1.2, "mid": 1.21, "plate": 1.27},
                              1e-4))
    assert extremes.decide["top"] == [0.1, 1.1]
    assert extremes.decide["mid"] == [-0.08, 1.28]
    assert extremes.decide["plate"] == [-0.3, 1.5]
    assert extremes.preset["top"] == [0.02, 1.3]
    assert extremes.preset["mid"] == [-0.02, 1.22]
    assert extremes.preset["plate"] == [-0.06, 1.27]
    assert extremes.vref_error == 2e-4
    with pytest.raises(RuntimeError):
        extremes.update("top0_lo = 0.0\n")


def test_array_windows_cover_the_decisions_and_the_preset_return():
    text = converter.array_measures(2)
    start = converter.frame_start_ns(1) + 5 * converter.CLOCK_NS
    stop = converter.frame_start_ns(1) + 15 * converter.CLOCK_NS
    decide = text.splitlines()[0]
    assert f"(time ge {start:.3f}e-9)*(time lt {stop:.3f}e-9)" in decide
    assert decide.count("time ge") == 2
    preset = text.splitlines()[1]
    last_decision = converter.frame_start_ns(0) + 15 * converter.CLOCK_NS
    sample = converter.frame_start_ns(1) + 5 * converter.CLOCK_NS
    assert f"(time ge {last_decision:.3f}e-9)*(time lt {sample:.3f}e-9)" in preset
    assert preset.count("time ge") == 2
    strobe = text.splitlines()[2]
    assert strobe.count("time ge") == 20
    first_strobe = converter.frame_start_ns(0) + 5.5 * converter.CLOCK_NS
    assert f"(time lt {first_strobe:.3f}e-9)" in strobe
    for node in converter.ARRAY_NODES["plate"]:
        assert f"v({node})" in text


def strobe_table(settled_code, late_code, vdd=1.8):
    """valid rises at 500 ns; the code settles 10 ns later and changes again 100 ns after the rise."""
    time = np.arange(0, 1000e-9, 0.5e-9)
    table = {"time": time, "valid": np.where((time >= 500e-9) & (time < 625e-9), vdd, 0.0)}
    for bit, name in enumerate(frames.CODE_NODES):
        level = np.zeros_like(time)
        for since, code in ((0.0, 1), (510e-9, settled_code), (600e-9, late_code)):
            level[time >= since] = vdd if code >> (9 - bit) & 1 else 0.0
        table[name] = level
    return table


def test_the_code_is_read_half_a_cycle_after_the_rising_edge():
    table = strobe_table(700, 300)
    settle = converter.CLOCK_NS * 1e-9 / 2
    assert frames.codes_at_strobes(table, 0.9, settle) == [700]
    assert frames.codes_at_strobes(table, 0.9, 2 * settle) != [700]
    with pytest.raises(ValueError):
        frames.codes_at_strobes(table, 0.9, 0.0)
    falling = dict(table, valid=1.8 - table["valid"])
    assert frames.codes_at_strobes(falling, 0.9, settle) != [700]


def test_a_record_that_ends_inside_the_settle_window_fails():
    table = strobe_table(700, 300)
    short = {name: column[table["time"] < 540e-9] for name, column in table.items()}
    with pytest.raises(ValueError, match="settle window"):
        frames.codes_at_strobes(short, 0.9, 62.5e-9)


def fake_run(strobe_count):
    def run(self, name, deck):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        starts = [converter.frame_start_ns(k) * 1e-9 + 15 * converter.CLOCK_NS * 1e-9 for k in range(strobe_count)]
        write_table(folder / "codes.txt", starts, [100 + k for k in range(strobe_count)])
        return folder, array_log({"top": 0.1, "mid": 0.0, "plate": 0.0}, {"top": 1.0, "mid": 1.2, "plate": 1.2},
                                 {"top": 0.1, "mid": 0.0, "plate": 0.0}, {"top": 1.0, "mid": 1.2, "plate": 1.2}, 0.0)
    return run


def test_convert_drops_the_warm_up_frame(tmp_path, monkeypatch):
    monkeypatch.setattr(converter.Runner, "run", fake_run(3))
    runner = converter.Runner(tmp_path, "h", "n", ".", 1.8, 1.2)
    assert runner.convert([0.1, 0.2]) == [101, 102]
    assert runner.frames == 3


def test_convert_fails_on_a_missing_strobe(tmp_path, monkeypatch):
    monkeypatch.setattr(converter.Runner, "run", fake_run(2))
    runner = converter.Runner(tmp_path, "h", "n", ".", 1.8, 1.2)
    with pytest.raises(RuntimeError, match="valid strobes"):
        runner.convert([0.1, 0.2])


def test_measures_are_read_and_failures_caught():
    log = "i_avdd              =  -1.5e-06 from= 1e-06 to= 2e-06\nfirst_valid = 2.1e-06\n"
    values = converter.measures(log, ["i_avdd", "first_valid"])
    assert values == {"i_avdd": -1.5e-06, "first_valid": 2.1e-06}
    with pytest.raises(RuntimeError):
        converter.measures(log, ["i_vref"])
    with pytest.raises(RuntimeError):
        converter.measures(log + " meas tran first_valid when v(valid)=0.9 rise=1 failed!\n", ["first_valid"])


def fake_attenuation(before, after):
    def run(self, name, deck):
        assert "top_diff" in deck
        return self.folder, f"top_before = {before}\ntop_after = {after}\n"
    return run


def test_attenuation_is_the_msb_step_over_vref(tmp_path, monkeypatch):
    monkeypatch.setattr(converter.Runner, "run", fake_attenuation(0.0, -1.19))
    runner = converter.Runner(tmp_path, "h", "n", ".", 1.8, 1.2)
    assert runner.attenuation() == pytest.approx(1.19 / 1.2)


def test_attenuation_of_a_broken_array_or_a_wrong_sign_fails(tmp_path, monkeypatch):
    runner = converter.Runner(tmp_path, "h", "n", ".", 1.8, 1.2)
    monkeypatch.setattr(converter.Runner, "run", fake_attenuation(0.0, -0.6))
    with pytest.raises(RuntimeError):
        runner.attenuation()
    monkeypatch.setattr(converter.Runner, "run", fake_attenuation(0.0, 1.19))
    with pytest.raises(RuntimeError):
        runner.attenuation()


def test_span_extremes_take_each_group_over_its_nodes():
    text = converter.span_measures("sleep", 1000.0, 2500.0)
    assert text.splitlines()[0] == "let sleep = (time ge 1000.000e-9)*(time lt 2500.000e-9)"
    lines = []
    for group, nodes in converter.ARRAY_NODES.items():
        for index in range(len(nodes)):
            low = {"top": 0.3, "mid": -0.04, "plate": -0.07}[group] if index == len(nodes) - 1 else 0.2
            high = {"top": 1.1, "mid": 1.23, "plate": 1.26}[group] if index == 0 else 0.9
            lines += [f"sleep_{group}{index}_lo = {low}", f"sleep_{group}{index}_hi = {high}"]
    extremes = converter.span_extremes("\n".join(lines), "sleep")
    assert extremes == {"top": (0.2, 1.1), "mid": (-0.04, 1.23), "plate": (-0.07, 1.26)}
    with pytest.raises(RuntimeError):
        converter.span_extremes("\n".join(lines[:-1]), "sleep")
