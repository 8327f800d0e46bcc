import contextlib
import io
import os
import sys
from pathlib import Path

from swathread import ConfigError, MeasureError


def run_folder(argv):
    """The bench's run folder: the first argument, else $SIGNOFF_DIR."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ConfigError("no run folder given and SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise ConfigError(f"{path}: not a folder")
    return path


def guarded(main, argv):
    """Run a command and end it with one line on stderr and a non-zero status if it fails.

    A configuration error exits with 2, a failed measurement with 1, and neither prints a figure.
    """
    # output is held back until the command succeeds, so that a failure part way leaves no figures
    held = io.StringIO()
    try:
        with contextlib.redirect_stdout(held):
            main(argv)
    except ConfigError as error:
        print(f"configuration error: {error}", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    print(held.getvalue(), end="")
    return 0
