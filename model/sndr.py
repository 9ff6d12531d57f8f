#!/usr/bin/env python3
# cendel in-band SNDR

import argparse
import math
import sys

import numpy as np

FS = 2.56e6
BAND = 10e3
MIN_LENGTH = 4096
LOBE = 2


class RecordError(Exception):
    pass


def read_record(path):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    values = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path} line {number}: '{text}' is not a number")
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number}: '{text}' is not finite")
        values.append(value)
    if not values:
        raise RecordError(f"{path} is empty")
    if len(values) < MIN_LENGTH:
        raise RecordError(f"{path} has {len(values)} samples, fewer than {MIN_LENGTH}")
    return np.array(values)


def spectrum(record):
    # Hann window: its sidelobes fall fast enough that the shaped noise above the band stays
    # out of it, and a coherent tone keeps to three bins.
    n = len(record)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(n) / n)
    return np.abs(np.fft.rfft(record * window)) ** 2, window


def measure(record, signal_bin=None):
    n = len(record)
    power, _ = spectrum(record)
    band_bins = int(BAND * n / FS)

    # pick the signal's bin above the DC lobe
    first = LOBE + 1
    largest = first + int(np.argmax(power[first:band_bins + 1]))
    if signal_bin is None:
        signal_bin = largest
    if signal_bin < first + LOBE or signal_bin > band_bins - LOBE:
        raise RecordError(f"signal bin {signal_bin} is outside bins {first + LOBE} to {band_bins - LOBE}")
    if abs(signal_bin - largest) > LOBE // 2:
        raise RecordError(f"signal expected in bin {signal_bin}, but the largest in-band bin is {largest}")

    # split the band into signal and noise
    signal = set(range(signal_bin - LOBE, signal_bin + LOBE + 1))
    noise = [k for k in range(first, band_bins + 1) if k not in signal]
    signal_power = power[sorted(signal)].sum()

    # fill the DC and signal lobes with the mean of their nearest noise bins
    fill_dc = power[noise[:2 * LOBE]].mean() * (first - 1)
    neighbours = [k for k in noise if abs(k - signal_bin) <= 3 * LOBE]
    fill_signal = power[neighbours].mean() * len(signal)
    noise_power = power[noise].sum() + fill_dc + fill_signal
    if noise_power <= 0.0:
        raise RecordError("no noise in band, the record cannot be measured")
    return 10.0 * math.log10(signal_power / noise_power), signal_bin


def plot(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    n = len(record)
    power, window = spectrum(record)

    # full scale is a sine of amplitude 1
    dbfs = 10.0 * np.log10(np.maximum(power, 1e-30) / (window.sum() / 2.0) ** 2)
    frequency = np.arange(len(power)) * FS / n
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.semilogx(frequency[1:], dbfs[1:], linewidth=0.6)
    axes.axvline(BAND, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-180.0, 10.0)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="In-band SNDR of a cendel symbol record.")
    parser.add_argument("record", help="symbol record, one number a line")
    parser.add_argument("--bin", type=int, help="signal bin, instead of the largest in-band bin")
    parser.add_argument("--png", help="write a spectrum plot to this file")
    args = parser.parse_args()

    try:
        print(f"reading {args.record}", flush=True)
        record = read_record(args.record)
        print(f"{len(record)} samples, {int(BAND * len(record) / FS)} bins in band", flush=True)
        sndr, signal_bin = measure(record, args.bin)
    except RecordError as error:
        print(f"sndr error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.2f}")
    print(f"signal_bin = {signal_bin}")
    if args.png:
        plot(record, args.png)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
