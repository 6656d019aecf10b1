"""Impulse-sensitivity check"""

import argparse
import concurrent.futures
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from nikel import jitter, loop, measure, ringsweep, spice
from nikel.jitter import JitterError

NOTE = "schematic, the ring alone"
BAND = 6
SWEEP_VCTRL = (0.33, 0.345, 0.36)
FREQUENCY_TOLERANCE = 0.01

# Injected noise
# The ring's own white density at the node is scaled up so that the accumulated jitter stands well
# above the integration's own. At 100 times the held source still moves under 1 fC rms through a
# stage's 50 ps transition, a fifth of the estimate's own 5 fC kicks, so the ring stays linear.
SCALE = 100.0
SAMPLE_S = 20e-12
SEEDS = (1, 2, 3)
NOISE_SOURCE = "inoise"

# Noise runs
# The noise runs from the kicked start, because trrandom in ngspice 45 draws no new samples after a
# delay. Edges are taken once the regulator and the limiter's bypassed gate line have settled, which
# takes about 30 ns.
FIRST_EDGE_NS = 40.0
STOP_NS = 140.0
STEP_PS = jitter.KICK_STEP_PS
PARALLEL_RUNS = 2

# Growth fit
# The fit starts where the kicks' own fit starts, after the ring's amplitude has settled.
FIRST_LAG = jitter.SETTLE_PERIODS + 1
MAX_LAG = 150
BAND_LAG = 16
FLOOR_DEGREE = 4
FLOOR_MARGIN_DB = 15.0
AGREEMENT_DB = 2.0


# Noise source

def sample_sigma(density, sample_s=SAMPLE_S):
    """Rms of the held samples (A) that give a one-sided density (A^2/Hz) at low frequency.

    Independent Gaussian samples of rms sigma, each held for sample_s, have the one-sided density
    2 sigma^2 sample_s sinc^2(f sample_s), with sinc(x) = sin(pi x) / (pi x).
    """
    if not (math.isfinite(density) and density > 0 and math.isfinite(sample_s) and sample_s > 0):
        raise JitterError(f"density {density!r} A^2/Hz and sample time {sample_s!r} s must be positive")
    return math.sqrt(density / (2 * sample_s))


def held_density(sigma, sample_s, freq):
    """One-sided density (A^2/Hz) of held Gaussian samples of rms sigma."""
    return 2 * sigma ** 2 * sample_s * np.sinc(np.asarray(freq, dtype=float) * sample_s) ** 2


def hold_loss_db(sensitivity, ring_hz, sample_s=SAMPLE_S):
    """Loss of the phase variance rate (dB) from the hold's roll-off at the harmonics of the sensitivity.

    The sensitivity's harmonic n folds in the source's density at n times the ring frequency.
    """
    spectrum = np.abs(np.fft.rfft(np.asarray(sensitivity, dtype=float))) ** 2
    spectrum[1:] *= 2
    if spectrum.size and np.asarray(sensitivity).size % 2 == 0:
        spectrum[-1] /= 2
    harmonics = np.arange(spectrum.size)
    weight = np.sinc(harmonics * ring_hz * sample_s) ** 2
    return float(10 * math.log10(np.sum(spectrum * weight) / np.sum(spectrum)))


def source_line(node, sigma, seed_free=False, sample_s=SAMPLE_S):
    amplitude = 0.0 if seed_free else sigma
    return f"{NOISE_SOURCE} 0 {node} trrandom(2 {sample_s:.6e} 0 {amplitude:.6e} 0)"


def same_seed_check(waveforms):
    """Check that a repeated seed gives the same waveform and another seed a different one.

    waveforms holds three arrays: a seed, the same seed again, and another seed.
    """
    first, again, other = (np.asarray(wave, dtype=float) for wave in waveforms)
    if first.size < 10 or first.shape != again.shape or first.shape != other.shape:
        raise JitterError("seed check needs three waveforms of the same length, 10 samples or more")
    if not np.all(np.isfinite(first)) or np.all(first == 0):
        raise JitterError("seed check waveform is empty or not finite")
    if not np.array_equal(first, again):
        raise JitterError("the same seed gave two different noise waveforms")
    if np.array_equal(first, other):
        raise JitterError("two different seeds gave the same noise waveform")


