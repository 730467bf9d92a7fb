"""Channel noise and distortion model."""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, fields

import numpy as np

from akaspike import measure
from akaspike.channel import is_schematic, placement

BOLTZMANN = 1.380649e-23
BAND_HZ = (10.0, 6.9e3)
REFERENCE_HZ = 1e3
THD_LIMIT_DB = -50.0

TONE_HZ = 100.0
SPEC_AMPLITUDE_MVPP = 5.0
AMPLITUDES_MVPP = (2.5, 5.0, 10.0)
RECORD_S = 60e-3
WINDOW_S = (20e-3, 60e-3)
STEP_S = 5e-6

LNA_FIT_HZ = (1e-3, 1e5)
STAGE2_FIT_HZ = (10.0, 1e5)
SPECTRUM_HZ = (1e-3, 1e5)
SPECTRUM_POINTS_PER_DECADE = 40
REPORT_AMPLITUDES_MVPP = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0)
REPORT_BANDS_HZ = ((10.0, 6.9e3), (10.0, 300.0), (300.0, 6.9e3))

# the kit's capacitor at two sizes, which gives its area and perimeter terms at the corner
CALIBRATION_UM = {"cal_large": 100.0, "cal_small": 10.0}


class ModelError(RuntimeError):
    """A block run, netlist or fit that cannot give the model."""


# Model

