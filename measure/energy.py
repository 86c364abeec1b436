import math
from pathlib import Path


class WaveformError(ValueError):
    pass


class Waveform:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, names, rows, source="waveform"):
        self.names = list(names)
        self.source = source
        if not self.names or self.names[0] != "time":
            raise WaveformError(f"{source}: first column must be time, header is {self.names}")
        if len(rows) < 2:
            raise WaveformError(f"{source}: fewer than two time points")
        self.columns = {name: [row[i] for row in rows] for i, name in enumerate(self.names)}
        time = self.columns["time"]
        for k in range(1, len(time)):
            if not time[k] > time[k - 1]:
                raise WaveformError(f"{source}: time does not increase at row {k + 2} ({time[k - 1]} then {time[k]})")

    @property
    def time(self):
        return self.columns["time"]

    def column(self, name):
        if name not in self.columns:
            raise WaveformError(f"{self.source}: no column {name!r}, header is {self.names}")
        return self.columns[name]


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty file")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise WaveformError(f"{path}: blank line {number}")
        if len(fields) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields for {len(names)} columns")
        try:
            row = [float(value) for value in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    return Waveform(names, rows, str(path))


def _power_at(time, power, t, k):
    """Linear interpolation of power at t inside the interval [time[k], time[k + 1]]."""
    span = time[k + 1] - time[k]
    return power[k] + (power[k + 1] - power[k]) * (t - time[k]) / span


def integrate_power(time, power, start, end):
    """Trapezoidal integral of power over [start, end), the edges interpolated."""
    if not start < end:
        raise WaveformError(f"window start {start} is not before its end {end}")
    if start < time[0] or end > time[-1]:
        raise WaveformError(f"window [{start}, {end}] reaches outside the data [{time[0]}, {time[-1]}]")

    # first interval holding start
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= start:
            low = middle
        else:
            high = middle
    k = low

    total = 0.0
    t_previous = start
    p_previous = _power_at(time, power, start, k)
    while True:
        if time[k + 1] >= end:
            p_end = _power_at(time, power, end, k)
            total += 0.5 * (p_previous + p_end) * (end - t_previous)
            return total
        total += 0.5 * (p_previous + power[k + 1]) * (time[k + 1] - t_previous)
        t_previous = time[k + 1]
        p_previous = power[k + 1]
        k += 1


def energy(waveform, start, end, voltage, current):
    """E = integral of i * v dt over [start, end), in joules."""
    v = waveform.column(voltage)
    i = waveform.column(current)
    power = [a * b for a, b in zip(i, v)]
    return integrate_power(waveform.time, power, start, end)
