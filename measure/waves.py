# Waveform tables

import math
from pathlib import Path

from measure import MeasureError


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _split_vector(name):
    name = name.lower()
    if len(name) > 3 and name[1] == "(" and name.endswith(")"):
        return name[0], name[2:-1]
    return None, name


class Table:
    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self.columns = columns
        self.time = columns[0]

    # Look up a column by name
    def find(self, name):
        wanted = name.lower().replace(" ", "")
        for index, header in enumerate(self.names):
            if header.lower() == wanted:
                return index

        # An extracted cell at the top of a deck is flat, so v(xrow.xmlsa.dis) also finds
        # v(xrow.xmlsa_dis), the name that signoff gives the probe there
        kind, node = _split_vector(wanted)
        if kind is not None and node.count(".") > 1:
            instance, inner = node.split(".", 1)
            flat = f"{kind}({instance}.{inner.replace('.', '_')})"
            for index, header in enumerate(self.names):
                if header.lower() == flat:
                    return index

        # A hierarchical prefix is accepted, so v(m3) also finds v(xmacro.m3).
        matches = []
        if kind is not None:
            for index, header in enumerate(self.names):
                other_kind, other_node = _split_vector(header)
                if other_kind == kind and other_node.endswith("." + node):
                    matches.append(index)
        if len(matches) == 1:
            return matches[0]
        if matches:
            found = ", ".join(self.names[index] for index in matches)
            raise MeasureError(f"{self.path}: column {name} is ambiguous ({found})")
        raise MeasureError(
            f"{self.path}: no column {name} (columns: {' '.join(self.names)})")

    def column(self, name):
        return self.columns[self.find(name)]

    def span(self):
        return self.time[0], self.time[-1]

    # Interpolate one value
    def value_at(self, name, when):
        values = self.column(name)
        self._check_inside(when, when)
        return _interpolate(self.time, values, when)

    # Find a level crossing
    def crossing(self, name, level, rising, after=None):
        values = self.column(name)
        time = self.time
        if after is None:
            after = time[0]
        for i in range(1, len(time)):
            if time[i] < after:
                continue
            before, now = values[i - 1], values[i]
            if rising and not (before < level <= now):
                continue
            if not rising and not (before > level >= now):
                continue
            step = time[i] - time[i - 1]
            when = time[i - 1] + step * (level - before) / (now - before)
            if when >= after:
                return when
        return None

    # Cut a window with interpolated ends
    def window(self, name, start, stop):
        if stop <= start:
            raise MeasureError(f"{self.path}: empty window from {start:g} s to {stop:g} s")
        self._check_inside(start, stop)
        values = self.column(name)
        times = [start]
        points = [_interpolate(self.time, values, start)]
        for when, value in zip(self.time, values):
            if start < when < stop:
                times.append(when)
                points.append(value)
        times.append(stop)
        points.append(_interpolate(self.time, values, stop))
        return times, points

    def integral(self, name, start, stop):
        times, points = self.window(name, start, stop)
        total = 0.0
        for i in range(1, len(times)):
            total += 0.5 * (points[i] + points[i - 1]) * (times[i] - times[i - 1])
        return total

    def mean(self, name, start, stop):
        return self.integral(name, start, stop) / (stop - start)

    def minimum(self, name, start, stop):
        return min(self.window(name, start, stop)[1])

    def maximum(self, name, start, stop):
        return max(self.window(name, start, stop)[1])

    def _check_inside(self, start, stop):
        first, last = self.span()
        if start < first or stop > last:
            raise MeasureError(
                f"{self.path}: window {start:g} s to {stop:g} s lies outside "
                f"the table ({first:g} s to {last:g} s)")


def _interpolate(time, values, when):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    step = time[high] - time[low]
    if step <= 0:
        return values[high]
    share = (when - time[low]) / step
    return values[low] + share * (values[high] - values[low])


# Read an ngspice wrdata table
def read_table(path, required=()):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (did the deck run its wrdata?)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header
    names = lines[0][1].split()
    if names[0].lower() != "time" or any(_number(name) is not None for name in names):
        raise MeasureError(
            f"{path}: the first line must name the columns, starting with time "
            f"(set wr_singlescale and wr_vecnames before wrdata)")

    # Read the rows
    columns = [[] for _ in names]
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        for column, field in zip(columns, fields):
            value = _number(field)
            if value is None:
                raise MeasureError(f"{path}: line {number}: {field!r} is not a finite number")
            column.append(value)
        if len(columns[0]) > 1 and columns[0][-1] < columns[0][-2]:
            raise MeasureError(f"{path}: line {number}: time runs backwards")
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    table = Table(path, names, columns)
    for name in required:
        table.find(name)
    return table
