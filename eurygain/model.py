# ============================================================================
# model.py
# Behavioural model of the channel from block-run parameters
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

# ---------------------------------------------------------------- constants

CHARGE            = 1.602176634e-19    # C
BOLTZMANN         = 1.380649e-23       # J/K
FULL_SCALE_PP     = 0.4                # V, differential, at 0 dB
NOISE_BAND        = (100.0, 10e3)      # Hz, input-referred at code 3
RANGE_BAND        = (10.0, 100e3)      # Hz, output at code 0
LOWPASS_EDGES     = (10e3, 5e3, 2.5e3, 1.25e3)   # Hz, nominal, lowpass settings 0 to 3
POINTS_PER_DECADE = 400
CODE_STEP_DB      = 20.0 * math.log10(2.0)
HIGHEST_HARMONIC  = 9


# ---------------------------------------------------------------- lowpass setting

def lowpass_setting(setting):
    whole = isinstance(setting, (int, np.integer)) and not isinstance(setting, bool)
    if not whole or not 0 <= setting < len(LOWPASS_EDGES):
        raise ValueError(f"lowpass setting {setting!r} is not one of 0 to {len(LOWPASS_EDGES) - 1}")
    return int(setting)


def passband_hz(setting):
    """Reference frequency of the gain, a tenth of the setting's nominal edge."""
    return LOWPASS_EDGES[lowpass_setting(setting)] / 10.0


# ---------------------------------------------------------------- slice transfer

def beta_of(w):
    return 1.0 + w / 2.0


def argument(v, linear_range):
    return 2.0 * np.asarray(v, float) / linear_range


def transfer(x, beta=2.0):
    """Output current over I_B of the bump-linearized slice."""
    return np.sinh(x) / (beta + np.cosh(x))


# ---------------------------------------------------------------- harmonics

def phases(points, periods=1):
    return 2.0 * np.pi * periods * np.arange(points * periods) / (points * periods)


def sine_harmonics(samples, periods=1, highest=HIGHEST_HARMONIC):
    """Signed sine amplitudes of harmonics 1 to highest of a record of whole periods."""
    samples = np.asarray(samples, float)
    spectrum = np.fft.rfft(samples, axis=-1) * (2.0 / samples.shape[-1])
    bins = periods * np.arange(1, highest + 1)
    return -spectrum[..., bins].imag


def amplitude_harmonics(samples, periods=1, highest=HIGHEST_HARMONIC):
    samples = np.asarray(samples, float)
    samples = samples - samples.mean(axis=-1, keepdims=True)
    spectrum = np.fft.rfft(samples, axis=-1) * (2.0 / samples.shape[-1])
    bins = periods * np.arange(1, highest + 1)
    return np.abs(spectrum[..., bins])


def thd_db(harmonics):
    harmonics = np.abs(np.asarray(harmonics, float))
    fundamental = harmonics[..., 0]
    rest = np.sqrt(np.sum(harmonics[..., 1:] ** 2, axis=-1))
    return 20.0 * np.log10(np.maximum(rest / fundamental, 1e-15))


def odd_series(function, amplitude, order=7, points=4096):
    """Odd Taylor coefficients c1, c3, ... of function, from the harmonics of a tone.

    A tone a sin(theta) through c1 x + c3 x^3 + ... puts each power's share
    on harmonics up to its order; the shares are taken from the FFT of the
    powers of the same tone, and the system is solved for the coefficients.
    """
    theta = phases(points)
    tone = amplitude * np.sin(theta)
    powers = list(range(1, order + 1, 2))
    measured = sine_harmonics(function(tone), highest=order)[::2]
    shares = np.array([sine_harmonics(tone ** n, highest=order)[::2] for n in powers]).T
    return dict(zip(powers, np.linalg.solve(shares, measured)))


# ---------------------------------------------------------------- blocks

