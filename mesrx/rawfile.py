from pathlib import Path

import numpy as np
from spicelib import RawRead

BINARY_MARKER = b"Binary:\n"
ASCII_MARKER = b"Values:\n"


class RawFileError(Exception):
    """An ngspice raw file that is missing, truncated, garbled or lacks a vector."""


def read_raw(path, names, plot=-1):
    """Axis and named vectors of one plot (the last by default) as numpy arrays.

    Names match case-insensitively, and a node name also finds its voltage
    (out finds v(out)). The axis is returned under its own name, time or
    frequency, as real numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    try:
        plots = RawRead(path, dialect="ngspice", verbose=False).plots
    except Exception as error:
        raise RawFileError(f"{path}: garbled raw file ({error})") from error
    if not plots:
        raise RawFileError(f"{path}: no complete plot, the header is cut short or garbled")
    check_size(path, plots)
    try:
        chosen = plots[plot]
    except IndexError:
        raise RawFileError(f"{path}: has {len(plots)} plots, no plot {plot}") from None

    # resolve names
    available = {name.casefold(): name for name in chosen.get_trace_names()}
    found = {}
    for name in names:
        match = available.get(name.casefold()) or available.get(f"v({name})".casefold())
        if match is None:
            raise RawFileError(
                f"{path}: no vector {name} in plot '{chosen.get_plot_name()}' "
                f"(it has {', '.join(available.values())})"
            )
        found[name] = match

    # read
    vectors = {}
    try:
        if chosen.has_axis:
            axis = chosen.get_trace(0).name
            vectors[axis] = np.asarray(chosen.get_axis()).real
        for name, match in found.items():
            vectors[name] = np.asarray(chosen.get_wave(match))
    except Exception as error:
        raise RawFileError(f"{path}: vectors unreadable ({error})") from error
    for name, values in vectors.items():
        if len(values) != chosen.nPoints:
            raise RawFileError(f"{path}: {name} has {len(values)} points, the header claims {chosen.nPoints}")
    return vectors


def sample(record, name, t):
    """Value of a vector at time t, interpolated; t must lie within the record."""
    time = record["time"]
    if not time[0] <= t <= time[-1]:
        raise RawFileError(f"{name} read at {t:.4g} s, outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return float(np.interp(t, time, record[name]))


def check_size(path, plots):
    """Raise unless every binary plot holds exactly the points its header claims.

    spicelib reads the header of a short file without complaint and ignores
    bytes beyond the last plot, so the file size is checked here.
    """
    content = path.read_bytes()
    end = 0
    for number, plot in enumerate(plots, 1):
        binary_at = content.find(BINARY_MARKER, end)
        ascii_at = content.find(ASCII_MARKER, end)
        if 0 <= ascii_at and (binary_at < 0 or ascii_at < binary_at):
            return
        if binary_at < 0:
            raise RawFileError(f"{path}: plot {number} has no data section")
        width = 16 if "complex" in plot.flags else 8
        record = plot.nVariables * width
        end = binary_at + len(BINARY_MARKER) + plot.nPoints * record
        if len(content) < end:
            missing = -(-(end - len(content)) // record)
            raise RawFileError(
                f"{path}: truncated, plot {number} lacks {missing} of the "
                f"{plot.nPoints} points its header claims"
            )
    if len(content) > end:
        raise RawFileError(f"{path}: {len(content) - end} bytes beyond the points the header claims")
