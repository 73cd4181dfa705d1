#!/usr/bin/env python3
# Function bench bit count

import sys

import bits


def measure(time, traces, vdd, timing, report):
    return bits.bits_ok(time, traces["out"], traces["ready"], traces["en"], vdd, report=report, **timing)


if __name__ == "__main__":
    sys.exit(bits.post("bits_ok", "Print bits_ok for the function bench.", "function.dat", measure))
