#!/usr/bin/env python3
# Figures of the logic's flow run

import argparse
import math
import re
import sys
from pathlib import Path

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
COMPLETE = "[INFO DRT-0198] Complete detail routing."


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = list(VIOLATIONS.finditer(text))
    if not counts:
        raise ValueError("the detailed route log holds no violation count")
    complete = text.rfind(COMPLETE)
    if complete < counts[-1].end():
        raise ValueError("the detailed route log does not end its last iteration with a complete routing")
    return int(counts[-1].group(1))


def slack_value(text, name):
    """The one value printed on a line 'NAME VALUE' by flow/sta.tcl, in ns."""
    values = re.findall(rf"^{name} (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one {name} line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {values[0]}") from None
    # OpenSTA gives a huge slack where no path is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ValueError(f"{name} is {values[0]}, so no path was timed")
    return value


def corner_slacks(text, corner):
    """Return (setup, hold) slack in ns from an OpenSTA log of flow/sta.tcl at one corner."""
    errors = re.findall(r"^Error.*$", text, re.M)
    if errors:
        raise ValueError(f"OpenSTA reported {errors[0]}")
    corners = re.findall(r"^corner (\S+)\s*$", text, re.M)
    if corners != [corner]:
        raise ValueError(f"the timing log is not of the {corner} corner alone: {corners}")
    return slack_value(text, "setup_slack"), slack_value(text, "hold_slack")


def worst(setup, hold):
    return min(setup, hold)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the routing violations and the worst slack at each corner.")
    parser.add_argument("--route-log", required=True, help="the flow's detailed route log")
    parser.add_argument("--timing", action="append", required=True, metavar="CORNER=LOG",
                        help="OpenSTA log of flow/sta.tcl at one corner")
    args = parser.parse_args(argv)

    try:
        lines = [f"route_violations = {route_violations(Path(args.route_log).read_text())}"]
        for item in args.timing:
            corner, separator, log = item.partition("=")
            if not separator or not corner or not log:
                raise ValueError(f"--timing takes CORNER=LOG, not {item}")
            if any(line.startswith(f"slack_{corner}_ns ") for line in lines):
                raise ValueError(f"the {corner} corner is given twice")
            setup, hold = corner_slacks(Path(log).read_text(), corner)
            print(f"flow_figures: {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns",
                  file=sys.stderr)
            lines.append(f"slack_{corner}_ns = {worst(setup, hold):.4f}")
    except (OSError, ValueError) as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
