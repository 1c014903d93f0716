#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_segments.py    coherent record from parallel converter runs
# ------------------------------------------------------------------------------
"""Runs a whole-converter deck as several segments side by side and joins
their codes into one coherent record. Segment k shifts the input sine by
k * per samples, so with every segment sampling at the same instants after
its own warm-up the joined codes are those of one continuous record."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fft  # noqa: E402
import stage_stats  # noqa: E402

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class SegmentError(RuntimeError):
    """A segment did not run or did not give what the record needs."""


# ==============================================================================
# Decks
# ==============================================================================

def segment_deck(template, root, header, netlist, shift_s, ctrl_link, seed):
    """The deck of one segment: the template after its title line, with the
    models and cells included, $ROOT resolved and the input shifted."""
    lines = template.split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    if ".param segment_shift = 0" not in body:
        raise SegmentError("the deck has no '.param segment_shift = 0' line")
    body = body.replace(".param segment_shift = 0", f".param segment_shift = {shift_s:.9e}")
    # ngspice lower-cases d_cosim's sim_args, so the model is reached
    # through a lower-case link in the segment's own folder.
    body = re.sub(r'sim_args=\["\$ROOT/build/([\w.]+)"\]', f'sim_args=["./{ctrl_link}"]', body)
    body = body.replace("$ROOT", str(root))
    # Each segment draws its own fixed noise sequence.
    return "\n".join([title, f'.include "{header}"', f".option seed={seed}", f'.include "{netlist}"', body])


# ==============================================================================
# Records
# ==============================================================================

def read_segment(path):
    """[(time_ns, code, dvalid, late)] of one segment's record."""
    rows = []
    for line in pathlib.Path(path).read_text().split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 4:
            raise SegmentError(f"{path}: unreadable line {line!r}")
        try:
            rows.append((float(words[0]), int(float(words[1])), int(float(words[2])), int(float(words[3]))))
        except ValueError:
            raise SegmentError(f"{path}: unreadable line {line!r}") from None
    return rows


def join(segments, per):
    """Join the first `per` valid codes of each segment, in order. Every
    segment must give its first valid code at the same time, else the
    shifts would not line up."""
    joined, first = [], None
    for index, rows in enumerate(segments):
        valid = [row for row in rows if row[2] == 1]
        if len(valid) < per:
            raise SegmentError(f"segment {index} gave {len(valid)} valid codes, {per} needed")
        if first is None:
            first = valid[0][0]
        elif abs(valid[0][0] - first) > 1.0:
            raise SegmentError(f"segment {index} gave its first valid code at {valid[0][0]} ns, not {first} ns")
        joined.extend(valid[:per])
    return joined


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--segments", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--fs", type=float, default=20e6)
    parser.add_argument("--ctrl", default="ctrl_fast.vvp", help="Icarus model in build/")
    parser.add_argument("--plot", help="spectrum PNG")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) // 2),
                        help="ngspice processes at once, half the cores unless given")
    parser.add_argument("--stats-from-ns", type=float, required=True,
                        help="start of the per-stage common-mode and handshake figures")
    args = parser.parse_args(argv)
    try:
        if args.samples % args.segments:
            raise SegmentError("the samples do not divide into equal segments")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        root = pathlib.Path.cwd()
        template = (root / args.deck).read_text()
        per = args.samples // args.segments
        folders = []
        for index in range(args.segments):
            where = folder / f"segment{index}"
            where.mkdir(parents=True, exist_ok=True)
            link = where / args.ctrl.lower()
            if not link.exists():
                link.symlink_to(root / "build" / args.ctrl)
            deck = segment_deck(template, root, header, netlist, index * per / args.fs, args.ctrl.lower(), index + 1)
            (where / "run.sp").write_text(deck)
            folders.append(where)

        # The shared fixture includes its bias file through $ROOT, which
        # ngspice reads from the environment in a nested include.
        environment = dict(os.environ, ROOT=str(root))

        # never more ngspice processes than the jobs allowed
        waiting, running, figures = list(folders), [], {}
        while waiting or running:
            while waiting and len(running) < args.jobs:
                where = waiting.pop(0)
                log = open(where / "run.log", "w")
                running.append((where, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                                             stderr=subprocess.STDOUT, env=environment)))
            where, log, process = running.pop(0)
            process.wait()
            log.close()
            text = (where / "run.log").read_text(errors="replace")
            bad = ERRORS.search(text)
            if process.returncode or bad:
                for _, other_log, other in running:
                    other.kill()
                    other_log.close()
                raise SegmentError(f"{where}/run.log: ngspice failed ({bad.group(0) if bad else process.returncode})")
            for name, value in FIGURE.findall(text):
                figures.setdefault(name, []).append(value)
        runs = [(where, None, None) for where in folders]
        segments = [read_segment(where / "codes.txt") for where, _, _ in runs]
        stages = stage_stats.merge([stage_stats.stage_figures(stage_stats.read_waves(where / "stages.txt"),
                                                              args.stats_from_ns * 1e-9) for where, _, _ in runs])
        joined = join(segments, per)
        with open(folder / "codes.txt", "w") as stream:
            stream.write("# time_ns code dvalid late (joined segments)\n")
            for index, (_, code, dvalid, late) in enumerate(joined):
                stream.write(f"{index * 1e9 / args.fs:.1f} {code} {dvalid} {late}\n")
    except (KeyError, OSError, SegmentError, stage_stats.StatsError) as error:
        print(f"adc_segments: {error}", file=sys.stderr)
        return 1
    for name in ("p_mw",):
        if name in figures:
            values = [float(value) for value in figures[name]]
            print(f"{name} = {sum(values) / len(values):.6g}")
    for name in ("late_events", "stage6_idle"):
        if name in figures:
            print(f"{name} = {sum(float(value) for value in figures[name]):.6g}")
    print(stage_stats.report(stages))
    command = ["--record", str(folder / "codes.txt"), "--samples", str(args.samples), "--cycles", str(args.cycles)]
    if args.plot:
        command += ["--plot", args.plot]
    return fft.main(command)


if __name__ == "__main__":
    sys.exit(main())