@dataclass
class Model:
    corner: str
    netlist: str
    temp_c: float

    # capacitors from the netlists (F)
    c1: float
    c2: float
    c3: float
    c4: float
    cin: float
    double_layer: float
    double_layer_ref: float

    # low-frequency open-loop gains of the two OTAs (V/V)
    lna_open_gain: float
    stage2_open_gain: float

    # -3 dB corners of the channel and of the LNA alone (Hz)
    fl: float
    fh: float
    fl_lna: float
    fh_lna: float

    # LNA OTA noise at the source, Sw (1 + (fc/f)^alpha) (V^2/Hz, Hz)
    sw: float
    fc: float
    alpha: float

    # stage-2 noise at its input, the same form
    sw2: float
    fc2: float
    alpha2: float

    # thermal noise of one pad resistor (V^2/Hz)
    pad_density: float

    # y = a1 x + a2 x^2 + a3 x^3, x at the source (V), y at the output (V)
    a1: float
    a2: float
    a3: float

    # 2nd and 3rd harmonics of fixed size at the output (V, complex as [re, im])
    h2: tuple
    h3: tuple

    # largest fitted input (V peak)
    fit_top: float

    # Gain

    @property
    def c1_source(self):
        """C1 in series with the recording electrode's double layer."""
        return series(self.c1, self.double_layer)

    @property
    def divider(self):
        return (self.c1_source + self.c2 + self.cin) / self.c1_source

    @property
    def lna_gain0(self):
        loop = self.lna_open_gain * self.c2 / (self.c1_source + self.c2 + self.cin)
        return self.c1_source / self.c2 / (1 + 1 / loop)

    @property
    def stage2_gain0(self):
        loop = self.stage2_open_gain * self.c4 / (self.c3 + self.c4)
        return self.c3 / self.c4 / (1 + 1 / loop)

    @property
    def gain0(self):
        return self.lna_gain0 * self.stage2_gain0

    def gain(self, frequency):
        return band_pass(frequency, self.gain0, self.fl, self.fh)

    def lna_gain(self, frequency):
        return band_pass(frequency, self.lna_gain0, self.fl_lna, self.fh_lna)

    # Input-referred noise at the source (V^2/Hz)

    def kt4(self):
        return 4 * BOLTZMANN * (self.temp_c + 273.15)

    def lna_noise(self, frequency):
        f = np.asarray(frequency, dtype=float)
        return self.sw * (1 + (self.fc / f) ** self.alpha)

    def pad_noise(self, frequency):
        # The reference pad reaches the LNA through the reference double layer, which differs
        # from the recording one that the source sees.
        weight = series(self.c1, self.double_layer_ref) / self.c1_source
        return np.full(np.shape(frequency), self.pad_density * (1 + weight ** 2))

    def pseudo_resistor_noise(self, frequency):
        f = np.asarray(frequency, dtype=float)
        conductance = 2 * math.pi * self.fl_lna * self.c2
        return 2 * self.kt4() * conductance / (2 * math.pi * f * self.c1_source) ** 2

    def stage2_noise(self, frequency):
        f = np.asarray(frequency, dtype=float)
        return self.sw2 * (1 + (self.fc2 / f) ** self.alpha2) / np.abs(self.lna_gain(f)) ** 2

    def parts(self):
        return {"lna": self.lna_noise, "pads": self.pad_noise,
                "pseudo_resistors": self.pseudo_resistor_noise, "stage2": self.stage2_noise}

    def noise(self, frequency):
        return sum(part(frequency) for part in self.parts().values())

    def integrated_noise(self, low, high, part=None, points=4000):
        """RMS input noise over [low, high] in V."""
        if not 0 < low < high:
            raise ModelError(f"band {low} to {high} Hz is empty")
        density = self.noise if part is None else self.parts()[part]
        f = np.geomspace(low, high, points)
        return math.sqrt(integrate_log(f, density(f)))

    # Distortion, amplitude A peak at the source

    def harmonics(self, amplitude):
        first = self.a1 * amplitude + 0.75 * self.a3 * amplitude ** 3
        second = 0.5 * self.a2 * amplitude ** 2 + complex(*self.h2)
        third = 0.25 * self.a3 * amplitude ** 3 + complex(*self.h3)
        return first, second, third

    def hd2(self, amplitude):
        first, second, _ = self.harmonics(amplitude)
        return abs(second) / abs(first)

    def hd3(self, amplitude):
        first, _, third = self.harmonics(amplitude)
        return abs(third) / abs(first)

    def thd(self, amplitude):
        first, second, third = self.harmonics(amplitude)
        return math.hypot(abs(second), abs(third)) / abs(first)

    def largest_input(self, limit_db=THD_LIMIT_DB):
        """Largest peak input whose THD stays at or below the limit, and whether the fit ends first.

        The cubic holds only over the fitted amplitudes, so the search stops at the largest of
        them. When the THD is still below the limit there, that amplitude is returned as a bound.
        """
        limit = 10 ** (limit_db / 20)
        amplitudes = np.geomspace(self.fit_top * 1e-4, self.fit_top, 4000)
        thd = np.array([self.thd(a) for a in amplitudes])
        best = int(np.argmin(thd))
        if thd[best] > limit:
            raise ModelError(f"THD stays above {limit_db} dB at every fitted input")
        above = np.nonzero(thd[best:] > limit)[0]
        if len(above) == 0:
            return self.fit_top, True
        low, high = amplitudes[best + above[0] - 1], amplitudes[best + above[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.thd(middle) > limit:
                high = middle
            else:
                low = middle
        return low, False

    def dynamic_range_db(self, limit_db=THD_LIMIT_DB):
        """Largest input at the THD limit, as RMS, over the integrated noise in the band."""
        largest, _ = self.largest_input(limit_db)
        return 20 * math.log10(largest / math.sqrt(2) / self.integrated_noise(*BAND_HZ))

    # Files

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=2)
            handle.write("\n")

    @classmethod
    def load(cls, path):
        if not os.path.isfile(path):
            raise ModelError(f"missing model file {path}")
        try:
            with open(path) as handle:
                data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise ModelError(f"{path}: no {', '.join(missing)}")
        for name in names:
            value = data[name]
            if name in ("corner", "netlist"):
                good = isinstance(value, str)
            elif name in ("h2", "h3"):
                good = isinstance(value, list) and len(value) == 2 and all(finite(v) for v in value)
            else:
                good = finite(value)
            if not good:
                raise ModelError(f"{path}: {name} = {value!r} will not do")
        data["h2"], data["h3"] = tuple(data["h2"]), tuple(data["h3"])
        return cls(**{name: data[name] for name in names})


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def series(first, second):
    return first * second / (first + second)


def band_pass(frequency, mid_gain, low, high):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return mid_gain * s / (s + 2 * math.pi * low) / (1 + s / (2 * math.pi * high))


def integrate_log(frequency, density):
    """Integral of a density over frequency, trapezoidal in log f."""
    f = np.asarray(frequency, dtype=float)
    weighted = np.asarray(density, dtype=float) * f
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(np.log(f))))


# Fits

