"""The cromag read-out channel as equations, on parameters from block simulations."""

import json
from dataclasses import dataclass, field

import numpy as np

# Where the trim DACs put their current. The cells sink Icalp from d1 and
# Icaln from d2 ("drains"), where the buffers carry the current to the outputs
# with their own gain. The first cells sourced into outp and outn ("outputs").
# Both raise Vdiff for Icalp.
DAC_INJECTION = "drains"
INJECTION_POINTS = ("outputs", "drains")

CODE_BITS = 7
FULL_CODE = 2**CODE_BITS - 1

# Ibp and Ibn are each this many PMOS units of cromag_core.
CANCELLATION_UNITS = 15

# the frequency at which the transimpedance is compared
COMPARE_HZ = 1e3

# Ceff is read from the output admittance here, well below the output pole.
CAPACITANCE_HZ = 1e5


class ParameterError(ValueError):
    pass


def interpolate(frequency, values, at):
    """Complex values at frequency at, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise ParameterError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    values = np.asarray(values)
    log_f = np.log10(frequency)
    real = np.interp(np.log10(at), log_f, values.real)
    imag = np.interp(np.log10(at), log_f, values.imag) if np.iscomplexobj(values) else 0.0
    return complex(real, imag)


@dataclass
class Mismatch:
    """One-sigma mismatch of each contributor, from the seeded instance run.

    Currents in A, the DAC unit as a relative sigma, the comparator in V.
    sensor is the sigma of Id1 - Id2 of one sensor, cancellation and dac_unit
    are for one unit, and load is that of one load side's Norton current at
    the output common mode, resistor and sink together.
    """

    sensor: float
    cancellation: float
    load: float
    dac_unit: float
    comparator: float
    instances: int = 0


@dataclass
class Dies:
    """Static errors of n dies, each an array over the dies.

    drain1 and drain2 are the currents that mismatch adds at d1 and d2 into the
    buffers. load is the difference of the two loads' Norton currents (outp
    side less outn side). dac_p and dac_n are the bit weights, shape (n, 7),
    bit 0 first.
    """

    drain1: np.ndarray
    drain2: np.ndarray
    load: np.ndarray
    dac_p: np.ndarray
    dac_n: np.ndarray
    comparator: np.ndarray

    @property
    def count(self):
        return len(self.drain1)


@dataclass
class Channel:
    """Block-simulation parameters of one corner.

    Side 1 is d1 and its buffer MBUF1, which drives outn; side 2 is d2 and
    MBUF2, which drives outp. Currents in A, voltages in V. The AC arrays share
    the sweep in frequency.
    """

    frequency: np.ndarray
    share: tuple
    gain1: np.ndarray
    gain2: np.ndarray
    buffer_admittance: np.ndarray
    output_impedance: np.ndarray
    dac_weights: np.ndarray
    dac_leakage: float
    comparator_offset: float
    comparator_noise: float
    noise_frequency: np.ndarray
    core_noise: np.ndarray
    load_noise: np.ndarray
    vdd: float
    output_common_mode: float
    dac_injection: str = DAC_INJECTION
    mismatch: Mismatch = None
    info: dict = field(default_factory=dict)

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.gain1 = np.asarray(self.gain1, dtype=complex)
        self.gain2 = np.asarray(self.gain2, dtype=complex)
        self.buffer_admittance = np.asarray(self.buffer_admittance, dtype=complex)
        self.output_impedance = np.asarray(self.output_impedance, dtype=complex)
        self.dac_weights = np.asarray(self.dac_weights, dtype=float)
        self.noise_frequency = np.asarray(self.noise_frequency, dtype=float)
        self.core_noise = np.asarray(self.core_noise, dtype=float)
        self.load_noise = np.asarray(self.load_noise, dtype=float)
        self.share = tuple(float(value) for value in self.share)
        self.check()

    def check(self):
        if self.dac_injection not in INJECTION_POINTS:
            raise ParameterError(f"DAC injection {self.dac_injection!r} is neither of {INJECTION_POINTS}")
        if len(self.share) != 2:
            raise ParameterError("the shares need one value a side")
        if self.dac_weights.shape != (CODE_BITS,):
            raise ParameterError(f"the DAC needs {CODE_BITS} bit weights, got {self.dac_weights.shape}")
        points = len(self.frequency)
        if points < 2 or np.any(np.diff(self.frequency) <= 0):
            raise ParameterError("the AC sweep needs two or more rising frequencies")
        for name in ("gain1", "gain2", "buffer_admittance", "output_impedance"):
            if getattr(self, name).shape != (points,):
                raise ParameterError(f"{name} does not match the AC sweep")
        if self.core_noise.shape != self.noise_frequency.shape or self.load_noise.shape != self.noise_frequency.shape:
            raise ParameterError("the noise spectra do not match their sweep")
        values = [*self.share, self.dac_leakage, self.comparator_offset, self.comparator_noise, self.vdd,
                  self.output_common_mode]
        arrays = [self.gain1, self.gain2, self.buffer_admittance, self.output_impedance, self.dac_weights,
                  self.core_noise, self.load_noise]
        if not all(np.isfinite(values)) or not all(np.all(np.isfinite(array)) for array in arrays):
            raise ParameterError("a parameter is nan or inf")
        if np.any(np.abs(self.output_impedance) <= 0):
            raise ParameterError("the output impedance is zero")

    # small signal

    def gain(self, frequency=None):
        """Mean current gain of the two buffers: Id1 - Id2 to Ibuf1 - Ibuf2."""
        mean = (self.gain1 + self.gain2) / 2
        return mean if frequency is None else interpolate(self.frequency, mean, frequency)

    def output_admittance(self, frequency=None):
        """Admittance of one output to differential drive, the buffer's own included."""
        total = 1 / self.output_impedance + self.buffer_admittance
        return total if frequency is None else interpolate(self.frequency, total, frequency)

    def transimpedance(self, frequency=None):
        """Vdiff / Iin, complex."""
        value = self.gain() / self.output_admittance()
        return value if frequency is None else interpolate(self.frequency, value, frequency)

    def transimpedance_at(self, frequency=COMPARE_HZ):
        """Signed magnitude in Ohm, negative where the output is inverted."""
        value = self.transimpedance(frequency)
        return abs(value) * np.sign(value.real)

    @property
    def output_resistance(self):
        return 1 / self.output_admittance()[0].real

    @property
    def output_capacitance(self):
        return self.output_admittance(CAPACITANCE_HZ).imag / (2 * np.pi * CAPACITANCE_HZ)

    @property
    def bandwidth(self):
        """Single output pole from Reff and Ceff."""
        return 1 / (2 * np.pi * self.output_resistance * self.output_capacitance)

    @property
    def dc_gains(self):
        return self.gain1[0].real, self.gain2[0].real

    # DACs

    def dac_current(self, code, weights=None):
        """Current of one DAC at code, with its leakage; code and weights may be per die."""
        weights = self.dac_weights if weights is None else np.asarray(weights)
        code = np.asarray(code, dtype=int)
        if np.any((code < 0) | (code > FULL_CODE)):
            raise ParameterError("a DAC code lies outside 0 to 127")
        bits = (code[..., None] >> np.arange(CODE_BITS)) & 1
        return self.dac_leakage + np.sum(bits * weights, axis=-1)

    @property
    def dac_unit(self):
        return float(np.sum(self.dac_weights) / FULL_CODE)

    @property
    def calibration_range(self):
        """Input-referred correction of one DAC at full code."""
        full = self.dac_current(FULL_CODE) - self.dac_current(0)
        if self.dac_injection == "outputs":
            return full / self.dc_gain
        return full

    @property
    def dc_gain(self):
        return sum(self.dc_gains) / 2

    # large signal

    def buffer_currents(self, drive1, drive2):
        """Buffer currents for signal currents drive1 at d1 and drive2 at d2.

        Neither buffer can carry less than nothing. Once one is cut off, the
        tail holds the sum, so the other carries all of it and the transfer
        clips.
        """
        share1, share2 = self.share
        gain1, gain2 = self.dc_gains
        raw1 = share1 + gain1 * np.asarray(drive1)
        raw2 = share2 + gain2 * np.asarray(drive2)
        total = np.maximum(raw1 + raw2, 0)
        current1 = np.clip(raw1, 0, total)
        return current1, total - current1

    def vdiff(self, iin, code_p=0, code_n=0, dies=None):
        """DC output Vdiff for input current iin (A) at the given codes."""
        iin = np.asarray(iin, dtype=float)
        if dies is None:
            drain1 = drain2 = load = 0.0
            icalp = self.dac_current(code_p)
            icaln = self.dac_current(code_n)
        else:
            drain1, drain2, load = dies.drain1, dies.drain2, dies.load
            icalp = self.dac_current(code_p, dies.dac_p)
            icaln = self.dac_current(code_n, dies.dac_n)

        drive1 = iin / 2 + drain1
        drive2 = -iin / 2 + drain2
        output = load
        if self.dac_injection == "drains":
            drive1 = drive1 + icalp
            drive2 = drive2 + icaln
        else:
            output = output + icalp - icaln

        current1, current2 = self.buffer_currents(drive1, drive2)
        return self.output_resistance * (current1 - current2 + output)

    # the search of rtl/cromag_search.sv

    def decide(self, code_p, code_n, dies, rng=None, noise=0.0):
        """Comparator decisions at zero input: 1 where Vdiff is above its offset."""
        level = self.vdiff(0.0, code_p, code_n, dies) - dies.comparator
        if rng is not None and noise > 0:
            level = level + rng.normal(0.0, noise, dies.count)
        return level > 0

    def search(self, dies, rng=None, noise=0.0):
        """Codes after the offset search, as the logic sets them.

        The first decision, with both codes at zero, picks the DAC: cmp = 1
        means Vdiff > 0, which code_n corrects. Seven more decisions set that
        DAC's bits from the MSB, and a trial bit is cleared when the decision
        says the DAC has gone past the null.
        """
        count = dies.count
        code_p = np.zeros(count, dtype=int)
        code_n = np.zeros(count, dtype=int)

        use_n = self.decide(code_p, code_n, dies, rng, noise)
        msb = 1 << (CODE_BITS - 1)
        code_n = np.where(use_n, msb, 0)
        code_p = np.where(use_n, 0, msb)

        for bit in range(CODE_BITS - 1, -1, -1):
            cmp = self.decide(code_p, code_n, dies, rng, noise)
            code = np.where(use_n, code_n, code_p)
            mask = 1 << bit
            code = np.where(cmp != use_n, code & ~mask, code)
            if bit:
                code = code | (mask >> 1)
            code_n = np.where(use_n, code, code_n)
            code_p = np.where(use_n, code_p, code)
        return code_p, code_n

    def flip_current(self, code_p, code_n, dies, span=4e-6, steps=60):
        """Input current at which the comparator flips, by bisection; nan where it never does."""
        count = dies.count
        low = np.full(count, -span)
        high = np.full(count, span)
        below = self.vdiff(low, code_p, code_n, dies) - dies.comparator
        above = self.vdiff(high, code_p, code_n, dies) - dies.comparator
        found = (below < 0) & (above > 0)
        for _ in range(steps):
            middle = (low + high) / 2
            level = self.vdiff(middle, code_p, code_n, dies) - dies.comparator
            high = np.where(level > 0, middle, high)
            low = np.where(level > 0, low, middle)
        return np.where(found, (low + high) / 2, np.nan)

    # dies

    def nominal_dies(self, count=1, sensor_offset=0.0):
        """Dies without mismatch; sensor_offset is a geometric Id1 - Id2 as the channel bench gives."""
        zeros = np.zeros(count)
        weights = np.tile(self.dac_weights, (count, 1))
        return Dies(drain1=zeros + sensor_offset / 2, drain2=zeros - sensor_offset / 2, load=zeros.copy(),
                    dac_p=weights, dac_n=weights.copy(), comparator=zeros + self.comparator_offset)

    def draw_errors(self, count, rng):
        """Mismatch of count dies, drawn from the instance run's sigmas.

        sensor is Id1 - Id2, ibp and ibn the errors of the two cancellation
        sources, load_p and load_n those of the loads' Norton currents, dac_p
        and dac_n each bit's relative error (bit 0 first), comparator its
        offset about the nominal one.
        """
        spread = self.mismatch
        if spread is None:
            raise ParameterError("these parameters hold no mismatch run")
        units = 2.0 ** np.arange(CODE_BITS)
        return {
            "sensor": rng.normal(0.0, spread.sensor, count),
            "ibp": rng.normal(0.0, np.sqrt(CANCELLATION_UNITS) * spread.cancellation, count),
            "ibn": rng.normal(0.0, np.sqrt(CANCELLATION_UNITS) * spread.cancellation, count),
            "load_p": rng.normal(0.0, spread.load, count),
            "load_n": rng.normal(0.0, spread.load, count),
            "dac_p": rng.normal(0.0, 1.0, (count, CODE_BITS)) * spread.dac_unit / np.sqrt(units),
            "dac_n": rng.normal(0.0, 1.0, (count, CODE_BITS)) * spread.dac_unit / np.sqrt(units),
            "comparator": rng.normal(0.0, spread.comparator, count),
        }

    def dies(self, errors):
        """Dies of this corner with the given mismatch errors."""
        return Dies(drain1=errors["sensor"] / 2 - errors["ibp"], drain2=-errors["sensor"] / 2 - errors["ibn"],
                    load=errors["load_p"] - errors["load_n"], dac_p=self.dac_weights * (1 + errors["dac_p"]),
                    dac_n=self.dac_weights * (1 + errors["dac_n"]),
                    comparator=self.comparator_offset + errors["comparator"])

    def draw_dies(self, count, rng):
        return self.dies(self.draw_errors(count, rng))

    # noise

    def input_noise(self):
        """Input-referred current noise density (A per root Hz) over the noise sweep.

        The core's noise is that of Ibuf1 - Ibuf2, so the buffers' gain refers
        it to the input; the loads' noise is at Vdiff.
        """
        gain = np.array([abs(self.gain(f)) for f in self.noise_frequency])
        rt = np.array([abs(self.transimpedance(f)) for f in self.noise_frequency])
        return np.sqrt((self.core_noise / gain) ** 2 + (self.load_noise / rt) ** 2)

    def noise_rms(self, low=1.0, high=1e3):
        frequency = self.noise_frequency
        if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
            raise ParameterError(f"the noise sweep misses {low:g} to {high:g} Hz")
        keep = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
        f = frequency[keep]
        power = self.input_noise()[keep] ** 2 * f
        return float(np.sqrt(np.trapezoid(power, np.log(f))))

    def decision_noise(self):
        """Noise on each decision, in V at the outputs: comparator estimate and the channel's band noise."""
        channel = abs(self.transimpedance_at()) * self.noise_rms()
        return float(np.hypot(self.comparator_noise, channel))


