from swathread import MeasureError


def walk_ns(delays):
    """Spread of the rising-edge delay over the charges: latest minus earliest."""
    delays = list(delays)
    if len(delays) < 2:
        raise MeasureError("walk needs the delays of two or more charges")
    if any(delay is None for delay in delays):
        raise MeasureError("a charge gave no rising edge, so walk is undefined")
    return max(delays) - min(delays)


def min_step_ns(charges, widths):
    """Least increase of width from one charge to the next larger one (negative if width falls)."""
    pairs = sorted(zip(charges, widths))
    if len(pairs) < 2:
        raise MeasureError("width steps need two or more charges")
    if any(width is None for _charge, width in pairs):
        raise MeasureError("a charge gave no complete hit, so its width is undefined")
    if any(a[0] == b[0] for a, b in zip(pairs, pairs[1:])):
        raise MeasureError("two runs at the same charge")
    return min(b[1] - a[1] for a, b in zip(pairs, pairs[1:]))
