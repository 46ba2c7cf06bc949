import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 8
CODES = 2 ** BITS
LINES = BITS + 1                # bit lines bp0 .. bp7 and the terminating unit bp8
BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 100e3

NOISE_NOTE = ("comparator noise is an estimate from .noise of the preamplifier, because ngspice "
              "has no periodic noise analysis")


class ModelError(RuntimeError):
    pass


# PARAMETERS
@dataclass
class Parameters:
    corner: str
    vref: float                   # V
    temperature_c: float
    shares: list                  # each line's capacitance over the whole top plate, bp0 .. bp8
    offset_v: float               # comparator offset at the top plate, with injection
    comparator_noise_v: float     # rms at the top plate, per decision
    top_capacitance_f: float
    vcmh_capacitance_f: float
    track_levels_v: list          # input levels of the tracking delay table
    track_delays_s: list          # one row of delays for each line
    settle_tau_s: float
    trial_time_s: float
    supply_coupling: float        # shift of vtop - vcmh per volt of supply after sampling

    @property
    def attenuation(self):
        return float(sum(self.shares))

    @property
    def lsb(self):
        return self.vref / CODES

    def top_plate_noise_v(self):
        """kT/C of vtop and vcmh, each sampled once when the top-plate switches open."""
        kelvin = self.temperature_c + 273.15
        return math.sqrt(BOLTZMANN * kelvin * (1 / self.top_capacitance_f + 1 / self.vcmh_capacitance_f))

    def to_json(self):
        fields = dict(self.__dict__)
        fields["note"] = NOISE_NOTE
        return json.dumps(fields, indent=1)


def _number(fields, name, low=-math.inf, high=math.inf):
    if name not in fields:
        raise ModelError(f"parameter file has no {name}")
    value = fields[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    if not low <= value <= high:
        raise ModelError(f"parameter {name} = {value} is outside {low} to {high}")
    return float(value)


def _vector(fields, name, length=None):
    if name not in fields:
        raise ModelError(f"parameter file has no {name}")
    try:
        values = np.asarray(fields[name], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"parameter {name} is not a list of numbers") from error
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"parameter {name} is not a list of finite numbers")
    if length is not None and values.size != length:
        raise ModelError(f"parameter {name} has {values.size} values, expected {length}")
    return [float(value) for value in values]


def parameters_from_dict(fields):
    if not isinstance(fields, dict):
        raise ModelError("parameter file does not hold an object")
    shares = _vector(fields, "shares", LINES)
    if min(shares) <= 0 or not 0.5 < sum(shares) <= 1:
        raise ModelError(f"line shares must be positive and add up to between 0.5 and 1, got {sum(shares):.4g}")
    levels = _vector(fields, "track_levels_v")
    if "track_delays_s" not in fields or not isinstance(fields["track_delays_s"], list):
        raise ModelError("parameter file has no table track_delays_s")
    if len(fields["track_delays_s"]) != LINES:
        raise ModelError(f"track_delays_s has {len(fields['track_delays_s'])} rows, expected {LINES}")
    delays = [_vector({"row": row}, "row", len(levels)) for row in fields["track_delays_s"]]
    if np.any(np.diff(levels) <= 0):
        raise ModelError("track_levels_v must rise")
    return Parameters(
        corner=str(fields.get("corner", "")),
        vref=_number(fields, "vref", 0.1, 5),
        temperature_c=_number(fields, "temperature_c", -60, 200),
        shares=shares,
        offset_v=_number(fields, "offset_v", -0.5, 0.5),
        comparator_noise_v=_number(fields, "comparator_noise_v", 0, 0.1),
        top_capacitance_f=_number(fields, "top_capacitance_f", 1e-15, 1.0),
        vcmh_capacitance_f=_number(fields, "vcmh_capacitance_f", 1e-15, 1.0),
        track_levels_v=levels,
        track_delays_s=delays,
        settle_tau_s=_number(fields, "settle_tau_s", 0, 1e-6),
        trial_time_s=_number(fields, "trial_time_s", 1e-9, 1e-3),
        supply_coupling=_number(fields, "supply_coupling", -1, 1),
    )


def load_parameters(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"missing parameter file {path}")
    try:
        fields = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    return parameters_from_dict(fields)


