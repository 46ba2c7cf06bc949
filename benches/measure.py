"""Figures that the benches' post scripts take from ngspice wrdata files."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# INPUT
def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_wrdata(path, columns=None):
    """Read a wrdata file: an x column, then the y column of every vector."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from error
    if not rows:
        raise MeasureError(f"{path}: no data")
    if len({len(row) for row in rows}) != 1:
        raise MeasureError(f"{path}: rows of unequal length")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise MeasureError(f"{path}: odd column count {data.shape[1]}")
    result = np.column_stack([data[:, 0]] + [data[:, index] for index in range(1, data.shape[1], 2)])
    if columns is not None and result.shape[1] != columns + 1:
        raise MeasureError(f"{path}: {result.shape[1] - 1} vectors, expected {columns}")
    if not np.all(np.isfinite(result)):
        raise MeasureError(f"{path}: non-finite values")
    return result


def figure_in_text(text, name, source, prefix=""):
    """The one value printed as 'prefix name = value' on a line of a log."""
    pattern = rf"^{re.escape(prefix)}{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$"
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one {name} in {source}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasureError(f"{name} in {source} is not a number: {found[0]!r}") from error


# OUTPUT
def print_figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# TRANSIENT
def settle_time(time, signal, start, tolerance, final=None):
    """Time after start at which the signal last leaves final +- tolerance."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    after = time >= start
    if after.sum() < 2:
        raise MeasureError("no samples after the start time")
    if final is None:
        final = signal[-1]
    outside = np.abs(signal - final) > tolerance
    outside &= after
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("signal never settles within the record")
    return float(time[last + 1] - start)


def value_at(time, signal, when):
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when} outside the record {time[0]} to {time[-1]}")
    return float(np.interp(when, time, signal))


# SWEEPS
def percent_change(values, reference=None):
    """Spread of the values as a share of the reference (their mean by default)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("need at least two values")
    reference = np.mean(values) if reference is None else reference
    if reference == 0:
        raise MeasureError("reference is zero")
    return float(100.0 * (values.max() - values.min()) / abs(reference))


# LOOP GAIN
def phase_margin(frequency, gain_real, gain_imag):
    """Phase margin of a loop gain given as complex samples, at its first unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(gain_real, dtype=float) + 1j * np.asarray(gain_imag, dtype=float)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never crosses unity")
    phase = np.unwrap(np.angle(loop))
    start = phase[0]
    # the sweep must start below the dominant pole, where the loop is real
    if min(abs(math.degrees(start)) % 180, 180 - abs(math.degrees(start)) % 180) > 20:
        raise MeasureError("the sweep starts where the loop gain is no longer real")
    index = below[0]
    fraction = (np.log(magnitude[index - 1])) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    # the margin is 180 degrees less the phase lost since DC, for either sign convention
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    lost = math.degrees(abs(crossing - start))
    return 180.0 - lost