@dataclass(frozen=True)
class Slice:
    """One transconductor kind at its operating point.

    The transfer is the fit of Eq. 19 of the paper. Noise is N shot sources
    of one arm's current, a third of the tail at w = 2, plus a fitted 1/f
    term, both as the current i_p - i_n at the slice's outputs.
    """
    tail:               float          # A, DC tail current
    full_scale:         float          # A, I_B of the fit
    linear_range:       float          # V, V_L of the fit
    beta:               float          # 1 + w/2 of the fit
    devices:            float          # N
    flicker:            float = 0.0    # A^2 Hz^(exponent - 1)
    exponent:           float = 1.0
    lag:                float = 0.0    # s, 1/g(s) = (1 + s lag + s^2 lag2) / g_m
    lag2:               float = 0.0    # s^2
    well_capacitance:   float = 0.0    # F, each well, differential drive
    output_capacitance: float = 0.0    # F, each output

    @property
    def gm(self):
        return 2.0 * self.full_scale / ((1.0 + self.beta) * self.linear_range)

    def current(self, v):
        return self.full_scale * transfer(argument(v, self.linear_range), self.beta)

    def transconductance(self, f):
        s = 2j * np.pi * np.asarray(f, float)
        return self.gm / (1.0 + s * self.lag + s * s * self.lag2)

    def noise_current(self, f):
        f = np.asarray(f, float)
        return self.devices * 2.0 * CHARGE * self.tail / 3.0 + self.flicker / f ** self.exponent

    def input_noise(self, f):
        return self.noise_current(f) / np.abs(self.transconductance(f)) ** 2


@dataclass(frozen=True)
class Source:
    """A current-noise source, N shot sources of its DC current plus 1/f."""
    current:  float          # A
    devices:  float
    flicker:  float = 0.0
    exponent: float = 1.0

    def density(self, f):
        f = np.asarray(f, float)
        return self.devices * 2.0 * CHARGE * self.current + self.flicker / f ** self.exponent


# ---------------------------------------------------------------- channel

