import math

import numpy as np
import pytest

from lsp.trim import (Characterisation, additivity_error, error_pct, gains_from_bits, hold_means, nominal_ends,
                      search, second_code, supply_residual_pct)

LSB = 0.0125


def gains(first=0.6, step=LSB, carry=0.0):
    values = [first + step * code for code in range(64)]
    return [g + (carry if code >= 32 else 0.0) for code, g in enumerate(values)]


def law(g, f32=1e6, exponent=0.9, g32=1.0):
    return f32 * (g / g32) ** exponent


def measured(table, codes=(16, 32, 48), **law_args):
    g32 = table[32]
    return {code: law(table[code], g32=g32, **law_args) for code in codes}


def test_interpolation_follows_a_power_law_exactly():
    table = gains()
    model = Characterisation(table, measured(table, exponent=0.9))
    for code in (0, 7, 16, 24, 32, 40, 48, 63):
        assert model.frequency(code) == pytest.approx(law(table[code], g32=table[32], exponent=0.9), rel=1e-9)
    assert model.exponents() == pytest.approx([0.9, 0.9])


def test_interpolation_is_not_proportional_to_g():
    table = gains()
    model = Characterisation(table, measured(table, exponent=0.88))
    proportional = 1e6 * table[0] / table[32]
    assert model.frequency(0) > proportional * 1.01


def test_interpolation_between_unequal_segments():
    table = gains()
    frequencies = {16: 0.80e6, 32: 1.0e6, 48: 1.25e6}
    model = Characterisation(table, frequencies)
    low, high = model.exponents()
    assert low != pytest.approx(high)
    for code, f in frequencies.items():
        assert model.frequency(code) == pytest.approx(f, rel=1e-12)
    assert frequencies[16] < model.frequency(24) < frequencies[32]
    assert frequencies[32] < model.frequency(40) < frequencies[48]


def test_search_known_codes():
    # f = f32 G with G = 0.6 + 0.0125 code; a code is kept while f <= 516 / 5.12e-4 Hz
    table = gains()
    model = Characterisation(table, measured(table, f32=1.0e6, exponent=1.0))
    code, trials = search(model)
    assert code == 32
    assert [(trial, kept) for trial, _, kept in trials] == [
        (32, True), (48, False), (40, False), (36, False), (34, False), (33, False)]
    model = Characterisation(table, measured(table, f32=0.9e6, exponent=1.0))
    code, trials = search(model)
    assert code == 41
    assert [trial for trial, _, _ in trials] == [32, 48, 40, 44, 42, 41]
    assert [count for _, count, _ in trials][-1] == 512


@pytest.mark.parametrize("f41, expected", [(1.005e6, 41), (1.008e6, 40)])
def test_search_rounds_to_the_nearer_code(f41, expected):
    # 1.005 MHz counts 514 and is kept, although it is above 1 MHz; 1.008 MHz counts 516
    table = gains()
    model = Characterisation(table, measured(table, f32=f41 / table[41], exponent=1.0))
    assert model.frequency(41) == pytest.approx(f41)
    code, _ = search(model)
    assert code == expected
    assert error_pct(model.frequency(code)) < error_pct(model.frequency(81 - code))


@pytest.mark.parametrize("f32, expected", [(0.73e6, 63), (1.58e6, 0)])
def test_search_at_the_ends_of_the_range(f32, expected):
    table = gains(first=0.63, step=(1.37 - 0.63) / 63)
    model = Characterisation(table, measured(table, f32=f32, exponent=1.0))
    code, _ = search(model)
    assert code == expected


@pytest.mark.parametrize("f32", [0.74e6, 0.8e6, 0.95e6, 1.0e6, 1.07e6, 1.3e6, 1.55e6])
def test_search_lands_within_half_a_step(f32):
    table = gains(carry=LSB)
    model = Characterisation(table, measured(table, f32=f32, exponent=0.9))
    code, _ = search(model)
    step = max(model.frequency(c + 1) / model.frequency(c) - 1 for c in range(63))
    assert abs(model.frequency(code) / 1e6 - 1) <= step / 2 + 0.01


def test_search_can_end_on_code_zero():
    table = gains()
    model = Characterisation(table, measured(table, f32=2.0e6))
    code, trials = search(model)
    assert code == 0
    assert [kept for _, _, kept in trials] == [False] * 6
    assert model.frequency(code) > 1e6