def fit_flicker(frequency, density, low, high):
    """Sw, fc and alpha of Sw (1 + (fc/f)^alpha) fitted to a density in V^2/Hz over [low, high].

    For each alpha the density is linear in Sw and Sw fc^alpha, which a least-squares step on
    the relative error gives, so only alpha is searched.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if np.count_nonzero(keep) < 6:
        raise ModelError(f"fewer than 6 noise points within {low} to {high} Hz")
    f, s = f[keep], s[keep]
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise ModelError("noise density not positive and finite")

    def solve(alpha):
        columns = np.stack([np.ones_like(f), f ** -alpha]) / s
        white, flicker = np.linalg.lstsq(columns.T, np.ones_like(f), rcond=None)[0]
        if white <= 0 or flicker <= 0:
            return math.inf, white, flicker
        residual = (white + flicker * f ** -alpha) / s - 1
        return float(np.sum(residual ** 2)), white, flicker

    # coarse grid, then golden section around the best point
    grid = np.arange(0.3, 3.0001, 0.01)
    costs = [solve(alpha)[0] for alpha in grid]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise ModelError("no white plus flicker spectrum fits the noise")
    low_alpha, high_alpha = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high_alpha - ratio * (high_alpha - low_alpha)
        right = low_alpha + ratio * (high_alpha - low_alpha)
        if solve(left)[0] < solve(right)[0]:
            high_alpha = right
        else:
            low_alpha = left
    alpha = 0.5 * (low_alpha + high_alpha)
    cost, white, flicker = solve(alpha)
    if not math.isfinite(cost):
        raise ModelError("no white plus flicker spectrum fits the noise")
    return white, (flicker / white) ** (1 / alpha), alpha


def tone_phasor(time, value, frequency, start, stop):
    """Complex amplitude of one tone by a Hann-windowed projection, cos(2 pi f (t - start)) as 1."""
    t, v = measure.window_slice(time, value, start, stop)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(t)) / len(t))
    return 2.0 * np.sum(window * v * np.exp(-2j * np.pi * frequency * (t - start))) / np.sum(window)


def record_harmonics(time, value, frequency, start, stop):
    """Fundamental size and the 2nd and 3rd harmonics, referred to the fundamental's phase.

    For y = a1 x + a2 x^2 + a3 x^3 and x = A sin(wt), the results are a1 A + 3/4 a3 A^3,
    a2 A^2 / 2 and a3 A^3 / 4, whatever the phase of the fundamental.
    """
    first = tone_phasor(time, value, frequency, start, stop)
    if abs(first) == 0:
        raise ModelError("no fundamental in the record")
    turn = first / abs(first)
    second = tone_phasor(time, value, 2 * frequency, start, stop) / turn ** 2
    third = tone_phasor(time, value, 3 * frequency, start, stop) / turn ** 3
    return abs(first), complex(second), complex(third)


def fit_distortion(amplitudes, firsts, seconds, thirds):
    """a1, a2, a3 and the fixed harmonics h2, h3 from records at two or more amplitudes.

    The in-phase part of each harmonic is a2 A^2 / 2 (a3 A^3 / 4) plus a constant, and the
    quadrature part is a constant. Both constants make the fixed harmonics.
    """
    a = np.asarray(amplitudes, dtype=float)
    if len(a) < 2 or len(set(a.tolist())) < 2:
        raise ModelError("the distortion fit needs two or more amplitudes")
    if not (len(firsts) == len(seconds) == len(thirds) == len(a)):
        raise ModelError("one harmonic set per amplitude")
    seconds, thirds = np.asarray(seconds, dtype=complex), np.asarray(thirds, dtype=complex)

    def in_phase(scale, values):
        columns = np.stack([scale, np.ones_like(scale)]).T
        return np.linalg.lstsq(columns, values.real, rcond=None)[0]

    a2, h2_real = in_phase(0.5 * a ** 2, seconds)
    a3, h3_real = in_phase(0.25 * a ** 3, thirds)
    a1 = float(np.mean((np.asarray(firsts, dtype=float) - 0.75 * a3 * a ** 3) / a))
    h2 = (float(h2_real), float(np.mean(seconds.imag)))
    h3 = (float(h3_real), float(np.mean(thirds.imag)))
    return a1, float(a2), float(a3), h2, h3


def corner_frequencies(frequency, response, reference=REFERENCE_HZ):
    """Gain at the reference frequency and the -3 dB corners either side of it."""
    f = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(response)))
    if not (f[0] < reference < f[-1]):
        raise ModelError(f"sweep {f[0]:.3g} to {f[-1]:.3g} Hz misses {reference} Hz")
    mid = float(np.interp(math.log(reference), np.log(f), level))
    edge = mid - 3.0
    below = np.nonzero((f < reference) & (level < edge))[0]
    above = np.nonzero((f > reference) & (level < edge))[0]
    if len(below) == 0 or len(above) == 0:
        raise ModelError("response does not fall 3 dB within the sweep on both sides")
    low_index, high_index = below[-1], above[0]
    return mid, crossing(f, level, low_index, edge), crossing(f, level, high_index - 1, edge)


def crossing(f, level, index, edge):
    """Frequency between points index and index + 1 where level passes edge, by log interpolation."""
    x0, x1 = math.log(f[index]), math.log(f[index + 1])
    y0, y1 = level[index], level[index + 1]
    return math.exp(x0 + (edge - y0) * (x1 - x0) / (y1 - y0))


# Netlists

SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


def subckt_lines(text, name):
    """Logical lines of one subcircuit, with continuations joined and comments removed."""
    lines, inside, body = [], False, []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise ModelError(f"no complete subcircuit {name} in the netlist")


def pair_capacitances(lines, area, perimeter):
    """Capacitance between each pair of nets from cap_cmim instances and C elements (F)."""
    pairs = {}
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) != 3 or positional[-1].lower() != "cap_cmim":
                continue
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if "w" not in params or "l" not in params:
                raise ModelError(f"cap_cmim without w and l: {line}")
            width, length = spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6
            count = spice_number(params.get("m", "1"))
            value = count * (area * width * length + perimeter * 2 * (width + length))
            nodes = positional[:2]
        elif name.startswith("c"):
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(positional) >= 3:
                value = spice_number(positional[2])
            elif "c" in params:
                value = spice_number(params["c"])
            else:
                raise ModelError(f"capacitor without a value: {line}")
            nodes = positional[:2]
        else:
            continue
        key = frozenset(node.lower() for node in nodes)
        if len(key) == 2:
            pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def channel_capacitors(netlist_text, area, perimeter):
    """C1, C2, C3 and C4 of the channel, each the mean of its two sides (F)."""
    pairs = pair_capacitances(subckt_lines(netlist_text, "channel"), area, perimeter)

    def between(first, second):
        value = pairs.get(frozenset((first, second)), 0.0)
        if value <= 0:
            raise ModelError(f"no capacitor between {first} and {second} in the channel")
        return value

    # C1P lands on the electrode pad's inner node, whose name the netlist may choose
    inner = {"lin", "lop", "lon", "sip", "sin", "out_p", "out_n", "vss", "vdd"}
    c1p = max((value for key, value in pairs.items() if "lip" in key and not key & inner), default=0.0)
    if c1p <= 0:
        raise ModelError("no input capacitor on lip in the channel")
    return {
        "c1": 0.5 * (c1p + between("lin", "ref")),
        "c2": 0.5 * (between("lip", "lon") + between("lin", "lop")),
        "c3": 0.5 * (between("sip", "lop") + between("sin", "lon")),
        "c4": 0.5 * (between("sip", "out_n") + between("sin", "out_p")),
    }


def double_layers(path):
    """Double-layer capacitors of the recording and reference electrode models (F)."""
    if not os.path.isfile(path):
        raise ModelError(f"missing electrode model {path}")
    with open(path) as handle:
        text = handle.read()
    values = []
    for name in ("electrode_rec", "electrode_ref"):
        found = [line.split() for line in subckt_lines(text, name) if line.lower().startswith("c")]
        if len(found) != 1 or len(found[0]) < 4:
            raise ModelError(f"{path}: {name} needs exactly one capacitor")
        values.append(spice_number(found[0][3]))
    return tuple(values)


# Block runs

SMALL_SIGNAL = """\
akaspike model: channel small-signal block runs
.include {header}
.include {netlist}
.include {root}/benches/modes.inc
{placement}
Vs0 s0 tissue dc 0 ac 1
Vtune vtune_dac 0 {{vtune_lfp}}
Rtune vtune_dac vtune 10k noisy=0
Rrst rst 0 1k noisy=0
Rrst_b rst_b vdd 1k noisy=0

