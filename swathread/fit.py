import math

import numpy as np
from scipy import optimize
from scipy.integrate import solve_ivp
from scipy.signal import lfilter, lfiltic

from swathread import MeasureError
from swathread.pulse import crossings

LN9 = math.log(9.0)


def waveform(time, *values, what="waveform"):
    """Arrays of equal length, finite, on a time axis that does not go back."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 3:
        raise MeasureError(f"{what} needs three or more points")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasureError(f"{what}: columns of unequal length")
    for array in [time, *arrays]:
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{what}: value is not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{what}: time is not increasing")
    return (time, *arrays)


def uniform(time, value, start, stop, step):
    grid = np.arange(start, stop + 0.5 * step, step)
    return grid, np.interp(grid, time, value)


# csa and ac coupling

def peak_time(tau_r, tau_f):
    if math.isclose(tau_r, tau_f, rel_tol=1e-6):
        return tau_r
    return tau_r * tau_f * math.log(tau_f / tau_r) / (tau_f - tau_r)


def transimpedance(gain_mv_fc, tau_r, tau_f):
    """k of the model's CSA, so that a short charge Q gives a peak of gain times Q."""
    gain = gain_mv_fc * 1e12
    if math.isclose(tau_r, tau_f, rel_tol=1e-6):
        return gain * tau_r * math.e
    t_p = peak_time(tau_r, tau_f)
    return gain * (tau_f - tau_r) / (math.exp(-t_p / tau_f) - math.exp(-t_p / tau_r))


def lag(value, step, tau):
    """First-order lag, exact for a piecewise-linear input on a uniform grid, at rest on the first sample."""
    value = np.asarray(value, dtype=float)
    decay = math.exp(-step / tau)
    slope = 1.0 - tau * (1.0 - decay) / step
    b = [slope, 1.0 - decay - slope]
    a = [1.0, -decay]
    state = lfiltic(b, a, y=[value[0]], x=[value[0]])
    return lfilter(b, a, value, zi=state)[0]


def csa_response(step, current, gain_mv_fc, tau_r, tau_f, tau_ac):
    """The model's excursion of DIN below VMID for a signal current on a uniform grid."""
    drive = transimpedance(gain_mv_fc, tau_r, tau_f) * np.asarray(current, dtype=float)
    shaped = lag(lag(drive, step, tau_r), step, tau_f)
    return shaped - lag(shaped, step, tau_ac)


def pulse_window(time, current, excursion, tail=0.05, lead=1e-9):
    """From just before the input pulse until the excursion has come back to tail of its peak."""
    time, current, excursion = waveform(time, current, excursion, what="csa pulse")
    size = np.abs(current)
    if size.max() <= 0:
        raise MeasureError("no input pulse in the current")
    first = int(np.argmax(size > 0.01 * size.max()))
    start = max(time[0], time[first] - lead)
    base = float(np.interp(start, time, excursion))
    shifted = excursion - base
    after = time >= start
    peak_index = int(np.argmax(np.where(after, shifted, -np.inf)))
    peak = shifted[peak_index]
    if peak <= 0:
        raise MeasureError("no excursion at DIN after the input pulse")
    back = np.nonzero((time > time[peak_index]) & (shifted < tail * peak))[0]
    if back.size == 0:
        raise MeasureError(f"DIN does not come back to {tail:.0%} of its peak in the run")
    return start, float(time[back[0]]), base, peak


