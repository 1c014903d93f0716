#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# residues.py    stage residues and flash decisions of a converter record
# ------------------------------------------------------------------------------
"""Reads the segment folders of a record that adc_segments.py ran (each
segment's stages.txt and codes.txt) and, for every code of the record,
the conversion that gave it: every stage's differential output r_k at its
own request.

A stage's decision D_k (-1, 0 or +1) is the one that fits its output to
its input, r_k = 2 r_(k-1) - D_k Vr, for stages 2 to 6; the flash's
decision is what is left of the code after those stages,

    code = F + sum over k of (D_k + 1) 2^(6 - k),    F in 0..3,

taken modulo 64, which leaves stage 1's share out. The figures are the
residue error r_k - (2 r_(k-1) - D_k Vr) of stages 2 to 6 at the request,
the flash decisions that differ from an ideal 2-bit flash on r_6
(thresholds -Vr/2, 0 and +Vr/2), and, with --cycles, the record's SNDR
and the SNDR with everything after stage k ideal: stage k's decisions and
those before it, then an ideal (8 - k)-bit quantizer on r_k. After stage 6
that is the record with an ideal flash."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fft  # noqa: E402
import stage_stats  # noqa: E402

STAGES = stage_stats.STAGES
FIRST = 1 + len(stage_stats.COMMON)


class ResidueError(RuntimeError):
    """The record cannot give the figures."""


def read_codes(path):
    """[(time_ns, code)] of the valid codes of one segment."""
    rows = []
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise ResidueError(f"{path}: {error}") from None
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            time_ns, code, dvalid = float(words[0]), int(float(words[1])), int(float(words[2]))
        except (IndexError, ValueError):
            raise ResidueError(f"{path}: unreadable line {line!r}") from None
        if dvalid:
            rows.append((time_ns, code))
    return rows


def conversion(data, sample, period):
    """Every stage's differential output at its first request within one
    period after the sampling edge."""
    time = data[:, 0]
    level = 0.5 * np.mean(data[:, 1])
    residues = []
    for stage in range(STAGES):
        column = FIRST + stage * len(stage_stats.SIGNALS)
        op, on, req = data[:, column], data[:, column + 1], data[:, column + 3]
        rises = stage_stats.rising(time, req, level)
        rises = rises[(rises > sample) & (rises < sample + period)]
        if not rises.size:
            raise ResidueError(f"stage {stage + 1} has no request within {period * 1e9:.0f} ns of the "
                               f"sample at {sample * 1e9:.1f} ns")
        residues.append(float(np.interp(rises[0], time, op) - np.interp(rises[0], time, on)))
    return residues


def decisions(residues, code, vref):
    """Stage decisions D_2..D_6, residue errors of stages 2 to 6, and the
    flash's decision taken from the code."""
    stages, errors = [], []
    for k in range(1, STAGES):
        decision = int(np.rint((2 * residues[k - 1] - residues[k]) / vref))
        if abs(decision) > 1:
            raise ResidueError(f"stage {k + 1} output {residues[k]:.4f} V does not follow from "
                               f"{residues[k - 1]:.4f} V with any decision")
        stages.append(decision)
        errors.append(residues[k] - (2 * residues[k - 1] - decision * vref))
    if code >= 255:
        raise ResidueError("code 255 may be clamped, so the flash's decision cannot be taken from it")
    rest = code - sum((decision + 1) << (STAGES - k) for k, decision in enumerate(stages, start=1))
    flash = rest % 64
    if flash > 3:
        raise ResidueError(f"code {code} does not fit the stage decisions {stages}")
    return stages, errors, flash


def ideal_flash(residue, vref):
    return int(residue > -vref / 2) + int(residue > 0) + int(residue > vref / 2)