# Edge measures

def _edge_times(edges, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise JitterError(f"{label} needs 3 edges or more in one dimension")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise JitterError(f"{label} edge times are not finite and increasing")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.2):
        raise JitterError(f"{label} edge spacing varies by more than 20 %, so an edge is missing or doubled")
    return edges, period


def edge_offsets(edges, reference):
    """Each edge less the reference run at the same phase, from the first edge of edges on.

    The reference is the noiseless run, so the regulator's slow settling, which both runs share,
    drops out. The noise moves the start by part of a cycle, so the reference is read between its
    edges at the first edge's fractional count, which keeps the settling out of the offsets.
    """
    edges, _ = _edge_times(edges, "noisy run")
    reference, period = _edge_times(reference, "reference run")
    if not reference[0] <= edges[0] < reference[-1]:
        raise JitterError("the noisy run starts outside the reference run")
    shift = float(np.interp(edges[0], reference, np.arange(reference.size)))
    count = min(edges.size, int(math.floor(reference.size - 1 - shift)) + 1)
    if count < 3:
        raise JitterError("the noisy run and the reference share fewer than 3 edges")
    offsets = edges[:count] - np.interp(shift + np.arange(count), np.arange(reference.size), reference)
    if np.any(np.abs(offsets) > period / 4):
        raise JitterError(f"an edge moved by {np.max(np.abs(offsets)) * 1e12:.1f} ps against the reference, "
                          "more than a quarter period, so the runs do not pair edge by edge")
    return offsets


def lag_variance(runs, lags):
    """Mean square of x[k + m] - x[k] over every k of every run, for every lag m."""
    runs = [np.asarray(run, dtype=float) for run in runs]
    lags = np.asarray(lags, dtype=int)
    if not runs or lags.ndim != 1 or lags.size < 2 or np.any(lags < 1) or np.any(np.diff(lags) <= 0):
        raise JitterError("lag variance needs one run or more and two increasing lags of 1 or more")
    for run in runs:
        if run.ndim != 1 or not np.all(np.isfinite(run)):
            raise JitterError("edge offsets must be one-dimensional and finite")
        if run.size < 2 * lags[-1]:
            raise JitterError(f"a run of {run.size} edges is shorter than twice the largest lag {lags[-1]}")
    values = []
    for lag in lags:
        squares = np.concatenate([(run[lag:] - run[:-lag]) ** 2 for run in runs])
        values.append(float(np.mean(squares)))
    return np.array(values)


def walk_covariance(sizes, lags):
    """Covariance of lag_variance's estimates for a random walk of unit step variance.

    sizes holds the length of each run. Two squared increments of a Gaussian walk have covariance
    2 c^2, with c the number of steps that they share.
    """
    lags = np.asarray(lags, dtype=int)
    sizes = [int(size) for size in sizes]
    matrix = np.zeros((lags.size, lags.size))
    for i, first in enumerate(lags):
        for j in range(i, lags.size):
            second = lags[j]
            shift = np.arange(-second + 1, first)
            shared = (np.minimum(first, shift + second) - np.maximum(0, shift)).astype(float)
            total = 0.0
            for size in sizes:
                low = np.maximum(0, -shift)
                high = np.minimum(size - first - 1, size - second - 1 - shift)
                total += 2 * np.sum(np.clip(high - low + 1, 0, None) * shared ** 2)
            terms = sum(size - first for size in sizes) * sum(size - second for size in sizes)
            matrix[i, j] = matrix[j, i] = total / terms
    return matrix


def fit_growth(lags, variances, sizes):
    """Growth of the lag variance per lag, its offset and the growth's standard error.

    The fit is weighted by the covariance that a random walk gives the estimates at every lag, so
    the short lags, which are known best, carry the fit and the long ones still count.
    """
    lags = np.asarray(lags, dtype=float)
    variances = np.asarray(variances, dtype=float)
    if lags.shape != variances.shape or lags.size < 3 or not np.all(np.isfinite(variances)):
        raise JitterError("fit needs three finite variances or more, one a lag")
    factor = np.linalg.cholesky(walk_covariance(sizes, lags))
    design = np.linalg.solve(factor, np.column_stack((np.ones_like(lags), lags)))
    target = np.linalg.solve(factor, variances)
    (offset, growth), *_ = np.linalg.lstsq(design, target, rcond=None)
    spread = np.linalg.inv(design.T @ design)
    return float(growth), float(offset), float(abs(growth) * math.sqrt(spread[1, 1]))


