"""Measurements of the swathread channel, read from the files that the benches write."""


class MeasureError(Exception):
    """A bench file that is missing, empty or unreadable, or a waveform with no answer."""


class ConfigError(MeasureError):
    """A threshold code, configuration, report or command line that no measurement can start from."""
