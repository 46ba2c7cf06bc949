#!/usr/bin/env python3
"""Draw the datasheet's plots from the folders of sign-off runs."""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import measure  # noqa: E402
import results_table  # noqa: E402

CONFIG = ROOT / "signoff" / "bandtag_sar.toml"
RECORD = "model_record.json"
SIZE = (6.0, 3.4)  # inches, at 100 dpi
CORNER_COLOURS = {"tt": "#202020", "ss_cold": "#2060c0", "ff_hot": "#c03020"}


class PlotError(RuntimeError):
    pass


# INPUTS
def corners(config=CONFIG):
    """Corner names of the configuration and the files that it includes."""
    names = []
    paths = [Path(config)]
    while paths:
        path = paths.pop(0)
        if not path.exists():
            raise PlotError(f"missing {path}")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from error
        names += [corner["name"] for corner in data.get("corner", [])]
        include = data.get("include", [])
        paths += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
    if not names:
        raise PlotError(f"{config} names no corner")
    return names


def limit(name, config=CONFIG):
    rows = results_table.read_config(config)
    if name not in rows:
        raise PlotError(f"{config} has no row {name}")
    return rows[name]


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"missing {folder}")
    return folder


def read_text(path):
    path = Path(path)
    if not path.exists():
        raise PlotError(f"missing {path}")
    return path.read_text()


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


# BIAS CURRENT AGAINST SUPPLY
def bias_curves(run, names):
    """Supply, current in nA and the bench's own change figure, for each corner."""
    curves = {}
    for corner in names:
        folder = bench_folder(run, "bias_supply", corner)
        sweep = measure.read_wrdata(folder / "sweep.dat", columns=1)
        change = measure.figure_in_text(read_text(folder / "post.log"), "current_change_pct", "post.log")
        order = np.argsort(sweep[:, 0])
        curves[corner] = (sweep[order, 0], sweep[order, 1] * 1e9, change)
    return curves


