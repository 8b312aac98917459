"""Datasheet plots from the run folders of a sign-off run"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import frames, linearity, model, ramp, spectrum  # noqa: E402

CORNERS = ["tt_1v80_27C", "ss_1v62_m40C", "ss_1v62_125C", "ff_1v98_125C"]
OUT = ROOT / "doc"
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9}
RUN = ""


def titled(text):
    """A plot's title with the run that made it on a second line."""
    return f"{text}\n{RUN}"


def saved(figure, name):
    """Lay out a finished figure, write it into doc/ and free it."""
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def linearity_plot(spec, corner):
    """Model INL and DNL from the ramp at a corner, with the dc bench's transistor points."""
    run = spec / "model" / corner
    inputs = np.loadtxt(run / "inputs.txt")
    codes = np.loadtxt(run / "codes.txt", dtype=int)
    inl, dnl = ramp.endpoint_linearity(ramp.transitions(codes, inputs[0], inputs[1] - inputs[0]))

    # transistor and model codes at the dc bench's inputs, against the transistors' endpoint line
    points = spec / "dc" / corner / "dc_points.txt"
    first, last = [float(word) for word in points.read_text().splitlines()[0].split()[-3:-1]]
    table = np.loadtxt(points, ndmin=2)
    width = (last - first) / (linearity.LAST_CODE - 1)
    expected = np.floor((table[:, 0] - first) / width) + 1
    # leave out the end searches, whose inputs sit on a transition
    inner = (expected > 8) & (expected < linearity.LAST_CODE - 8)
    expected = expected[inner]
    transistor_error = table[inner, 1] - expected
    model_error = table[inner, 2] - expected

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(np.arange(1, 1024), inl, lw=0.7, label="model, transition INL (ramp)")
    top.plot(expected, transistor_error, "o", ms=4, mfc="none", label="transistors, code error at the test inputs")
    top.plot(expected, model_error, "x", ms=4, label="model, code error at the same inputs")
    top.set_ylabel("INL (LSB)")
    top.set_ylim(-1.5, 1.5)
    top.legend(loc="upper right", fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(np.arange(1, 1023), dnl, lw=0.7)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(alpha=0.3)
    figure.suptitle(titled(f"Linearity at {corner}: model (block runs, extracted array) and transistors"))
    saved(figure, "linearity.png")


def transfer_plot(spec, corner):
    """Model transfer over the whole range at a corner, with the transistors' codes and a close
    look at each end against the +-1.2 V input range."""
    run = spec / "model" / corner
    inputs = np.loadtxt(run / "inputs.txt")
    codes = np.loadtxt(run / "codes.txt", dtype=int)
    table = np.loadtxt(spec / "dc" / corner / "dc_points.txt", ndmin=2)

    figure = plt.figure(figsize=(6.4, 4.8))
    whole = figure.add_subplot(2, 1, 1)
    whole.plot(inputs, codes, lw=0.8, label="model, ramp of 1/32 LSB steps")
    whole.plot(table[:, 0], table[:, 1], "o", ms=3, mfc="none", label="transistors, dc bench inputs")
    whole.set_xlabel("differential input (V)")
    whole.set_ylabel("code")
    whole.legend(loc="upper left", fontsize=7)
    whole.grid(alpha=0.3)
    for index, (low, high) in enumerate(((-1.215, -1.185), (1.185, 1.215))):
        end = figure.add_subplot(2, 2, 3 + index)
        shown = (inputs >= low) & (inputs <= high)
        end.step(inputs[shown] * 1e3, codes[shown], where="post", lw=0.8)
        near = (table[:, 0] >= low) & (table[:, 0] <= high)
        end.plot(table[near, 0] * 1e3, table[near, 1], "o", ms=3, mfc="none")
        end.axvline(np.sign(low) * 1200.0, color="k", lw=0.8, ls="--")
        end.set_xlabel("input (mV); dashed at the range's end")
        end.set_ylabel("code")
        end.grid(alpha=0.3)
    figure.suptitle(titled(f"Transfer at {corner}: model (block runs, extracted array) and transistors"))
    saved(figure, "transfer.png")


def model_figures(values_csv, row):
    """(corner, sample, value) of a row from a run's values file."""
    found = []
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            where = record["where"].split(" sample ")
            sample = int(where[1]) if len(where) > 1 else 0
            found.append((where[0], sample, float(record["value"])))
    if not found:
        raise SystemExit(f"{values_csv}: no figures of {row}")
    return found


def sndr_plot(spec):
    figures = [item for item in model_figures(spec / "values.csv", "model_sndr") if item[1] > 0]
    figure, axes = plt.subplots()
    for index, corner in enumerate(CORNERS):
        values = [value for name, _, value in figures if name == corner]
        axes.plot(np.full(len(values), index) + np.linspace(-0.2, 0.2, len(values)), values, "o", ms=4)
    axes.axhline(57.0, color="k", lw=0.8, ls="--", label="limit, 57 dB")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("SNDR (dB)")
    axes.set_ylim(56, 62)
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    axes.set_title(titled("Model SNDR at -1 dBFS, 248.9 kHz: ten mismatch samples a corner"))
    saved(figure, "sndr.png")
    return min(figures, key=lambda item: item[2])


def spectrum_plot(spec, worst):
    corner, sample, value = worst
    run = spec / "model" / f"{corner}_sample_{sample}"
    codes = model.read_codes(run / "sine_codes.txt", model.SINE_RECORD)
    power = spectrum.power_spectrum(codes)
    full_scale = (1024 / 2) ** 2 * len(codes) ** 2 / 2
    frequency = np.arange(1, len(power) + 1) / model.SINE_RECORD * 500.0
    sndr, sfdr = spectrum.figures(codes, model.SINE_CYCLES)
    figure, axes = plt.subplots()
    axes.plot(frequency, 10 * np.log10(power / full_scale + 1e-20), lw=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.grid(alpha=0.3)
    axes.set_title(titled(f"Model output, {corner} sample {sample}: SNDR {sndr:.2f} dB, SFDR {sfdr:.1f} dB"))
    saved(figure, "spectrum.png")


def wake_plot(spec, corner):
    # start half a microsecond before release, after the run's own start from its initial conditions
    table = frames.read_table(spec / "wake" / corner / "wake" / "waves.txt")
    shown = table["time"] >= 0.5e-6
    table = {name: values[shown] for name, values in table.items()}
    time_us = table["time"] * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 4.8))
    axes[0].plot(time_us, table["pd_pin"], lw=0.8)
    axes[0].set_ylabel("pd (V)")
    axes[1].plot(time_us, table["xcore.ibias"], lw=0.8)
    axes[1].set_ylabel("bias line (V)")
    axes[2].plot(time_us, table["track"], lw=0.8, label="track")
    axes[2].plot(time_us, table["valid"], lw=0.8, label="valid")
    axes[2].set_ylabel("logic (V)")
    axes[2].legend(loc="upper right", fontsize=7)
    axes[3].plot(time_us, table["xcore.top_p"], lw=0.8, label="top_p")
    axes[3].plot(time_us, table["xcore.top_n"], lw=0.8, label="top_n")
    axes[3].set_ylabel("top (V)")
    axes[3].set_xlabel("time (us): pd released at 1 us, raised in a frame at 8.2 us, released again at 11 us")
    axes[3].legend(loc="upper right", fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(titled(f"Wake-up on transistors at {corner}, blocks from schematics, extracted array"))
    saved(figure, "wake.png")


def main():
    global RUN
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN/spec NAME (the spec folder of a signoff run of signoff/adc.toml, "
                 "and the run's name for the titles, with its commit)")
    spec, RUN = Path(sys.argv[1]), sys.argv[2]
    plt.rcParams.update(STYLE)
    print("plots: linearity", file=sys.stderr)
    linearity_plot(spec, "tt_1v80_27C")
    print("plots: transfer curve", file=sys.stderr)
    transfer_plot(spec, "tt_1v80_27C")
    print("plots: SNDR over samples and corners", file=sys.stderr)
    worst = sndr_plot(spec)
    print(f"plots: spectrum of the worst sample, {worst[0]} sample {worst[1]}", file=sys.stderr)
    spectrum_plot(spec, worst)
    print("plots: wake-up", file=sys.stderr)
    wake_plot(spec, "tt_1v80_27C")


if __name__ == "__main__":
    main()
