#!/usr/bin/env python3
"""Types out a copy of the sleep controller whose header has half its width and fingers."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def halve(match):
    return f"{match[1]}{float(match[2]) / 2:g}{match[3]}"


def main():
    if len(sys.argv) != 2:
        print("usage: half_header.py OUTPUT", file=sys.stderr)
        return 2
    lines = (ROOT / "netlist" / "sleep_ctrl.sp").read_text().splitlines()
    headers = [index for index, line in enumerate(lines) if line.split()[:1] == ["xhdr"]]
    if len(headers) != 1:
        print(f"half_header: {len(headers)} header devices in the sleep controller, 1 expected", file=sys.stderr)
        return 1

    # keep the finger width, so both the width and the finger count are halved
    device = lines[headers[0]].split("$")[0]
    fingers = re.search(r"\bng=(\d+)", device)
    if not fingers or int(fingers[1]) % 2:
        print("half_header: the header has no even finger count", file=sys.stderr)
        return 1
    device = re.sub(r"(\bw=)([\d.]+)(u)", halve, device)
    device = re.sub(r"\bng=\d+", f"ng={int(fingers[1]) // 2}", device)
    lines[headers[0]] = device.rstrip() + "   $ halved for the wake record"

    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"header: {lines[headers[0]]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