def floor_residuals(edges, degree=FLOOR_DEGREE):
    """Edges of the noiseless run less a polynomial in edge count, which takes out its slow settling."""
    edges, _ = _edge_times(edges, "noiseless run")
    count = np.linspace(-1, 1, edges.size)
    return edges - np.polyval(np.polyfit(count, edges, degree), count)


def rising_edges(data, level, start_ns=FIRST_EDGE_NS):
    edges = measure.crossings(data["time"], data["ring"], level, "rise")
    return edges[edges > start_ns * 1e-9]


def measure_growth(floor_data, seeded_data, max_lag=MAX_LAG, first_lag=FIRST_LAG):
    """Growth of the accumulated jitter of the seeded runs against the noiseless one, and its floor.

    Slopes are in s^2/s. The noiseless run's edges start a nanosecond early, so that they bracket
    the first edge of every seeded run.
    """
    inside = floor_data["time"] > FIRST_EDGE_NS * 1e-9
    level = 0.5 * (floor_data["ring"][inside].max() + floor_data["ring"][inside].min())
    reference = rising_edges(floor_data, level, FIRST_EDGE_NS - 1)
    offsets = [edge_offsets(rising_edges(data, level), reference) for data in seeded_data]
    floor_edges = rising_edges(floor_data, level)
    period = float(np.mean(np.diff(floor_edges)))
    lags = np.arange(1, max_lag + 1)
    fitted = lags >= first_lag
    sizes = [run.size for run in offsets]

    # Fit the seeded runs
    variances = lag_variance(offsets, lags)
    growth, offset, error = fit_growth(lags[fitted], variances[fitted], sizes)
    each = [fit_growth(lags[fitted], lag_variance([run], lags)[fitted], [run.size])[0] / period
            for run in offsets]
    late = lags >= BAND_LAG
    late_growth, _, late_error = fit_growth(lags[late], variances[late], sizes)

    # Fit the noiseless run
    residuals = floor_residuals(floor_edges)
    floor_variances = lag_variance([residuals], lags)
    floor_growth = fit_growth(lags[fitted], floor_variances[fitted], [residuals.size])[0] / period
    return {"measured": growth / period, "measured_error": error / period, "offset_s2": offset, "each": each,
            "late": late_growth / period, "late_error": late_error / period, "floor": floor_growth,
            "lags": lags, "period": period, "variances": variances, "floor_variances": floor_variances,
            "edges": sizes, "level": level}


# Prediction

def predicted_growth(freq, sensitivity, density, white_index, ring_hz):
    """Timing variance per second (s^2/s) from a white current of one-sided density on one node.

    A current i moves the phase at h(phi) i, so a white current of one-sided density S lets the phase
    variance grow at D = (S / 2) mean(h^2) per second. That random walk has the one-sided phase density
    D / (2 pi^2 f^2), so D is read back from the estimate's own ring_phase_density with one node.
    """
    freq = np.asarray(freq, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    spectra = np.full((sensitivity.size, freq.size), float(density))
    phase = jitter.ring_phase_density(freq, sensitivity, spectra, white_index, stages=1)
    rate = 2 * math.pi ** 2 * freq[white_index] ** 2 * phase[white_index]
    return rate / (2 * math.pi * ring_hz) ** 2


def difference_db(measured, predicted):
    if not (measured > 0 and predicted > 0):
        raise JitterError(f"slopes {measured!r} and {predicted!r} must be positive")
    return 10 * math.log10(measured / predicted)


# Runs

def operating_vctrl(setup, folder, band=BAND, target_hz=loop.TARGET_HZ):
    """Control voltage for the target in a band, from one stepped ring run over three levels."""
    freqs = ringsweep.sweep(setup, [(band, vctrl) for vctrl in SWEEP_VCTRL], folder)
    for vctrl, freq in zip(SWEEP_VCTRL, freqs):
        print(f"band {band}: {freq / 1e9:.4f} GHz at vctrl {vctrl:.3f} V", flush=True)
    if not min(freqs) <= target_hz <= max(freqs):
        raise JitterError(f"band {band} does not reach {target_hz / 1e9} GHz between vctrl "
                          f"{SWEEP_VCTRL[0]} and {SWEEP_VCTRL[-1]} V")
    roots = np.roots(np.polyfit(SWEEP_VCTRL, np.array(freqs) - target_hz, 2))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12
             and SWEEP_VCTRL[0] <= root.real <= SWEEP_VCTRL[-1]]
    if len(roots) != 1:
        raise JitterError(f"no single control voltage for {target_hz / 1e9} GHz in band {band}")
    return float(roots[0])


