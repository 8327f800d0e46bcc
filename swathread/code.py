"""The committed threshold code, or one given in its place, refused unless it is an integer from 0 to 31.

    python3 -m swathread.code INCLUDE
    python3 -m swathread.code --code CODE
"""
import math
import re
import sys
from pathlib import Path

from swathread import ConfigError
from swathread.cli import guarded

CODES = range(32)
LINE = re.compile(r"(?im)^\s*\.param\s+code\s*=\s*(\S+)\s*$")


def check_code(text, where):
    try:
        value = float(text.strip().strip("{}'\""))
    except ValueError:
        raise ConfigError(f"{where}threshold code {text!r} is not a number") from None
    if not math.isfinite(value) or value != int(value) or int(value) not in CODES:
        raise ConfigError(f"{where}threshold code {text} is not an integer from {CODES[0]} to {CODES[-1]}")
    return int(value)


def read_code(include):
    include = Path(include)
    if not include.is_file():
        raise ConfigError(f"{include}: no such file")
    found = LINE.findall(include.read_text())
    if len(found) != 1:
        raise ConfigError(f"{include}: no single '.param code=N' line")
    return check_code(found[0], f"{include}: ")


def main(argv):
    if len(argv) == 2 and argv[0] == "--code":
        # a code given on the command line is written as plain digits, so that signoff gets what was typed
        if not re.fullmatch(r"\d+", argv[1]):
            raise ConfigError(f"threshold code {argv[1]!r} is not an integer from {CODES[0]} to {CODES[-1]}")
        print(f"threshold code {check_code(argv[1], '')}, in place of the committed one")
    elif len(argv) == 1:
        print(f"threshold code {read_code(argv[0])} in {argv[0]}")
    else:
        raise ConfigError("usage: python3 -m swathread.code INCLUDE, or python3 -m swathread.code --code CODE")


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
