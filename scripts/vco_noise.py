"""Phase noise of bq_vco from its impulse sensitivity and the device noise along the cycle.

ngspice has no periodic noise analysis and its devices are silent in a transient, so we follow Hajimiri and Lee.
Small charge kicks into the tank node and the tail node, each against the same kick of opposite sign, give the
impulse sensitivity of those nodes. .noise at bias points along the cycle, with the three nodes held by sources,
gives the noise current that every device delivers into each node. Their product is each source's effective
sensitivity. Its rms turns white noise near the carrier's harmonics into the 1/f^2 region, and its mean turns
noise near dc (flicker, and the bias noise that the tail mirror passes) into phase noise.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# One BLAS thread: the fits are small, and threads only fight the other runs for cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.optimize import minimize  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from spicerun import WORKERS, SimulationError, ngspice, ngspice_many  # noqa: E402

TARGET = 3.6e9
OFFSET = 1e6
# Kvco for the first vtune guess; the confirm run measures the frequency that is used
KVCO_GUESS = -220e6
SLOPE_STEP = 0.05

# Kicks. The tank's sensitivity takes eight harmonics, so it needs well over 17 kicks; with 18 the samples' scatter
# came out as harmonics. Against the same kicks 2.5 ns apart after 10 ns, with 8 ns between the groups and 12 ns at
# the end, these spacings moved L(1 MHz) at tt by 0.05 dB and the tank's rms sensitivity by 0.9% in 46% of the
# time points. The tail fit takes the kicks' overlapping slow tails.
STEP = 2e-12
WARM_UP = 5e-9
SPACING = 1.2e-9
TANK_KICKS = 24
TAIL_KICKS = 12
GAP = 3e-9
TAIL_END = 6e-9
TANK_CHARGE = 5e-15
TAIL_CHARGE = 20e-15
KICK_WIDTH = 8e-12
KICK_EDGE = 1e-12
# Crossings this soon after a kick are left out of the fit, since the kick itself is still on the tank
SETTLE = 0.25e-9

# Bias points along the cycle
PHASES = 16
OUTPUTS = {"p": "v(sense_p)", "n": "v(sense_n)", "t": "v(sense_t)",
           "pn": "v(sense_p,sense_n)", "pt": "v(sense_p,sense_t)", "nt": "v(sense_n,sense_t)"}
NODES = ("p", "n", "t")


# Oscillator deck

def oscillator(vdd, band, vtune):
    """bq_vco with its coil, bias and the bq_div2 load, as benches/vco.sp has them."""
    return f"""
.param code={band} vt={vtune:.4f}
vsup vdd 0 {vdd}
vmvco vdd vdd_vco 0
xvco vdd_vco 0 outp outn vtune b0 b1 b2 ib bq_vco
xcoil outp outn 0 bq_coil
xdiv2 vdd 0 outp outn ip in qp qn idiv2 bq_div2
xbias vdd 0 vdd icp ibias idiv2 immd iobi iobq iobi2 iobq2 bq_bias
vmib ib ibias 0
xlcp icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xlmmd immd immd 0 0 sg13_lv_nmos w=4u l=0.5u
xlobi iobi iobi 0 0 sg13_lv_nmos w=4u l=0.5u
xlobq iobq iobq 0 0 sg13_lv_nmos w=4u l=0.5u
xlobi2 iobi2 iobi2 0 0 sg13_lv_nmos w=4u l=0.5u
xlobq2 iobq2 iobq2 0 0 sg13_lv_nmos w=4u l=0.5u
vtune vtune 0 {{vt}}
vb0 b0 0 {{{vdd} * (code - 2 * floor(code / 2))}}
vb1 b1 0 {{{vdd} * (floor(code / 2) - 2 * floor(code / 4))}}
vb2 b2 0 {{{vdd} * floor(code / 4)}}
"""


def start(vdd):
    """Start near the running state; the divider's latch ring needs an unbalanced start."""
    return (f".ic v(outp)={vdd / 2 + 0.1:.3f} v(outn)={vdd / 2 - 0.1:.3f} v(xvco.top)={0.7 * vdd:.3f} "
            f"v(ip)={vdd - 0.05:.3f} v(in)={vdd - 0.35:.3f}\n.option method=trap\n")


