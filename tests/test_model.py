"""Known answers of the model's equations."""
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import cupchop_model as model  # noqa: E402
import records  # noqa: E402


@pytest.fixture
def ideal():
    """A corner with every parasitic and cross coupling at zero and G2 with no swing loss."""
    return model.Parameters(
        unit_cap=0.5e-12, cross_in=0.0, cross_fb=0.0, vg_cap=0.0, gm1=100e-6, gain1_db=60.0,
        c_o1=0.0, gm2=1.0, c_g2=0.0, gain2_db=40.0, gain2_swing=1.0, miller=10e-12, trim_step=100e-6,
        noise_g1=10e-9, temp=26.85, vdd=1.2)


def test_unit_counts_give_twenty(ideal):
    assert model.input_cap(ideal) / model.feedback_cap(ideal) == pytest.approx(20.0)


def test_gain_with_a_loop_gain_of_hand(ideal):
    # beta = 0.5/10.5, A1 = 1000, A2 = 100: loop gain 4761.9, so 20 / (1 + 1/4761.9)
    assert model.loop_gain(ideal) == pytest.approx(1e5 / 21, rel=1e-9)
    assert model.gain(ideal) == pytest.approx(20 / (1 + 21 / 1e5), rel=1e-6)


def test_switched_load_halves_g1(ideal):
    # 2 fchop C_o1 equal to G1's own 100 nS output conductance: C_o1 = 100 nS x 1 us = 100 fF
    loaded = replace(ideal, c_o1=100e-15)
    assert model.g1_gain(loaded) == pytest.approx(model.g1_gain(ideal) / 2)


def test_g2_swing_loss(ideal):
    worn = replace(ideal, gain2_swing=0.9)
    assert model.g2_gain(worn, 0.5) == pytest.approx(90.0)
    assert model.g2_gain(worn, -0.25) == pytest.approx(97.5)


def test_chopper_term_by_hand(ideal):
    # Cc and the gate both 10 pF: o2 carries 0.5 + 5 pF, the gate follows o2 by a half, so
    # tau_o2 = 5.5 pF / (44 uS / 2) = 250 ns and e^-1 of the dip 1/5.5 is left after the blank.
    # tau_cl = 10.5 x 10 pF / (0.5 x 100 uS) = 2.1 us
    p = replace(ideal, gm2=44e-6, c_g2=10e-12)
    assert model.o2_recovery(p) == pytest.approx(250e-9)
    expected = (1 / 5.5) * np.exp(-1) * 2.1e-6 / 1e-6
    assert model.chopper_term(p) == pytest.approx(expected, rel=1e-9)


def test_ripple_by_hand(ideal):
    # 100 uS x 100 uV x 750 ns / 10 pF = 0.75 mV
    assert model.ripple_pp(ideal, 100e-6) == pytest.approx(0.75e-3)
    assert model.ripple_pp(ideal, -100e-6, hold_step=0.25e-3) == pytest.approx(1.0e-3)


def test_ripple_wave_holds_through_the_blank(ideal):
    amplitude = model.ripple_pp(ideal, 100e-6)
    start = model.ripple_wave(ideal, 100e-6, 0.0)
    held = model.ripple_wave(ideal, 100e-6, 0.1)
    end = model.ripple_wave(ideal, 100e-6, 0.4999)
    assert start == pytest.approx(-amplitude / 2) and held == pytest.approx(start)
    assert end == pytest.approx(amplitude / 2, rel=1e-3)
    assert model.ripple_wave(ideal, 100e-6, 0.9999) == pytest.approx(-amplitude / 2, rel=1e-3)


def test_noise_by_hand(ideal):
    # Ctot/Cin = 10.5/10, and 100 ohm at 300 K makes 1.2871 nV/rtHz
    source = np.sqrt(4 * 1.380649e-23 * 300.0 * 100)
    assert model.noise_density(ideal) == pytest.approx(np.hypot(10.5e-9, source), rel=1e-6)


def test_g2_term_by_hand(ideal):
    # 2 fchop C_o1 Vos2 / gm1 = 1e6 x 100 fF x 1 mV / 100 uS = 1 uV at G1, 1.05 uV at the shunt
    p = replace(ideal, c_o1=100e-15)
    assert model.g2_offset_term(p, 1e-3) == pytest.approx(1.05e-6)
    assert model.g2_offset_term(p, -1e-3) == pytest.approx(-1.05e-6)


def test_injection_by_hand(ideal):
    # 1 fC on 10 pF is 100 uV; 250 ns over a 125 ns time constant leaves e^-2 of it, averaged
    # over 125 ns of a 1 us half period
    expected = 100e-6 * np.exp(-2) * 0.125
    assert model.injection_term(ideal, 1e-15, 125e-9) == pytest.approx(expected)
    assert model.injection_term(ideal, -1e-15, 125e-9) == pytest.approx(-expected)


def test_settling_by_hand(ideal):
    tau = 1 / (2 * np.pi * model.closed_loop_bandwidth(ideal))
    assert model.release_time() == pytest.approx(91 / 8e6)
    assert model.settle_time(ideal) == pytest.approx(91 / 8e6 + tau * np.log(1000))


def test_sar_residual_by_hand(ideal):
    residual, code = model.residual_g1_offset(ideal, 150e-6)
    assert code == 33 and residual == pytest.approx(50e-6)
    residual, code = model.residual_g1_offset(ideal, -250e-6)
    assert code == 29 and residual == pytest.approx(50e-6)
    assert model.residual_g1_offset(ideal, -10e-3)[1] == 0
    assert model.residual_g1_offset(ideal, 10e-3)[1] == 63


def test_noiseless_sar_search_matches_the_closed_form(ideal):
    quiet = replace(ideal, noise_g1=0.0)
    rng = np.random.default_rng(1)
    for offset in np.linspace(-3.5e-3, 3.5e-3, 71) + 37e-6:
        assert records.sar_code(quiet, offset, rng) == model.residual_g1_offset(quiet, offset)[1]
