#!/usr/bin/env python3
# Calib bench first correct bit

import sys

import bits


def measure(time, traces, vdd, timing, report):
    seconds = bits.first_bit(time, traces["out"], traces["ready"], traces["en"], vdd, report=report, **timing)
    return f"{seconds * 1e6:.4f}"


if __name__ == "__main__":
    sys.exit(bits.post("first_bit_us", "Print first_bit_us for the calib bench.", "calib.dat", measure))
