"""Reading ngspice output and the bench schedules."""
import json
import math
import re
from pathlib import Path

LSB = (0.85 - 0.25) / 1024

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Time and the named number of vectors from an ngspice wrdata file (pairs of time and value)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    times, values = [], [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(words)} fields where {2 * columns} were expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if times and row[0] == times[-1]:
            continue
        if times and row[0] < times[-1]:
            raise MeasureError(f"{path}:{number}: time goes back")
        times.append(row[0])
        for column in range(columns):
            values[column].append(row[2 * column + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return times, values


def at(times, values, time):
    """Linear interpolation; a time outside the record is an error."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (time - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def window(times, values, start, stop):
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    return [(t, v) for t, v in zip(times, values) if start <= t <= stop]


def read_schedule(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        plan = json.loads(path.read_text())
        first, period, before = float(plan["first_period_s"]), float(plan["period_s"]), float(plan["sample_before_end_s"])
        schedule = [(int(code), int(periods)) for code, periods in plan["schedule"]]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a bench schedule ({error})") from None
    if period <= 0 or not schedule or any(not 0 <= code <= 1023 or periods < 1 for code, periods in schedule):
        raise MeasureError(f"{path}: codes lie in 0..1023 and each is held one period or more")
    return first, period, before, schedule


def read_reads(path, schedule):
    """The periods read of each entry, counted from the first in which its code is visible (1)."""
    try:
        reads = json.loads(Path(path).read_text())["reads"]
        reads = [[int(number) for number in entry] for entry in reads]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no list of periods to read ({error})") from None
    if len(reads) != len(schedule):
        raise MeasureError(f"{path}: {len(reads)} lists of periods to read for {len(schedule)} codes")
    for (code, periods), entry in zip(schedule, reads):
        if not entry or any(not 1 <= number <= periods for number in entry):
            raise MeasureError(f"{path}: code {code} is held {periods} periods and cannot be read in {entry}")
    return reads


def log_values(text):
    """{name: value} of the 'name = number' lines of an ngspice log; a name given twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
