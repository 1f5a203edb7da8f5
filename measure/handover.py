"""Float of the buffer node at each handover: the time that both handover switches are off.

python3 -m measure.handover WAVE [FROM]   (wrdata of HO_A, HO_B and VIN; FROM in s skips the power-up)
"""
import math
import sys
from collections import namedtuple

from .waves import MeasureError, read_wrdata

# A switch counts as on while its gate stands above VIN by the hv NMOS threshold with body effect.
# 0.6/0.6 um at 100 nA reads 0.69, 0.76 and 0.82 V at tt for VIN at 0.25, 0.55 and 0.85 V (0.59 to
# 0.91 V over the corners). The mid-string value serves everywhere: the gate edges cross that whole
# band in 6 to 9 ps.
THRESHOLD = 0.75

Handover = namedtuple("Handover", "time to seconds")


def _checked(times, gate_a, gate_b, vin):
    columns = {"times": times, "gate a": gate_a, "gate b": gate_b, "vin": vin}
    try:
        columns = {name: [float(value) for value in values] for name, values in columns.items()}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a waveform is not a list of numbers ({error})") from None
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1:
        counts = ", ".join(f"{name} {len(values)}" for name, values in columns.items())
        raise MeasureError(f"waveforms of unequal length: {counts}")
    if lengths.pop() < 2:
        raise MeasureError("fewer than two samples")
    for name, values in columns.items():
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{name}: a value is not finite")
    times = columns["times"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not rise at every sample")
    return times, columns["gate a"], columns["gate b"], columns["vin"]


def _edges(times, gate, vin, threshold, name):
    """(time, name, True for on) where the gate crosses VIN plus the threshold."""
    over = [level - base - threshold for level, base in zip(gate, vin)]
    found = []
    for index in range(1, len(times)):
        before, after = over[index - 1] > 0, over[index] > 0
        if before != after:
            share = -over[index - 1] / (over[index] - over[index - 1])
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), name, after))
    return over[0] > 0, found


def handovers(times, gate_a, gate_b, vin, threshold=THRESHOLD):
    """Each handover as (time of its first edge, array that takes over, float in s).

    The float runs from the opening switch's gate falling through VIN + threshold to the closing
    switch's gate rising through it. A make before break comes out negative: both switches on for
    that long.
    """
    if not (isinstance(threshold, (int, float)) and math.isfinite(threshold) and threshold > 0):
        raise MeasureError(f"threshold {threshold!r} is not a positive number")
    times, gate_a, gate_b, vin = _checked(times, gate_a, gate_b, vin)
    on_a, edges_a = _edges(times, gate_a, vin, threshold, "a")
    on_b, edges_b = _edges(times, gate_b, vin, threshold, "b")
    if on_a == on_b:
        raise MeasureError(f"both switches {'on' if on_a else 'off'} at the start of the record")
    edges = sorted(edges_a + edges_b)
    found = []
    holder = "a" if on_a else "b"
    index = 0
    while index < len(edges):
        first = edges[index]
        if index + 1 == len(edges):
            raise MeasureError(f"the handover from {holder} at {first[0]:.6g} s never completes")
        second = edges[index + 1]
        other = "b" if holder == "a" else "a"
        if (first[1:], second[1:]) == ((holder, False), (other, True)):
            found.append(Handover(first[0], other, second[0] - first[0]))
        elif (first[1:], second[1:]) == ((other, True), (holder, False)):
            found.append(Handover(first[0], other, first[0] - second[0]))
        else:
            raise MeasureError(f"the handover from {holder} at {first[0]:.6g} s never completes: "
                               f"{second[1]} turns {'on' if second[2] else 'off'} at {second[0]:.6g} s")
        holder = other
        index += 2
    if not found:
        raise MeasureError("no handover in the record")
    return found


def worst_float(found):
    """The longest float; any make before break is an error."""
    if not found:
        raise MeasureError("no handover to judge")
    for handover in found:
        if handover.seconds < 0:
            raise MeasureError(f"make before break at {handover.time:.6g} s: both switches on for "
                               f"{-handover.seconds * 1e12:.3g} ps in the handover to {handover.to}")
    return max(handover.seconds for handover in found)


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit(__doc__.strip().splitlines()[-1])
    times, columns = read_wrdata(argv[0], 3)
    try:
        start = float(argv[1]) if len(argv) == 2 else times[0]
    except ValueError:
        raise MeasureError(f"start time '{argv[1]}' is not a number") from None
    keep = [index for index, time in enumerate(times) if time >= start]
    times = [times[index] for index in keep]
    gate_a, gate_b, vin = ([values[index] for index in keep] for values in columns)
    found = handovers(times, gate_a, gate_b, vin)
    for number, handover in enumerate(found):
        print(f"handover_{number:02d}_to_{handover.to}_float_ps = {handover.seconds * 1e12:.6g}")
    print(f"float_worst_ps = {worst_float(found) * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"handover: {error}")
