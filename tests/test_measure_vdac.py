"""Known-answer tests of the DAC and preset measurements"""

import numpy as np
import pytest

import measure

VDD = 1.8


def bit_waves(code, bits=9, change=5e-9, before=0):
    """Bit waveforms, most significant first, stepping from code BEFORE to CODE at CHANGE."""
    time = np.array([0.0, change, change + 0.1e-9, 10e-9])
    waves = []
    for bit in reversed(range(bits)):
        old = VDD * (before >> bit & 1)
        new = VDD * (code >> bit & 1)
        waves.append(np.array([old, old, new, new]))
    return time, waves


def ideal_dac(codes, lsb=3.3e-3, mid=256):
    return [(code - mid) * lsb for code in codes]


# Code read from the bit pins

def test_code_at_reads_msb_first():
    time, waves = bit_waves(300, before=5)
    assert measure.code_at(time, waves, VDD, 8e-9) == 300
    assert measure.code_at(time, waves, VDD, 2e-9) == 5


def test_code_at_refuses_a_bit_mid_edge_and_an_instant_outside():
    time, waves = bit_waves(511, before=0)
    with pytest.raises(ValueError):
        measure.code_at(time, waves, VDD, 5.05e-9)
    with pytest.raises(ValueError):
        measure.code_at(time, waves, VDD, 11e-9)
    with pytest.raises(ValueError):
        measure.code_at(time, [], VDD, 8e-9)


# Successive approximation from its decisions

def test_sar_code_keeps_the_bits_decided_one():
    assert measure.sar_code([1, 0, 0, 1, 0, 1, 1, 0, 0]) == 0b100101100
    assert measure.sar_code([0, 1, 1, 1, 1, 1, 1, 1, 1]) == 255
    assert measure.sar_code([1, 0]) == 2
    assert measure.sar_code([0, 1]) == 1


def test_sar_code_refuses_garbled_decisions():
    for bad in ([], None, [1, 2, 0], [0.5, 1], [True, 0]):
        with pytest.raises(ValueError):
            measure.sar_code(bad)


# Preset read at an instant

def test_value_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 100e-9, 200e-9])
    vd = np.array([-0.8, 0.7, 0.78])
    assert measure.value_at(time, vd, 150e-9) == pytest.approx(0.74)
    assert measure.value_at(time, vd, 50e-9) == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        measure.value_at(time, vd, 201e-9)
    with pytest.raises(ValueError):
        measure.value_at(time, vd[:2], 50e-9)


# Range, steps and mid-code of the DAC table

def test_dac_range_takes_the_end_codes_in_any_order():
    codes = [511, 0, 256, 255]
    values = ideal_dac(codes)
    low, high = measure.dac_range(codes, values, 511)
    assert low == pytest.approx(-256 * 3.3e-3)
    assert high == pytest.approx(255 * 3.3e-3)


def test_dac_range_refuses_a_missing_end_or_repeated_code():
    with pytest.raises(ValueError):
        measure.dac_range([0, 256], [-0.8, 0.0], 511)
    with pytest.raises(ValueError):
        measure.dac_range([0, 511, 511], [-0.8, 0.8, 0.8], 511)
    with pytest.raises(ValueError):
        measure.dac_range([0, 511], [-0.8], 511)


def test_dac_steps_finds_the_largest_step_either_way():
    codes = [0, 127, 128, 255, 256, 511]
    values = ideal_dac(codes)
    lsb = (values[-1] - values[0]) / 511
    wide = list(values)
    wide[4] += 0.5 * lsb
    wide[5] += 0.5 * lsb
    steps, largest, dnl = measure.dac_steps(codes, wide, 511)
    assert steps.size == 2
    lsb_wide = (wide[-1] - wide[0]) / 511
    assert largest == pytest.approx(1.5 * lsb)
    assert dnl == pytest.approx(1.5 * lsb / lsb_wide - 1)
    narrow = list(values)
    narrow[2] -= 0.8 * lsb
    narrow[3] -= 0.8 * lsb
    narrow[4] -= 0.8 * lsb
    narrow[5] -= 0.8 * lsb
    _, largest, dnl = measure.dac_steps(codes, narrow, 511)
    assert largest == pytest.approx(lsb)
    assert dnl < -0.7
    both = list(values)
    both[1] -= 0.5 * lsb
    both[3] += 0.3 * lsb
    _, largest, dnl = measure.dac_steps(codes, both, 511)
    assert largest == pytest.approx(1.5 * lsb)
    assert dnl == pytest.approx(0.5, abs=0.01)


def test_dac_steps_refuses_a_table_without_adjacent_codes():
    codes = [0, 100, 511]
    with pytest.raises(ValueError):
        measure.dac_steps(codes, ideal_dac(codes), 511)
    with pytest.raises(ValueError):
        measure.dac_steps([0, 1, 511], [0.1, 0.1, 0.1], 511)


def test_mid_code_error_in_volts_and_lsb_with_its_sign():
    codes = [0, 256, 511]
    values = [-0.8448, -0.0016, 0.8416]
    mid, in_lsb = measure.mid_code_error(codes, values, 256, 511)
    assert mid == pytest.approx(-0.0016)
    assert in_lsb == pytest.approx(-0.0016 / (1.6864 / 511))
    values[1] = +0.0016
    assert measure.mid_code_error(codes, values, 256, 511)[1] > 0
    with pytest.raises(ValueError):
        measure.mid_code_error([0, 511], [-0.8, 0.8], 256, 511)


# Search and its repeat with the inputs swapped

def test_paired_code_rounds_the_mean_up_in_either_order():
    assert measure.paired_code(260, 250, 511) == 255
    assert measure.paired_code(250, 260, 511) == 255
    assert measure.paired_code(250, 253, 511) == 252
    assert measure.paired_code(0, 511, 511) == 256
    assert measure.paired_code(40, 40, 511) == 40


def test_paired_code_refuses_codes_out_of_range_or_garbled():
    for first, second in ((512, 0), (-1, 3), (2.5, 3), (None, 3), (True, 3)):
        with pytest.raises(ValueError):
            measure.paired_code(first, second, 511)
