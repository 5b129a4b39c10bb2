# ============================================================================
# plots.py  datasheet plots from model records and the settling run
# ============================================================================

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_record(path):
    codes, trials = [], []
    ended = None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "code":
            codes.append(int(words[1]))
        elif words[0] == "trial":
            trials.append((int(words[1]), int(words[2]), float(words[3])))
        elif words[0] == "calibration":
            calibration = [int(word) for word in words[1:5]]
        elif words[0] == "end":
            ended = int(words[1])
    if ended is None or ended != len(codes):
        raise SystemExit(f"plots: {path} ends early")
    return np.array(codes), trials, calibration


def linearity(codes):
    hits = np.bincount(codes, minlength=1024).astype(float)
    inner = hits[1:-1]
    dnl = inner / inner.mean() - 1.0
    edges = np.cumsum(hits[:-1]) / inner.mean()
    inl = (edges - edges[0]) / ((edges[-1] - edges[0]) / 1022.0) - np.arange(1023)
    return np.arange(1, 1023), dnl, np.arange(1, 1024), inl


def plot_linearity(model, seed, label, out):
    cal, _, _ = read_record(model / f"cal_{seed}.txt")
    uncal, _, _ = read_record(model / f"uncal_{seed}.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    code, dnl, _, _ = linearity(uncal)
    top.plot(code, dnl, color="0.7", lw=0.6, label="trim at power-up code")
    code, dnl, edge, inl = linearity(cal)
    top.plot(code, dnl, color="C0", lw=0.6, label="calibrated")
    top.set_ylabel("DNL (LSB)")
    top.legend(loc="upper right", fontsize=7)
    bottom.plot(edge, inl, color="C0", lw=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Ramp, 32 hits a code, model at {label}, draw {seed}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "dnl_inl.png", dpi=90)


def plot_spectrum(model, seed, label, out):
    codes, _, _ = read_record(model / f"sine_{seed}.txt")
    count = len(codes)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) / (count / 2)
    decibels = 20 * np.log10(np.maximum(spectrum, 1e-9) / 512.0)
    frequency = np.arange(len(spectrum)) / count * 500.0
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(frequency, decibels, lw=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"4096-point record, 240.1 kHz at -1 dBFS, model at {label}, draw {seed}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=90)


def plot_calibration(model, seed, label, out):
    _, trials, calibration = read_record(model / f"cal_{seed}.txt")
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for search, colour, name in ((0, "C0", "first search"), (1, "C1", "second search")):
        points = [(index, code) for index, (each, code, _) in enumerate(trials) if each == search]
        axis.step([p[0] for p in points], [p[1] for p in points], where="mid", color=colour,
                  marker="o", ms=3, label=name)
    axis.axhline(calibration[2], color="0.4", ls="--", lw=0.8,
                 label=f"harmonic mean, code {calibration[2]}")
    axis.set_xlabel("trial")
    axis.set_ylabel("trim code")
    axis.legend(fontsize=7)
    axis.set_title(f"Calibration search, model at {label}, draw {seed}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "calibration.png", dpi=90)


def plot_settling(path, out):
    data = np.loadtxt(path)
    time, difference = data[:, 0] * 1e9, data[:, 1] * 1e3
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.0), sharey=False)
    for axis, start, name in ((axes[0], 750.0, "up"), (axes[1], 1750.0, "down")):
        window = (time > start - 10) & (time < start + 90)
        axis.plot(time[window] - start, difference[window], lw=0.8)
        axis.set_xlabel("time after the MSB edge (ns)")
        axis.set_title(f"MSB step {name}", fontsize=9)
    axes[0].set_ylabel("differential top plate (mV)")
    figure.suptitle("Schematic switches and comparator, extracted array, ss_1v62_125", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True, type=pathlib.Path)
    parser.add_argument("--seed", default="3")
    parser.add_argument("--label", default="tt_1v80_27")
    parser.add_argument("--settle", required=True, type=pathlib.Path)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    arguments = parser.parse_args()
    plot_linearity(arguments.model, arguments.seed, arguments.label, arguments.out)
    plot_spectrum(arguments.model, arguments.seed, arguments.label, arguments.out)
    plot_calibration(arguments.model, arguments.seed, arguments.label, arguments.out)
    plot_settling(arguments.settle, arguments.out)


if __name__ == "__main__":
    main()
