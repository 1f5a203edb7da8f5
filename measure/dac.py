"""Figures of the converter from sampled output voltages."""
from .waves import LSB, MeasureError, at, window


def line_errors(volts):
    """Error of each code against the line through codes 0 and 1023, in that line's LSB."""
    if 0 not in volts or 1023 not in volts:
        raise MeasureError("the line needs codes 0 and 1023")
    step = (volts[1023] - volts[0]) / 1023
    if step <= 0.5 * LSB or step >= 2 * LSB:
        return {code: float("inf") for code in volts}, step
    return {code: (volt - volts[0] - code * step) / step for code, volt in volts.items()}, step


def worst(values):
    """The value of largest magnitude, as a magnitude."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(abs(value) for value in values)


def boundary_dnl(volts):
    """DNL at each step c-1 to c whose both codes were measured, in the LSB of the line through 0 and 1023."""
    _, step = line_errors(volts)
    if step in (0, float("inf")) or not 0.5 * LSB < step < 2 * LSB:
        return {code: float("inf") for code in volts if code - 1 in volts}
    return {code: (volts[code] - volts[code - 1]) / step - 1 for code in sorted(volts) if code - 1 in volts}


def cross_dnl(first, second):
    """DNL where code c-1 is read on one array and c on the other, both ways round."""
    average = {code: (first[code] + second[code]) / 2 for code in first if code in second}
    _, step = line_errors(average)
    found = {}
    for code in sorted(average):
        if code - 1 in average:
            found[code] = max(abs((one[code] - other[code - 1]) / step - 1) for one, other in ((first, second), (second, first)))
    return found


def settle_time(times, volts, start, stop, final, band):
    """Time from start until the output last leaves final +- band, searched up to stop."""
    points = window(times, volts, start, stop)
    last = start
    for time, volt in points:
        if abs(volt - final) > band:
            last = time
    if last >= points[-1][0]:
        return stop - start
    return last - start


def deviation(times, volts, start, stop, settled):
    return worst([volt - settled for _, volt in window(times, volts, start, stop)])


def glitch(times, volts, edge, length, after):
    """Peak and area of the input's departure from where it rests after a handover, and the net step."""
    rest = at(times, volts, edge + after)
    before = at(times, volts, edge - 2e-9)
    points = window(times, volts, edge, edge + length)
    peak = worst([volt - rest for _, volt in points])
    area = sum(abs(v0 - rest + v1 - rest) / 2 * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return peak, area, rest - before


def start_time(times, values, band, working):
    """Time from zero until a bias reading last lies outside band (a share) of its final value.

    A final value below working (the least reading of a running bias) means that the bias never
    started, and the whole record is returned.
    """
    final = values[-1]
    if abs(final) < working:
        return times[-1]
    last = 0.0
    for time, value in zip(times, values):
        if abs(value - final) > band * abs(final):
            last = time
    return last


def start_after_supply(times, supply, values, start, least, band, working, tail, stopped=False):
    """Time from start, where the supply ramp begins or a stopped bias is released, until a bias
    reading last lies outside band (a share) of its final value.

    The record must run on for tail after the supply first reaches least, so a bias that never starts
    (a final reading below working) reads the rest of the record, longer than the limit. Before a
    ramp's start the supply stands still, under least; a stopped bias is released with its supply up
    and its reading stopped.
    """
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"the start at {start:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    # the source impedance may keep a settled supply up to 1 mV under its set value
    ready = least - 1e-3
    if supply[-1] < ready:
        raise MeasureError(f"the supply ends at {supply[-1]:.4g} V, under its minimum {least:.4g} V")
    up = next(time for time, volt in zip(times, supply) if time >= start and volt >= ready)
    if times[-1] - up < tail:
        raise MeasureError(f"the record ends {(times[-1] - up) * 1e6:.3g} us after the supply is up, "
                           f"under {tail * 1e6:.3g} us")
    at_start = at(times, supply, start)
    if stopped:
        if at_start < ready:
            raise MeasureError("the supply is not up when the stopped bias is released")
        if abs(at(times, values, start)) >= working:
            raise MeasureError(f"the bias reads {at(times, values, start):.4g} at release, so it was not held stopped")
    else:
        if at_start >= ready:
            raise MeasureError(f"the supply is already up at the start of its ramp, {start * 1e6:.4g} us")
        before = [volt for time, volt in zip(times, supply) if time <= start] + [at_start]
        if max(before) - min(before) > 1e-3:
            raise MeasureError(f"the supply moves before the start of its ramp, {start * 1e6:.4g} us")
    final = values[-1]
    if abs(final) < working:
        return times[-1] - start
    last = start
    for time, value in zip(times, values):
        if time > start and abs(value - final) > band * abs(final):
            last = time
    return last - start


def phase_edges(times, signals, start, stop):
    """For each gate signal, the times it crosses half its swing inside the window."""
    found = []
    for values in signals:
        high = max(values)
        if high <= 0:
            raise MeasureError("a gate signal never rises")
        points = window(times, values, start, stop)
        crossings = [t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v0 - high / 2) * (v1 - high / 2) < 0]
        if not crossings:
            raise MeasureError("a gate signal does not switch inside the period")
        found.append(crossings)
    return found


def logic_ran(times, select, sync, first, period, count):
    """Fails unless the shifted select toggled at every period boundary and SYNC pulsed exactly once
    in every period of the record, so that a co-simulation that froze part-way is never read."""
    select_high, sync_high = max(select), max(sync)
    if select_high < 1.0 or sync_high < 0.5:
        raise MeasureError("the array select or SYNC never reaches a high level")
    levels = [at(times, select, first + (index + 0.5) * period) > select_high / 2 for index in range(count)]
    for index, (before, after) in enumerate(zip(levels, levels[1:]), 1):
        if before == after:
            raise MeasureError(f"the array select did not toggle at the start of period {index}")
    half = sync_high / 2
    rises = [t1 for (t0, v0), (t1, v1) in zip(zip(times, sync), zip(times[1:], sync[1:])) if v0 < half <= v1]
    for index in range(count):
        begin = first + index * period - period / 4
        found = sum(begin <= time < begin + period for time in rises)
        if found != 1:
            raise MeasureError(f"SYNC rose {found} times around period {index}, where once was expected")


def carry_dnl(volts):
    """DNL at the array's major carries, in the array's own step from code 0 to 63."""
    if 0 not in volts or 63 not in volts:
        raise MeasureError("the array's step needs array codes 0 and 63")
    step = (volts[63] - volts[0]) / 63
    if step <= 0:
        return {code: float("inf") for code in (16, 32, 48)}
    missing = [code for code in (15, 16, 31, 32, 47, 48) if code not in volts]
    if missing:
        raise MeasureError(f"array codes {missing} were not read")
    return {code: (volts[code] - volts[code - 1]) / step - 1 for code in (16, 32, 48)}