def plot_bias(curves, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (supply, current, change) in curves.items():
        axes.plot(supply, current, marker="o", markersize=3, color=CORNER_COLOURS.get(corner),
                  label=f"{corner}, {change:.2f}% over the range")
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("bias current (nA)")
    low = min(current.min() for _, current, _ in curves.values())
    high = max(current.max() for _, current, _ in curves.values())
    axes.set_ylim(0.8 * low, 1.15 * high)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    save(figure, output)


# POWER
# Static currents at tt from the block benches, with the factor from the printed unit to uA. No
# bench prints the bias generator's supply current, so its ibias output to the comparator stands
# in and the generator's other branches fall into the rest of vdd.
BLOCKS = (
    ("bias generator, both outputs", "bias_supply", "run.log", "supply_na", 1e-3),
    ("comparator, latch in reset", "comparator_dc", "run.log", "supply_ua", 1.0),
    ("Vcm buffer, quiescent", "vcm_step", "run.log", "buffer_ua", 1.0),
)
REST = "rest of vdd (switching,\nbuffers)"
REFERENCE = "vref (cdac switching,\nVcm divider)"
LOGIC = "logic, from the flow"
REST_TOLERANCE = 0.01  # share of the vdd power


def meas_value(text, name, source):
    """The value of an ngspice .meas line, 'name = value from= ... to= ...'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s+from=", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"expected one {name} in {source}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise PlotError(f"{name} in {source} is not a number: {found[0]!r}") from error


def positive_figure(text, name, source):
    try:
        value = measure.figure_in_text(text, name, source)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from error
    if not value > 0:
        raise PlotError(f"{name} in {source} is {value}, not positive")
    return value


def block_currents(run):
    """Static current in uA of each block at tt, as its own bench printed it."""
    currents = {}
    for label, bench, log, name, scale in BLOCKS:
        text = read_text(bench_folder(run, bench, "tt") / log)
        currents[label] = positive_figure(text, name, f"{bench} {log}") * scale
    return currents


def power_parts(currents, log_text, post_text):
    """Power in uW at tt by block, with the rest of vdd from the power deck, then vref and logic."""
    analog = positive_figure(log_text, "analog_uw", "power run.log")
    supply_ua = positive_figure(log_text, "supply_ua", "power run.log")
    reference_ua = positive_figure(log_text, "reference_ua", "power run.log")
    logic = positive_figure(post_text, "logic_uw", "power post.log")
    total = positive_figure(post_text, "total_uw", "power post.log")
    supply_voltage = meas_value(log_text, "supply_voltage", "power run.log")
    reference_voltage = meas_value(log_text, "reference_voltage", "power run.log")

    supply_power = supply_ua * supply_voltage
    reference_power = reference_ua * reference_voltage
    if not math.isclose(supply_power + reference_power, analog, rel_tol=1e-3):
        raise PlotError(f"vdd and vref parts do not add up to analog_uw = {analog}")
    if not math.isclose(analog + logic, total, rel_tol=1e-3):
        raise PlotError(f"analog_uw and logic_uw do not add up to total_uw = {total}")

    parts = {label: current * supply_voltage for label, current in currents.items()}
    rest = supply_power - sum(parts.values())
    if rest < -REST_TOLERANCE * supply_power:
        raise PlotError(f"the block currents exceed the power deck's vdd power by {-rest:.3g} uW")
    parts[REST] = max(rest, 0.0)
    parts[REFERENCE] = reference_power
    parts[LOGIC] = logic
    return parts


def plot_power(parts, maximum, output):
    figure, axes = plt.subplots(figsize=(SIZE[0], 3.0))
    names = list(parts)
    values = [parts[name] for name in names]
    colours = ["#2060c0"] * len(BLOCKS) + ["#90b8e8", "#60a0e0", "#c08000"]
    rows = np.arange(len(names))[::-1]
    axes.barh(rows, values, height=0.6, color=colours[: len(names)])
    for row, value in zip(rows, values):
        axes.text(value + 0.01 * max(values), row, f"{value:.2f}", va="center", fontsize=8)
    axes.set_yticks(rows, names, fontsize=8)
    axes.set_xlim(0, 1.2 * max(values))
    axes.set_xlabel("power (uW)")
    axes.set_title(f"tt, 1.2 V, 27 C, 100 kS/s, total {sum(values):.2f} uW against a limit of {maximum:g} uW",
                   fontsize=9)
    axes.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    save(figure, output)


# MODEL RECORD
def read_record(path):
    """A model record, one JSON object that the model bench writes into each corner's folder.

    vref (V), bits and sample_rate_hz (Hz) describe the converter. codes holds one record of the
    output words for a sine of input_hz near Nyquist, a power of two long, and transitions_v holds the
    2^bits - 1 inputs (V) at which the output steps from code k - 1 to code k, k = 1 upward.
    corner, if given, names the corner in the plots' titles.
    """
    try:
        record = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from error
    for key in ("vref", "bits", "sample_rate_hz", "input_hz", "codes", "transitions_v"):
        if key not in record:
            raise PlotError(f"{path}: no {key}")
    bits = record["bits"]
    codes = np.asarray(record["codes"], dtype=float)
    transitions = np.asarray(record["transitions_v"], dtype=float)
    if codes.size < 256 or codes.size & (codes.size - 1):
        raise PlotError(f"{path}: {codes.size} codes, not a power of two of at least 256")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= 2 ** bits:
        raise PlotError(f"{path}: codes outside 0 to {2 ** bits - 1}")
    if transitions.size != 2 ** bits - 1 or not np.all(np.isfinite(transitions)):
        raise PlotError(f"{path}: {transitions.size} transitions, expected {2 ** bits - 1}")
    if np.any(np.diff(transitions) <= 0):
        raise PlotError(f"{path}: transitions do not rise, the model has a missing code")
    return record


def worst_record(run, config=CONFIG):
    """The record of the corner where the model's SNDR is lowest."""
    values_path = Path(run) / "spec" / "values.csv"
    values = results_table.read_values(read_text(values_path), str(values_path))
    spec = limit("model_sndr", config)
    if "model_sndr" not in values:
        raise PlotError(f"{values_path} holds no model_sndr value")
    where = results_table.worst(spec, values["model_sndr"])[0]
    return bench_folder(run, "model", where.split()[0]) / RECORD, where


def spectrum(codes, bits, cycles=None):
    """Spectrum in dBFS, the signal's bin and the SNDR of the record in dB.

    A coherent record (cycles given) is read with a rectangular window and its signal in one bin,
    as the model bench reads it. Any other record gets a four-term Blackman-Harris window, with
    the main lobe of the signal counted as signal.
    """
    codes = np.asarray(codes, dtype=float)
    size = codes.size
    if cycles is None:
        phase = 2 * np.pi * np.arange(size) / size
        window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
        spread = 4  # bins of the window's main lobe on each side
    else:
        if not 0 < cycles < size // 2:
            raise PlotError(f"signal bin {cycles} is outside the record of {size} samples")
        window = np.ones(size)
        spread = 0
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    full_scale = (2 ** bits / 2 * window.sum() / 2) ** 2
    power[: spread + 1] = 0.0
    peak = int(np.argmax(power)) if cycles is None else int(cycles)
    signal_bins = slice(max(peak - spread, 0), peak + spread + 1)
    signal = power[signal_bins].sum()
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise PlotError("the record has no signal or no noise")
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    return level, peak, 10 * math.log10(signal / rest)


def record_cycles(record):
    """Whole cycles of the input in the record, or None when the record is not coherent."""
    size = len(record["codes"])
    cycles = record["input_hz"] * size / record["sample_rate_hz"]
    return round(cycles) if abs(cycles - round(cycles)) < 1e-6 else None


def linearity(transitions):
    """DNL of codes 1 to 2^bits - 2 and INL of every transition, in LSB of the end-point line."""
    transitions = np.asarray(transitions, dtype=float)
    step = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    dnl = np.diff(transitions) / step - 1.0
    inl = (transitions - (transitions[0] + step * np.arange(transitions.size))) / step
    return dnl, inl


def plot_spectrum(record, where, output):
    level, peak, sndr = spectrum(record["codes"], record["bits"], record_cycles(record))
    size = len(record["codes"])
    frequency = np.arange(level.size) * record["sample_rate_hz"] / size / 1e3
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], level[1:], color="#2060c0", linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-120, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_title(f"model at {where}, {size} samples, input {frequency[peak]:.2f} kHz, SNDR {sndr:.1f} dB",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, output)
    return sndr