def ideal_parameters(vref=1.0, parasitic_share=0.0):
    """Binary array with no offset, noise, delay or settling error, for the tests."""
    units = np.array([2.0 ** bit for bit in range(BITS)] + [1.0])
    return Parameters(
        corner="ideal", vref=vref, temperature_c=27.0,
        shares=list(units / units.sum() * (1 - parasitic_share)),
        offset_v=0.0, comparator_noise_v=0.0,
        top_capacitance_f=1e-6, vcmh_capacitance_f=1e-6,  # large enough to give no kT/C
        track_levels_v=[0.0, vref], track_delays_s=[[0.0, 0.0]] * LINES,
        settle_tau_s=0.0, trial_time_s=500e-9, supply_coupling=0.0)


# CONVERSION
def convert(parameters, vin, slope=None, supply_step=None, seed=None):
    """Codes for input samples vin (V, the source behind the bench's 1 kohm).

    slope is dvin/dt at each sampling instant, for the tracking delay of each bottom-plate line.
    supply_step is vdd during the trials less vdd at sampling. Noise is drawn only with a seed.
    """
    p = parameters
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    slope = np.zeros_like(vin) if slope is None else np.broadcast_to(np.asarray(slope, float), vin.shape)
    supply_step = 0.0 if supply_step is None else np.broadcast_to(np.asarray(supply_step, float), vin.shape)
    shares = np.asarray(p.shares)
    count = vin.size

    # Sampling, line by line
    delays = np.array([np.interp(vin, p.track_levels_v, row) for row in p.track_delays_s])
    bottom = vin[None, :] - delays * slope[None, :]
    sampled = shares @ bottom

    # Top-plate charge and its kT/C
    if seed is None:
        random = None
        top_noise = np.zeros(count)
    else:
        random = np.random.default_rng(seed)
        top_noise = random.normal(0.0, p.top_plate_noise_v(), count)

    # Trials, MSB first
    code = np.zeros(count, dtype=int)
    previous_top = np.zeros(count)  # vtop - vcm with the top plate just released
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        levels = np.array([(trial >> line) & 1 for line in range(BITS)], dtype=float)
        top = shares[:BITS] @ levels * p.vref - sampled
        residue = 0.0 if p.settle_tau_s == 0 else (top - previous_top) * math.exp(-p.trial_time_s / p.settle_tau_s)
        difference = -(top - residue) + top_noise - p.supply_coupling * supply_step - p.offset_v
        if random is not None:
            difference = difference + random.normal(0.0, p.comparator_noise_v, count)
        code = np.where(difference > 0, trial, code)
        previous_top = top
    return code


# SINE NEAR NYQUIST
def coherent_sine(parameters, samples=2048, cycles=1019, backoff_lsb=0.5, rate=SAMPLE_RATE):
    """Input and slope of a coherent sine about vref/2, full scale less backoff_lsb."""
    if math.gcd(samples, cycles) != 1:
        raise ModelError(f"{cycles} cycles in {samples} samples is not coherent")
    amplitude = parameters.vref / 2 - backoff_lsb * parameters.lsb
    omega = 2 * math.pi * cycles * rate / samples
    time = np.arange(samples) / rate
    vin = parameters.vref / 2 + amplitude * np.sin(omega * time)
    slope = amplitude * omega * np.cos(omega * time)
    return vin, slope, cycles * rate / samples


def sndr_db(codes, cycles):
    """Signal over everything else but DC, from a coherent record with a rectangular window."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16 or not 0 < cycles < codes.size // 2:
        raise ModelError("record too short or signal bin out of range")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("no signal or no error in the spectrum")
    return float(10 * math.log10(signal / rest))


def enob(sndr):
    return (sndr - 1.76) / 6.02


# STATIC LINEARITY
def transitions(parameters, points_per_lsb=64):
    """Input levels where the noise-free code first reaches 1 .. 255, from a slow ramp.

    A missing code takes the level of the next code that is reached.
    """
    step = parameters.lsb / points_per_lsb
    ramp = np.arange(-2 * parameters.lsb, parameters.vref + 2 * parameters.lsb, step)
    codes = convert(parameters, ramp)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise ModelError(f"the ramp runs from code {codes[0]} to {codes[-1]}, not over the full range")
    reached = np.maximum.accumulate(codes)
    levels = []
    for code in range(1, CODES):
        first = int(np.argmax(reached >= code))
        levels.append(ramp[first] - step / 2)
    return np.array(levels)


def linearity(parameters, points_per_lsb=64):
    """DNL of codes 1 .. 254 and INL of codes 1 .. 255 in LSB, against the end-point line."""
    levels = transitions(parameters, points_per_lsb)
    width = (levels[-1] - levels[0]) / (CODES - 2)
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(CODES - 1)
    return dnl, inl
