import os
import sys
from pathlib import Path

from swathread import MeasureError


def run_folder(argv):
    """The bench's run folder: the first argument, else $SIGNOFF_DIR."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"{path}: not a folder")
    return path


def guarded(main, argv):
    """Run a measurement; a missing or garbled input ends it with exit status 1 and no figure."""
    try:
        main(argv)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0