def noise_deck(setup, circuit, voltages, sigma, seed):
    seed_free = seed is None
    body = "\n".join([
        *circuit,
        source_line("ring", sigma, seed_free),
        *loop.ic_lines(voltages, {"ring": 0}),
        loop.RUN_SHUNT,
        ".control",
        "set numdgt=15",
        *([] if seed_free else [f"setseed {seed}"]),
        f"tran 0.5p {STOP_NS}n 0 {STEP_PS}p uic",
        "set wr_singlescale",
        "wrdata ring.txt v(ring)",
        "quit",
        ".endc",
    ])
    name = "noiseless" if seed_free else f"seed {seed}"
    return setup.deck(f"ring with white noise on its node, {name}", body)


def read_ring(path, stop_ns=STOP_NS):
    """Time and ring node waveform of a noise run, checked to reach its stop time."""
    data = measure.read_wrdata(path, ["ring"])
    if data["time"].size < 100 or data["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise JitterError(f"{path} ends at {data['time'][-1] * 1e9:.3f} ns after {data['time'].size} points, "
                          f"not at {stop_ns:g} ns")
    return data


def noise_run(setup, circuit, voltages, sigma, seed, folder):
    name = "noiseless run" if seed is None else f"seed {seed}"
    print(f"noise run: {name}, {STOP_NS:g} ns", flush=True)
    spice.run(noise_deck(setup, circuit, voltages, sigma, seed), folder, timeout=3600)
    data = read_ring(folder / "ring.txt")
    print(f"noise run: {name} done", flush=True)
    return data


def seed_run(sigma, seed, folder, samples=200):
    """Waveform of the noise source alone into a resistor over its first samples."""
    body = "\n".join([
        source_line("probe", sigma),
        "rprobe probe 0 1k",
        ".control",
        "set numdgt=15",
        f"setseed {seed}",
        f"tran {SAMPLE_S / 4:.4e} {samples * SAMPLE_S:.4e}",
        "set wr_singlescale",
        "wrdata probe.txt v(probe)",
        "quit",
        ".endc",
    ])
    spice.run(f"noise source seed {seed}\n{body}\n.end\n", folder, timeout=120, init="set num_threads=1\n")
    return measure.read_wrdata(folder / "probe.txt", ["probe"])["probe"]


def commit_name():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=loop.ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return result.stdout.strip()


