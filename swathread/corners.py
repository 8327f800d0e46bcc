"""A corner of a configuration, refused unless the configuration or a file that it includes names it.

    python3 -m swathread.corners CONFIG CORNER
"""
import sys
import tomllib
from pathlib import Path

from swathread import ConfigError
from swathread.cli import guarded


def settings_of(config):
    """The parsed files of a configuration, itself first, then each file that it includes."""
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise ConfigError(f"{path}: no such configuration")
        try:
            settings = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{path}: not TOML ({error})") from None
        yield settings
        if "include" in settings:
            pending.append(Path(settings["include"]))


def corners_of(config):
    """Corners by name, over a configuration and the files that it includes."""
    found = {}
    for settings in settings_of(config):
        for corner in settings.get("corner", []):
            found[corner["name"]] = corner
    if not found:
        raise ConfigError(f"{config}: no corners")
    return found


def conditions(corner):
    passives = [f"{kind} {corner[kind]}" for kind in ("res", "cap") if kind in corner]
    return ", ".join([corner.get("process", "tt"), f"{corner['vdd']:g} V", f"{corner['temp']:g} C", *passives])


def main(argv):
    if len(argv) != 2:
        raise ConfigError("usage: python3 -m swathread.corners CONFIG CORNER")
    config, name = argv
    corners = corners_of(config)
    if name not in corners:
        raise ConfigError(f"corner {name!r} is not one of {', '.join(corners)}")
    print(f"corner {name}: {conditions(corners[name])}")


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
