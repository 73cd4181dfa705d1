#!/usr/bin/env python3
# Calib bench first correct bit

import sys

import bits


def main(argv=None):
    parser = bits.options("Print first_bit_us for the calib bench.", "calib.dat")
    args = parser.parse_args(argv)

    def report(text):
        print(f"first_bit: {text}", file=sys.stderr)

    # A record that reads well but never settles to correct bits is a result,
    # not a broken run, so the bench's other figures are kept.
    try:
        path, vdd, timing = bits.setup(args, "calib.dat")
        report(f"reading {path} at vdd {vdd} V")
        time, traces = bits.read_wrdata(path)
        seconds = bits.first_bit(time, traces["out"], traces["ready"], traces["en"], vdd,
                                 report=report, **timing)
    except bits.NoCorrectRun as error:
        report(f"no correct run: {error}")
        print("first_bit_us = failed")
        return 0
    except Exception as error:
        report(f"error: {error}")
        return 1

    print(f"first_bit_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
