#!/usr/bin/env python3
# ==============================================================================
# fft.py    SNDR, SFDR and ENOB of a coherent code record
# ==============================================================================

import argparse
import math
import sys

import numpy as np
from scipy import fft as spfft

CODE_MAX = 255

# A coherent tone leaves only noise in the bins beside it. More than this
# (relative to the tone) means the record is not an integer number of cycles.
LEAKAGE_LIMIT_DBC = -20.0


class RecordError(Exception):
    pass


# ==============================================================================
# Record
# ==============================================================================

def integral(token, name, number):
    try:
        value = float(token)
    except ValueError:
        raise RecordError(f"line {number}: {name} '{token}' is not a number")
    if not math.isfinite(value) or value != round(value):
        raise RecordError(f"line {number}: {name} '{token}' is not an integer")
    return int(round(value))


def read_record(path):
    """Return time_ns, code, dvalid and late columns of a record file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        fields = text.split()
        if len(fields) != 4:
            raise RecordError(f"line {number}: {len(fields)} columns, "
                              "expected time_ns code dvalid late")
        try:
            time_ns = float(fields[0])
        except ValueError:
            raise RecordError(f"line {number}: time '{fields[0]}' is not a number")
        code = integral(fields[1], "code", number)
        dvalid = integral(fields[2], "dvalid", number)
        late = integral(fields[3], "late", number)

        if not 0 <= code <= CODE_MAX:
            raise RecordError(f"line {number}: code {code} outside 0..{CODE_MAX}")
        if dvalid not in (0, 1) or late not in (0, 1):
            raise RecordError(f"line {number}: dvalid and late must be 0 or 1")
        rows.append((time_ns, code, dvalid, late))

    if not rows:
        raise RecordError(f"record {path} holds no samples")

    table = np.array(rows, dtype=float)
    return (table[:, 0], table[:, 1].astype(int),
            table[:, 2].astype(int), table[:, 3].astype(int))


def valid_codes(path, samples):
    """Return the first `samples` codes of the record that have dvalid set."""
    _, code, dvalid, _ = read_record(path)
    codes = code[dvalid == 1]
    if len(codes) < samples:
        raise RecordError(f"record {path} is truncated: {len(codes)} valid "
                          f"codes, {samples} needed")
    return codes[:samples]


# ==============================================================================
# Spectrum
# ==============================================================================

def bin_power(samples):
    """One-sided power of each FFT bin, DC to Nyquist, summing to the variance."""
    count = len(samples)
    spectrum = np.abs(spfft.rfft(samples)) ** 2 / count ** 2
    spectrum[1:] *= 2.0
    if count % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def spectrum_figures(samples, cycles=None):
    """SNDR, SFDR and ENOB of a coherent single-tone record.

    Every bin other than DC and the tone counts as noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8:
        raise RecordError(f"{count} samples are too few for a spectrum")

    power = bin_power(samples - samples.mean())
    power[0] = 0.0
    top = len(power) - 1

    found = int(np.argmax(power))
    if power[found] <= 0.0:
        raise RecordError("the record holds no tone")

    if cycles is not None:
        if not 0 < cycles < count / 2:
            raise RecordError(f"--cycles {cycles} must lie between 0 and "
                              f"{count // 2} for {count} samples")
        if found != cycles:
            raise RecordError(f"tone found in bin {found}, not in bin {cycles}: "
                              "the record is not coherent")
    tone = found

    if math.gcd(tone, count) != 1:
        raise RecordError(f"{tone} cycles in {count} samples are not coprime, "
                          "so the codes repeat within the record")

    for neighbour in (tone - 1, tone + 1):
        if 0 < neighbour <= top:
            leakage_dbc = 10.0 * math.log10(max(power[neighbour], 1e-300) / power[tone])
            if leakage_dbc > LEAKAGE_LIMIT_DBC:
                raise RecordError(f"bin {neighbour} is at {leakage_dbc:.1f} dBc "
                                  "beside the tone: the record is not coherent")

    signal = power[tone]
    rest = power.copy()
    rest[tone] = 0.0
    noise = rest.sum()
    spur = rest.max()

    sndr_db = 10.0 * math.log10(signal / noise) if noise > 0 else math.inf
    sfdr_db = 10.0 * math.log10(signal / spur) if spur > 0 else math.inf
    return {
        "signal_bin": tone,
        "sndr_db": sndr_db,
        "sfdr_db": sfdr_db,
        "enob": enob(sndr_db),
        "power": power,
    }


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


# ==============================================================================
# Plot
# ==============================================================================

def plot_spectrum(figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = figures["power"]
    relative = 10.0 * np.log10(np.maximum(power, 1e-30) / power[figures["signal_bin"]])
    frequency = np.arange(len(power)) / (2.0 * (len(power) - 1))

    axes = plt.figure(figsize=(7, 4)).gca()
    axes.plot(frequency[1:], relative[1:], drawstyle="steps-mid", linewidth=0.8)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(bottom=max(relative[1:].min() - 10.0, -160.0), top=5.0)
    axes.set_title(f"SNDR {figures['sndr_db']:.2f} dB, "
                   f"SFDR {figures['sfdr_db']:.2f} dB")
    axes.grid(True, linewidth=0.3)
    axes.figure.tight_layout()
    axes.figure.savefig(path, dpi=120)
    plt.close(axes.figure)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="SNDR, SFDR and ENOB of a coherent ADC code record")
    parser.add_argument("--record", required=True,
                        help="text file of 'time_ns code dvalid late' lines")
    parser.add_argument("--samples", required=True, type=int,
                        help="number of valid codes to analyse")
    parser.add_argument("--cycles", type=int,
                        help="tone cycles in the record (default: largest bin)")
    parser.add_argument("--plot", help="PNG file for the spectrum")
    arguments = parser.parse_args(argv)

    try:
        if arguments.samples < 8:
            raise RecordError("--samples must be at least 8")
        codes = valid_codes(arguments.record, arguments.samples)
        figures = spectrum_figures(codes, arguments.cycles)
    except RecordError as error:
        print(f"fft.py: error: {error}", file=sys.stderr)
        return 1

    if arguments.plot:
        plot_spectrum(figures, arguments.plot)

    print(f"valid_codes = {len(codes)}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob = {figures['enob']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