def crossings(time, signal):
    """Times where signal passes zero, either way, interpolated linearly, and whether each one rises."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SimulationError("a waveform is too short or its time does not increase")
    below = signal < 0
    index = np.nonzero(below[1:] != below[:-1])[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), below[index]


def frequency(time, signal, after):
    rising = crossings(time, signal)
    rising = rising[0][rising[1]]
    rising = rising[rising > after]
    if len(rising) < 8:
        raise SimulationError(f"the VCO gave {len(rising)} cycles after {after * 1e9:.1f} ns")
    return (len(rising) - 1) / (rising[-1] - rising[0])


# Band and vtune

def scan(corner):
    """Frequency of each bank code at mid-window, 10 ns runs measured over their last 5 ns."""
    vdd = corner.vdd
    decks = {}
    for half in range(2):
        control = ".control\nset filetype=binary\n"
        for code in range(4 * half, 4 * half + 4):
            control += f"alterparam code = {code}\nreset\ntran 5p 10n 0 5p\nwrite pn_scan{code}.raw v(outp) v(outn)\ndestroy all\n"
        decks[f"pn_scan{half}"] = oscillator(vdd, 0, vdd / 2) + start(vdd) + control + ".endc"
    ngspice_many(corner, decks, workers=min(2, WORKERS))
    result = []
    for code in range(8):
        data = rawfile.read(corner.folder / f"pn_scan{code}.raw")
        result.append(frequency(data["time"], data["v(outp)"] - data["v(outn)"], 5e-9))
    return result


def choose(frequencies, vdd, target=TARGET):
    """Bank code nearest the target at mid-window, and the vtune that moves it there at the guessed Kvco."""
    band = int(np.argmin([abs(value - target) for value in frequencies]))
    vtune = vdd / 2 + (target - frequencies[band]) / KVCO_GUESS
    return band, float(np.clip(vtune, 0.3, vdd - 0.3))


# Kicks

def kick_times(first, period, count, spacing=SPACING):
    """Kick times that step through the cycle by 1/count of a period each."""
    whole = round(spacing / period)
    return first + np.arange(count) * (whole + 1 / count) * period


def pulse_train(times, charges):
    points = ["0 0"]
    flat = KICK_WIDTH - KICK_EDGE
    for time, charge in zip(times, charges):
        level = charge / KICK_WIDTH
        begin = time - KICK_WIDTH / 2
        points += [f"{begin:.6e} 0", f"{begin + KICK_EDGE:.6e} {level:.6e}",
                   f"{begin + KICK_EDGE + flat:.6e} {level:.6e}", f"{begin + 2 * KICK_EDGE + flat:.6e} 0"]
    return " ".join(points)


@dataclass
class Schedule:
    tank: np.ndarray
    tail: np.ndarray
    stop: float

    def signs(self, count):
        return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def schedule(period):
    tank = kick_times(WARM_UP, period, TANK_KICKS)
    tail = kick_times(tank[-1] + GAP, period, TAIL_KICKS)
    return Schedule(tank, tail, tail[-1] + TAIL_END)


def kick_decks(vdd, band, vtune, plan):
    """Two runs with the same kicks of opposite sign, so that every breakpoint and time step is shared."""
    decks = {}
    for name, sign in (("pn_plus", 1.0), ("pn_minus", -1.0)):
        tank = sign * TANK_CHARGE * plan.signs(len(plan.tank))
        tail = sign * TAIL_CHARGE * plan.signs(len(plan.tail))
        decks[name] = (oscillator(vdd, band, vtune) + start(vdd)
                       + f"ikick_tank 0 outp pwl({pulse_train(plan.tank, tank)})\n"
                       + f"ikick_tail 0 xvco.top pwl({pulse_train(plan.tail, tail)})\n"
                       + f".control\nset filetype=binary\ntran {STEP} {plan.stop} 0 {STEP}\n"
                       + f"write {name}.raw v(outp) v(outn) v(xvco.top) i(vmvco) i(vmib)\n.endc")
    return decks


def kick_phases(rises, times):
    """Phase of each kick in radians after the last rising crossing of outp - outn."""
    place = np.searchsorted(rises, times) - 1
    if np.any(place < 0) or np.any(place + 1 >= len(rises)):
        raise SimulationError("a kick lies outside the cycles of the run")
    return 2 * np.pi * (times - rises[place]) / (rises[place + 1] - rises[place])


def tail_fit(time, shift, kicks, settle=SETTLE):
    """Final phase shift of every kick from the phase difference record.

    Every kick's response is a step plus two decaying tails, one from the amplitude (some 0.4 ns) and a slower
    one of a few ns that the coupled varactor half and the bias add, longer than the spacing of the kicks. The
    two time constants are common to all kicks and found by least squares; the amplitudes are then linear.
    Returns (steps, (tau1, tau2), rms residual)."""
    keep = np.ones(len(time), bool)
    for kick in kicks:
        keep &= ~((time > kick - KICK_WIDTH) & (time < kick + settle))
    time, shift = time[keep], shift[keep]
    lag = time[:, None] - kicks[None, :]
    after = lag > 0
    lag = np.where(after, lag, 0.0)

    def solve(log_taus):
        tau1, tau2 = np.exp(log_taus) * 1e-9
        matrix = np.concatenate([after, after * np.exp(-lag / tau1), after * np.exp(-lag / tau2)], axis=1)
        solution, *_ = np.linalg.lstsq(matrix, shift, rcond=None)
        return solution, np.sqrt(np.mean((matrix @ solution - shift) ** 2))

    best = None
    for guess in ((0.4, 5.0), (0.2, 2.0), (0.8, 10.0)):
        found = minimize(lambda x: solve(x)[1], np.log(guess), method="Nelder-Mead",
                         options={"xatol": 1e-3, "fatol": 1e-12, "maxiter": 400})
        if best is None or found.fun < best.fun:
            best = found
    taus = np.sort(np.exp(best.x))
    solution, residual = solve(np.log(taus))
    return solution[:len(kicks)], tuple(taus * 1e-9), residual


@dataclass
class Series:
    """Fourier series of a function of phase: constant, then cosine and sine of each harmonic."""
    coefficients: np.ndarray

    @staticmethod
    def basis(theta, harmonics):
        theta = np.atleast_1d(np.asarray(theta, dtype=float))
        columns = [np.ones_like(theta)]
        for n in range(1, harmonics + 1):
            columns += [np.cos(n * theta), np.sin(n * theta)]
        return np.array(columns).T

    def __call__(self, theta):
        values = self.basis(theta, (len(self.coefficients) - 1) // 2) @ self.coefficients
        return values if np.ndim(theta) else float(values[0])

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series through samples at uneven phases, which must cover the cycle."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 * harmonics + 2:
        raise SimulationError(f"{len(phases)} kicks are too few for {harmonics} harmonics")
    spread = np.sort(phases % (2 * np.pi))
    gaps = np.diff(np.r_[spread, spread[0] + 2 * np.pi])
    if gaps.max() > 3 * 2 * np.pi / len(phases):
        raise SimulationError(f"the kicks leave {gaps.max() / (2 * np.pi):.2f} of the cycle unsampled")
    coefficients, *_ = np.linalg.lstsq(Series.basis(phases, harmonics), np.asarray(values, dtype=float), rcond=None)
    return Series(coefficients)


@dataclass
class Sensitivity:
    """Impulse sensitivity in rad/C of the tank node outp and the tail node, as functions of phase."""
    tank: object
    tail: object
    taus: tuple
    residual: float
    tank_samples: tuple = ()
    tail_samples: tuple = ()

    def nodes(self, theta):
        """(outp, outn, tail) sensitivities; outn is outp half a cycle later, by the symmetry of the core."""
        return np.array([self.tank(theta), self.tank(theta + np.pi), self.tail(theta)])


def sensitivity(plus, minus, plan):
    """Impulse sensitivity from the two kicked runs."""
    edges_plus, rises_plus = crossings(plus["time"], plus["v(outp)"] - plus["v(outn)"])
    edges_minus, _ = crossings(minus["time"], minus["v(outp)"] - minus["v(outn)"])
    count = min(len(edges_plus), len(edges_minus))
    if count < 100 or abs(len(edges_plus) - len(edges_minus)) > 2:
        raise SimulationError(f"the kicked runs gave {len(edges_plus)} and {len(edges_minus)} crossings")
    edges_plus, edges_minus, rises_plus = edges_plus[:count], edges_minus[:count], rises_plus[:count]
    rises = edges_plus[rises_plus]
    omega = 2 * np.pi * (len(rises) - 1) / (rises[-1] - rises[0])
    difference = edges_plus - edges_minus
    if np.max(np.abs(difference)) > 0.1 * 2 * np.pi / omega:
        raise SimulationError("the kicked runs drift apart by more than a tenth of a cycle")

    # the minus run has the opposite kicks, so half the difference is the response to the plus kicks
    shift = -omega * difference / 2
    kicks = np.r_[plan.tank, plan.tail]
    steps, taus, residual = tail_fit((edges_plus + edges_minus) / 2, shift, kicks)
    charges = np.r_[TANK_CHARGE * plan.signs(len(plan.tank)), TAIL_CHARGE * plan.signs(len(plan.tail))]
    per_charge = steps / charges
    phases = kick_phases(rises, kicks)
    tank = slice(0, len(plan.tank))
    tail = slice(len(plan.tank), len(kicks))
    return Sensitivity(fourier_fit(phases[tank], per_charge[tank], min(8, (len(plan.tank) - 2) // 2)),
                       fourier_fit(phases[tail], per_charge[tail], min(4, (len(plan.tail) - 2) // 2)),
                       taus, residual, (phases[tank], per_charge[tank]), (phases[tail], per_charge[tail]))


# Noise at bias points along the cycle

def cycle_points(data, phases):
    """outp, outn and tail-node voltages at the given phases of the last whole cycle."""
    _, rising = crossings(data["time"], data["v(outp)"] - data["v(outn)"])
    edges = crossings(data["time"], data["v(outp)"] - data["v(outn)"])[0][rising]
    first, last = edges[-2], edges[-1]
    at = first + (last - first) * phases / (2 * np.pi)
    return np.array([np.interp(at, data["time"], data[name]) for name in ("v(outp)", "v(outn)", "v(xvco.top)")]).T


def noise_decks(vdd, band, vtune, points, f0, groups=2):
    """.noise with outp, outn and the tail node held at each bias point; the current into each hold is read
    through a current-controlled source, which adds no noise. Differences of the holds give the correlation."""
    holds = """vhold_p outp 0 dc 0 ac 1