def load(path):
    """A Channel from the model bench's params.json."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from error

    def pairs(name):
        values = np.asarray(data[name], dtype=float)
        if values.ndim != 2 or values.shape[1] != 2:
            raise ParameterError(f"{path}: {name} is not a list of complex pairs")
        return values[:, 0] + 1j * values[:, 1]

    try:
        mismatch = Mismatch(**data["mismatch"]) if "mismatch" in data else None
        return Channel(
            frequency=data["frequency"], share=data["share"], gain1=pairs("gain1"), gain2=pairs("gain2"),
            buffer_admittance=pairs("buffer_admittance"), output_impedance=pairs("output_impedance"),
            dac_weights=data["dac_weights"], dac_leakage=data["dac_leakage"],
            comparator_offset=data["comparator_offset"], comparator_noise=data["comparator_noise"],
            noise_frequency=data["noise_frequency"], core_noise=data["core_noise"], load_noise=data["load_noise"],
            vdd=data["vdd"], output_common_mode=data["output_common_mode"],
            dac_injection=data.get("dac_injection", DAC_INJECTION), mismatch=mismatch,
            info=dict(data.get("corner", {}), instances=data.get("mismatch_instances")),
        )
    except KeyError as error:
        raise ParameterError(f"{path}: missing {error}") from error
    except TypeError as error:
        raise ParameterError(f"{path}: {error}") from error
