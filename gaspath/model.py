"""Harmonic transfer model of the 4-path converter.

The commutators are those of "Analysis of Clock Signals Imperfections and Their Impact on an N-path
Frequency Down-converter" (Labrunee, Sombrin, David, Cazaux): trapezoidal phases known by their
half-height crossings and edge times (Sections II and III), whose Fourier coefficients weight the
harmonic transfer functions, and the sum rule of those functions (Section IV.C). Each path is the
switched-RC kernel of "Behavioural modelling with the reception of a modulated signal of a
radio-frequency receiver based on N-path filters and mixers" (Gubert, Lolis), Section II.A,
equation (3), with the source resistance and the switch's on-resistance in series.

A pair (n, m) carries an input tone at f through harmonic n of the input commutator to the path at
f + n f1, and through harmonic m of the output commutator to f + n f1 - m f2. The output commutator
reads the paths in the reverse order, so counting its harmonics against the input's makes the
paper's rule hold as written: with matched phases, only pairs with n + m a multiple of 4 survive.
Every pair also carries the charge that each read shares between the readout node and its path.
"""

import math
from dataclasses import dataclass

import numpy as np

from gaspath.plan import TonePlan, label

PATHS = 4

# a linear ramp spends 80 % of its time between 10 and 90 %
EDGE_SPAN = 0.8

# harmonics kept in the sums; the trapezoids' edges make the coefficients fall as 1/n^2 beyond them
INPUT_HARMONICS = 400
OUTPUT_HARMONICS = 60

# output tones are kept up to this frequency, as in the converter bench's spectrum
HIGHEST = 2.1e9

# tones of one frequency are merged within this many hertz
SAME_TONE = 1.0

# entries of the model bench's parameters.json
TOP_KEYS = ("f1_hz", "f2_hz", "fin_hz", "source_ohms", "paths", "readout_cap_f", "follower")
PATH_KEYS = ("input_ron_ohms", "cap_f", "input_phase", "output_ron_ohms", "output_phase")
PHASE_KEYS = ("rise_s", "fall_s", "rise_time_s", "fall_time_s")
FOLLOWER_KEYS = ("freq_hz", "gain_re", "gain_im")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Phase:
    """A trapezoidal phase: half-height crossings in seconds, and 10 to 90 % edge times."""

    rise: float
    fall: float
    rise_time: float
    fall_time: float

    @property
    def duration(self):
        return self.fall - self.rise


@dataclass(frozen=True)
class Follower:
    """Complex gain of the follower into its load, tabulated against frequency."""

    frequency: tuple
    gain: tuple

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        size = np.abs(frequency)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(size < low) or np.any(size > high):
            raise ModelError(f"the follower's gain is tabulated from {low:g} Hz to {high:g} Hz only")
        real = np.interp(size, self.frequency, np.real(self.gain))
        imaginary = np.interp(size, self.frequency, np.imag(self.gain))
        return np.where(frequency < 0, real - 1j * imaginary, real + 1j * imaginary)


def fourier_coefficients(phase, period, harmonics):
    """Coefficients c_n of a trapezoidal phase of unit height, s(t) = sum of c_n exp(j 2 pi n t / T).

    The derivative of the trapezoid is a rising ramp's rectangle less a falling one's, so each edge
    contributes its half-height crossing's delay, weighted by the sinc of its whole ramp.
    """
    harmonics = np.asarray(harmonics)
    ramp_up = phase.rise_time / EDGE_SPAN / period
    ramp_down = phase.fall_time / EDGE_SPAN / period
    turn = 2j * np.pi * harmonics / period
    rising = np.sinc(harmonics * ramp_up) * np.exp(-turn * phase.rise)
    falling = np.sinc(harmonics * ramp_down) * np.exp(-turn * phase.fall)
    with np.errstate(divide="ignore", invalid="ignore"):
        coefficients = (rising - falling) / (2j * np.pi * harmonics)
    return np.where(harmonics == 0, phase.duration / period, coefficients)


