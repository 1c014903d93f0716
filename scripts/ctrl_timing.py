#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ctrl_timing.py    least delay from CLK fall to a control input change
# ------------------------------------------------------------------------------
"""Reads the VCD that a converter deck writes of nitap_ctrl's bridged inputs
and prints the least time from a falling edge of the clock to a change of any
other input, which must stay clear of the block's capture edge."""

import argparse
import sys


class VcdError(ValueError):
    """The record cannot be measured."""


# ==============================================================================
# Reading
# ==============================================================================

SCALE_FS = {"fs": 1, "ps": 10**3, "ns": 10**6, "us": 10**9, "ms": 10**12, "s": 10**15}


def read_vcd(text):
    """Return ({name: [(time_fs, value), ...]}) for every one-bit wire."""
    codes, changes = {}, {}
    scale, time, in_header = None, None, True
    tokens = iter(text.split())
    for token in tokens:
        if in_header:
            if token == "$timescale":
                scale = _scale("".join(_until_end(tokens)))
            elif token == "$var":
                words = _until_end(tokens)
                if len(words) < 4 or words[1] != "1":
                    raise VcdError(f"unsupported variable declaration: {' '.join(words)}")
                codes[words[2]] = words[3]
                changes[words[3]] = []
            elif token == "$enddefinitions":
                in_header = False
            continue
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                time = int(token[1:]) * scale
            except (ValueError, TypeError):
                raise VcdError(f"bad time stamp {token!r}") from None
            continue
        value, code = token[0], token[1:]
        if value not in "01xzXZ" or code not in codes:
            raise VcdError(f"unreadable value change {token!r}")
        changes[codes[code]].append((time if time is not None else 0, value.lower()))
    if in_header:
        raise VcdError("no $enddefinitions: the record is truncated")
    if scale is None:
        raise VcdError("no $timescale in the record")
    return changes


def _until_end(tokens):
    words = []
    for word in tokens:
        if word == "$end":
            return words
        words.append(word)
    raise VcdError("a declaration has no $end: the record is truncated")


def _scale(text):
    number = text.rstrip("fpnums")
    unit = text[len(number):]
    if unit not in SCALE_FS or number not in ("1", "10", "100"):
        raise VcdError(f"unsupported timescale {text!r}")
    return int(number) * SCALE_FS[unit]


# ==============================================================================
# Measurement
# ==============================================================================

def least_delay(changes, clock):
    """Least time in ns from a falling clock edge to a later change of another
    wire, and that wire's name. Changes before the first falling edge and the
    initial values are not counted."""
    if clock not in changes:
        raise VcdError(f"no clock wire {clock!r} in the record")
    falls = []
    previous = None
    for time, value in changes[clock]:
        if previous == "1" and value == "0":
            falls.append(time)
        previous = value
    if not falls:
        raise VcdError("the clock never falls in the record")
    best, where = None, None
    for name, wire in changes.items():
        if name == clock:
            continue
        previous = None
        for time, value in wire:
            if previous is not None and value != previous and time >= falls[0]:
                last_fall = max(fall for fall in falls if fall <= time)
                delay = time - last_fall
                if best is None or delay < best:
                    best, where = delay, name
            previous = value
    if best is None:
        raise VcdError("no input changed after the first clock fall")
    return best / 1e6, where


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", required=True, help="VCD of the control block's inputs")
    parser.add_argument("--clock", default="d_clk", help="clock wire name")
    args = parser.parse_args(argv)
    try:
        with open(args.record) as stream:
            text = stream.read()
        if not text.strip():
            raise VcdError("the record is empty")
        delay, name = least_delay(read_vcd(text), args.clock)
    except (OSError, VcdError) as error:
        print(f"ctrl_timing: {args.record}: {error}", file=sys.stderr)
        return 1
    print(f"ctrl_input_margin_ns = {delay:.4f}")
    print(f"# least margin on {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