def check(corner, folder, vctrl=None):
    """Run the check and return its figures."""
    started = time.time()
    cpu_start = spice.child_cpu_minutes()
    setup = loop.Setup(corner)
    folder.mkdir(parents=True, exist_ok=True)
    f_out = loop.TARGET_HZ
    print(f"impulse-sensitivity check at {setup.name} ({NOTE}), band {BAND}", flush=True)

    # Check the source's seeding
    probe_sigma = 1e-3
    waves = [seed_run(probe_sigma, seed, folder / f"seed_probe_{index}")
             for index, seed in enumerate((SEEDS[0], SEEDS[0], SEEDS[1]))]
    same_seed_check(waves)
    print(f"trrandom: seed {SEEDS[0]} repeats exactly and seed {SEEDS[1]} differs", flush=True)

    # Find the control voltage
    if vctrl is None:
        vctrl = operating_vctrl(setup, folder / "sweep")
    print(f"vctrl {vctrl:.4f} V", flush=True)
    circuit = jitter.kick_circuit(setup.vdd, BAND, vctrl)
    voltages = loop.initial_state(setup, circuit, vctrl, folder / "op")

    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        # Start the noiseless run beside the kicks
        floor_job = pool.submit(noise_run, setup, circuit, voltages, 0.0, None, folder / "noiseless")

        # Kick the ring node
        data, kicks, nets, phases, sensitivity, kick_hz = jitter.ring_sensitivity(
            setup, BAND, vctrl, folder / "kicks", f_out)
        print(f"kicked ring at {kick_hz / 1e9:.4f} GHz; phase step per charge: rms "
              f"{np.sqrt(np.mean(sensitivity ** 2)) / 1e15:.4f}, mean {np.mean(sensitivity) / 1e15:.4f} rad/fC "
              f"over {kicks.size} kicks", flush=True)
        if abs(kick_hz / f_out - 1) > FREQUENCY_TOLERANCE:
            raise JitterError(f"ring runs at {kick_hz / 1e9:.4f} GHz, not within {FREQUENCY_TOLERANCE:.0%} "
                              f"of {f_out / 1e9} GHz")

        # Freeze the ring over one cycle
        points = jitter.bias_points(data, nets, kicks[0] - (jitter.KICK_SPACING - jitter.SETTLE_PERIODS) / f_out)
        freq, spectra, _ = jitter.ring_noise_run(setup, BAND, nets, points, folder / "ring")
        white_index = int(np.argmin(np.abs(freq - f_out)))
        at_points = jitter.sensitivity_at(phases, sensitivity, 2 * math.pi * np.arange(len(points)) / len(points))
        native = float(np.mean(spectra[:, white_index]))
        density = SCALE * native
        sigma = sample_sigma(density)
        print(f"ring node white noise {native:.4g} A^2/Hz at {freq[white_index] / 1e9:.2f} GHz, cycle "
              f"average; injected {density:.4g} A^2/Hz ({SCALE:g} times), trrandom rms {sigma * 1e6:.3f} uA "
              f"held {SAMPLE_S * 1e12:g} ps", flush=True)

        # Run the seeds
        jobs = [pool.submit(noise_run, setup, circuit, voltages, sigma, seed, folder / f"seed_{seed}")
                for seed in SEEDS]
        floor_data = floor_job.result()
        seeded_data = [job.result() for job in jobs]

    # Measure the growth and the floor
    growth = measure_growth(floor_data, seeded_data)
    ring_hz = 1 / growth["period"]

    # Predict from the sensitivity
    predicted = predicted_growth(freq, at_points, density, white_index, ring_hz)
    raw = (density / 2) * np.mean(sensitivity ** 2) / (2 * math.pi * ring_hz) ** 2
    gap = difference_db(growth["measured"], predicted)
    loss = hold_loss_db(at_points, ring_hz)

    cpu_min = spice.child_cpu_minutes() - cpu_start
    result = {
        **growth, "corner": setup.name, "vctrl": vctrl, "ring_hz": ring_hz, "native": native,
        "density": density, "sigma": sigma, "predicted": predicted, "raw_predicted": raw, "difference_db": gap,
        "hold_loss_db": loss, "cpu_min": cpu_min, "wall_s": time.time() - started,
    }
    report(result)
    return result


def report(result):
    floor_db = 10 * math.log10(result["measured"] / result["floor"]) if result["floor"] > 0 else math.inf
    print(f"ring at {result['ring_hz'] / 1e9:.4f} GHz over {min(result['edges'])} to {max(result['edges'])} "
          f"edges a run, {len(result['each'])} seeds", flush=True)
    print("measured slope per seed: " + ", ".join(f"{value:.4g}" for value in result["each"]) + " s^2/s",
          flush=True)
    print(f"measured slope over lags of {FIRST_LAG} to {MAX_LAG} cycles {result['measured']:.4g} s^2/s (standard "
          f"error {result['measured_error']:.2g}), "
          f"offset {result['offset_s2'] * 1e24:.3g} ps^2", flush=True)
    print(f"slope over lags of {BAND_LAG} to {MAX_LAG} cycles {result['late']:.4g} s^2/s (standard error "
          f"{result['late_error']:.2g}), {difference_db(result['late'], result['predicted']):+.2f} dB", flush=True)
    print(f"predicted slope {result['predicted']:.4g} s^2/s from the estimate's 12-point sensitivity "
          f"({result['raw_predicted']:.4g} from the raw kicks)", flush=True)
    print(f"hold roll-off over the sensitivity's harmonics {result['hold_loss_db']:.3f} dB", flush=True)
    print(f"numerical floor {result['floor']:.3g} s^2/s, {floor_db:.1f} dB below the measured slope",
          flush=True)
    print(f"measured against predicted {result['difference_db']:+.2f} dB (limit +-{AGREEMENT_DB:g} dB)",
          flush=True)
    print(f"isf check took {result['wall_s']:.0f} s, {result['cpu_min']:.2f} CPU minutes", flush=True)