def kernel(frequency, duty, resistance, capacitance):
    """Low-pass of a switched-RC path, of bandwidth D f_RC (Gubert and Lolis, equation (3))."""
    corner = duty / (2 * np.pi * resistance * capacitance)
    return 1 / (1 + 1j * np.asarray(frequency) / corner)


def charge_sharing(frequency, path, share, read, decay=0.0, kept=0.0):
    """Gain on an output tone at frequency, from paths at path (Hz), of the charge that each read shares.

    A read joins its path capacitor C to the readout node Cro, which still holds the previous path's
    value, so the read starts with the error

        e_k = a (r e_{k-1} - s_k) + (1 - a) q e_{k-4},    a = Cro / (C + Cro)

    where s_k is the step from the previous path's value to this one's, r = exp(-decay T_r) is what the
    refresh through Rs + Ron leaves of an error at the end of its read of T_r, and q (kept) what it
    leaves when the path is read again. A tone steps by z = exp(j 2 pi f T_r) from read to read, and
    against the ideal read's window the step s_k is j 2 pi (f - f_p) T_r, so

        H = 1 - j 2 pi (f - f_p) T_r a E / (1 - a r / z - (1 - a) q / z^4)

    with E = (1 - exp(-u)) / u, u = (decay + j 2 pi f) T_r, the error's weight over the read. Held
    paths (f_p = 0) without refresh give H = (1 - a) / (1 - a / z).
    """
    frequency = np.asarray(frequency, dtype=float)
    back = np.exp(-2j * np.pi * frequency * read)
    exponent = (decay + 2j * np.pi * frequency) * read
    flat = exponent == 0
    weight = np.where(flat, 1.0, -np.expm1(-exponent) / np.where(flat, 1.0, exponent))
    left = math.exp(-decay * read)
    recursion = 1 - share * left * back - (1 - share) * kept * back ** 4
    return 1 - 2j * np.pi * (frequency - np.asarray(path)) * read * share * weight / recursion


def settled(phases, settling, period):
    """Readout phases as the follower gate sees them.

    After its switch closes, the readout node holds the previous path's voltage for about one
    settling time (Ron of the switch times the readout capacitance), so each window starts that much
    late and the window before it ends that much late.
    """
    moved = []
    for index, phase in enumerate(phases):
        gaps = [(other.rise - phase.fall) % period for other in phases]
        gaps = [gap if gap < period / 2 else gap - period for gap in gaps]
        following = min(range(len(phases)), key=lambda other: abs(gaps[other]) if other != index else math.inf)
        moved.append(Phase(phase.rise + settling[index], phase.fall + settling[following],
                           phase.rise_time, phase.fall_time))
    return moved


