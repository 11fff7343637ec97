import numpy


END_SLACK = 1e-13


class MeasureError(Exception):
    pass


def crossing(time, signal, level, rising, after=0.0, before=None):
    time = numpy.asarray(time)
    signal = numpy.asarray(signal)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("waveform too short or of unequal lengths")
    above = signal >= level
    if rising:
        edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = numpy.nonzero(above[:-1] & ~above[1:])[0]
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
        if t < after:
            continue
        if before is not None and t > before:
            break
        return float(t)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V between {after:.4g} s and "
                       f"{'the end' if before is None else f'{before:.4g} s'}")


def delay(time, cause, effect, vdd, cause_rising, effect_rising, after=0.0, before=None):
    start = crossing(time, cause, 0.5 * vdd, cause_rising, after, before)
    end = crossing(time, effect, 0.5 * vdd, effect_rising, start, before)
    return end - start


def transition(time, signal, vdd, rising, after=0.0, before=None, low=0.2, high=0.8):
    if not 0.0 < low < high < 1.0:
        raise MeasureError("slew thresholds must lie inside the swing")
    if rising:
        first = crossing(time, signal, low * vdd, True, after, before)
        second = crossing(time, signal, high * vdd, True, first, before)
    else:
        first = crossing(time, signal, high * vdd, False, after, before)
        second = crossing(time, signal, low * vdd, False, first, before)
    return second - first


def integral(time, signal, start, stop):
    time = numpy.asarray(time)
    signal = numpy.asarray(signal)
    # ngspice may stop a rounding error short of the requested end
    if time[-1] < stop <= time[-1] + END_SLACK:
        stop = float(time[-1])
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    v = numpy.concatenate(([numpy.interp(start, time, signal)], signal[inside],
                           [numpy.interp(stop, time, signal)]))
    return float(numpy.trapezoid(v, t))


def value_at(time, signal, at):
    time = numpy.asarray(time)
    if time[-1] < at <= time[-1] + END_SLACK:
        at = float(time[-1])
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the run")
    return float(numpy.interp(at, time, signal))


def settled(time, signal, vdd, start, stop, tolerance=0.1):
    """The level a signal holds from start to stop, 0 or 1, or None if it leaves both rails' bands."""
    time = numpy.asarray(time)
    signal = numpy.asarray(signal)
    window = signal[(time >= start) & (time <= stop)]
    if window.size == 0:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    if numpy.all(window <= tolerance * vdd):
        return 0
    if numpy.all(window >= (1 - tolerance) * vdd):
        return 1
    return None


def middle(values):
    """The geometric middle of a spread of positive figures, the one value nearest all of them by ratio."""
    values = [float(v) for v in values]
    if not values or min(values) <= 0:
        raise MeasureError("a spread of figures needs positive values")
    return (min(values) * max(values)) ** 0.5