@pytest.mark.parametrize("bad", [
    lambda table: (table[:63], measured(table)),
    lambda table: (table[:5] + [float("nan")] + table[6:], measured(table)),
    lambda table: (table[:5] + [-0.1] + table[6:], measured(table)),
    lambda table: (table, {32: 1e6}),
    lambda table: (table, {16: 0.8e6, 32: None}),
    lambda table: (table, {16: 0.8e6, 64: 1.2e6}),
    lambda table: (table, {16: 0.8e6, "32": 1.0e6}),
    lambda table: (table[:16] + [table[32]] + table[17:], measured(table)),
])
def test_garbled_characterisation_fails(bad):
    with pytest.raises(ValueError):
        Characterisation(*bad(gains()))


def test_frequency_of_a_code_out_of_range_fails():
    table = gains()
    model = Characterisation(table, measured(table))
    for code in (-1, 64, 3.0, True):
        with pytest.raises(ValueError):
            model.frequency(code)


def test_hold_means_and_drift():
    t = np.linspace(0, 4e-6, 4001)
    starts = [0.0, 2e-6]
    current = np.where(t < 2e-6, 10e-9, 20e-9) * (1 - np.exp(-(t % 2e-6) / 0.1e-6))
    means, drifts = hold_means(t, current, starts, 2e-6)
    assert means == pytest.approx([10e-9, 20e-9], rel=1e-4)
    assert drifts.max() < 1e-4
    slow = np.where(t < 2e-6, 10e-9, 20e-9) * (1 - np.exp(-(t % 2e-6) / 1e-6))
    _, drifts = hold_means(t, slow, starts, 2e-6)
    assert drifts.min() > 1e-2


def test_hold_means_rejects_short_or_garbled_records():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        hold_means(t, np.ones_like(t), [0.0, 1e-6], 1e-6)
    bad = np.ones_like(t)
    bad[50] = np.nan
    with pytest.raises(ValueError):
        hold_means(t, bad, [0.0], 1e-6)
    with pytest.raises(ValueError):
        hold_means(t, np.ones(5), [0.0], 1e-6)


def test_error_known_answers():
    assert error_pct(1.03e6) == pytest.approx(3.0)
    assert error_pct(0.97e6) == pytest.approx(3.0)
    assert error_pct(2e6) == pytest.approx(100.0)
    assert error_pct(0.5e6) == pytest.approx(50.0)


@pytest.mark.parametrize("low, high", [(0.95e6, 1.02e6), (1.02e6, 0.95e6), (1.04e6, 0.99e6), (0.99e6, 1.04e6)])
def test_supply_residual_takes_the_worst_end_in_either_order(low, high):
    expected = max(abs(low / 1e6 - 1), abs(high / 1e6 - 1)) * 100
    assert supply_residual_pct([low, high]) == pytest.approx(expected)
    assert supply_residual_pct({1.08: low, 1.32: high}) == pytest.approx(expected)


@pytest.mark.parametrize("bad", [[], [None, 1e6], [float("nan"), 1e6], [0.0, 1e6], [-1e6], ["1e6x"]])
def test_supply_residual_of_missing_or_garbled_frequencies_fails(bad):
    with pytest.raises(ValueError):
        supply_residual_pct(bad)


def held_bits(table, codes=(0, 1, 2, 4, 8, 16, 32, 63, 31, 47)):
    return {code: table[code] for code in codes}


def compressed(table, k):
    return [g - k * (g - table[0]) ** 2 for g in table]


def test_gains_from_bits_rebuild_a_binary_table():
    table = gains(first=0.63, step=0.0117)
    assert gains_from_bits(held_bits(table)) == pytest.approx(table, rel=1e-12)


def test_gains_from_bits_recover_a_compressed_array():
    # 0.3% short at code 63 against the plain sums, as the macro's DAC reads at tt
    table = compressed(gains(first=2.47, step=0.0527), 2.4e-3)
    held = held_bits(table)
    rebuilt = gains_from_bits(held)
    assert rebuilt == pytest.approx(table, rel=1e-12)
    plain = [held[0] + sum(held[1 << bit] - held[0] for bit in range(6) if code >> bit & 1) for code in range(64)]
    assert plain[63] / table[63] - 1 == pytest.approx(0.003, abs=2e-4)
    assert rebuilt[32] - rebuilt[31] > plain[32] - plain[31]
    assert additivity_error(rebuilt, held) < 1e-12


def test_gains_from_bits_carry_an_msb_error():
    # a large MSB shows up at every code with bit 5 set, and only there
    table = gains(carry=0.01)
    rebuilt = gains_from_bits(held_bits(table))
    assert rebuilt[31] == pytest.approx(0.6 + 31 * LSB)
    assert rebuilt[32] - rebuilt[31] == pytest.approx(LSB + 0.01)
    assert additivity_error(rebuilt, held_bits(table)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.0, 0.006), (0.006, 0.0)])
