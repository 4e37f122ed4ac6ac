#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# band_table.py    band table of the band search from a vco log
# ------------------------------------------------------------------------------
"""Write the band search's starting table from the vco bench's log at tt.

    python3 benches/band_table.py LOG [--inc benches/measure/band_search.inc]

The table holds each band's period at vmid in ns and its Kv/f in 1/V. It
must be rewritten whenever the ring changes.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BANDS = 16
START = "* band table of the vco bench at vmid and tt"
END = "* The ring's speed follows vmid"


class TableError(Exception):
    """A log without every band, or a search file without its table."""


def read_bands(text):
    """Periods in ns and Kv/f in 1/V of every band, from the vco bench's printed figures."""
    values = {}
    for name, value in re.findall(r"^(f_b\d+_mid_ghz|kvf_b\d+_per_v)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        values[name] = float(value)
    periods, gains = [], []
    for band in range(BANDS):
        frequency = values.get(f"f_b{band}_mid_ghz")
        gain = values.get(f"kvf_b{band}_per_v")
        if frequency is None or gain is None or not frequency > 0 or not gain > 0:
            raise TableError(f"band {band} has no frequency or Kv/f at vmid in the log")
        periods.append(1 / frequency)
        gains.append(gain)
    if any(later <= earlier for earlier, later in zip(periods, periods[1:])):
        raise TableError("the bands' periods do not rise with the code")
    return periods, gains


def table(periods, gains, source):
    """The table's lines in the search file."""
    def rows(name, values, form):
        cells = [form.format(value) for value in values]
        half = BANDS // 2
        return (f"compose {name:<6} values {' '.join(cells[:half])}\n"
                f"+{'':<20} {' '.join(cells[half:])}\n")
    return (f"{START}, period in ns and Kv/f in 1/V\n"
            f"* written by benches/band_table.py from {source}\n"
            + rows("shape", periods, "{:.3f}") + rows("kvband", gains, "{:.2f}") + "\n")


def rewrite(inc, periods, gains, source):
    text = inc.read_text()
    start, end = text.find(START), text.find(END)
    if start < 0 or end < start:
        raise TableError(f"{inc} has no band table")
    inc.write_text(text[:start] + table(periods, gains, source) + text[end:])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", type=Path)
    parser.add_argument("--inc", type=Path, default=ROOT / "benches/measure/band_search.inc")
    parser.add_argument("--source", default="the vco bench at tt")
    options = parser.parse_args(arguments)
    try:
        periods, gains = read_bands(options.log.read_text())
        rewrite(options.inc, periods, gains, options.source)
    except (OSError, TableError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