def plot_linearity(record, where, output):
    dnl, inl = linearity(record["transitions_v"])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.0))
    top.plot(np.arange(1, dnl.size + 1), dnl, color="#2060c0", linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(1, inl.size + 1), inl, color="#c03020", linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes, values in ((top, dnl), (bottom, inl)):
        bound = max(0.5, 1.2 * float(np.abs(values).max()))
        axes.set_ylim(-bound, bound)
        axes.grid(True, alpha=0.3)
    top.set_title(f"model at {where}, largest DNL {np.abs(dnl).max():.2f} LSB, "
                  f"largest INL {np.abs(inl).max():.2f} LSB",
                  fontsize=9)
    bottom.set_xlim(0, inl.size + 1)
    figure.tight_layout()
    save(figure, output)


# COMMANDS
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    commands = parser.add_subparsers(dest="command", required=True)
    bias = commands.add_parser("bias", help="bias current against supply at every corner")
    bias.add_argument("run", type=Path)
    bias.add_argument("output", type=Path)
    power = commands.add_parser("power", help="power by block at tt")
    power.add_argument("run", type=Path, help="a whole run with the block benches")
    power.add_argument("output", type=Path)
    power.add_argument("--deck-run", type=Path, help="a run with the power deck, if not the whole run")
    model = commands.add_parser("model", help="spectrum and linearity of the model at its worst corner")
    model.add_argument("run", type=Path, help="a run folder with the model bench, or a record file")
    model.add_argument("spectrum", type=Path)
    model.add_argument("linearity", type=Path)
    arguments = parser.parse_args()

    try:
        if arguments.command == "bias":
            plot_bias(bias_curves(arguments.run, corners(arguments.config)), arguments.output)
        elif arguments.command == "power":
            currents = block_currents(arguments.run)
            folder = bench_folder(arguments.deck_run or arguments.run, "power", "tt")
            parts = power_parts(currents, read_text(folder / "run.log"), read_text(folder / "post.log"))
            plot_power(parts, limit("power_total", arguments.config)["max"], arguments.output)
        else:
            if arguments.run.is_file():
                path, where = arguments.run, "the record's corner"
            else:
                path, where = worst_record(arguments.run, arguments.config)
            record = read_record(path)
            where = record.get("corner", where)
            plot_spectrum(record, where, arguments.spectrum)
            plot_linearity(record, where, arguments.linearity)
    except (PlotError, measure.MeasureError, results_table.TableError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
