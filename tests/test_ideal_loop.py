"""Tests of the ideal loop and the algorithm's share of the DC transfer error."""

import pytest

from model import ideal_loop
from model.ideal_loop import LSB, Loop, window_error


def test_predictor_climbs_one_code_per_sample_from_reset():
    assert Loop(tau=0).run(55e-9, samples=6) == [1, 2, 3, 4, 5, 6]


def test_steady_input_on_a_code_reads_exactly():
    codes = Loop(tau=0).run(50e-9, samples=64)
    assert window_error(codes[32:], 50e-9, settle=0, count=32) == pytest.approx(0, abs=LSB / 12 + 1e-15)


def test_negative_input_reads_negative():
    codes = Loop().run(-30e-9)
    assert sum(codes[8:]) / 24 * LSB == pytest.approx(-30e-9, abs=1.3e-9)


def test_double_dac_gain_halves_the_reading():
    codes = Loop(dac_gain=1.0).run(55e-9, samples=64)
    assert sum(codes[32:]) / 32 * LSB == pytest.approx(27.5e-9, abs=1.5e-9)


@pytest.mark.parametrize("gain, sign", [(0.1, -1), (-0.1, 1)])
def test_dac_gain_moves_the_reading_against_its_sign(gain, sign):
    base = sum(Loop().run(55e-9, samples=96)[32:])
    moved = sum(Loop(dac_gain=gain).run(55e-9, samples=96)[32:])
    assert (moved - base) * sign > 0


CASES = [(tau, gain, offset, iin) for tau in ideal_loop.TAUS for gain in ideal_loop.DAC_GAINS
         for offset in ideal_loop.OFFSETS for iin in ideal_loop.INPUTS]


@pytest.mark.parametrize("tau, gain, offset, iin", CASES,
                         ids=[f"tau{t * 1e6:.0f}u-g{g * 100:+.1f}-off{o * 1e3:+.0f}m-{i * 1e9:+.0f}n" for t, g, o, i in CASES])
def test_algorithm_error_within_budget(tau, gain, offset, iin):
    error = window_error(Loop(tau, gain, offset).run(iin), iin)
    assert abs(error) <= ideal_loop.ALGORITHM_BUDGET


# Acquisition from reset

def test_first_cycle_charge_is_input_times_period():
    loop = Loop(tau=0)
    loop.run(50e-9, samples=1)
    assert loop.peak_charge == pytest.approx(5e-12, rel=1e-9)


def test_small_input_acquires_at_once():
    assert ideal_loop.acquisition(30e-9) == 0


@pytest.mark.parametrize("large, small", [(100e-9, 60e-9), (-100e-9, -60e-9)])
def test_larger_input_acquires_later(large, small):
    assert ideal_loop.acquisition(large) > ideal_loop.acquisition(small) > 0


def test_acquisition_is_symmetric_in_sign():
    assert ideal_loop.acquisition(-90e-9) == ideal_loop.acquisition(90e-9)


def test_input_beyond_range_never_acquires():
    assert ideal_loop.acquisition(250e-9) is None