* holds
* Each channel net has a 0 V source and a capacitor to ground, 1e-18 F until a run sets 1 uF,
* which holds the net at AC ground behind a source that can drive it or refer noise to it.
{holds}
Che e0 0 1e-18
Chref ref 0 1e-18

* pad resistance, one pad shorted and one loaded by 1 MOhm
Vpad_a pad_a 0 dc {{vdd/2}} ac 1
Xpad_a pad_a pad_b vdd 0 pad_in
Vpad_b pad_b 0 dc {{vdd/2}}
Vpad_c pad_c 0 dc {{vdd/2}} ac 0
Xpad_c pad_c pad_d vdd 0 pad_in
Rpad_d pad_d pad_m 1meg noisy=0
Vpad_m pad_m 0 dc {{vdd/2}}

* capacitor calibration
Vcal_large cal_large 0 dc 0 ac 1
Xcal_large cal_large 0 cap_cmim w=100u l=100u
Vcal_small cal_small 0 dc 0 ac 1
Xcal_small cal_small 0 cap_cmim w=10u l=10u

.control
set wr_singlescale
set wr_vecnames
op

* channel and LNA response from the source, pad and calibration currents
ac dec 50 10u 1meg
let vout = v(out_p) - v(out_n)
let vlna = v(xchannel.lop) - v(xchannel.lon)
let out_re = real(vout)
let out_im = imag(vout)
let lna_re = real(vlna)
let lna_im = imag(vlna)
let pad_current = mag(i(vpad_b))
let cal_large_current = mag(i(vcal_large))
let cal_small_current = mag(i(vcal_small))
wrdata model_response.txt out_re out_im lna_re lna_im pad_current cal_large_current cal_small_current
alter vpad_a acmag=0
alter vcal_large acmag=0
alter vcal_small acmag=0

* whole channel noise, pads included, electrode silent
noise v(out_p, out_n) vs0 dec 50 10 6.9k
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_transistors_uvrms = $&vn_uvrms"

* LNA input capacitance: inputs driven in antiphase, outputs and pads held
alter vs0 acmag=0
alter che capacitance=1u
alter chref capacitance=1u
alter chlip capacitance=1u
alter chlin capacitance=1u
alter chlop capacitance=1u
alter chlon capacitance=1u
alter vhlip acmag=0.5
alter vhlin acmag=0.5
alter vhlin acphase=180
ac lin 5 800 1.2k
let input_current = imag(i(vhlip))
wrdata model_input.txt input_current

