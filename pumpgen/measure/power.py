from pathlib import Path

import numpy as np


class PowerError(ValueError):
    """A result file or waveform that can't give a power figure."""


# RESULT FILES
def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PowerError(f"{path}: can't read raw file: {error.strerror}") from None

    # Every plot is parsed in turn and the last one is kept, as ngspice appends one per analysis
    vectors, position = _plot(data, 0, path)
    while position < len(data):
        vectors, position = _plot(data, position, path)
    return vectors


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise PowerError(f"{path}: header ends before Values or Binary")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if not header and not line.startswith("Title:"):
            raise PowerError(f"{path}: not an ngspice raw file, a plot must begin with Title")
        if "Variables" in header and line[:1].isspace() and line.strip():
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise PowerError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(fields[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise PowerError(f"{path}: garbled header line {line!r}")
        header[key] = value.strip()
        if key in ("Values", "Binary"):
            break

    flags = header.get("Flags", "").split()
    if "real" not in flags or set(flags) - {"real", "padded"}:
        raise PowerError(f"{path}: only real data can be read, not flags {header.get('Flags')!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise PowerError(f"{path}: no valid No. Variables and No. Points in the header") from None
    if count < 1 or points < 0 or len(names) != count or len(set(names)) != count:
        raise PowerError(f"{path}: header gives {count} variables but lists {names}")

    if key == "Binary":
        size = points * count * 8
        if len(data) - position < size:
            raise PowerError(f"{path}: binary data is truncated, {len(data) - position} of {size} bytes")
        table = np.frombuffer(data, "<f8", points * count, position).reshape(points, count)
        position += size
    else:
        end = data.find(b"\nTitle:", position)
        end = len(data) if end < 0 else end + 1
        words = data[position:end].split()
        position = end
        if len(words) != points * (count + 1):
            raise PowerError(f"{path}: header gives {points} points of {count} values, "
                             f"but {len(words)} words follow Values")
        try:
            rows = np.array(words).astype(float).reshape(points, count + 1)
        except ValueError as error:
            raise PowerError(f"{path}: unreadable number in Values: {error}") from None
        if not np.array_equal(rows[:, 0], np.arange(points)):
            raise PowerError(f"{path}: point numbers in Values are out of sequence")
        table = rows[:, 1:]
    return {name: table[:, column].copy() for column, name in enumerate(names)}, position


def read_printed(path, names=None):
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise PowerError(f"{path}: can't read wrdata file: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PowerError(f"{path}: wrdata file is not text") from None
    try:
        table = np.array([line.split() for line in lines if line.strip()], dtype=float)
    except ValueError as error:
        raise PowerError(f"{path}: garbled wrdata file: {error}") from None
    if table.ndim != 2 or table.shape[1] == 0 or table.shape[1] % 2:
        raise PowerError(f"{path}: wrdata needs rows of time and value pairs")

    count = table.shape[1] // 2
    names = list(range(count)) if names is None else list(names)
    if len(names) != count:
        raise PowerError(f"{path}: {len(names)} names given for {count} vectors")
    if not all(np.array_equal(table[:, 0], table[:, 2 * column]) for column in range(count)):
        raise PowerError(f"{path}: time columns differ, the vectors come from different plots")
    return {"time": table[:, 0], **{name: table[:, 2 * column + 1] for column, name in enumerate(names)}}


# WINDOWS
def window(time, period, periods, end=None):
    time = _vectors(time)[0]
    if not period > 0:
        raise PowerError(f"period must be positive, not {period}")
    if periods < 1:
        raise PowerError(f"a window needs at least one period, not {periods}")
    stop = time[-1] if end is None else end
    start = stop - periods * period
    _inside(time, start, stop)
    return start, stop


def check_whole_periods(start, stop, period, tolerance=1e-6):
    if not period > 0:
        raise PowerError(f"period must be positive, not {period}")
    count = (stop - start) / period
    whole = round(count)
    if whole < 1 or abs(count - whole) > tolerance * whole:
        raise PowerError(f"window {start:g} to {stop:g} holds {count:.9g} periods of {period:g}, "
                         "not a whole number of at least one")


# AVERAGES
def integral(time, values, start, stop):
    time, values = _vectors(time, values)
    _inside(time, start, stop)

    # Edge points are added even on a sample, where they only make a zero-width step.
    inside = (time >= start) & (time <= stop)
    edges = np.interp([start, stop], time, values)
    return np.trapezoid(np.concatenate(([edges[0]], values[inside], [edges[1]])),
                        np.concatenate(([start], time[inside], [stop])))


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def average_power(time, v, i, period, periods, end=None):
    time, v, i = _vectors(time, v, i)
    start, stop = window(time, period, periods, end)
    check_whole_periods(start, stop, period)
    return average(time, v * i, start, stop)


def plain_mean(time, values, start, stop):
    time, values = _vectors(time, values)
    _inside(time, start, stop)
    return values[(time >= start) & (time <= stop)].mean()


def _vectors(time, *values):
    vectors = [np.asarray(vector, dtype=float) for vector in (time, *values)]
    if any(vector.ndim != 1 for vector in vectors):
        raise PowerError("waveforms must be one-dimensional vectors")
    if any(len(vector) != len(vectors[0]) for vector in vectors):
        raise PowerError(f"vector lengths differ: {[len(vector) for vector in vectors]}")
    if len(vectors[0]) < 2:
        raise PowerError(f"a waveform needs at least 2 points, not {len(vectors[0])}")
    if any(np.isnan(vector).any() for vector in vectors):
        raise PowerError("a waveform holds NaN")

    # Repeated time points are allowed because ngspice writes them at some breakpoints
    back = np.flatnonzero(np.diff(vectors[0]) < 0)
    if back.size:
        raise PowerError(f"time decreases after point {back[0]} ({vectors[0][back[0]]:g})")
    return vectors


def _inside(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError(f"window {start:g} to {stop:g} is empty or not inside the data, {time[0]:g} to {time[-1]:g}")
