# ------------------------------------------------------------------
# measure.py    crossings, delays, slews and energies of waveforms
# ------------------------------------------------------------------
"""Measures taken from ngspice waveforms by the characteriser."""

import numpy


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, rising, after=0.0):
    """First time after AFTER that WAVE crosses LEVEL in the given sense."""
    above = wave >= level
    if rising:
        edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = numpy.nonzero(above[:-1] & ~above[1:])[0]
    edges = edges[time[edges + 1] > after]
    if len(edges) == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"no {sense} through {level:.4g} V after {after:.4g} s")
    k = edges[0]
    share = (level - wave[k]) / (wave[k + 1] - wave[k])
    return max(time[k] + share * (time[k + 1] - time[k]), after)


def delay(time, cause, effect, swing, cause_rising, effect_rising, after=0.0, share=0.5):
    """Time from CAUSE crossing SHARE of SWING to EFFECT crossing it."""
    start = crossing(time, cause, share * swing, cause_rising, after)
    return crossing(time, effect, share * swing, effect_rising, start) - start


def slew(time, wave, swing, rising, after=0.0, low=0.2, high=0.8):
    """Time between the LOW and HIGH shares of SWING, on the first such edge after AFTER."""
    if rising:
        start = crossing(time, wave, low * swing, True, after)
        return crossing(time, wave, high * swing, True, start) - start
    start = crossing(time, wave, high * swing, False, after)
    return crossing(time, wave, low * swing, False, start) - start


def integral(time, wave, start, stop):
    """Integral of WAVE from START to STOP, linear between samples."""
    slack = 1e-15
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    w = numpy.interp(t, time, wave)
    return float(numpy.sum((w[1:] + w[:-1]) * numpy.diff(t)) / 2)


def mean(time, wave, start, stop):
    return integral(time, wave, start, stop) / (stop - start)


def level_at(time, wave, when):
    if not time[0] - 1e-15 <= when <= time[-1] + 1e-15:
        raise MeasureError(f"time {when:.4g} s lies outside the run")
    return float(numpy.interp(when, time, wave))
