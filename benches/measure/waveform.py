"""Reader for ngspice wrdata files (linearized, single scale, vector names)."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _first_bad_line(lines, width):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"line {number} has {len(fields)} fields, the header names {width}"
        for field in fields:
            try:
                float(field)
            except ValueError:
                return f"line {number}: {field!r} is not a number"
    return None


class Waveforms:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: no such file")
        text = self.path.read_text(errors="replace")
        lines = text.splitlines()
        if not lines or not lines[0].split():
            raise MeasureError(f"{self.path}: empty file, no header")

        # ngspice ends every row with a newline, so a missing one means the write was cut short
        if not text.endswith("\n"):
            raise MeasureError(f"{self.path}: file ends in the middle of a row (truncated)")

        self.names = [name.lower() for name in lines[0].split()]
        width = len(self.names)
        if len(lines) < 3:
            raise MeasureError(f"{self.path}: fewer than two rows of data")
        try:
            data = np.loadtxt(lines[1:], ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{self.path}: {_first_bad_line(lines, width) or error}") from None
        if data.shape[0] < 2:
            raise MeasureError(f"{self.path}: fewer than two rows of data")
        if data.shape[1] != width:
            raise MeasureError(
                f"{self.path}: rows have {data.shape[1]} fields, the header names {width}")
        bad = ~np.isfinite(data)
        if bad.any():
            row, column = np.argwhere(bad)[0]
            raise MeasureError(
                f"{self.path}: {self.names[column]} is not finite at line {row + 2}")
        self.data = data

        # uniform scale, rebuilt from the ends
        # The printed times carry nine digits, so the grid is rebuilt and checked against
        # them rather than used as read.
        time = data[:, 0]
        steps = np.diff(time)
        if (steps <= 0).any():
            row = int(np.argmax(steps <= 0))
            raise MeasureError(f"{self.path}: time does not increase at line {row + 3}")
        self.count = len(time)
        self.start = time[0]
        self.step = (time[-1] - time[0]) / (self.count - 1)
        error = np.abs(time - self.times())
        worst = int(np.argmax(error))
        if error[worst] > 0.01 * self.step + 1e-8 * abs(time[worst]):
            raise MeasureError(
                f"{self.path}: time step is not uniform (line {worst + 2} is off the grid "
                f"by {error[worst] / self.step:.3g} steps); was the deck linearized?")

    def times(self, span=slice(None)):
        return self.start + self.step * np.arange(self.count)[span]

    @property
    def end(self):
        return self.start + self.step * (self.count - 1)

    def require(self, *names):
        missing = [name for name in names if name.lower() not in self.names]
        if missing:
            raise MeasureError(
                f"{self.path}: no column {', '.join(missing)} (found: {' '.join(self.names)})")

    def column(self, name, span=slice(None)):
        self.require(name)
        return self.data[span, self.names.index(name.lower())]

    def window(self, t0, t1):
        """Samples with t0 <= t < t1, as a slice; both ends must lie on the time grid."""
        first = (t0 - self.start) / self.step
        stop = (t1 - self.start) / self.step
        for edge, position in ((t0, first), (t1, stop)):
            if abs(position - round(position)) > 0.01:
                raise MeasureError(
                    f"{self.path}: window edge {edge:.6g} s is not on the time grid "
                    f"(step {self.step:.6g} s)")
        first, stop = round(first), round(stop)
        if stop - first < 2:
            raise MeasureError(f"{self.path}: window [{t0:.6g}, {t1:.6g}) holds no samples")
        if first < 0 or stop > self.count:
            raise MeasureError(
                f"{self.path}: window [{t0:.6g}, {t1:.6g}) s does not fit in the file "
                f"[{self.start:.6g}, {self.end:.6g}] s")
        return slice(first, stop)

    def last(self, duration):
        """The last whole samples covering duration, ending with the file's last sample."""
        count = duration / self.step
        if abs(count - round(count)) > 0.01:
            raise MeasureError(
                f"{self.path}: {duration:.6g} s is not a whole number of steps "
                f"({self.step:.6g} s)")
        if round(count) > self.count:
            raise MeasureError(
                f"{self.path}: the file holds {self.count * self.step:.6g} s, "
                f"shorter than the {duration:.6g} s window")
        return slice(self.count - round(count), self.count)