def read_record(folder, segments, per, latency_ns, period_ns, vref):
    """One row a code, in record order: time read, code, residues, stage
    decisions, residue errors, flash decision and ideal flash decision."""
    rows = []
    for index in range(segments):
        where = pathlib.Path(folder) / f"segment{index}"
        codes = read_codes(where / "codes.txt")
        if len(codes) < per:
            raise ResidueError(f"{where}: {len(codes)} valid codes, {per} needed")
        try:
            data = stage_stats.read_waves(where / "stages.txt")
        except stage_stats.StatsError as error:
            raise ResidueError(str(error)) from None
        level = 0.5 * np.mean(data[:, 1])
        falls = stage_stats.falling(data[:, 0], data[:, 2], level)
        for time_ns, code in codes[:per]:
            wanted = (time_ns - latency_ns) * 1e-9
            near = falls[np.abs(falls - wanted) < 0.1 * period_ns * 1e-9]
            if not near.size:
                raise ResidueError(f"{where}: no CLK fall near {wanted * 1e9:.1f} ns for the code read at {time_ns} ns")
            residues = conversion(data, near[0], period_ns * 1e-9)
            stages, errors, flash = decisions(residues, code, vref)
            rows.append({"time_ns": time_ns, "code": code, "residues": residues, "stages": stages,
                         "errors": errors, "flash": flash, "ideal": ideal_flash(residues[-1], vref)})
    return rows


def ideal_back_end(row, stage, vref):
    """The code with the conversion from stage `stage`'s output on done by
    ideal stages and an ideal flash: the decisions up to that stage, then
    an ideal (8 - stage)-bit quantizer on its residue over +/-vref."""
    later = sum((decision + 1) << (STAGES - k) for k, decision in enumerate(row["stages"], start=1))
    first = row["code"] - row["flash"] - later
    kept = sum((decision + 1) << (STAGES - k) for k, decision in enumerate(row["stages"][:stage - 1], start=1))
    steps = 2 ** (8 - stage)
    level = int(np.floor((row["residues"][stage - 1] + vref) / (2 * vref) * steps))
    return first + kept + min(max(level, 0), steps - 1)


def figures(rows):
    errors = np.array([row["errors"] for row in rows])
    result = {}
    for k in range(1, STAGES):
        result[f"residue_err_mv_s{k + 1}"] = 1e3 * np.abs(errors[:, k - 1]).max()
        result[f"residue_rms_mv_s{k + 1}"] = 1e3 * np.sqrt(np.mean(errors[:, k - 1] ** 2))
    result["flash_decisions"] = len(rows)
    result["flash_wrong"] = sum(row["flash"] != row["ideal"] for row in rows)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the record's run folder, with segment0, segment1, ...")
    parser.add_argument("--segments", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--cycles", type=int, help="sine cycles in the record, for the SNDR figures")
    parser.add_argument("--latency-ns", type=float, required=True, help="from the sampling edge to the code's read")
    parser.add_argument("--period-ns", type=float, default=50.0)
    parser.add_argument("--vref", type=float, default=0.4, help="VREFP - VREFN")
    args = parser.parse_args(argv)
    try:
        if args.samples % args.segments:
            raise ResidueError("the samples do not divide into equal segments")
        rows = read_record(args.folder, args.segments, args.samples // args.segments, args.latency_ns,
                           args.period_ns, args.vref)
    except ResidueError as error:
        print(f"residues: {error}", file=sys.stderr)
        return 1
    for name, value in figures(rows).items():
        print(f"{name} = {value:.6g}")
    for row in rows:
        if row["flash"] != row["ideal"]:
            print(f"# flash read {row['flash']}, ideal {row['ideal']}: stage 6 residue "
                  f"{row['residues'][-1]:.4f} V, code read at {row['time_ns']:.1f} ns")
    if args.cycles:
        records = [("sndr_db", [row["code"] for row in rows])]
        records += [(f"sndr_ideal_after_s{stage}_db", [ideal_back_end(row, stage, args.vref) for row in rows])
                    for stage in range(1, STAGES + 1)]
        for name, codes in records:
            try:
                sndr = fft.spectrum_figures(np.array(codes, dtype=float), args.cycles)["sndr_db"]
            except fft.RecordError as error:
                print(f"residues: {error}", file=sys.stderr)
                return 1
            print(f"{name} = {sndr:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
