#!/usr/bin/env python3
# Function bench bits and first bit

import sys

import bits


def count(time, traces, vdd, timing, report):
    return bits.bits_ok(time, traces["out"], traces["ready"], traces["en"], vdd, report=report, **timing)


def first_bit(time, traces, vdd, timing, report):
    seconds = bits.first_bit(time, traces["out"], traces["ready"], traces["en"], vdd, report=report, **timing)
    return f"{seconds * 1e6:.4f}"


if __name__ == "__main__":
    sys.exit(bits.post("Print bits_ok and first_bit_us for the function bench.", "function.dat",
                       {"bits_ok": count, "first_bit_us": first_bit}))