* open loop: both OTAs' inputs held, each driven from its own hold
alter chlop capacitance=1e-18
alter chlon capacitance=1e-18
alter chsip capacitance=1u
alter chsin capacitance=1u
alter vhlin acmag=0
alter vhlin acphase=0
alter vhlip acmag=1
alter vhsip acmag=1
ac dec 10 1m 100k
let lna_open = mag(v(xchannel.lop) - v(xchannel.lon))
let stage2_open = mag(v(out_p) - v(out_n))
wrdata model_open.txt lna_open stage2_open
alter vhsip acmag=0

* LNA OTA noise at its input
noise v(xchannel.lop, xchannel.lon) vhlip dec 10 1m 100k
setplot noise3
wrdata model_lna_noise.txt inoise_spectrum

* stage-2 noise at its input, closed loop, LNA outputs held
alter vhlip acmag=0
alter chlip capacitance=1e-18
alter chlin capacitance=1e-18
alter chsip capacitance=1e-18
alter chsin capacitance=1e-18
alter chlop capacitance=1u
alter chlon capacitance=1u
alter vhlop acmag=1
noise v(out_p, out_n) vhlop dec 10 1m 100k
setplot noise5
wrdata model_stage2_noise.txt inoise_spectrum
alter vhlop acmag=0

* pad resistor noise
alter vpad_c acmag=1
noise v(pad_d) vpad_c lin 4 1k 4k
setplot noise7
wrdata model_pad_noise.txt inoise_spectrum
.endc
.end
"""

TRANSIENT = """\
akaspike model: channel transients at {count} LFP amplitudes
.include {header}
.include {netlist}
.include {root}/benches/modes.inc
{placement}
Vs0 s0 tissue dc 0 sin(0 {first} {tone})
Vtune vtune_dac 0 {{vtune_lfp}}
Rtune vtune_dac vtune 10k
Vrst rst_drive 0 pwl(0 {{vdd}} 5u {{vdd}} 5.001u 0)
Rrst rst_drive rst 1k
Vrst_b rst_b_drive 0 pwl(0 0 5u 0 5.001u {{vdd}})
Rrst_b rst_b_drive rst_b 1k

* KLU, faster than the default sparse solver for this transient
.option klu