def test_additivity_takes_the_worse_check_in_either_order(first, second):
    table = gains()
    held = held_bits(table)
    held[31] = table[31] * (1 + first)
    held[47] = table[47] * (1 + second)
    rebuilt = gains_from_bits(held)
    assert additivity_error(rebuilt, held) == pytest.approx(0.006 / 1.006, rel=1e-9)


@pytest.mark.parametrize("bad", [
    lambda held: {code: g for code, g in held.items() if code != 8},
    lambda held: {code: g for code, g in held.items() if code != 63},
    lambda held: held | {4: float("nan")},
    lambda held: held | {16: -1.0},
    lambda held: held | {0: None},
    lambda held: held | {code: 1.0 for code in (0, 1, 2, 4, 8, 16, 32)},
])
def test_gains_from_missing_or_garbled_bits_fail(bad):
    with pytest.raises(ValueError):
        gains_from_bits(bad(held_bits(gains())))


def test_additivity_needs_a_check_code():
    table = gains()
    with pytest.raises(ValueError):
        additivity_error(table, held_bits(table, codes=(0, 1, 2, 4, 8, 16, 32, 63)))
    with pytest.raises(ValueError):
        additivity_error(table, held_bits(table) | {31: 0.0})


@pytest.mark.parametrize("f32, expected", [(0.9e6, 42), (1.1e6, 24), (0.75e6, 62)])
def test_second_code_from_a_slope_of_0_9(f32, expected):
    # G = 0.6 + 0.0125 code, so G(32) = 1 and code k has G = 1 + 0.0125 (k - 32)
    table = gains()
    code = second_code(table, f32)
    assert code == expected
    wanted = (1e6 / f32) ** (1 / 0.9)
    assert abs(table[code] - wanted) <= LSB / 2


@pytest.mark.parametrize("f32, expected", [(0.999e6, 33), (1.001e6, 31)])
def test_second_code_is_never_32(f32, expected):
    assert second_code(gains(), f32) == expected


@pytest.mark.parametrize("bad", [
    lambda table: (table[:63], 1e6),
    lambda table: (table, 0.0),
    lambda table: (table, float("nan")),
    lambda table: (table[:5] + [None] + table[6:], 1e6),
])
def test_second_code_of_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        second_code(*bad(gains()))


def test_scaled_law_keeps_its_slope():
    table = gains()
    model = Characterisation(table, measured(table, exponent=0.85))
    faster = model.scaled(1.1)
    assert faster.exponents() == pytest.approx(model.exponents())
    for code in (0, 20, 32, 63):
        assert faster.frequency(code) == pytest.approx(1.1 * model.frequency(code), rel=1e-12)
    with pytest.raises(ValueError):
        model.scaled(0.0)


def test_nominal_ends_are_the_reads_when_the_codes_agree():
    table = gains()
    model = Characterisation(table, measured(table, f32=1.0e6, exponent=1.0))
    readings = {1.08: 0.97e6, 1.2: 1.0e6, 1.32: 1.02e6}
    code, ends = nominal_ends(model, 32, readings)
    assert code == 32
    assert ends == {1.08: pytest.approx(0.97e6), 1.32: pytest.approx(1.02e6)}
    assert supply_residual_pct(ends) == pytest.approx(3.0)


def test_nominal_search_follows_the_reading_at_1v2():
    # trimmed at 1.08 V to code 32; at 1.2 V the same code runs 10% fast, so the search there goes
    # down by about 8 codes, and every end scales by the law's ratio between the two codes
    table = gains()
    model = Characterisation(table, measured(table, f32=1.0e6, exponent=1.0))
    readings = {1.08: 1.0e6, 1.2: 1.1e6, 1.32: 1.15e6}
    code, ends = nominal_ends(model, 32, readings)
    assert code == 25
    ratio = table[25] / table[32]
    assert ends[1.08] == pytest.approx(1.0e6 * ratio)
    assert ends[1.32] == pytest.approx(1.15e6 * ratio)
    assert 1.1e6 * ratio == pytest.approx(1e6, abs=0.006e6)


@pytest.mark.parametrize("bad", [{1.08: 1e6, 1.32: 1e6}, {1.2: 1e6}, {1.2: 1e6, 1.08: None},
                                 {1.2: 1e6, 1.08: float("nan")}, {1.2: 0.0, 1.08: 1e6}])
def test_nominal_ends_of_missing_or_garbled_reads_fail(bad):
    table = gains()
    model = Characterisation(table, measured(table))
    with pytest.raises(ValueError):
        nominal_ends(model, 32, bad)