vhold_n outn 0 dc 0
vhold_t xvco.top 0 dc 0
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1
hsense_t sense_t 0 vhold_t 1
"""
    decks = {}
    for group in range(groups):
        control = ".control\nset filetype=binary\n"
        for index in range(group, len(points), groups):
            outp, outn, tail = points[index]
            control += f"alter vhold_p dc = {outp:.6f}\nalter vhold_n dc = {outn:.6f}\nalter vhold_t dc = {tail:.6f}\n"
            for key, output in OUTPUTS.items():
                control += (f"noise {output} vhold_p lin 2 {OFFSET:g} {f0:.6e} 1\nsetplot noise1\n"
                            f"write pn_noise{index}_{key}.raw\ndestroy all\n")
        # The bias core needs gmin stepping at every point, which noopiter starts at once
        decks[f"pn_noise{group}"] = (oscillator(vdd, band, vtune) + holds + ".option noopiter\n"
                                     + control + ".endc")
    return decks


def device_name(vector):
    """Instance path of a noise generator's device: onoise_n.xvco.xmn1.nsg13_lv_nmos -> xvco.xmn1."""
    parts = vector[len("onoise_"):].split(".")
    kind = parts[0] if len(parts) > 1 and len(parts[0]) == 1 else ""
    parts = parts[1:] if kind else parts
    instances = [part for part in parts if part.startswith("x")]
    if not instances or (parts[-1] != instances[-1] and kind != "n"):
        instances.append(parts[-1])
    return ".".join(instances)