@dataclass(frozen=True)
class Channel:
    """The differential channel: amp and amp_n, outp and outn, srv.

    Currents are differential (into amp less into amp_n), capacitances are
    each side's, in differential mode. The lowpass setting scales G3's
    tails, so it picks the follower and leaves every other block as it is.
    """
    core:              Slice           # G1 and G2 slices
    follower:          Slice           # G3p and G3n at the reset setting
    servo_return:      Slice           # G5
    servo_gm:          float           # S, G4 from outp - outn to srv
    core_loads:        Source          # the two load fingers of a slice
    servo_loads:       Source          # G5's load fingers in bias
    trim:              tuple           # Source of cm_sense's trim into amp and amp_n, by code
    servo_noise:       Source          # G4 into srv
    amp_capacitance:   float           # F
    out_capacitance:   float           # F
    srv_capacitance:   float           # F
    switch_resistance: float = 0.0     # Ohm, each input
    source_resistance: float = 0.0     # Ohm, each input, outside the IP
    temperature:       float = 300.15  # K
    followers:         tuple = ()      # Slice of G3 at each lowpass setting, or none beyond reset

    def __post_init__(self):
        if self.followers:
            if len(self.followers) != len(LOWPASS_EDGES):
                raise ValueError(f"{len(self.followers)} followers, one for each lowpass setting "
                                 f"0 to {len(LOWPASS_EDGES) - 1} expected")
            if self.followers[0] != self.follower:
                raise ValueError("the follower of lowpass setting 0 is not the channel's follower")

    @staticmethod
    def slices(code):
        return 2 ** code

    def follower_at(self, setting):
        setting = lowpass_setting(setting)
        if setting == 0:
            return self.follower
        if not self.followers:
            raise ValueError(f"the channel holds no follower for lowpass setting {setting}")
        return self.followers[setting]

    # ------------------------------------------------------------ signal path

    def denominator(self, f, setting=0):
        s = 2j * np.pi * np.asarray(f, float)
        g2 = self.core.transconductance(f)
        g3 = self.follower_at(setting).transconductance(f)
        g5 = self.servo_return.transconductance(f)
        amp = g2 + s * self.amp_capacitance
        out = g3 + s * self.out_capacitance
        return amp * out / g3 + g5 * self.servo_gm / (s * self.srv_capacitance)

    def gain(self, code, f, setting=0):
        return self.slices(code) * self.core.transconductance(f) / self.denominator(f, setting)

    def gain_db(self, code, f=1e3, setting=0):
        return float(20.0 * np.log10(np.abs(self.gain(code, f, setting))))

    def gain_error_db(self, code, f=1e3, setting=0):
        return self.gain_db(code, f, setting) - CODE_STEP_DB * code

    def edges(self, code, setting=0):
        """Highpass and lowpass -3 dB edges against the gain at a tenth of the nominal edge."""
        middle = math.log10(passband_hz(setting))
        reference = self.gain_db(code, 10.0 ** middle, setting) - 20.0 * math.log10(math.sqrt(2.0))
        drop = lambda log_f: self.gain_db(code, 10.0 ** log_f, setting) - reference
        return 10.0 ** brentq(drop, -2.0, middle), 10.0 ** brentq(drop, middle, 7.0)

    @staticmethod
    def gain_sigma_db(code, spread):
        """Gain-error sigma from the relative sigma of one slice's g_m."""
        return 20.0 / math.log(10.0) * spread * math.sqrt(1.0 / Channel.slices(code) + 1.0)

    # ------------------------------------------------------------ noise

    def output_noise(self, code, f, setting=0):
        """Output noise density of outp - outn, V^2/Hz, by source."""
        f = np.asarray(f, float)
        s = 2j * np.pi * f
        count = self.slices(code)
        follower = self.follower_at(setting)
        denominator = self.denominator(f, setting)
        g2 = self.core.transconductance(f)
        g3 = follower.transconductance(f)
        g5 = self.servo_return.transconductance(f)

        # Transfers to the output
        from_amp = 1.0 / np.abs(denominator) ** 2
        from_out = np.abs((g2 + s * self.amp_capacitance) / (g3 * denominator)) ** 2
        from_srv = np.abs(g5 / (s * self.srv_capacitance * denominator)) ** 2
        from_input = np.abs(self.gain(code, f, setting)) ** 2
        thermal = 4.0 * BOLTZMANN * self.temperature

        return {
            "g1":        count * self.core.noise_current(f) * from_amp,
            "g2":        self.core.noise_current(f) * from_amp,
            "loads":     (count + 1) * self.core_loads.density(f) * from_amp,
            "g5":        self.servo_return.noise_current(f) * from_amp,
            "bias":      self.servo_loads.density(f) * from_amp,
            "cm_sense":  self.trim[code].density(f) * from_amp,
            "g3p":       follower.noise_current(f) * from_out,
            "g3n":       follower.noise_current(f) * from_out,
            "g4":        self.servo_noise.density(f) * from_srv,
            "in_switch": 2.0 * thermal * self.switch_resistance * from_input,
            "source":    2.0 * thermal * self.source_resistance * from_input,
        }

    def input_noise(self, code, f, setting=0):
        """Input-referred noise density by source, V^2/Hz."""
        scale = np.abs(self.gain(code, f, setting)) ** 2
        return {name: density / scale for name, density in self.output_noise(code, f, setting).items()}

    def input_noise_rms(self, code=3, band=NOISE_BAND, setting=0):
        f = band_grid(band)
        return math.sqrt(integrate(sum(self.input_noise(code, f, setting).values()), f))

    def output_noise_rms(self, code=0, band=RANGE_BAND, setting=0):
        f = band_grid(band)
        return math.sqrt(integrate(sum(self.output_noise(code, f, setting).values()), f))

    def noise_shares(self, code, band, referred="input", setting=0):
        f = band_grid(band)
        densities = (self.input_noise(code, f, setting) if referred == "input"
                     else self.output_noise(code, f, setting))
        powers = {name: integrate(density, f) for name, density in densities.items()}
        total = sum(powers.values())
        return {name: power / total for name, power in powers.items()}

    def dynamic_range_db(self, code=0, band=RANGE_BAND, full_scale_pp=FULL_SCALE_PP, setting=0):
        signal = (full_scale_pp / (2.0 * math.sqrt(2.0))
                  * abs(self.gain(code, passband_hz(setting), setting)))
        return 20.0 * math.log10(signal / self.output_noise_rms(code, band, setting))

    # ------------------------------------------------------------ large signal

    def tone(self, code, amplitudes_pp, f0=1e3, points=2048, settle=2, record=1, setting=0):
        """outp - outn for input tones of each amplitude, over record whole periods.

        Integrates the three node equations with the fitted transfers by a
        fixed-step fourth-order Runge-Kutta and drops the first settle
        periods. The nodes start at their small-signal steady state, because
        from rest srv takes an offset that decays with the highpass time
        constant, tens of periods, and its ramp leaks into the harmonics.
        """
        peaks = np.atleast_1d(np.asarray(amplitudes_pp, float)) / 2.0
        count = self.slices(code)
        follower = self.follower_at(setting)
        step = 1.0 / (f0 * points)

        # Small-signal phasors of amp, out and srv for a unit sine
        s = 2j * np.pi * f0
        out = self.gain(code, f0, setting)
        amp = out * (follower.transconductance(f0) + s * self.out_capacitance) / follower.transconductance(f0)
        srv = self.servo_gm * out / (s * self.srv_capacitance)
        start = np.array([amp.imag, out.imag, srv.imag])[:, None] * peaks[None, :]

        def slope(time, state):
            amp, out, srv = state
            vin = peaks * math.sin(2.0 * math.pi * f0 * time)
            into_amp = (count * self.core.current(vin) - self.core.current(amp)
                        - self.servo_return.current(srv))
            into_out = 2.0 * follower.current((amp - out) / 2.0)
            return np.array([into_amp / self.amp_capacitance,
                             into_out / self.out_capacitance,
                             self.servo_gm * out / self.srv_capacitance])

        state = start
        samples = np.empty((peaks.size, points * record))
        for index in range((settle + record) * points):
            time = index * step
            if index >= settle * points:
                samples[:, index - settle * points] = state[1]
            k1 = slope(time, state)
            k2 = slope(time + step / 2.0, state + step / 2.0 * k1)
            k3 = slope(time + step / 2.0, state + step / 2.0 * k2)
            k4 = slope(time + step, state + step * k3)
            state = state + step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
        return samples

    def thd_db(self, code, amplitudes_pp, record=1, **options):
        samples = self.tone(code, amplitudes_pp, record=record, **options)
        return thd_db(amplitude_harmonics(samples, periods=record))