.control
set wr_singlescale
set wr_vecnames
save out_p out_n
{runs}.endc
.end
"""

TRANSIENT_RUN = """\
alter @vs0[sin] = [ 0 {amplitude} {tone} ]
tran {step} {stop} 0 {step}
let vout = v(out_p) - v(out_n)
linearize vout
wrdata {record} vout
destroy all
"""


def hold_lines():
    lines = []
    for net in ("lip", "lin", "lop", "lon", "sip", "sin"):
        lines.append(f"Vh{net} xchannel.{net} h{net} dc 0 ac 0")
        lines.append(f"Ch{net} h{net} 0 1e-18")
    return "\n".join(lines)


def amplitude_label(mvpp):
    return f"{mvpp:g}".replace(".", "p")


def record_name(mvpp):
    return f"model_tran_{amplitude_label(mvpp)}mvpp.txt"


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode and return its output, failing on any error it reports."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(output)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {name}.sp")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "too small" in line.lower()]
    if errors:
        raise ModelError(f"{name}.sp: {errors[0].strip()}")
    return output


def parse_figure(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise ModelError(f"no '{name} = number' in the simulator output")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ModelError(f"{name} = {match.group(1)!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def read_spectrum(path):
    table = measure.read_table(path)
    frequency = measure.column(table, "frequency")
    density = measure.column(table, "inoise_spectrum")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError(f"{path}: noise density not positive and finite")
    return frequency, density ** 2


def value_at(table, name, frequency):
    f = measure.column(table, "frequency")
    return float(np.interp(math.log(frequency), np.log(f), measure.column(table, name)))


def fit_model(folder, netlist_text, electrode_path, corner, temp_c, amplitudes_mvpp=AMPLITUDES_MVPP):
    """Model and the transistors' own figures from the block runs in folder."""
    figures = {}

    # calibrate the kit's capacitor and read the pad resistance
    response = measure.read_table(os.path.join(folder, "model_response.txt"))
    omega = 2 * math.pi * REFERENCE_HZ
    large = value_at(response, "cal_large_current", REFERENCE_HZ) / omega
    small = value_at(response, "cal_small_current", REFERENCE_HZ) / omega
    sizes = CALIBRATION_UM["cal_large"], CALIBRATION_UM["cal_small"]
    area, perimeter = np.linalg.solve([[sizes[0] ** 2, 4 * sizes[0]], [sizes[1] ** 2, 4 * sizes[1]]],
                                      [large, small])
    if not area > 0:
        raise ModelError("capacitor calibration gave no area term")
    figures["pad_ohm"] = 1 / value_at(response, "pad_current", REFERENCE_HZ)

    # read the capacitors and the LNA input node
    caps = channel_capacitors(netlist_text, area, perimeter)
    double_layer, double_layer_ref = double_layers(electrode_path)
    held = measure.read_table(os.path.join(folder, "model_input.txt"))
    total = abs(value_at(held, "input_current", REFERENCE_HZ)) / (omega * 0.5)
    cin = total - caps["c1"] - caps["c2"]
    if not cin > 0:
        raise ModelError(f"LNA input node holds {total * 1e12:.3f} pF, less than C1 + C2")

    # find the corners of the channel and of the LNA alone
    f = measure.column(response, "frequency")
    out = measure.column(response, "out_re") + 1j * measure.column(response, "out_im")
    lna = measure.column(response, "lna_re") + 1j * measure.column(response, "lna_im")
    gain_ac_db, fl, fh = corner_frequencies(f, out)
    lna_ac_db, fl_lna, fh_lna = corner_frequencies(f, lna)
    figures["gain_ac_db"], figures["lna_gain_ac_db"] = gain_ac_db, lna_ac_db

    # take each OTA's open-loop gain from its plateau
    opened = measure.read_table(os.path.join(folder, "model_open.txt"))
    lna_open_gain = float(np.max(measure.column(opened, "lna_open")))
    stage2_open_gain = float(np.max(measure.column(opened, "stage2_open")))

    # fit the noise, the LNA's referred through the capacitive divider
    source_c1 = series(caps["c1"], double_layer)
    divider = (source_c1 + caps["c2"] + cin) / source_c1
    f_lna, s_lna = read_spectrum(os.path.join(folder, "model_lna_noise.txt"))
    sw, fc, alpha = fit_flicker(f_lna, s_lna * divider ** 2, *LNA_FIT_HZ)
    f_s2, s_s2 = read_spectrum(os.path.join(folder, "model_stage2_noise.txt"))
    sw2, fc2, alpha2 = fit_flicker(f_s2, s_s2, *STAGE2_FIT_HZ)
    _, s_pad = read_spectrum(os.path.join(folder, "model_pad_noise.txt"))
    pad_density = float(s_pad[0])

    # fit the distortion
    firsts, seconds, thirds, peaks = [], [], [], []
    start, stop = WINDOW_S
    for mvpp in amplitudes_mvpp:
        table = measure.read_table(os.path.join(folder, record_name(mvpp)))
        time, value = measure.column(table, "time"), measure.column(table, "vout")
        first, second, third = record_harmonics(time, value, TONE_HZ, start, stop)
        label = amplitude_label(mvpp)
        figures[f"hd2_{label}mvpp_tran_db"] = 20 * math.log10(abs(second) / first)
        figures[f"hd3_{label}mvpp_tran_db"] = 20 * math.log10(abs(third) / first)
        figures[f"thd_{label}mvpp_tran_db"] = 20 * math.log10(math.hypot(abs(second), abs(third)) / first)
        firsts.append(first)
        seconds.append(second)
        thirds.append(third)
        peaks.append(mvpp * 1e-3 / 2)
    a1, a2, a3, h2, h3 = fit_distortion(peaks, firsts, seconds, thirds)

    model = Model(corner=corner, netlist="schematic" if is_schematic(netlist_text) else "extracted",
                  temp_c=temp_c, cin=cin, double_layer=double_layer, double_layer_ref=double_layer_ref,
                  lna_open_gain=lna_open_gain, stage2_open_gain=stage2_open_gain,
                  fl=fl, fh=fh, fl_lna=fl_lna, fh_lna=fh_lna, sw=sw, fc=fc, alpha=alpha,
                  sw2=sw2, fc2=fc2, alpha2=alpha2, pad_density=pad_density,
                  a1=a1, a2=a2, a3=a3, h2=h2, h3=h3, fit_top=max(peaks), **caps)
    return model, figures