def is_flicker(source):
    return "flicker" in source or "1/f" in source or "1overf" in source


def generators(path):
    """{(device, generator): PSD at (offset, carrier)} in V^2/Hz from one .noise raw file.

    ngspice lists each device's total and then its generators as total_suffix. Every total must be made up of
    its generators, and the totals of the output's spectrum, so that no generator is lost. The PSP models list
    flicker twice under one name, and such repeats are added."""
    listed = [(name, np.asarray(values, dtype=float)) for name, values in rawfile.columns(path)]
    names = {name for name, _ in listed}
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise SimulationError(f"{path.name}: not the spectrum plot of a .noise run")
    owner = {}
    for name, _ in listed:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise_")]
        prefixes = [name[:index] for index in cuts if name[:index] in names]
        if prefixes:
            owner[name] = max(prefixes, key=len)
    totals = {name: values for name, values in listed
              if name.startswith("onoise_") and name != "onoise_spectrum" and name not in owner}
    parts, sums = {}, {}
    for name, values in listed:
        if name not in owner:
            continue
        key = (device_name(owner[name]), name[len(owner[name]) + 1:])
        parts[key] = parts.get(key, 0.0) + values ** 2
        sums[owner[name]] = sums.get(owner[name], 0.0) + values ** 2
    for name, values in totals.items():
        if not np.allclose(sums.get(name, 0.0), values ** 2, rtol=0.01, atol=1e-40):
            raise SimulationError(f"{path.name}: the generators of {name} do not add up to its total")
    spectrum = dict(listed)["onoise_spectrum"] ** 2
    if not np.allclose(sum(values ** 2 for values in totals.values()), spectrum, rtol=0.01, atol=1e-40):
        raise SimulationError(f"{path.name}: the devices do not add up to the output noise")
    return parts


