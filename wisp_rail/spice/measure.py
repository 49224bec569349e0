"""Waveforms that ngspice writes, and the crossings, windows and charges read from them."""

import bisect
import math
from pathlib import Path

# a charge is integrated over at least this many of the simulator's own points
LEAST_SAMPLES = 3


class MeasureError(RuntimeError):
    pass


class Waveform:
    """The columns of one wrdata file, with a single time scale and vector names."""

    def __init__(self, columns, source="waveform"):
        self.columns = columns
        self.source = source
        if "time" not in columns:
            raise MeasureError(f"{source}: no time column")
        length = len(columns["time"])
        if length < 2:
            raise MeasureError(f"{source}: fewer than two time points")
        if any(len(values) != length for values in columns.values()):
            raise MeasureError(f"{source}: columns of unequal length")
        time = columns["time"]
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise MeasureError(f"{source}: time does not increase")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: ngspice wrote no waveform")
        lines = path.read_text().splitlines()
        if not lines:
            raise MeasureError(f"{path}: empty waveform")
        names = lines[0].split()
        columns = {name: [] for name in names}
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            for name, value in zip(names, values):
                columns[name].append(value)
        return cls(columns, str(path))

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns and f"v({key})" in self.columns:
            key = f"v({key})"
        if key not in self.columns:
            raise MeasureError(f"{self.source}: no vector {name}; it has {', '.join(self.columns)}")
        return self.columns[key]

    @property
    def time(self):
        return self.columns["time"]

    def crossing(self, name, level, rising, after=0.0, before=None):
        """Time of the first crossing of level in the given sense at or after a time, linearly interpolated.

        With before, only a crossing that lies between after and before counts.
        """
        time, values = self.time, self[name]
        for index in range(max(bisect.bisect_left(time, after), 1), len(time)):
            if before is not None and time[index - 1] > before:
                break
            low, high = values[index - 1], values[index]
            if rising and low < level <= high or not rising and low > level >= high:
                moment = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
                if before is None or after <= moment <= before:
                    return moment
                if moment > before:
                    break
        edge = "rise" if rising else "fall"
        window = f"after {after * 1e9:.4g} ns" if before is None else f"between {after * 1e9:.4g} and {before * 1e9:.4g} ns"
        raise MeasureError(f"{self.source}: {name} does not {edge} through {level:.4g} V {window}")

    def at(self, name, moment):
        time, values = self.time, self[name]
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{self.source}: {moment * 1e9:.4g} ns lies outside the run")
        for index in range(1, len(time)):
            if time[index] >= moment:
                share = (moment - time[index - 1]) / (time[index] - time[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    def integral(self, name, start, end):
        """Trapezoid integral over [start, end]; on ngspice's own points it keeps the charge exactly."""
        time, values = self.time, self[name]
        if not time[0] <= start < end <= time[-1]:
            raise MeasureError(f"{self.source}: {start * 1e9:.4g} to {end * 1e9:.4g} ns lies outside the run")
        points = [(start, self.at(name, start))]
        points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
        points.append((end, self.at(name, end)))
        return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


def window(waveform, name, start, end):
    """A vector's values inside [start, end]: its own points and the two ends, interpolated."""
    time = waveform.time
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{waveform.source}: {start * 1e6:.4g} to {end * 1e6:.4g} us lies outside the run")
    values = waveform[name]
    inside = [value for moment, value in zip(time, values) if start < moment < end]
    return [waveform.at(name, start)] + inside + [waveform.at(name, end)]


def held(waveform, name, volts, start, end, tolerance):
    """A vector stays within tolerance of volts over [start, end], or the run is not the one planned."""
    for value in window(waveform, name, start, end):
        if abs(value - volts) > tolerance:
            raise MeasureError(f"{waveform.source}: {name} is at {value:.4g} V between {start * 1e6:.4g} and "
                               f"{end * 1e6:.4g} us, where it should be at {volts:.4g} V")



def charge(waveform, current, start, end):
    """Charge in C that a voltage source delivers over [start, end], from its current vector.

    ngspice's i(source) is negative while the source delivers, so the integral is negated.
    """
    time = waveform.time
    values = waveform[current]
    if not (math.isfinite(start) and math.isfinite(end) and time[0] <= start < end <= time[-1]):
        raise MeasureError(f"{waveform.source}: {start * 1e9:.4g} to {end * 1e9:.4g} ns lies outside the run "
                           f"({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, end)
    if last - first < LEAST_SAMPLES:
        raise MeasureError(f"{waveform.source}: {last - first} samples of {current} between {start * 1e9:.4g} and "
                           f"{end * 1e9:.4g} ns, fewer than {LEAST_SAMPLES}")
    if not all(math.isfinite(value) for value in values[max(first - 1, 0):last + 1]):
        raise MeasureError(f"{waveform.source}: {current} is not finite between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    return -waveform.integral(current, start, end)