def slice_thd_db(kind, amplitudes_pp, points=4096):
    """THD of one slice's output current for a tone across its wells."""
    peaks = np.atleast_1d(np.asarray(amplitudes_pp, float))[:, None] / 2.0
    samples = kind.current(peaks * np.sin(phases(points)))
    return thd_db(amplitude_harmonics(samples))


# ---------------------------------------------------------------- records

def channel_from_record(record):
    """A Channel from the parameters that the model bench writes."""
    fields = dict(record["channel"])
    for name in ("core", "follower", "servo_return"):
        fields[name] = Slice(**fields[name])
    for name in ("core_loads", "servo_loads", "servo_noise"):
        fields[name] = Source(**fields[name])
    fields["trim"] = tuple(Source(**trim) for trim in fields["trim"])
    if len(fields["trim"]) != 4:
        raise ValueError(f"{len(fields['trim'])} trim sources, one for each of codes 0 to 3 expected")
    fields["followers"] = tuple(Slice(**follower) for follower in fields.get("followers", ()))
    return Channel(**fields)


# ---------------------------------------------------------------- integration

def band_grid(band, points_per_decade=POINTS_PER_DECADE):
    low, high = band
    count = int(math.ceil(points_per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(density, f):
    return float(np.trapezoid(density, f))
