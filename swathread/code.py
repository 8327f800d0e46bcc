"""The committed threshold code, refused unless it is an integer from 0 to 31.

    python3 -m swathread.code INCLUDE
"""
import math
import re
import sys
from pathlib import Path

from swathread import MeasureError
from swathread.cli import guarded

CODES = range(32)
LINE = re.compile(r"(?im)^\s*\.param\s+code\s*=\s*(\S+)\s*$")


def read_code(include):
    include = Path(include)
    if not include.is_file():
        raise MeasureError(f"{include}: no such file")
    found = LINE.findall(include.read_text())
    if len(found) != 1:
        raise MeasureError(f"{include}: no single '.param code=N' line")
    text = found[0].strip("{}'\"")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{include}: threshold code {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value != int(value) or int(value) not in CODES:
        raise MeasureError(f"{include}: threshold code {found[0]} is not an integer from "
                           f"{CODES[0]} to {CODES[-1]}")
    return int(value)


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m swathread.code INCLUDE")
    print(f"threshold code {read_code(argv[0])} in {argv[0]}")


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