def correlation(powers):
    """3 x 3 noise correlation of the currents into the holds from the six outputs' powers."""
    matrix = np.zeros((3, 3) + np.shape(powers["p"]))
    for i, a in enumerate(NODES):
        matrix[i, i] = powers[a]
        for j, b in enumerate(NODES[i + 1:], start=i + 1):
            cross = (powers[a] + powers[b] - powers[a + b]) / 2
            matrix[i, j] = matrix[j, i] = cross
    return matrix


def rank_one(matrix, reference):
    """Signed current vector of a single generator from its correlation, positive at the reference node."""
    scale = math.sqrt(max(matrix[reference, reference], 0.0))
    if scale == 0:
        return np.zeros(3)
    return matrix[:, reference] / scale


@dataclass
class Noise:
    """Phase noise of one corner's VCO, as a single-sideband density in 1/Hz."""
    frequency: float
    white: dict
    flicker: dict
    offset: float = OFFSET

    def density(self, offset):
        """L(f) from the 1/f^2 and 1/f^3 parts, both scaled from the offset where they were computed."""
        offset = np.asarray(offset, dtype=float)
        white = sum(self.white.values())
        flicker = sum(self.flicker.values())
        return white * (self.offset / offset) ** 2 + flicker * (self.offset / offset) ** 3

    def dbc(self, offset=OFFSET, carrier=TARGET):
        """10 log10 L(offset), moved to the carrier by 20 log10 of the frequency ratio."""
        return 10 * math.log10(self.density(offset)) + 20 * math.log10(carrier / self.frequency)

    @property
    def corner(self):
        """Offset where the 1/f^3 part meets the 1/f^2 part."""
        return self.offset * sum(self.flicker.values()) / sum(self.white.values())

    def shares(self):
        total = self.density(self.offset)
        names = set(self.white) | set(self.flicker)
        return {name: (self.white.get(name, 0.0) + self.flicker.get(name, 0.0)) / total for name in names}


