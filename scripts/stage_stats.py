#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stage_stats.py    per-stage common mode and handshake counts of a run
# ------------------------------------------------------------------------------
"""Reads the stage waveforms that a whole-converter deck writes with wrdata
(one time column, then v(vdd), CLK, the flash acknowledge and for each stage
its two outputs, slew-done, request and timeout) and prints, for every
stage, the worst output common-mode error at its slew-done and at its
request, the count of its requests and timeouts after a start time, and its
worst stage time. A stage's time runs from its sampling request (the CLK
fall for stage 1) to its own request, and the chain from the CLK fall to
the flash acknowledge."""

import argparse
import sys

import numpy as np

STAGES = 6
SIGNALS = ("op", "on", "sd", "req", "to")
COMMON = ("vdd", "clk", "ack")


class StatsError(RuntimeError):
    """The waveform file cannot give the figures."""


# ==============================================================================
# Waveforms
# ==============================================================================

def read_waves(path):
    """Time and the named columns of a wrdata file written with
    wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise StatsError(f"{path}: {error}") from None
    width = 1 + len(COMMON) + STAGES * len(SIGNALS)
    if len(header) != width:
        raise StatsError(f"{path}: {len(header)} columns in the header, {width} expected")
    if len(rows) < 2:
        raise StatsError(f"{path}: no waveform")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise StatsError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise StatsError(f"{path}: rows of unequal length")
    if np.any(np.diff(data[:, 0]) < 0):
        raise StatsError(f"{path}: time runs backwards")
    return data


def rising(time, wave, level):
    """Interpolated times at which wave rises through level."""
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling(time, wave, level):
    """Interpolated times at which wave falls through level."""
    return rising(time, -wave, -level)


def durations(starts, ends):
    """For every end, the time since the latest start before it. An end
    with no start before it has no duration."""
    spans = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            spans.append(end - before.max())
    return np.array(spans)


# ==============================================================================
# Figures
# ==============================================================================

def stage_figures(data, start, vcm=0.6):
    """Figures of every stage for events after start (seconds)."""
    time = data[:, 0]
    level = 0.5 * np.mean(data[:, 1])
    clock = falling(time, data[:, 2], level)
    acknowledges = rising(time, data[:, 3], level)
    figures = {}
    sampling = clock
    for stage in range(STAGES):
        column = 1 + len(COMMON) + stage * len(SIGNALS)
        op, on, sd, req, timeout = (data[:, column + k] for k in range(len(SIGNALS)))
        common = 0.5 * (op + on) - vcm
        events = {}
        for name, wave in (("sd", sd), ("req", req), ("to", timeout)):
            crossings = rising(time, wave, level)
            events[name] = crossings[crossings >= start]
        for name in ("sd", "req"):
            errors = np.abs(np.interp(events[name], time, common))
            figures[f"cm_{name}_mv_s{stage + 1}"] = 1e3 * errors.max() if errors.size else 0.0
        figures[f"requests_s{stage + 1}"] = len(events["req"])
        figures[f"timeouts_s{stage + 1}"] = len(events["to"])
        spans = durations(sampling, events["req"])
        figures[f"stage_ns_s{stage + 1}"] = 1e9 * spans.max() if spans.size else 0.0
        sampling = rising(time, req, level)
    chain = durations(clock, acknowledges[acknowledges >= start])
    figures["chain_ns"] = 1e9 * chain.max() if chain.size else 0.0
    return figures


def worst(name):
    """Figures merged by their worst value rather than summed."""
    return name.startswith("cm_") or name.endswith("_ns") or "_ns_" in name


def merge(runs):
    """One set of figures from several runs: the worst common-mode error
    and the summed counts."""
    if not runs:
        raise StatsError("no run to merge")
    merged = {}
    for figures in runs:
        for name, value in figures.items():
            if worst(name):
                merged[name] = max(merged.get(name, 0.0), value)
            else:
                merged[name] = merged.get(name, 0) + value
    return merged


def summary(figures):
    """The worst stage's common-mode errors and the total timeouts."""
    stages = range(1, STAGES + 1)
    return {
        "cm_sd_mv": max(figures[f"cm_sd_mv_s{k}"] for k in stages),
        "cm_req_mv": max(figures[f"cm_req_mv_s{k}"] for k in stages),
        "stage_timeouts": sum(figures[f"timeouts_s{k}"] for k in stages),
        "stage_ns_max": max(figures[f"stage_ns_s{k}"] for k in stages),
        "requests_min": min(figures[f"requests_s{k}"] for k in stages),
        "requests_max": max(figures[f"requests_s{k}"] for k in stages),
    }


def report(figures):
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"{name} = {value:.6g}" for name, value in summary(figures).items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="+")
    parser.add_argument("--start-ns", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        runs = [stage_figures(read_waves(path), args.start_ns * 1e-9) for path in args.waves]
        print(report(merge(runs)))
    except StatsError as error:
        print(f"stage_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
