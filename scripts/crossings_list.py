#!/usr/bin/env python3
"""List the crossings of benches/crossings.toml as a table."""

import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
HEADER = ("Crossing", "Process", "Temperature", "Supply", "Resistor")


def main():
    # read the crossings' own corners, not the included ones
    corners = tomllib.loads(CONFIG.read_text()).get("corner", [])
    if not corners:
        print(f"no [[corner]] in {CONFIG}", file=sys.stderr)
        return 1
    rows = [(corner["name"], corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V",
             corner.get("res", "typical")) for corner in corners]

    # print a simple reStructuredText table
    widths = [max(len(row[column]) for row in [HEADER] + rows) for column in range(len(HEADER))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(HEADER, widths)).rstrip())
    print(rule)
    for row in rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main())
