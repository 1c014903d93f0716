#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pilot_cost.py    CPU, time points and devices a conversion
# ------------------------------------------------------------------------------
"""Reads the log of the converter pilot, which stops after its pre-roll,
reports ngspice's resource use, resumes for a number of conversions and
reports again, and prints the cost of one conversion. With --netlist it
also counts the PSP devices of the converter from the run's netlist."""

import argparse
import re
import sys

USAGE = {
    "cpu_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M),
    "points": re.compile(r"^Transient timepoints = (\S+)", re.M),
    "iterations": re.compile(r"^Transient iterations = (\S+)", re.M),
}
MOS = re.compile(r"\bsg13_lv_[np]mos\b")


class CostError(RuntimeError):
    """The log or netlist cannot give the figures."""


# ==============================================================================
# Resource reports
# ==============================================================================

def reports(text):
    """The resource figures of each report in the log, in order."""
    found = {name: [float(value) for value in pattern.findall(text)] for name, pattern in USAGE.items()}
    counts = {len(values) for values in found.values()}
    if len(counts) != 1:
        raise CostError("the resource reports are incomplete")
    count = counts.pop()
    if count != 2:
        raise CostError(f"{count} resource reports, 2 expected (after the pre-roll and at the end)")
    return [{name: found[name][k] for name in USAGE} for k in range(count)]


def per_conversion(text, conversions):
    preroll, total = reports(text)
    if conversions < 1:
        raise CostError("no conversion to divide by")
    figures = {f"preroll_{name}": preroll[name] for name in USAGE}
    for name in USAGE:
        spent = total[name] - preroll[name]
        if spent <= 0:
            raise CostError(f"{name} did not grow after the pre-roll")
        figures[f"{name}_per_conversion"] = spent / conversions
    return figures


# ==============================================================================
# Devices
# ==============================================================================

def subcircuits(text):
    """{name: body lines} of every subcircuit in a flat netlist text."""
    cells, name, skip = {}, None, False
    lines = re.sub(r"\n\+", " ", text).split("\n")
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise CostError(f"subcircuit {words[1]} opens inside {name}")
            # ngspice keeps the first definition of a name
            name = words[1].lower()
            skip = name in cells
            cells.setdefault(name, [])
        elif keyword == ".ends":
            name = None
        elif name is not None and not skip:
            cells[name].append(words)
    return cells


def devices(cells, top):
    """PSP transistors below top, counting every instance."""
    memo = {}

    def count(name, trail):
        if name in trail:
            raise CostError(f"subcircuit {name} contains itself")
        if name not in memo:
            total = 0
            for words in cells[name]:
                if not words[0].lower().startswith("x"):
                    continue
                if MOS.search(" ".join(words)):
                    total += 1
                    continue
                child = next((word.lower() for word in reversed(words) if word.lower() in cells), None)
                if child is not None:
                    total += count(child, trail | {name})
            memo[name] = total
        return memo[name]

    if top not in cells:
        raise CostError(f"no subcircuit {top}")
    return count(top, frozenset())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--netlist", nargs="*", default=[], help="files that hold the converter's subcircuits")
    parser.add_argument("--top", default="nitap_adc")
    args = parser.parse_args(argv)
    try:
        try:
            text = open(args.log, errors="replace").read()
            netlist = "\n".join(open(path).read() for path in args.netlist)
        except OSError as error:
            raise CostError(str(error)) from None
        figures = per_conversion(text, args.conversions)
        if args.netlist:
            figures["devices"] = devices(subcircuits(netlist), args.top.lower())
    except CostError as error:
        print(f"pilot_cost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