def fit_csa(time, current, excursion, tau_ac, step=5e-12, tail=0.05):
    """gain_mv_fc, tau_r and tau_f of the model's CSA, by least squares against the excursion at DIN.

    The gain enters linearly, so it is solved for each pair of poles, and the
    poles are searched on a log grid and then refined. The response is
    symmetric in the two poles; the slower one is tau_f.
    """
    start, stop, base, peak = pulse_window(time, current, excursion, tail)
    grid, drive = uniform(time, current, start, stop, step)
    _, target = uniform(time, excursion - base, start, stop, step)
    charge = np.trapezoid(drive, grid)
    if charge <= 0:
        raise MeasureError("the input pulse carries no charge out of IN")

    def shape(log_taus):
        tau_1, tau_2 = np.exp(log_taus)
        return csa_response(step, drive, 1.0, tau_1, tau_2, tau_ac)

    def solve(log_taus):
        unit = shape(log_taus)
        norm = float(unit @ unit)
        gain = float(unit @ target) / norm if norm > 0 else 0.0
        return gain, gain * unit - target

    span = stop - start
    taus = np.geomspace(4 * step, span, 16)
    best = None
    for i, tau_1 in enumerate(taus):
        for tau_2 in taus[i + 1:]:
            log_taus = np.log([tau_1, tau_2])
            cost = float(np.sum(solve(log_taus)[1] ** 2))
            if best is None or cost < best[0]:
                best = (cost, log_taus)

    result = optimize.least_squares(lambda x: solve(x)[1], best[1], method="lm",
                                    x_scale=1.0, max_nfev=400)
    gain, residual = solve(result.x)
    tau_r, tau_f = sorted(np.exp(result.x))
    error = math.sqrt(np.mean(residual ** 2)) / peak
    if gain <= 0 or error > 0.05:
        raise MeasureError(f"csa fit leaves {100 * error:.1f} % of the peak unexplained")
    return {"gain_mv_fc": gain, "tau_r": float(tau_r), "tau_f": float(tau_f),
            "rms_error": error, "window": (start, stop)}


def input_resistance(time, current, voltage, start, stop):
    """IN's excursion over the current pulled out of IN, by least squares over the pulse."""
    time, current, voltage = waveform(time, current, voltage, what="input")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no samples of IN in the pulse window")
    rest = float(np.interp(start, time, voltage))
    grid, drive = uniform(time, current, start, stop, (stop - start) / 4000)
    _, drop = uniform(time, rest - voltage, start, stop, (stop - start) / 4000)
    norm = float(drive @ drive)
    if norm <= 0:
        raise MeasureError("no current out of IN in the pulse window")
    resistance = float(drive @ drop) / norm
    if resistance <= 0:
        raise MeasureError("IN rises when charge is pulled out of it")
    return resistance


# exponential settling

