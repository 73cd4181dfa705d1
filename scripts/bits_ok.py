#!/usr/bin/env python3
# Function bench bit count

import sys

import bits


def main(argv=None):
    parser = bits.options("Print bits_ok for the function bench.", "function.dat")
    args = parser.parse_args(argv)

    def report(text):
        print(f"bits_ok: {text}", file=sys.stderr)

    try:
        path, vdd, timing = bits.setup(args, "function.dat")
        report(f"reading {path} at vdd {vdd} V")
        time, traces = bits.read_wrdata(path)
        count = bits.bits_ok(time, traces["out"], traces["ready"], traces["en"], vdd,
                             report=report, **timing)
    except Exception as error:
        report(f"error: {error}")
        return 1

    print(f"bits_ok = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