@dataclass(frozen=True)
class Converter:
    """The converter's parameters: both clock groups, each path's RC and switches, the readout and follower."""

    f1: float
    f2: float
    fin: float
    source: float
    input_ron: tuple
    capacitance: tuple
    input_phases: tuple
    output_ron: tuple
    output_phases: tuple
    readout_capacitance: float
    follower: Follower

    @classmethod
    def from_parameters(cls, parameters):
        """The model from the model bench's parameters.json contents; a missing or garbled entry fails."""
        _known(parameters, TOP_KEYS, "parameters")
        paths = _entry(parameters, "paths", list)
        if len(paths) != PATHS:
            raise ModelError(f"paths holds {len(paths)} entries, not {PATHS}")
        for index, path in enumerate(paths):
            _known(path, PATH_KEYS, f"path {index}")
        follower = _entry(parameters, "follower", dict)
        _known(follower, FOLLOWER_KEYS, "follower")
        frequency = _numbers(follower, "freq_hz")
        real, imaginary = _numbers(follower, "gain_re"), _numbers(follower, "gain_im")
        if not (len(frequency) == len(real) == len(imaginary) >= 2):
            raise ModelError("follower: freq_hz, gain_re and gain_im must be equal lists of two or more")
        if not all(0 < low < high for low, high in zip(frequency, frequency[1:])):
            raise ModelError("follower: freq_hz must rise from a positive frequency")

        model = cls(
            f1=_positive(parameters, "f1_hz"),
            f2=_positive(parameters, "f2_hz"),
            fin=_positive(parameters, "fin_hz"),
            source=_positive(parameters, "source_ohms"),
            input_ron=tuple(_positive(path, "input_ron_ohms") for path in paths),
            capacitance=tuple(_positive(path, "cap_f") for path in paths),
            input_phases=tuple(_phase(_entry(path, "input_phase", dict)) for path in paths),
            output_ron=tuple(_positive(path, "output_ron_ohms") for path in paths),
            output_phases=tuple(_phase(_entry(path, "output_phase", dict)) for path in paths),
            readout_capacitance=_positive(parameters, "readout_cap_f"),
            follower=Follower(tuple(frequency), tuple(complex(a, b) for a, b in zip(real, imaginary))),
        )
        for label, phases, period in (("input", model.input_phases, 1 / model.f1),
                                      ("output", model.output_phases, 1 / model.f2)):
            for index, phase in enumerate(phases):
                if not 0 < phase.duration < period:
                    raise ModelError(f"path {index}: {label} phase lasts {phase.duration:g} s of a {period:g} s period")
        return model

    @classmethod
    def matched(cls, f1, f2, fin, source, ron, capacitance, readout_capacitance):
        """Equal paths with sharp, exactly tiled 25 % phases, and a readout of its own capacitance that
        settles at once and drives an ideal follower.

        Sharp phases fold the most noise, because a trapezoid of the same half-height duration has less
        power in its high harmonics."""
        sharp = 1e-15

        def tiled(period, order):
            return tuple(Phase(index * period / 4, (index + 1) * period / 4, sharp, sharp) for index in order)

        frequency = (min(f1, f2) / 1000, 10 * (f1 + f2))
        return cls(f1=f1, f2=f2, fin=fin, source=source, input_ron=(ron,) * PATHS,
                   capacitance=(capacitance,) * PATHS, input_phases=tiled(1 / f1, range(PATHS)),
                   output_ron=(sharp,) * PATHS, output_phases=tiled(1 / f2, [(-k) % PATHS for k in range(PATHS)]),
                   readout_capacitance=readout_capacitance, follower=Follower(frequency, (1.0, 1.0)))

    # commutators

    def input_coefficients(self, harmonics):
        """c_{k,n} over D_k for every path k (rows) and harmonic n (columns)."""
        period = 1 / self.f1
        return np.array([fourier_coefficients(phase, period, harmonics) * period / phase.duration
                         for phase in self.input_phases])

    def output_coefficients(self, harmonics):
        """Readout coefficients d_{k,m}, taken at -m because the readout turns against the input."""
        period = 1 / self.f2
        settling = [ron * self.readout_capacitance for ron in self.output_ron]
        phases = settled(self.output_phases, settling, period)
        return np.array([fourier_coefficients(phase, period, -np.asarray(harmonics)) for phase in phases])

    @property
    def share(self):
        """a = Cro / (C + Cro), with the paths' mean capacitance."""
        return self.readout_capacitance / (float(np.mean(self.capacitance)) + self.readout_capacitance)

    def sharing(self, frequency, path):
        """charge_sharing with the paths' mean values, on the paths' baseband (|f_p| up to f1 / 2) alone.

        The refresh runs at the input phases' mean duty through Rs + Ron, into C + Cro while the path is
        read and into C alone over the other reads. Path content above the baseband is the ripple of the
        input phases, whose value at a read's start the single-pole kernel does not give, so sharing it
        would raise the matched converter's own tones several dB above what ideal switches show."""
        read = 1 / (PATHS * self.f2)
        capacitance = float(np.mean(self.capacitance))
        resistance = self.source + float(np.mean(self.input_ron))
        duty = float(np.mean([phase.duration for phase in self.input_phases])) * self.f1
        decay = duty / (resistance * (capacitance + self.readout_capacitance))
        kept = math.exp(-decay * read - duty / (resistance * capacitance) * (PATHS - 1) * read)
        held = np.abs(path) <= self.f1 / 2
        return np.where(held, charge_sharing(frequency, path, self.share, read, decay, kept), 1.0)

    def kernels(self, frequency):
        """Each path's low-pass at the path frequencies given (rows: paths)."""
        period = 1 / self.f1
        return np.array([kernel(frequency, phase.duration / period, self.source + ron, capacitance)
                         for phase, ron, capacitance in zip(self.input_phases, self.input_ron, self.capacitance)])

    # harmonic transfer functions

    def pairs(self, fin, output=None):
        """Harmonic pairs (n, m), the frequencies they reach and their transfers from the source's emf.

        With output given, the input frequency of each pair is the one that reaches it, for noise.
        """
        inputs = np.arange(-INPUT_HARMONICS, INPUT_HARMONICS + 1)
        outputs = np.arange(-OUTPUT_HARMONICS, OUTPUT_HARMONICS + 1)
        n, m = np.meshgrid(inputs, outputs, indexing="ij")
        if output is None:
            source = np.full(n.shape, float(fin))
            reached = source + n * self.f1 - m * self.f2
        else:
            reached = np.full(n.shape, float(output))
            source = reached - n * self.f1 + m * self.f2
        path = source + n * self.f1

        a = self.input_coefficients(inputs)
        d = self.output_coefficients(outputs)
        low_pass = self.kernels(path)
        transfer = sum(a[k][:, None] * low_pass[k] * d[k][None, :] for k in range(PATHS))
        return n, m, source, reached, transfer * self.sharing(reached, path)

    def phasors(self, fin=None):
        """Output phasors at positive frequencies, per unit of the emf's phasor at +fin."""
        fin = self.fin if fin is None else fin
        _, _, _, reached, transfer = self.pairs(fin)
        keep = (np.abs(reached) <= HIGHEST) & (np.abs(reached) >= self.follower.frequency[0])
        reached, transfer = reached[keep], transfer[keep] * self.follower(reached[keep])

        # the emf's phasor at -fin is the conjugate of the one at +fin, so a pair landing on -F adds its conjugate at F
        sums = {}
        for frequency, value in zip(reached, transfer):
            key = round(abs(frequency) / SAME_TONE)
            sums[key] = sums.get(key, 0) + (value if frequency > 0 else np.conj(value))
        return {key * SAME_TONE: value for key, value in sorted(sums.items())}

    def tones(self, fin=None):
        """Output tones: frequency in Hz against amplitude over the available source voltage (half the emf).

        The emf a cos(2 pi fin t) has the phasor a/2 at +fin, so a tone's amplitude is a times its phasor
        and twice that over a/2."""
        return {frequency: 2 * abs(value) for frequency, value in self.phasors(fin).items()}

    def tone(self, frequency, fin=None):
        tones = self.tones(fin)
        key = round(frequency / SAME_TONE) * SAME_TONE
        if key not in tones:
            raise ModelError(f"no pair of harmonics reaches {frequency:g} Hz")
        return tones[key]

    # figures of the converter bench

    def baseband(self, fin=None):
        fin = self.fin if fin is None else fin
        return self.f1 - fin

    def wanted(self, fin=None):
        return self.f2 + self.baseband(fin)

    def gain_db(self, fin=None):
        """Conversion gain to the wanted tone, f1 + f2 - fin, over the available source voltage."""
        return _decibels(self.tone(self.wanted(fin), fin))

    def sharing_db(self, fin=None):
        """What the readout's charge sharing does to the wanted tone, in dB."""
        fin = self.fin if fin is None else fin
        return _decibels(float(abs(self.sharing(fin - self.f1 - self.f2, fin - self.f1))))

    def classes(self, fin=None):
        """The converter bench's tone classes by frequency: spurs, even tones and ideal harmonics."""
        plan = TonePlan(self.f1, self.f2, self.fin if fin is None else fin)
        return {name: plan.family(name) for name in ("spur", "even", "harmonic")}

    def levels_dbc(self, name, fin=None):
        """Each tone of a class in dBc, named as the converter bench names them (spur_350_dbc)."""
        tones = self.tones(fin)
        wanted = tones[round(self.wanted(fin) / SAME_TONE) * SAME_TONE]
        levels = {}
        for frequency in self.classes(fin)[name]:
            amplitude = tones.get(round(frequency / SAME_TONE) * SAME_TONE, 0.0)
            # a tone that no pair reaches is given a floor, so the worst is still a number
            levels[f"{name}_{label(frequency)}_dbc"] = _decibels(max(amplitude, 1e-15) / wanted)
        return levels

    def spurs_dbc(self, fin=None):
        return self.levels_dbc("spur", fin)

    # noise

    def folding(self, fin=None):
        """Noise folding of the source and input switches: all their white noise that reaches the wanted
        tone, over the part that comes from the signal's own frequency (pi^2/8 for ideal phases and a
        narrow kernel)."""
        fin = self.fin if fin is None else fin
        _, _, source, _, transfer = self.pairs(fin, output=self.wanted(fin))
        signal = np.isclose(np.abs(source), fin, rtol=0, atol=SAME_TONE)
        power = np.abs(transfer) ** 2
        if not np.any(signal):
            raise ModelError("no pair of harmonics carries the signal to the wanted tone")
        return float(np.sum(power) / np.sum(power[signal]))

    def conversion_loss(self, fin=None, path=0):
        """Power gain of the on-state path, at the baseband from the emf to the readout, over the converter's
        to the readout; it refers the noise of the readout side from an on-state .noise run to the input.
        In the on state the readout stays joined to the path, so their capacitances add."""
        fin = self.fin if fin is None else fin
        b = self.baseband(fin)
        joined = self.capacitance[path] + self.readout_capacitance
        static = abs(kernel(b, 1.0, self.source + self.input_ron[path], joined)) ** 2
        converter = self.tone(self.wanted(fin), fin) / 2 / abs(self.follower(self.wanted(fin)))
        return float(static / converter ** 2)