def fit_exponential(time, value):
    """final + step * exp(-(t - t0) / tau) by least squares, t0 the first sample."""
    time, value = waveform(time, value, what="settling")
    elapsed = time - time[0]
    span = elapsed[-1]

    def solve(tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        residual = basis @ coefficients - value
        return coefficients, float(residual @ residual)

    taus = np.geomspace(span / 1000, 10 * span, 81)
    costs = [solve(tau)[1] for tau in taus]
    best = int(np.argmin(costs))
    if best in (0, taus.size - 1):
        raise MeasureError("no exponential settling in the window")
    found = optimize.minimize_scalar(lambda x: solve(math.exp(x))[1],
                                     bounds=(math.log(taus[best - 1]), math.log(taus[best + 1])),
                                     method="bounded", options={"xatol": 1e-6})
    tau = math.exp(found.x)
    (final, step), cost = solve(tau)
    error = math.sqrt(cost / value.size)
    if abs(step) <= 0 or error > 0.02 * abs(step):
        raise MeasureError(f"settling is not exponential ({error / abs(step):.1%} of the step left)")
    return float(final), float(step), tau


def settling_time(time, value, fraction=1 - 1 / math.e):
    """Time from the first sample until value has covered fraction of its step.

    The step ends at the mean of the last tenth of the window, which must have
    settled to 1 % of the step.
    """
    time, value = waveform(time, value, what="settling")
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if np.count_nonzero(tail) < 2:
        raise MeasureError("settling: too few samples at the end of the window")
    final = float(np.mean(value[tail]))
    step = final - value[0]
    if abs(step) <= 1e-9:
        raise MeasureError("settling: no step in the window")
    if np.ptp(value[tail]) > 0.01 * abs(step):
        raise MeasureError("settling: not settled at the end of the window")
    covered = (value - value[0]) / step
    passed = crossings(time, covered, fraction, rising=True)
    if passed.size == 0:
        raise MeasureError(f"settling: never reaches {fraction:.0%} of the step")
    return float(passed[0] - time[0])


# discriminator

def trip_points(time, difference, hit, level, lead=10e-9):
    """vos and hyst from a slow ramp, read lead ahead of the HIT edges before any kickback."""
    time, difference, hit = waveform(time, difference, hit, what="ramp")
    rises = crossings(time, hit, level, rising=True)
    if rises.size == 0:
        raise MeasureError("HIT never rises on the ramp")
    # a chattering HIT would put the first release next to the trip
    if rises.size > 1:
        raise MeasureError(f"HIT rises {rises.size} times on the ramp, so the release is not single")
    falls = crossings(time, hit, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("HIT never falls on the ramp")
    vos = float(np.interp(rises[0] - lead, time, difference))
    release = float(np.interp(falls[0] - lead, time, difference))
    if release <= vos:
        raise MeasureError(f"no hysteresis: trip {1e3 * vos:.2f} mV, release {1e3 * release:.2f} mV")
    return vos, release - vos


def rise_time(time, value, low, high, after=None):
    """10 to 90 % rise of the first rising edge (after a time, if given)."""
    time, value = waveform(time, value, what="edge")
    start = time[0] if after is None else after
    bottom = crossings(time, value, low + 0.1 * (high - low), rising=True)
    bottom = bottom[bottom >= start]
    if bottom.size == 0:
        raise MeasureError("no rising edge")
    top = crossings(time, value, low + 0.9 * (high - low), rising=True)
    top = top[top > bottom[0]]
    if top.size == 0:
        raise MeasureError("rising edge does not reach 90 %")
    return float(top[0] - bottom[0])


def static_trips(vos, hyst, v_soft):
    """DIN - VTH where the model's low state and its high state vanish, on a slow ramp.

    With the state in equilibrium, the low state is lost where the slope of
    tanh in s reaches one, which is v_soft acosh(sqrt(a)) + hyst (1 - sqrt(1 - 1/a)) / 2
    ahead of vos, with a = hyst / (2 v_soft). The high state is lost as far
    inside vos + hyst.
    """
    ratio = hyst / (2 * v_soft)
    if ratio <= 1:
        raise MeasureError("v_soft is not below hyst/2, so the model has no hysteresis")
    shift = v_soft * math.acosh(math.sqrt(ratio)) + hyst * (1 - math.sqrt(1 - 1 / ratio)) / 2
    return vos + shift, vos + hyst - shift


def card_trips(trip, release, v_soft):
    """vos and hyst of the model card that put its static trip and release at the measured ones."""
    if release <= trip:
        raise MeasureError("release is not above the trip")
    if v_soft <= 0:
        raise MeasureError("v_soft must be positive")
    target = (release - trip) / (2 * v_soft)

    def width(ratio):
        return math.sqrt(ratio * (ratio - 1)) - math.acosh(math.sqrt(ratio)) - target

    upper = 2.0
    for _ in range(200):
        if width(upper) > 0:
            break
        upper *= 2
    else:
        raise MeasureError("no model hysteresis matches the measured one")
    ratio = optimize.brentq(width, 1.0, upper, xtol=1e-14, rtol=1e-14, maxiter=200)
    hyst = 2 * ratio * v_soft
    shift = v_soft * math.acosh(math.sqrt(ratio)) + hyst * (1 - math.sqrt(1 - 1 / ratio)) / 2
    return trip - shift, hyst


def disc_hit(time, difference, vos, hyst, v_soft, tau_d, r_hit, c_hit, vdd, stop=None):
    """HIT of the model's discriminator for DIN - VTH, from its equilibrium on the first sample."""
    time, difference = waveform(time, difference, what="discriminator input")
    stop = time[-1] if stop is None else stop

    state = -1.0
    for _ in range(200):
        state = math.tanh((vos - difference[0] + hyst * (1 + state) / 2) / v_soft)

    def slope(t, y):
        u = vos - np.interp(t, time, difference) + hyst * (1 + y[0]) / 2
        return [(math.tanh(u / v_soft) - y[0]) / tau_d,
                (vdd * (1 + y[0]) / 2 - y[1]) / (r_hit * c_hit)]

    fastest = min(tau_d, r_hit * c_hit)
    solution = solve_ivp(slope, (time[0], stop), [state, vdd * (1 + state) / 2], method="LSODA",
                         rtol=1e-7, atol=1e-9, max_step=fastest / 4, dense_output=True)
    if not solution.success:
        raise MeasureError(f"discriminator model did not integrate: {solution.message}")
    points = max(2001, int((stop - time[0]) / (fastest / 20)))
    grid = np.linspace(time[0], stop, min(points, 200001))
    return grid, solution.sol(grid)[1]


def disc_delay(step, vos, hyst, v_soft, tau_d, r_hit, c_hit, vdd):
    """Model delay from the step's reference time to HIT at half supply, inf if it never fires."""
    grid, hit = disc_hit(step["time"], step["difference"], vos, hyst, v_soft, tau_d, r_hit, c_hit, vdd)
    rises = crossings(grid, hit, vdd / 2, rising=True)
    rises = rises[rises > step["reference"]]
    return float(rises[0] - step["reference"]) if rises.size else math.inf


def fit_disc(steps, trip, release, r_hit, c_hit, vdd):
    """tau_d and v_soft so that the model gives the measured delays of the steps.

    Each step is a dict of time, difference (INN - INP), reference and delay.
    For each v_soft the card's vos and hyst are set so that the model's static
    trip and release stay at the measured ones.
    """
    if len(steps) != 2:
        raise MeasureError("the discriminator fit needs exactly two steps")
    measured = np.array([step["delay"] for step in steps])
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise MeasureError("measured delays must be positive")
    hysteresis = release - trip

    def delays(x):
        tau_d, v_soft = np.exp(x)
        vos, hyst = card_trips(trip, release, v_soft)
        return np.array([disc_delay(step, vos, hyst, v_soft, tau_d, r_hit, c_hit, vdd)
                         for step in steps])

    def residual(x):
        model = delays(x)
        return np.log(np.where(np.isfinite(model), model, 1e3 * measured.max()) / measured)

    # bounds keep the integration short: tau_d from 1 % to ten times the delays,
    # v_soft from 0.1 % to a hundred times the hysteresis
    lower = np.log([0.01 * measured.min(), 1e-3 * hysteresis])
    upper = np.log([10 * measured.max(), 100 * hysteresis])
    starts = [(tau, soft) for tau in (0.3 * measured.min(), measured.min())
              for soft in (0.05 * hysteresis, 0.5 * hysteresis, 2 * hysteresis)]
    best = None
    for tau, soft in starts:
        x = np.log([tau, soft])
        cost = float(np.sum(residual(x) ** 2))
        if best is None or cost < best[0]:
            best = (cost, x)
    result = optimize.least_squares(residual, best[1], bounds=(lower, upper), method="trf",
                                    diff_step=1e-3, xtol=1e-10, ftol=1e-10, max_nfev=100)
    tau_d, v_soft = np.exp(result.x)
    vos, hyst = card_trips(trip, release, v_soft)
    model = delays(result.x)
    if not np.all(np.isfinite(model)):
        raise MeasureError("the fitted discriminator model misses a step")
    mismatch = np.abs(model / measured - 1)
    if mismatch.max() > 0.02:
        raise MeasureError("the discriminator model gives delays of "
                           f"{', '.join(f'{1e9 * d:.2f}' for d in model)} ns for measured "
                           f"{', '.join(f'{1e9 * d:.2f}' for d in measured)} ns")
    return {"tau_d": float(tau_d), "v_soft": float(v_soft), "vos": vos, "hyst": hyst,
            "delays": model.tolist(), "measured": measured.tolist()}
