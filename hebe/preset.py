import numpy as np

from hebe.measure import MeasurementError, _checked


def settling_time(time, value, target, start, stop, tolerance=2e-3):
    """Time from start until value last leaves target +- tolerance before stop.

    Raises when the window holds too few points or value is still outside the band at stop.
    """
    time, value = _checked(time, value)
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("fewer than 10 points in the settling window")
    window_time, error = time[inside], value[inside] - target
    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise MeasurementError(f"still {1e3 * error[-1]:.1f} mV from the target at {stop:g} s")
    if not outside.any():
        return 0.0

    # interpolate the last entry into the band
    last = np.nonzero(outside)[0][-1]
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = abs(error[last]), abs(error[last + 1])
    return t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0) - start


def fit_filter(frequency, admittance):
    """R1, C1 and C2 of a series R1-C1 branch in parallel with C2, from its admittance.

    Y (1 + s R1 C1) = s (C1 + C2) + s^2 R1 C1 C2 is linear in a = R1 C1, b = C1 + C2 and
    c = R1 C1 C2, and is solved by least squares with each row scaled by 1/|Y|.
    """
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 3:
        raise MeasurementError("frequency and admittance must be equal arrays of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MeasurementError("admittance holds a non-finite point")
    if np.any(frequency <= 0) or np.any(admittance == 0):
        raise MeasurementError("frequency and admittance must be non-zero")

    s = 2j * np.pi * frequency
    scale = 1 / np.abs(admittance)
    columns = np.stack([-s * admittance, s, s * s], axis=1) * scale[:, None]
    rows = admittance * scale
    matrix = np.concatenate([columns.real, columns.imag])
    rhs = np.concatenate([rows.real, rows.imag])
    # the three columns differ by decades, so solve on unit columns
    norms = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / norms, rhs, rcond=None)
    a, b, c = solution / norms
    if a <= 0 or b <= 0 or c <= 0:
        raise MeasurementError("admittance does not fit a series R-C branch beside a capacitor")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise MeasurementError("fit gives no series capacitor")
    r1 = a / c1

    model = s * c2 + s * c1 / (1 + s * r1 * c1)
    residual = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    return {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2), "residual": residual}


def tail_time_constant(time, value, target, start, stop, upper=20e-3, lower=2e-3):
    """Time constant of the last approach, from the settling times to two tolerances."""
    if not upper > lower > 0:
        raise MeasurementError("the upper tolerance must exceed the lower, both positive")
    late = settling_time(time, value, target, start, stop, lower)
    early = settling_time(time, value, target, start, stop, upper)
    if not late > early:
        raise MeasurementError("no approach between the two tolerances")
    return (late - early) / np.log(upper / lower)
