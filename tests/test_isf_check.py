"""Impulse-sensitivity check tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nikel import isf_check  # noqa: E402
from nikel.jitter import JitterError  # noqa: E402
from nikel.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 312.5e-12
LAGS = np.arange(1, 101)


def walk_edges(step_s, runs=4, count=1200, seed=7):
    """Edges of runs whose timing walks by step_s rms a cycle, and the noiseless reference.

    Both carry the same slow settling of the period, as the ring's runs do after their start.
    """
    rng = np.random.default_rng(seed)
    index = np.arange(count + 40)
    reference = index * PERIOD + 2e-12 * (1 - np.exp(-index / 60.0)) * 60
    noisy = [reference[5:5 + count] + np.cumsum(rng.normal(0, step_s, count)) for _ in range(runs)]
    return noisy, reference


def measured_rate(noisy, reference):
    offsets = [isf_check.edge_offsets(edges, reference) for edges in noisy]
    variances = isf_check.lag_variance(offsets, LAGS)
    growth, _, error = isf_check.fit_growth(LAGS, variances, [run.size for run in offsets])
    return growth / PERIOD, error / PERIOD


# Accumulated jitter

def test_random_walk_rate_is_recovered():
    step = 200e-15
    noisy, reference = walk_edges(step)
    rate, error = measured_rate(noisy, reference)
    expected = step ** 2 / PERIOD
    assert rate == pytest.approx(expected, rel=0.08)
    assert error == pytest.approx(0.04 * expected, rel=0.5)


def test_doubled_variance_is_told_apart():
    noisy, reference = walk_edges(200e-15)
    doubled, _ = walk_edges(200e-15 * math.sqrt(2))
    rate, _ = measured_rate(noisy, reference)
    rate_doubled, _ = measured_rate(doubled, reference)
    assert isf_check.difference_db(rate_doubled, rate) == pytest.approx(3.0, abs=0.6)
    assert abs(isf_check.difference_db(rate, 2 * rate)) > isf_check.AGREEMENT_DB


def test_edge_noise_goes_into_the_offset():
    rng = np.random.default_rng(3)
    noisy, reference = walk_edges(200e-15)
    blurred = [edges + rng.normal(0, 150e-15, edges.size) for edges in noisy]
    rate, _ = measured_rate(blurred, reference)
    assert rate == pytest.approx((200e-15) ** 2 / PERIOD, rel=0.12)


def test_offsets_follow_a_start_between_edges():
    _, reference = walk_edges(0.0)
    shifted = np.interp(5.37 + np.arange(600), np.arange(reference.size), reference)
    offsets = isf_check.edge_offsets(shifted, reference)
    assert np.max(np.abs(offsets)) < 1e-15


def test_walk_covariance_matches_a_count():
    size, lags = 7, np.array([1, 2, 3])
    brute = np.zeros((3, 3))
    for i, first in enumerate(lags):
        for j, second in enumerate(lags):
            total = 0.0
            for k in range(size - first):
                for m in range(size - second):
                    shared = len(set(range(k, k + first)) & set(range(m, m + second)))
                    total += 2 * shared ** 2
            brute[i, j] = total / ((size - first) * (size - second))
    np.testing.assert_allclose(isf_check.walk_covariance([size], lags), brute, rtol=1e-12)


def test_missing_edge_raises():
    noisy, reference = walk_edges(200e-15)
    with pytest.raises(JitterError):
        isf_check.edge_offsets(np.delete(noisy[0], 300), reference)


def test_runs_that_drift_apart_raise():
    noisy, reference = walk_edges(200e-15)
    with pytest.raises(JitterError):
        isf_check.edge_offsets(noisy[0] + 0.5 * PERIOD * np.linspace(0, 1, noisy[0].size), reference)


@pytest.mark.parametrize("edges", [
    np.array([]),
    np.array([1e-9, 2e-9]),
    np.array([1e-9, np.nan, 2e-9, 3e-9]),
    np.array([3e-9, 2e-9, 1e-9, 0.5e-9]),
])
def test_bad_edges_raise(edges):
    _, reference = walk_edges(0.0)
    with pytest.raises(JitterError):
        isf_check.edge_offsets(edges, reference)


def test_run_shorter_than_the_lags_raises():
    with pytest.raises(JitterError):
        isf_check.lag_variance([np.zeros(150)], LAGS)


def test_floor_residuals_remove_settling():
    index = np.arange(400)
    reference = index * PERIOD + 50e-12 * (1 - np.exp(-index / 400.0))
    residuals = isf_check.floor_residuals(reference)
    assert np.max(np.abs(residuals)) < 20e-15


def ring_waveform(phase, step_s=1e-12):
    return {"time": np.arange(phase.size) * step_s, "ring": 0.25 + 0.22 * np.tanh(3 * np.sin(phase))}


def test_growth_from_ring_waveforms():
    rng = np.random.default_rng(9)
    step, rate = 1e-12, 1e-15
    time_axis = np.arange(300001) * step
    omega = 2 * math.pi / PERIOD
    settling = omega * time_axis + 2 * (1 - np.exp(-time_axis / 100e-9))
    walk = math.sqrt(rate * omega ** 2 * step)
    floor = ring_waveform(settling)
    seeded = [ring_waveform(settling + 0.3 + np.cumsum(rng.normal(0, walk, time_axis.size)))
              for _ in range(4)]
    growth = isf_check.measure_growth(floor, seeded)
    assert growth["measured"] == pytest.approx(rate, rel=0.2)
    assert growth["late"] == pytest.approx(rate, rel=0.5)
    assert growth["floor"] < 1e-2 * rate
    assert growth["period"] == pytest.approx(PERIOD, rel=1e-3)


# Noise source and prediction

def test_held_samples_have_the_intended_density():
    density, sample = 3e-20, 10e-12
    sigma = isf_check.sample_sigma(density, sample)
    rng = np.random.default_rng(5)
    segments = rng.normal(0, sigma, (400, 1024))
    spectrum = 2 * np.abs(np.fft.rfft(segments, axis=1)) ** 2 * sample / segments.shape[1]
    low = np.mean(spectrum[:, 1:40])
    assert low == pytest.approx(density, rel=0.05)
    assert isf_check.held_density(sigma, sample, [0.0])[0] == pytest.approx(density)
    assert isf_check.held_density(sigma, sample, [1 / sample])[0] == pytest.approx(0.0, abs=1e-30)


def test_bad_density_raises():
    with pytest.raises(JitterError):
        isf_check.sample_sigma(-1e-20)
    with pytest.raises(JitterError):
        isf_check.sample_sigma(1e-20, 0.0)


def test_prediction_of_a_flat_sensitivity():
    freq = np.logspace(5, 10, 51)
    ring_hz, density, step = 3.2e9, 2e-20, 4e12
    predicted = isf_check.predicted_growth(freq, np.full(12, step), density, 40, ring_hz)
    assert predicted == pytest.approx(density / 2 * step ** 2 / (2 * math.pi * ring_hz) ** 2, rel=1e-9)


def test_hold_loss_of_the_first_harmonic():
    phase = 2 * math.pi * np.arange(12) / 12
    assert isf_check.hold_loss_db(np.full(12, 3e12), 3.2e9) == pytest.approx(0.0, abs=1e-12)
    loss = isf_check.hold_loss_db(5e12 * np.cos(phase), 3.2e9, 10e-12)
    assert loss == pytest.approx(10 * math.log10(np.sinc(0.032) ** 2), rel=1e-9)


def test_oscillator_with_known_sensitivity_meets_the_prediction():
    """An ideal oscillator driven by held white current through h(phi) grows as the prediction says."""
    rng = np.random.default_rng(11)
    runs, cycles, steps = 4, 900, 32
    dt = PERIOD / steps
    density = 2e-20
    sigma = isf_check.sample_sigma(density, dt)
    omega = 2 * math.pi / PERIOD

    def sensitivity(phase):
        return 1.5e12 + 6e12 * np.cos(phase) + 2e12 * np.sin(2 * phase)

    phase = np.zeros(runs)
    phases = np.empty((cycles * steps + 1, runs))
    phases[0] = phase
    for index in range(1, cycles * steps + 1):
        phase = phase + omega * dt + sensitivity(phase) * rng.normal(0, sigma, runs) * dt
        phases[index] = phase
    time_axis = np.arange(cycles * steps + 1) * dt
    noisy = []
    for run in range(runs):
        turns = phases[:, run] / (2 * math.pi)
        targets = np.arange(2, int(turns[-1]))
        noisy.append(np.interp(targets, turns, time_axis))
    reference = np.arange(cycles + 1) * PERIOD
    rate, _ = measured_rate(noisy, reference)

    points = 2 * math.pi * np.arange(12) / 12
    freq = np.logspace(5, 10, 51)
    predicted = isf_check.predicted_growth(freq, sensitivity(points), density, 40, 1 / PERIOD)
    assert isf_check.difference_db(rate, predicted) == pytest.approx(0.0, abs=0.5)


# Seeds and files

def test_seed_check_passes_and_fails():
    rng = np.random.default_rng(1)
    first, other = rng.normal(size=50), rng.normal(size=50)
    isf_check.same_seed_check([first, first.copy(), other])
    with pytest.raises(JitterError):
        isf_check.same_seed_check([first, other, other])
    with pytest.raises(JitterError):
        isf_check.same_seed_check([first, first.copy(), first.copy()])
    with pytest.raises(JitterError):
        isf_check.same_seed_check([np.zeros(50), np.zeros(50), other])


def test_short_ring_file_raises(tmp_path):
    path = tmp_path / "ring.txt"
    time_axis = np.linspace(0, 20e-9, 400)
    np.savetxt(path, np.column_stack((time_axis, 0.3 + 0.2 * np.sin(2e10 * time_axis))))
    with pytest.raises(JitterError):
        isf_check.read_ring(path)
    assert isf_check.read_ring(path, stop_ns=20.0)["ring"].size == 400


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "missing.txt"])
def test_bad_ring_file_raises(name):
    with pytest.raises(MeasureError):
        isf_check.read_ring(CASES / name)


def test_verdict_catches_a_factor_of_two():
    result = {"difference_db": isf_check.difference_db(2.0, 1.0), "measured": 2.0, "floor": 1e-6}
    assert isf_check.verdict(result)
    result = {"difference_db": isf_check.difference_db(1.1, 1.0), "measured": 1.1, "floor": 1e-6}
    assert not isf_check.verdict(result)
    result = {"difference_db": 0.0, "measured": 1.0, "floor": 0.1}
    assert isf_check.verdict(result)