def model_figures(model, transistors_uvrms, amplitudes_mvpp=AMPLITUDES_MVPP):
    """The figures that the bench prints, in order."""
    figures = {}
    figures["gain_db"] = 20 * math.log10(abs(model.gain(REFERENCE_HZ)))
    figures["lna_gain_db"] = 20 * math.log10(abs(model.lna_gain(REFERENCE_HZ)))
    figures["fl_hz"], figures["fh_hz"] = model.fl, model.fh
    figures["fl_lna_hz"], figures["fh_lna_hz"] = model.fl_lna, model.fh_lna
    for name in ("c1", "c2", "c3", "c4", "cin"):
        figures[f"{name}_pf"] = getattr(model, name) * 1e12
    figures["divider"] = model.divider
    figures["sw_nv_rthz"] = math.sqrt(model.sw) * 1e9
    figures["fc_hz"], figures["alpha"] = model.fc, model.alpha
    figures["sw2_nv_rthz"] = math.sqrt(model.sw2) * 1e9
    figures["fc2_hz"], figures["alpha2"] = model.fc2, model.alpha2
    figures["pad_noise_ohm"] = model.pad_density / model.kt4()
    figures["a1"], figures["a2_per_v"], figures["a3_per_v2"] = model.a1, model.a2, model.a3
    figures["h2_uv"], figures["h3_uv"] = abs(complex(*model.h2)) * 1e6, abs(complex(*model.h3)) * 1e6
    for mvpp in amplitudes_mvpp:
        label = amplitude_label(mvpp)
        figures[f"hd2_{label}mvpp_db"] = 20 * math.log10(model.hd2(mvpp * 1e-3 / 2))
        figures[f"hd3_{label}mvpp_db"] = 20 * math.log10(model.hd3(mvpp * 1e-3 / 2))
        figures[f"thd_{label}mvpp_db"] = 20 * math.log10(model.thd(mvpp * 1e-3 / 2))
    spec_peak = SPEC_AMPLITUDE_MVPP * 1e-3 / 2
    figures["hd2_db"] = 20 * math.log10(model.hd2(spec_peak))
    figures["hd3_db"] = 20 * math.log10(model.hd3(spec_peak))
    figures["thd_db"] = 20 * math.log10(model.thd(spec_peak))
    largest, bound = model.largest_input()
    figures["dr_input_mvpp"] = largest * 2e3
    figures["dr_bound"] = float(bound)
    figures["dr_db"] = model.dynamic_range_db()
    for part in model.parts():
        figures[f"vn_{part}_uvrms"] = model.integrated_noise(*BAND_HZ, part=part) * 1e6
    figures["vn_model_uvrms"] = model.integrated_noise(*BAND_HZ) * 1e6
    figures["vn_transistors_uvrms"] = transistors_uvrms
    figures["noise_error_pct"] = abs(figures["vn_model_uvrms"] - transistors_uvrms) / transistors_uvrms * 100
    return figures


