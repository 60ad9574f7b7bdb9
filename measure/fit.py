import math

import numpy as np

from measure.waves import MeasureError, column, prefixed, read_wrdata, thermal_voltage

MAX_RESIDUAL = 0.03             # rms fit residual over the tanh amplitude
MIN_POINTS = 9


# TANH FIT

def checked_sweep(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < MIN_POINTS:
        raise MeasureError(f"sweep must be 1-D, of equal length and at least {MIN_POINTS} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("sweep contains NaN or infinite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep variable is not increasing")
    return x, y


def _tanh_model(p, x):
    offset, amplitude, slope, centre = p
    return offset + amplitude * np.tanh(slope * (x - centre))


def _jacobian(p, x):
    _, amplitude, slope, centre = p
    t = np.tanh(slope * (x - centre))
    d = 1 - t ** 2
    return np.column_stack([np.ones_like(x), t, amplitude * d * (x - centre), -amplitude * d * slope])


def fit_tanh(x, y, iterations=200):
    """Least-squares y = offset + amplitude*tanh(slope*(x - centre)), Levenberg-Marquardt.

    Returns (offset, amplitude, slope, centre, residual), the residual as rms over |amplitude|.
    """
    x, y = checked_sweep(x, y)
    if np.ptp(y) == 0:
        raise MeasureError("swept current does not move")

    # scale both axes to order one
    x_scale = np.ptp(x) / 2
    x_mid = (x[0] + x[-1]) / 2
    y_scale = np.ptp(y) / 2
    u = (x - x_mid) / x_scale
    v = y / y_scale

    offset = (v[0] + v[-1]) / 2
    amplitude = (v[-1] - v[0]) / 2
    centre = u[np.argmin(np.abs(v - offset))]
    slope_mid = np.gradient(v, u)[np.argmin(np.abs(u - centre))]
    slope = max(abs(slope_mid / amplitude), 0.1)
    p = np.array([offset, amplitude, slope, centre])

    damping = 1e-3
    cost = np.sum((_tanh_model(p, u) - v) ** 2)
    for _ in range(iterations):
        jac = _jacobian(p, u)
        error = v - _tanh_model(p, u)
        normal = jac.T @ jac
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jac.T @ error)
        trial = p + step
        trial_cost = np.sum((_tanh_model(trial, u) - v) ** 2)
        if trial_cost < cost:
            converged = cost - trial_cost <= 1e-14 * max(cost, 1e-30)
            p, cost = trial, trial_cost
            damping = max(damping / 3, 1e-12)
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break

    offset, amplitude, slope, centre = p
    if not np.all(np.isfinite(p)) or slope <= 0:
        raise MeasureError("tanh fit did not converge")
    residual = math.sqrt(cost / len(v)) / abs(amplitude)
    return (offset * y_scale, amplitude * y_scale, slope / x_scale,
            x_mid + centre * x_scale, residual)


def pair_fit(x, y, temp_c, sign, n_range):
    """Tail current and slope factor of a bulk-driven pair from its output current.

    The current is sign*I*tanh((n-1)/n * x/(2 UT)) plus an offset, with x the well
    voltage difference. sign says which way the current must rise with x, and n_range
    bounds the slope factor that the block's devices can show.
    Returns dict with tail, n, centre, offset and residual.
    """
    if sign not in (1, -1):
        raise MeasureError(f"sign must be 1 or -1, got {sign}")
    offset, amplitude, slope, centre, residual = fit_tanh(x, y)
    if amplitude * sign <= 0:
        raise MeasureError("current moves against the expected sign (swapped outputs or wells?)")
    if residual > MAX_RESIDUAL:
        raise MeasureError(f"tanh fit residual {100 * residual:.2g} % of the amplitude, "
                           f"limit {100 * MAX_RESIDUAL:g} %")
    return {"tail": abs(amplitude), "n": slope_factor(slope, temp_c, n_range), "centre": centre,
            "offset": offset, "residual": residual}


def slope_factor(slope, temp_c, n_range):
    """Slope factor n of a bulk-driven device from its tanh slope (n - 1)/n / (2 UT)."""
    share = 2 * thermal_voltage(temp_c) * slope
    if share >= 1:
        raise MeasureError(f"tanh slope {slope:.4g}/V is steeper than a gate-driven pair's")
    n = 1 / (1 - share)
    if not n_range[0] <= n <= n_range[1]:
        raise MeasureError(f"slope factor {n:.3g} lies outside {n_range[0]} to {n_range[1]}")
    return n


def half_pair_fit(x, y, temp_c, tail, sign, n_range, iterations=50):
    """Slope factor and centre of one device of a half-pair whose tail current is known.

    The device carries tail/2*(1 + sign*tanh(slope*(x - centre))) of its tail, with x its well
    against the partner's. Only the slope and the centre are fitted.
    Returns dict with n, centre, slope and residual (rms over tail/2).
    """
    if sign not in (1, -1):
        raise MeasureError(f"sign must be 1 or -1, got {sign}")
    if not tail > 0:
        raise MeasureError(f"tail current must be positive, got {tail}")
    x, y = checked_sweep(x, y)
    share = sign * (2 * y / tail - 1)
    if np.any(np.abs(share) >= 1):
        raise MeasureError(f"device current leaves 0 to {tail:.4g} A, the tail it is fitted to")

    # start from the straight line through atanh of the share, then Gauss-Newton on the current
    z = np.arctanh(share)
    slope, intercept = np.polyfit(x, z, 1)
    if slope <= 0:
        raise MeasureError("current moves against the expected sign (swapped outputs or wells?)")
    centre = -intercept / slope
    for _ in range(iterations):
        t = np.tanh(slope * (x - centre))
        model = tail / 2 * (1 + sign * t)
        d = sign * tail / 2 * (1 - t ** 2)
        jac = np.column_stack([d * (x - centre), -d * slope])
        step = np.linalg.lstsq(jac, y - model, rcond=None)[0]
        slope, centre = slope + step[0], centre + step[1]
        if abs(step[0]) <= 1e-12 * abs(slope) and abs(step[1]) <= 1e-15:
            break
    if not (np.isfinite(slope) and np.isfinite(centre)) or slope <= 0:
        raise MeasureError("half-pair fit did not converge")

    model = tail / 2 * (1 + sign * np.tanh(slope * (x - centre)))
    residual = math.sqrt(np.mean((y - model) ** 2)) / (tail / 2)
    if residual > MAX_RESIDUAL:
        raise MeasureError(f"half-pair fit residual {100 * residual:.2g} % of tail/2, "
                           f"limit {100 * MAX_RESIDUAL:g} %")
    return {"n": slope_factor(slope, temp_c, n_range), "centre": float(centre),
            "slope": float(slope), "residual": residual}


def sweep_fit(path, x_name, y_name, temp_c, sign, n_range):
    columns = read_wrdata(path)
    try:
        return pair_fit(column(columns, x_name), column(columns, y_name), temp_c, sign, n_range)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def loaded_fit(drive_path, node_path, temp_c, sign, n_range):
    """Pair fit of a transconductor whose outputs move with its input.

    drive_path holds vid, vod and idiff with the input driven; node_path holds vod and idiff
    of the output node alone. Their difference at equal vod is the transconductor's current.
    """
    drive = read_wrdata(drive_path)
    node = read_wrdata(node_path)
    with prefixed(drive_path):
        vid = column(drive, "vid")
        vod = column(drive, "vod")
        current = column(drive, "idiff")
    with prefixed(node_path):
        node_vod = column(node, "vod")
        node_current = column(node, "idiff")
        if np.any(np.diff(node_vod) <= 0):
            raise MeasureError("vod is not increasing")
    if vod.min() < node_vod[0] - 1e-6 or vod.max() > node_vod[-1] + 1e-6:
        raise MeasureError(f"{node_path}: vod from {node_vod[0]:.4g} to {node_vod[-1]:.4g} V "
                           f"does not cover {vod.min():.4g} to {vod.max():.4g} V")
    own = current - np.interp(vod, node_vod, node_current)
    with prefixed(drive_path):
        return pair_fit(vid, own, temp_c, sign, n_range)


# NOISE

def noise_fit(freq, density, f_lo, f_hi):
    """White and flicker parts of a noise density: density^2 = white + flicker/f.

    Returns (white V^2/Hz, flicker V^2). A part that fits negative is dropped and the
    other refitted alone.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise MeasureError("frequency and density must be 1-D and of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("noise density contains NaN or infinite values")
    band = (freq >= f_lo) & (freq <= f_hi)
    if band.sum() < 4:
        raise MeasureError(f"fewer than 4 noise points from {f_lo:g} to {f_hi:g} Hz")
    if np.any(density[band] <= 0):
        raise MeasureError("noise density is zero or negative")

    # relative error weighting
    power = density[band] ** 2
    basis = np.column_stack([np.ones(band.sum()), 1 / freq[band]]) / power[:, None]
    target = np.ones(band.sum())
    (white, flicker), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if white < 0:
        white = 0.0
        flicker = float(np.linalg.lstsq(basis[:, 1:], target, rcond=None)[0][0])
    elif flicker < 0:
        flicker = 0.0
        white = float(np.linalg.lstsq(basis[:, :1], target, rcond=None)[0][0])
    if white <= 0 and flicker <= 0:
        raise MeasureError("noise fit gives no positive part")
    return float(white), float(flicker)


# AMPLITUDE AT A THD LEVEL

def amplitude_at(amplitudes, thd, level):
    """Least amplitude at which THD reaches level, by log-log interpolation."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != thd.shape or len(amplitudes) < 2:
        raise MeasureError("amplitudes and THD must be 1-D, of equal length, 2 points or more")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(thd))):
        raise MeasureError("THD sweep contains NaN or infinite values")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0 or np.any(thd <= 0):
        raise MeasureError("amplitudes must be positive and increasing, THD positive")
    if thd[0] >= level:
        raise MeasureError(f"THD is {thd[0]:.3g} % already at the smallest amplitude "
                           f"{amplitudes[0]:g}")
    above = np.flatnonzero(thd >= level)
    if len(above) == 0:
        raise MeasureError(f"THD stays below {level:g} % up to {amplitudes[-1]:g}")
    k = above[0]
    a1, a2 = math.log(amplitudes[k - 1]), math.log(amplitudes[k])
    t1, t2 = math.log(thd[k - 1]), math.log(thd[k])
    return math.exp(a1 + (math.log(level) - t1) * (a2 - a1) / (t2 - t1))