def _known(mapping, keys, where):
    if not isinstance(mapping, dict):
        raise ModelError(f"{where} is not a mapping: {mapping!r}")
    unknown = sorted(set(mapping) - set(keys))
    if unknown:
        raise ModelError(f"{where} holds unknown parameters {unknown}")


def _entry(mapping, key, kind):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ModelError(f"missing parameter {key}")
    value = mapping[key]
    if not isinstance(value, kind):
        raise ModelError(f"parameter {key} is not of the right kind: {value!r}")
    return value


def _number(mapping, key):
    value = _entry(mapping, key, (int, float))
    if isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"parameter {key} is not a finite number: {value!r}")
    return float(value)


def _positive(mapping, key):
    value = _number(mapping, key)
    if not value > 0:
        raise ModelError(f"parameter {key} must be positive, not {value:g}")
    return value


def _numbers(mapping, key):
    values = _entry(mapping, key, list)
    return [_number({key: value}, key) for value in values]


def _phase(mapping):
    _known(mapping, PHASE_KEYS, "phase")
    phase = Phase(_number(mapping, "rise_s"), _number(mapping, "fall_s"),
                  _positive(mapping, "rise_time_s"), _positive(mapping, "fall_time_s"))
    if not phase.fall > phase.rise:
        raise ModelError(f"phase falls at {phase.fall:g} s, not after its rise at {phase.rise:g} s")
    return phase


def _decibels(ratio):
    if not ratio > 0:
        raise ModelError(f"ratio {ratio:g} has no level in dB")
    return 20 * math.log10(ratio)