def bench():
    env = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                 "SIGNOFF_TEMP") if not env.get(name)]
    if missing:
        raise ModelError(f"missing {' '.join(missing)}")
    folder, root = env["SIGNOFF_DIR"], os.getcwd()
    netlist = env["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        netlist_text = handle.read()
    kind = "schematic" if is_schematic(netlist_text) else "extracted"
    print(f"model: corner {env['SIGNOFF_CORNER']}, {kind} channel", file=sys.stderr)

    # run the small-signal blocks
    print("model: small-signal block runs", file=sys.stderr)
    deck = SMALL_SIGNAL.format(header=env["SIGNOFF_HEADER"], netlist=netlist, root=root,
                               placement=placement(netlist, root, op_aid=True), holds=hold_lines())
    output = run_ngspice(deck, folder, "model_small_signal")
    transistors = parse_figure(output, "vn_transistors_uvrms")

    # run the transients
    print(f"model: transients at {', '.join(f'{a:g}' for a in AMPLITUDES_MVPP)} mVpp", file=sys.stderr)
    runs = "".join(TRANSIENT_RUN.format(amplitude=f"{mvpp / 2:g}m", tone=f"{TONE_HZ:g}", step=f"{STEP_S:g}",
                                        stop=f"{RECORD_S:g}", record=record_name(mvpp))
                   for mvpp in AMPLITUDES_MVPP)
    deck = TRANSIENT.format(header=env["SIGNOFF_HEADER"], netlist=netlist, root=root,
                            placement=placement(netlist, root, op_aid=False), count=len(AMPLITUDES_MVPP),
                            first=f"{AMPLITUDES_MVPP[0] / 2:g}m", tone=f"{TONE_HZ:g}", runs=runs)
    run_ngspice(deck, folder, "model_transient")

    # fit and compare
    print("model: fitting", file=sys.stderr)
    model, measured = fit_model(folder, netlist_text, os.path.join(root, "benches", "electrode.inc"),
                                env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"]))
    figures = model_figures(model, transistors)
    figures["gain_error_db"] = figures["gain_db"] - measured["gain_ac_db"]
    figures["thd_fit_error_db"] = max(abs(figures[f"thd_{label}mvpp_db"] - measured[f"thd_{label}mvpp_tran_db"])
                                      for label in map(amplitude_label, AMPLITUDES_MVPP))
    figures.update(measured)
    model.save(os.path.join(folder, "model.json"))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# Report

def report(model_path, record_path, spectrum_path):
    model = Model.load(model_path)
    print(f"model: report from {model_path}", file=sys.stderr)
    generator = "make model (python3 -m akaspike.model report)"
    noise = model.integrated_noise(*BAND_HZ)
    largest, bound = model.largest_input()
    dynamic_range = model.dynamic_range_db()
    if bound:
        largest_text = f"above {largest * 2e3:.2f} mVpp, the largest fitted input"
        range_text = f"{dynamic_range:.1f} dB or more"
    else:
        largest_text = f"{largest * 2e3:.2f} mVpp"
        range_text = f"{dynamic_range:.1f} dB"
    peak = SPEC_AMPLITUDE_MVPP * 1e-3 / 2
    main = [
        ("gain at 1 kHz", f"{20 * math.log10(abs(model.gain(REFERENCE_HZ))):.2f} dB"),
        ("low and high cut-off", f"{model.fl:.4g} Hz, {model.fh:.4g} Hz"),
        ("input noise, 10 Hz to 6.9 kHz", f"{noise * 1e6:.3f} uVrms"),
        (f"THD at {SPEC_AMPLITUDE_MVPP:g} mVpp, 100 Hz", f"{20 * math.log10(model.thd(peak)):.1f} dB"),
        (f"largest input at THD = {THD_LIMIT_DB:g} dB", largest_text),
        ("dynamic range", range_text),
    ]
    parameters = [
        ("LNA noise Sw, fc, alpha", f"{math.sqrt(model.sw) * 1e9:.2f} nV/rtHz, {model.fc:.4g} Hz, {model.alpha:.3f}"),
        ("stage-2 noise at its input", f"{math.sqrt(model.sw2) * 1e9:.2f} nV/rtHz, {model.fc2:.4g} Hz, "
                                       f"{model.alpha2:.3f}"),
        ("LNA low cut-off (pseudo-resistors)", f"{model.fl_lna:.4g} Hz"),
        ("a1, a2, a3", f"{model.a1:.2f}, {model.a2:.4g} 1/V, {model.a3:.4g} 1/V^2"),
        ("fixed 2nd and 3rd harmonics", f"{abs(complex(*model.h2)) * 1e6:.1f} uV, "
                                        f"{abs(complex(*model.h3)) * 1e6:.1f} uV at the output"),
    ]
    lines = [
        f"# generated by {generator}; do not edit",
        f"Channel model at the {model.corner} corner ({model.temp_c:g} C), fitted to that corner's block runs "
        f"on the {model.netlist} channel.",
        "Every figure below comes from the model. The input is the source behind the recording electrode.",
        "",
        "Main figures (model)",
    ]
    lines += [f"  {label:<38}{value}" for label, value in main]
    lines += ["", "Parameters (model)"]
    lines += [f"  {label:<38}{value}" for label, value in parameters]
    lines += [
        "",
        "Input noise by part (model, uVrms)",
        "  band                   LNA    pads  pseudo-R  stage 2    total",
    ]
    for low, high in REPORT_BANDS_HZ:
        parts = [model.integrated_noise(low, high, part=part) * 1e6 for part in model.parts()]
        band = f"{low:g} Hz to {high:g} Hz"
        lines.append(f"  {band:<19}" + "".join(f"{value:8.3f}" for value in parts)
                     + f"  {model.integrated_noise(low, high) * 1e6:7.3f}")
    lines += ["", "THD against input amplitude at 100 Hz (model)",
              "  input (mVpp)  HD2 (dB)  HD3 (dB)  THD (dB)"]
    for mvpp in REPORT_AMPLITUDES_MVPP:
        amplitude = mvpp * 1e-3 / 2
        lines.append(f"  {mvpp:12.1f}  {20 * math.log10(model.hd2(amplitude)):8.1f}  "
                     f"{20 * math.log10(model.hd3(amplitude)):8.1f}  {20 * math.log10(model.thd(amplitude)):8.1f}")
    lines += ["", f"The input noise spectrum from 1 mHz to 100 kHz (model) is in {os.path.basename(spectrum_path)}."]
    with open(record_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"model: wrote {record_path}", file=sys.stderr)

    # write the spectrum at the source and at the output
    decades = math.log10(SPECTRUM_HZ[1] / SPECTRUM_HZ[0])
    f = np.geomspace(*SPECTRUM_HZ, int(round(decades * SPECTRUM_POINTS_PER_DECADE)) + 1)
    density = np.sqrt(model.noise(f))
    output = density * np.abs(model.gain(f))
    with open(spectrum_path, "w") as handle:
        handle.write(f"# generated by {generator}; model, {model.corner} corner\n")
        handle.write("frequency_hz,input_nv_per_rthz,output_uv_per_rthz\n")
        for row in zip(f, density * 1e9, output * 1e6):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print(f"model: wrote {spectrum_path} ({len(f)} points)", file=sys.stderr)


USAGE = "usage: python3 -m akaspike.model bench | report MODEL_JSON RECORD_TXT SPECTRUM_CSV"


def main(argv):
    try:
        if len(argv) == 2 and argv[1] == "bench":
            bench()
        elif len(argv) == 5 and argv[1] == "report":
            report(*argv[2:])
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
