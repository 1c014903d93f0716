# ==============================================================================
# test_fft.py    known-answer tests of scripts/fft.py
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "fft.py"
sys.path.insert(0, str(SCRIPT.parent))

import fft  # noqa: E402


def tone(count, cycles, amplitude, phase=0.3, harmonic=1):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * harmonic * cycles * n / count + harmonic * phase)


def quantised(count, cycles, bits):
    amplitude = 2 ** (bits - 1) - 0.5
    return np.round(amplitude + tone(count, cycles, amplitude)), amplitude


def write_record(path, codes, dvalid=None, late=None, header=True):
    dvalid = np.ones(len(codes), dtype=int) if dvalid is None else dvalid
    late = np.zeros(len(codes), dtype=int) if late is None else late
    lines = ["# time_ns code dvalid late"] if header else []
    for index, code in enumerate(codes):
        lines.append(f"{50.0 * index:.3f} {int(code)} {dvalid[index]} {late[index]}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def refused(result, phrase):
    assert result.returncode != 0
    assert phrase in result.stderr
    assert "sndr_db" not in result.stdout


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("bits", [8, 10])
def test_ideal_quantiser(bits):
    codes, amplitude = quantised(4096, 1021, bits)
    figures = fft.spectrum_figures(codes)
    expected = 10 * math.log10(6 * amplitude ** 2)
    assert figures["signal_bin"] == 1021
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert figures["enob"] == pytest.approx(bits, abs=0.05)


def test_ideal_quantiser_reduced_amplitude():
    # -6 dBFS costs 6 dB of SNDR, so a scaling slip shows
    count, cycles = 4096, 1021
    amplitude = 0.5 * (2 ** 7 - 0.5)
    codes = np.round(127.5 + tone(count, cycles, amplitude))
    figures = fft.spectrum_figures(codes)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(6 * amplitude ** 2), abs=0.3)


@pytest.mark.parametrize("second_dbc, third_dbc", [(-50.0, -40.0), (-40.0, -50.0)])
def test_harmonics(second_dbc, third_dbc):
    count, cycles, amplitude = 1024, 401, 1.0
    samples = (tone(count, cycles, amplitude)
               + tone(count, cycles, amplitude * 10 ** (second_dbc / 20), harmonic=2)
               + tone(count, cycles, amplitude * 10 ** (third_dbc / 20), harmonic=3))
    figures = fft.spectrum_figures(samples, cycles)
    sndr = -10 * math.log10(10 ** (second_dbc / 10) + 10 ** (third_dbc / 10))
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(sndr, abs=0.1)
    assert figures["sndr_db"] < figures["sfdr_db"]


def test_white_noise():
    count, cycles, amplitude, sigma = 16384, 4093, 1.0, 0.01
    noise = np.random.default_rng(20).normal(0.0, sigma, count)
    figures = fft.spectrum_figures(tone(count, cycles, amplitude) + noise)
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.2)


def test_enob_formula():
    assert fft.enob(1.76) == pytest.approx(0.0)
    assert fft.enob(49.92) == pytest.approx(8.0)
    assert fft.enob(44.0) == pytest.approx((44.0 - 1.76) / 6.02)


# ==============================================================================
# Command line
# ==============================================================================

def test_record_skips_invalid_codes(tmp_path):
    codes, _ = quantised(64, 13, 8)
    warmup = np.full(5, 200)
    record = np.concatenate([warmup, codes[:20], [17], codes[20:], [3, 3]])
    dvalid = np.concatenate([np.zeros(5, int), np.ones(20, int), [0],
                             np.ones(44, int), [1, 1]])
    late = np.zeros(len(record), int)
    late[25] = 1
    path = write_record(tmp_path / "record.txt", record, dvalid, late)

    result = run("--record", path, "--samples", 64, "--cycles", 13,
                 "--plot", tmp_path / "spectrum.png")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    expected = fft.spectrum_figures(codes, 13)
    assert values["valid_codes"] == 64
    assert values["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-3)
    assert values["sfdr_db"] == pytest.approx(expected["sfdr_db"], abs=1e-3)
    assert values["enob"] == pytest.approx(expected["enob"], abs=1e-3)
    assert (tmp_path / "spectrum.png").stat().st_size > 0


def test_refuses_missing_file(tmp_path):
    refused(run("--record", tmp_path / "absent.txt", "--samples", 64), "cannot read")


def test_refuses_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# time_ns code dvalid late\n\n")
    refused(run("--record", path, "--samples", 64), "no samples")


def test_refuses_truncated_record(tmp_path):
    codes, _ = quantised(64, 13, 8)
    path = write_record(tmp_path / "short.txt", codes[:63])
    refused(run("--record", path, "--samples", 64), "truncated")


def test_refuses_too_few_valid_codes(tmp_path):
    codes, _ = quantised(64, 13, 8)
    dvalid = np.ones(64, int)
    dvalid[10] = 0
    path = write_record(tmp_path / "gap.txt", codes, dvalid)
    refused(run("--record", path, "--samples", 64), "truncated")


@pytest.mark.parametrize("line, phrase", [
    ("100.0 12 1", "columns"),
    ("100.0 12 1 0 7", "columns"),
    ("100.0 abc 1 0", "not a number"),
    ("1e2x 12 1 0", "not a number"),
    ("100.0 256 1 0", "outside"),
    ("100.0 -1 1 0", "outside"),
    ("100.0 12.5 1 0", "not an integer"),
    ("100.0 12 2 0", "0 or 1"),
    ("100.0 12 1 nan", "not an integer"),
])
def test_refuses_garbled_line(tmp_path, line, phrase):
    codes, _ = quantised(64, 13, 8)
    path = write_record(tmp_path / "garbled.txt", codes)
    text = path.read_text().splitlines()
    text.insert(30, line)
    path.write_text("\n".join(text) + "\n")
    refused(run("--record", path, "--samples", 64), phrase)


def test_refuses_wrong_tone_bin(tmp_path):
    codes, _ = quantised(64, 11, 8)
    path = write_record(tmp_path / "bin11.txt", codes)
    refused(run("--record", path, "--samples", 64, "--cycles", 13), "not coherent")


def test_refuses_fractional_cycles(tmp_path):
    n = np.arange(64)
    codes = np.round(127.5 + 127 * np.sin(2 * np.pi * 13.4 * n / 64))
    path = write_record(tmp_path / "leak.txt", codes)
    refused(run("--record", path, "--samples", 64, "--cycles", 13), "not coherent")
    refused(run("--record", path, "--samples", 64), "not coherent")


def test_refuses_cycles_not_coprime(tmp_path):
    codes, _ = quantised(64, 16, 8)
    path = write_record(tmp_path / "bin16.txt", codes)
    refused(run("--record", path, "--samples", 64, "--cycles", 16), "coprime")