def verdict(result):
    """Failures of the check, empty when it passes."""
    failures = []
    if abs(result["difference_db"]) > AGREEMENT_DB:
        failures.append(f"measured slope is {result['difference_db']:+.2f} dB from the prediction")
    if result["floor"] > 0 and 10 * math.log10(result["measured"] / result["floor"]) < FLOOR_MARGIN_DB:
        failures.append(f"numerical floor is less than {FLOOR_MARGIN_DB:g} dB below the measured slope")
    return failures


def plot(result, path, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    delay_ns = result["lags"] * result["period"] * 1e9
    delay_s = result["lags"] * result["period"]
    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    axes.plot(delay_ns, result["variances"] * 1e24, ".", color="tab:blue", markersize=3,
              label=f"measured, {len(result['each'])} seeds")
    axes.plot(delay_ns, result["offset_s2"] * 1e24 + result["measured"] * delay_s * 1e24, color="tab:blue",
              linewidth=1, label=f"fit, {result['measured']:.3g} s²/s")
    axes.plot(delay_ns, result["offset_s2"] * 1e24 + result["predicted"] * delay_s * 1e24, "--",
              color="black", linewidth=1.5,
              label=f"prediction from the kicks, {result['predicted']:.3g} s²/s "
                    f"({result['difference_db']:+.2f} dB)")
    axes.plot(delay_ns, result["floor_variances"] * 1e24, ".", color="tab:gray", markersize=3,
              label="noiseless run (numerical floor)")
    axes.set_xlabel("delay m·T (ns)")
    axes.set_ylabel("variance of t(k+m) − t(k) − m·T (ps²)")
    axes.set_xlim(0, delay_ns[-1])
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title(f"{run}: {result['corner']}, band {BAND}, vctrl {result['vctrl']:.4f} V, "
                   f"{result['ring_hz'] / 1e9:.3f} GHz\nwhite noise of {result['density']:.3g} A²/Hz on the "
                   f"ring node ({SCALE:g} times its own), {NOTE}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def write_table(result, path):
    header = (f"{result['corner']} band {BAND} vctrl {result['vctrl']:.6f} ring_hz {result['ring_hz']:.6e} "
              f"density {result['density']:.6e} measured {result['measured']:.6e} predicted "
              f"{result['predicted']:.6e} difference_db {result['difference_db']:.4f} floor {result['floor']:.6e}\n"
              "lag delay_s variance_s2 floor_variance_s2")
    np.savetxt(path, np.column_stack((result["lags"], result["lags"] * result["period"], result["variances"],
                                      result["floor_variances"])), header=header, fmt="%.8e")


def main():
    parser = argparse.ArgumentParser(description=f"Transient check of the jitter estimate's impulse sensitivity "
                                                 f"({NOTE}).")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vctrl", type=float, help="skip the ring run that finds 3.2 GHz in band 6")
    parser.add_argument("--folder", help="run folder (default build/isf_check/CORNER)")
    parser.add_argument("--plot", help="PNG of variance against delay")
    parser.add_argument("--run", default="make isf-check", help="the command named in the plot's title")
    args = parser.parse_args()
    corner = spice.corner(args.corner)["name"]
    folder = Path(args.folder) if args.folder else loop.ROOT / "build" / "isf_check" / corner
    result = check(args.corner, folder, args.vctrl)
    write_table(result, folder / "isf_check.txt")
    if args.plot:
        plot(result, args.plot, f"{args.run} at {commit_name()}")
    failures = verdict(result)
    for failure in failures:
        print(f"FAIL: {failure}", flush=True)
    print("isf check " + ("fails" if failures else "passes"), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