def signed_mean(sensitivities, matrices):
    """Mean over the cycle of a single generator's effective sensitivity, with its sign."""
    diagonal = np.einsum("mii->mi", matrices).mean(axis=0)
    if np.all(diagonal <= 0):
        return 0.0
    reference = int(np.argmax(diagonal))
    return float(np.mean([sensitivities[m] @ rank_one(matrices[m], reference) for m in range(len(matrices))]))


def combine(sensitivities, matrices, frequency, offset=OFFSET):
    """Phase noise from node sensitivities and each generator's noise correlation at evenly spread phases.

    sensitivities: (phases, 3) in rad/C. matrices: {(device, generator): {"carrier": (phases, 3, 3),
    "offset": (phases, 3, 3)}} in A^2/Hz, one-sided, at the carrier and at the offset. Noise near the carrier's
    harmonics reaches the phase through the rms of the effective sensitivity, noise near dc through its mean.
    We take the harmonics from the carrier's correlation and the dc term from the offset's, so a generator
    that only reaches the tank at low frequency (the bias through the tail mirror) counts there alone."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    omega = 2 * np.pi * offset
    white, flicker = {}, {}
    for key, parts in matrices.items():
        device, generator = key if isinstance(key, tuple) else (key, "")
        carrier = np.einsum("mi,mij,mj->m", sensitivities, parts["carrier"], sensitivities).mean()
        harmonics = max(carrier - signed_mean(sensitivities, parts["carrier"]) ** 2, 0.0)
        level = (harmonics + signed_mean(sensitivities, parts["offset"]) ** 2) / (2 * omega ** 2)
        kind = flicker if is_flicker(generator) else white
        kind[device] = kind.get(device, 0.0) + level
    return Noise(frequency, white, flicker, offset)


def noise_matrices(folder, count):
    """{(device, generator): {"carrier": (count, 3, 3), "offset": (count, 3, 3)}} from the .noise raw files."""
    result = {}
    for index in range(count):
        powers = {output: generators(folder / f"pn_noise{index}_{output}.raw") for output in OUTPUTS}
        for key in set().union(*powers.values()):
            entry = result.setdefault(key, {"carrier": np.zeros((count, 3, 3)), "offset": np.zeros((count, 3, 3))})
            for part, point in (("carrier", 1), ("offset", 0)):
                values = {output: powers[output].get(key, np.zeros(2))[point] for output in OUTPUTS}
                entry[part][index] = correlation(values)
    return result


# Whole measurement

@dataclass
class Result:
    band: int
    vtune: float
    frequency: float
    core_current: float
    noise: Noise
    sensitivity: Sensitivity
    kvco: float

    @property
    def pn_1mhz_dbc(self):
        return self.noise.dbc(OFFSET)

    def record(self):
        """What the budget and the plot need again, for a JSON file."""
        return {"band": self.band, "vtune": self.vtune, "frequency_hz": self.frequency,
                "core_current_a": self.core_current, "kvco_hz_per_v": self.kvco, "offset_hz": self.noise.offset,
                "white": self.noise.white, "flicker": self.noise.flicker,
                "tank_series": self.sensitivity.tank.coefficients.tolist(),
                "tail_series": self.sensitivity.tail.coefficients.tolist(),
                "taus_s": list(self.sensitivity.taus)}


def load_noise(record):
    """Noise from a result's record, for the budget."""
    try:
        return Noise(float(record["frequency_hz"]), {k: float(v) for k, v in record["white"].items()},
                     {k: float(v) for k, v in record["flicker"].items()}, float(record["offset_hz"]))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ValueError(f"not a VCO noise record ({error})") from None


