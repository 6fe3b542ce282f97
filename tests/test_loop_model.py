"""Ideal loop model tests"""
import numpy as np
import pytest

from huitrim import loop_model

DENSITY_TOLERANCE = 0.005

# Linear-model SQNR of NTF (1 - z^-1)^2 with a unit quantizer step of 2 and a 0.5 tone:
# 10 log10((0.5^2 / 2) / ((4 / 12) pi^4 / (5 OSR^5))) at OSR 160
LINEAR_SQNR_DB = 93.05
MODEL_SQNR_DB = 88.8


@pytest.mark.parametrize("u, ideal", [(-0.16, 0.3), (0.0, 0.5), (0.16, 0.7)])
def test_dc_density(u, ideal):
    density = loop_model.dc_density(u)
    print(f"u {u} V: density {density:.5f}, ideal {ideal}")
    assert abs(density - ideal) <= DENSITY_TOLERANCE

    # Check the charge balance of the first integrator over the window:
    # density = ideal - (x1 end - x1 start) / (2 a1 V N)
    skip, count = loop_model.SETTLE_CYCLES, loop_model.COUNT_CYCLES
    x1, _, _ = loop_model.run(np.full(skip + count + 1, u))
    drift = x1[skip + count] - x1[skip]
    balance = ideal - drift / (2 * loop_model.A1 * loop_model.VREF * count)
    assert density == pytest.approx(balance, abs=1e-9)


def test_linear_sqnr_by_hand():
    osr = loop_model.OSR
    noise = (4 / 12) * np.pi ** 4 / (5 * osr ** 5)
    assert 10 * np.log10(0.125 / noise) == pytest.approx(LINEAR_SQNR_DB, abs=0.05)


def test_tone_sqnr():
    _, _, v = loop_model.run(loop_model.tone())
    sqnr = loop_model.sqnr_db(v, loop_model.tone_bin())
    print(f"tone SQNR {sqnr:.2f} dB")
    assert sqnr == pytest.approx(MODEL_SQNR_DB, abs=1.0)
    assert sqnr < LINEAR_SQNR_DB


def test_sqnr_known_noise():
    points = loop_model.FFT_POINTS
    signal_bin = loop_model.tone_bin()
    rng = np.random.default_rng(7)
    sigma = 1e-3
    amplitude = 0.5
    n = np.arange(points)
    signal = amplitude * np.sin(2 * np.pi * signal_bin * n / points)

    # Count the noise bins that the routine keeps: band less DC and the tone
    band = points // (2 * loop_model.OSR)
    noise_bins = band - 2 - 5
    expected = 10 * np.log10(points * (amplitude ** 2 / 4) / (sigma ** 2 * noise_bins))
    noise = sigma * rng.standard_normal(points)
    sqnr = loop_model.sqnr_db(signal + noise, signal_bin)
    print(f"synthetic SQNR {sqnr:.2f} dB, expected {expected:.2f} dB")
    assert sqnr == pytest.approx(expected, abs=1.0)

    halved = loop_model.sqnr_db(signal / 2 + noise, signal_bin)
    assert halved == pytest.approx(sqnr - 6.02, abs=0.05)


def test_swings_match_plan():
    x1, x2, _ = loop_model.run(loop_model.tone())
    print(f"x1 {np.max(np.abs(x1)) / 2:.4f} V, x2 {np.max(np.abs(x2)) / 2:.4f} V a side")
    assert np.max(np.abs(x1)) / 2 < 0.085
    assert np.max(np.abs(x2)) / 2 < 0.11


def test_doubled_a2_is_caught():
    _, x2, v = loop_model.run(loop_model.tone(), a2=2 * loop_model.A2)
    sqnr = loop_model.sqnr_db(v, loop_model.tone_bin())
    print(f"a2 doubled: SQNR {sqnr:.2f} dB, x2 {np.max(np.abs(x2)) / 2:.4f} V a side")
    assert abs(sqnr - MODEL_SQNR_DB) > 1.0
    assert np.max(np.abs(x2)) / 2 > 0.11


def test_doubled_a1_is_caught():
    density = loop_model.dc_density(-0.16, a1=2 * loop_model.A1)
    print(f"a1 doubled: density {density:.5f}")
    assert abs(density - 0.3) > DENSITY_TOLERANCE


def test_short_window_fails():
    with pytest.raises(ValueError):
        loop_model.ones_density(np.ones(100), skip=32, count=256)