def run_all(corner, decks, pool=None):
    """The decks side by side, on two processes of their own or queued on a caller's pool."""
    if pool is None:
        return ngspice_many(corner, decks, workers=min(2, WORKERS))
    futures = {name: pool.submit(ngspice, corner, name, deck) for name, deck in decks.items()}
    return {name: future.result() for name, future in futures.items()}


def confirm(corner, band, vtune):
    """(frequency at vtune, Kvco there) from two short runs either side of it."""
    decks = {}
    for name, value in (("pn_confirm_low", vtune - SLOPE_STEP), ("pn_confirm_high", vtune + SLOPE_STEP)):
        decks[name] = oscillator(corner.vdd, band, value) + start(corner.vdd) + (
            f".control\nset filetype=binary\ntran 5p 16n 0 5p\nwrite {name}.raw v(outp) v(outn)\n.endc")
    ngspice_many(corner, decks, workers=min(2, WORKERS))
    found = []
    for name in decks:
        data = rawfile.read(corner.folder / f"{name}.raw")
        found.append(frequency(data["time"], data["v(outp)"] - data["v(outn)"], 8e-9))
    return (found[0] + found[1]) / 2, (found[1] - found[0]) / (2 * SLOPE_STEP)


def core_current(data, cycles=20):
    edges, rising = crossings(data["time"], data["v(outp)"] - data["v(outn)"])
    rises = edges[rising]
    if len(rises) < cycles + 1:
        raise SimulationError("too few cycles for the core current")
    window = (data["time"] >= rises[-cycles - 1]) & (data["time"] <= rises[-1])
    time = data["time"][window]
    current = data["i(vmvco)"][window] - data["i(vmib)"][window]
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


def measure(corner, band=None, vtune=None, carrier=None, kvco=None, pool=None):
    """Phase noise and core current of bq_vco at a corner, near 3.6 GHz unless band and vtune are given. A caller
    that has the VCO's curve gives its frequency (carrier) and Kvco at vtune, and the confirm runs are left out. pool
    queues the runs on the caller's worker processes."""
    if band is None or vtune is None:
        band, vtune = choose(scan(corner), corner.vdd)
    if carrier is None or kvco is None:
        carrier, kvco = confirm(corner, band, vtune)
    if not kvco < 0:
        raise SimulationError(f"Kvco came out at {kvco / 1e6:.1f} MHz/V, where the varactor makes it negative")

    plan = schedule(1 / carrier)
    run_all(corner, kick_decks(corner.vdd, band, vtune, plan), pool)
    plus = rawfile.read(corner.folder / "pn_plus.raw")
    minus = rawfile.read(corner.folder / "pn_minus.raw")
    isf = sensitivity(plus, minus, plan)
    running = frequency(plus["time"], plus["v(outp)"] - plus["v(outn)"], plan.tail[-1])
    current = core_current(plus)

    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    points = cycle_points(plus, phases)
    run_all(corner, noise_decks(corner.vdd, band, vtune, points, running), pool)
    matrices = noise_matrices(corner.folder, PHASES)
    noise = combine(np.array([isf.nodes(theta) for theta in phases]).reshape(PHASES, 3), matrices, running)
    return Result(band, vtune, running, current, noise, isf, kvco)
