"""Offset bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset  # noqa: E402
from ranzel import spice  # noqa: E402

NOISE = 2.5e-3
LEVELS = np.arange(-4.375e-3, 4.4e-3, 1.25e-3)
VDD = 0.7


def expected_counts(centre, levels=LEVELS, width=NOISE, totals=400):
    """Counts that a comparator with this centre and noise would give on average."""
    from scipy import stats
    ones = np.round(totals * stats.norm.cdf((levels - centre) / width))
    return ones.astype(int), np.full(levels.size, totals)


def drawn_counts(centre, seed, totals=40, width=NOISE):
    """Counts of one seeded draw of decisions, as the bench would see them."""
    generator = np.random.default_rng(seed)
    levels = np.repeat(LEVELS + centre, totals)
    decisions = (levels + generator.normal(0.0, width, levels.size) > centre).reshape(LEVELS.size, totals)
    return decisions.sum(axis=1), np.full(LEVELS.size, totals)


# Fit

@pytest.mark.parametrize("centre", [0.0021, -0.0018])
def test_known_centre_is_found(centre):
    print(f"50 % point at {centre * 1e3:+.1f} mV from expected counts")
    found, width = offset.fit_threshold(LEVELS, *expected_counts(centre), NOISE)
    assert found == pytest.approx(centre, abs=0.05e-3)
    assert width == pytest.approx(NOISE, rel=0.05)


@pytest.mark.parametrize("centre", [0.0037, -0.0081])
def test_both_signs_of_a_large_offset(centre):
    print(f"50 % point at {centre * 1e3:+.1f} mV, levels about the located crossing")
    ones, totals = drawn_counts(centre, seed=3)
    found, _ = offset.fit_threshold(LEVELS + centre + 0.6e-3, ones, totals, NOISE)
    assert found == pytest.approx(centre, abs=1.2e-3)
    assert np.sign(found) == np.sign(centre)


def test_drawn_counts_scatter_within_the_expected_error():
    print("ten draws of 40 decisions a level")
    found = [offset.fit_threshold(LEVELS, *drawn_counts(0.0, seed), NOISE)[0] for seed in range(10)]
    assert abs(np.mean(found)) < 0.5e-3
    assert 0.1e-3 < np.std(found) < 0.9e-3


def test_a_count_at_half_everywhere_fails():
    print("flat count at 50 %")
    totals = np.full(LEVELS.size, 40)
    with pytest.raises(ValueError, match="bracket"):
        offset.fit_threshold(LEVELS, totals // 2, totals, NOISE)


def test_a_count_of_all_zeros_fails():
    print("flat count at 0 %")
    totals = np.full(LEVELS.size, 40)
    with pytest.raises(ValueError, match="bracket"):
        offset.fit_threshold(LEVELS, np.zeros(LEVELS.size, dtype=int), totals, NOISE)


def test_a_falling_count_is_a_swapped_sign():
    print("decisions inverted")
    ones, totals = expected_counts(0.0)
    with pytest.raises(ValueError, match="swapped"):
        offset.fit_threshold(LEVELS, totals - ones, totals, NOISE)


def test_a_garbled_count_fails():
    print("count that jumps about between its ends")
    totals = np.full(LEVELS.size, 40)
    ones = np.array([0, 40, 0, 40, 0, 40, 0, 40])
    with pytest.raises(ValueError, match="transition"):
        offset.fit_threshold(LEVELS, ones, totals, NOISE)


def test_a_step_without_the_noise_fails():
    print("decisions that ignore the injected noise")
    totals = np.full(LEVELS.size, 40)
    ones = np.where(LEVELS > 0, 40, 0)
    with pytest.raises(ValueError, match="wide"):
        offset.fit_threshold(LEVELS, ones, totals, NOISE)


def test_a_transition_far_wider_than_the_noise_fails():
    print("decisions six times noisier than the input")
    with pytest.raises(ValueError, match="wide"):
        offset.fit_threshold(LEVELS * 6, *expected_counts(0.0, LEVELS * 6, width=6 * NOISE), NOISE)


def test_a_centre_beyond_the_levels_fails():
    print("levels all below the 50 % point")
    with pytest.raises(ValueError, match="bracket"):
        offset.fit_threshold(LEVELS, *expected_counts(0.009), NOISE)


def test_garbled_inputs_fail():
    print("short, uneven, unsorted, NaN and fractional counts")
    ones, totals = expected_counts(0.0)
    with pytest.raises(ValueError):
        offset.fit_threshold(LEVELS[:3], ones[:3], totals[:3], NOISE)
    with pytest.raises(ValueError):
        offset.fit_threshold(LEVELS, ones[:-1], totals, NOISE)
    with pytest.raises(ValueError, match="rise"):
        offset.fit_threshold(LEVELS[::-1], ones, totals, NOISE)
    broken = LEVELS.copy()
    broken[2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        offset.fit_threshold(broken, ones, totals, NOISE)
    with pytest.raises(ValueError, match="whole"):
        offset.fit_threshold(LEVELS, ones + 0.5, totals, NOISE)
    with pytest.raises(ValueError, match="whole"):
        offset.fit_threshold(LEVELS, totals + 1, totals, NOISE)


# Worst seed and draws

@pytest.mark.parametrize("values", [[0.003, -0.009], [-0.009, 0.003]])
def test_worst_keeps_largest_magnitude(values):
    print(f"worst of {values}")
    assert offset.worst(values) == -0.009


@pytest.mark.parametrize("values", [[0.011, -0.002], [-0.002, 0.011]])
def test_worst_of_positive_value(values):
    assert offset.worst(values) == 0.011


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        offset.worst([])
    with pytest.raises(ValueError):
        offset.worst([0.001, np.nan])


def test_equal_draws_are_caught():
    print("two seeds with the same amplifier output")
    offset.distinct_draws({1: -0.29, 2: -0.31, 3: -0.27})
    with pytest.raises(ValueError, match="seeds 1 and 3"):
        offset.distinct_draws({1: -0.29, 2: -0.31, 3: -0.29})


# Stimulus

def test_every_sampler_sees_every_level_equally():
    samplers, times, order, noise = offset.stimulus()
    for name in ("rise", "fall"):
        counts = np.bincount(order[samplers == name], minlength=offset.LEVEL_COUNT)
        assert np.all(counts == offset.ROUNDS)
    assert np.std(noise) == pytest.approx(offset.NOISE_RMS, rel=0.2)


def test_noise_takes_one_quantile_from_each_band():
    print("stratified noise at every sampler and level")
    from scipy import stats
    samplers, _, order, noise = offset.stimulus()
    for name in ("rise", "fall"):
        for level in range(offset.LEVEL_COUNT):
            values = noise[(samplers == name) & (order == level)]
            bands = np.floor(stats.norm.cdf(values / offset.NOISE_RMS) * offset.ROUNDS)
            assert sorted(bands) == list(range(offset.ROUNDS))
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(offset.NOISE_RMS, rel=0.03)
    assert abs(np.mean(noise)) < 1e-9


def test_spread_order():
    assert list(offset.spread_order(8)) == [0, 4, 2, 6, 1, 5, 3, 7]
    assert sorted(offset.spread_order(5)) == [0, 1, 2, 3, 4]


def test_a_perfect_comparator_is_found_within_half_a_millivolt():
    print("decisions of a noiseless comparator on the bench's own stimulus")
    samplers, _, order, noise = offset.stimulus()
    for centre in (-1.2e-3, -0.3e-3, 0.5e-3, 1.4e-3):
        for name in ("rise", "fall"):
            mine = samplers == name
            ones = (offset.level_offsets()[order[mine]] + noise[mine] > centre).astype(int)
            found, _ = offset.fit_threshold(offset.level_offsets(), *offset.counts(order[mine], ones), offset.NOISE_RMS)
            assert found == pytest.approx(centre, abs=0.5e-3)


def test_decisions_sit_on_their_clock_edges():
    samplers, times, _, _ = offset.stimulus()
    periods = (times - offset.SETTLE) / offset.PERIOD
    rise, fall = periods[samplers == "rise"], periods[samplers == "fall"] - 0.5
    assert np.allclose(rise, np.round(rise), atol=1e-6)
    assert np.allclose(fall, np.round(fall), atol=1e-6)
    assert np.all(np.diff(times) >= offset.PERIOD * 0.999)


def test_each_value_holds_through_its_decision():
    samplers, times, order, noise = offset.stimulus()
    text = offset.stimulus_pwl(times, order, noise)
    numbers = [float(word[:-1]) * {"p": 1e-12, "m": 1e-3}[word[-1]] for word in text.split()]
    pwl_times, pwl_values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(pwl_times) >= 0)
    held = np.interp(times, pwl_times, pwl_values)
    assert np.allclose(held, offset.level_offsets()[order] + noise, atol=1e-8)
    before = np.interp(times - offset.PERIOD + 2 * offset.HOLD + offset.EDGE, pwl_times, pwl_values)
    assert np.allclose(before, held, atol=1e-8)


# Decisions read from a run

def synthetic_run(decided, swap=False, drop_last=False):
    """A table with clock edges 12 ps after each source edge and q set to the given decisions."""
    samplers, times, order, _ = offset.stimulus()
    time = np.arange(0, times[-1] + offset.PERIOD, 0.5e-12)
    table = {"time": time, "strobe": np.full(time.size, -0.7)}
    for clock, output, name in (("clk", "qe", "rise"), ("clkb", "qo", "fall")):
        edges = times[samplers == name] + 12e-12
        if drop_last:
            edges = edges[:-1]
        phase = np.zeros(time.size)
        for edge in edges:
            phase[(time >= edge) & (time < edge + offset.HALF)] = VDD
        table[clock] = phase
        level = np.zeros(time.size)
        for edge, bit in zip(edges, decided[samplers == name]):
            level[time >= edge + 5e-12] = VDD * bit
        table[output] = level
        for edge, bit in zip(edges, decided[samplers == name]):
            table["strobe"][(time > edge - 20e-12) & (time < edge + 20e-12)] = 0.7 if bit else -0.7
    if swap:
        table["clk"], table["clkb"] = table["clkb"], table["clk"]
    return table, samplers, times, order


def test_decisions_are_read_for_each_sampler():
    print("decisions read back from a synthetic run")
    samplers, times, order, _ = offset.stimulus()
    decided = (order >= offset.LEVEL_COUNT // 2).astype(int)
    table, samplers, times, order = synthetic_run(decided)
    found = offset.decisions(table, samplers, times, order, VDD)
    for name in ("rise", "fall"):
        indices, ones = found[name]
        assert np.array_equal(indices, order[samplers == name])
        assert np.array_equal(ones, decided[samplers == name])
    high, totals = offset.counts(*found["rise"])
    assert list(high) == [0] * 4 + [offset.ROUNDS] * 4
    assert list(totals) == [offset.ROUNDS] * offset.LEVEL_COUNT
    high, totals = offset.counts(*found["strobe"])
    assert list(high) == [0] * 4 + [2 * offset.ROUNDS] * 4


def test_swapped_clocks_fail():
    samplers, times, order, _ = offset.stimulus()
    table, samplers, times, order = synthetic_run(np.ones(order.size, dtype=int), swap=True)
    with pytest.raises(spice.SimulationError):
        offset.decisions(table, samplers, times, order, VDD)


def test_a_missing_clock_edge_fails():
    samplers, times, order, _ = offset.stimulus()
    table, samplers, times, order = synthetic_run(np.ones(order.size, dtype=int), drop_last=True)
    with pytest.raises(spice.SimulationError):
        offset.decisions(table, samplers, times, order, VDD)


def test_an_output_between_the_rails_fails():
    samplers, times, order, _ = offset.stimulus()
    table, samplers, times, order = synthetic_run(np.ones(order.size, dtype=int))
    table["qo"] = np.full(table["time"].size, VDD / 2)
    with pytest.raises(spice.SimulationError, match="rail"):
        offset.decisions(table, samplers, times, order, VDD)


# Ramp crossing

def test_ramp_centre_averages_both_crossings():
    time = np.linspace(0, offset.RAMP_START + 2 * offset.RAMP_TIME, 4001)
    ramp = np.interp(time, [0, offset.RAMP_START, offset.RAMP_START + offset.RAMP_TIME, time[-1]],
                     [-offset.RAMP_SPAN, -offset.RAMP_SPAN, offset.RAMP_SPAN, -offset.RAMP_SPAN])
    rising = np.gradient(ramp) > 0
    output = np.where(rising, ramp - 0.004, ramp + 0.002)
    output[time < 30e-12] = 0.0
    table = {"time": time, "diff": ramp, "out": output}
    assert offset.ramp_centre(table, "diff", "out") == pytest.approx(0.001, abs=0.05e-3)
    table["out"] = np.where(rising, ramp - 0.004, ramp - 0.004) * 0 + 0.5
    with pytest.raises(ValueError, match="crossings"):
        offset.ramp_centre(table, "diff", "out")


# Deck

def test_seed_option_comes_ahead_of_the_corner_header(tmp_path):
    print("seed option placement, since ngspice keeps the first one in a deck")
    corner = {"name": "tt", "header": tmp_path / "header.spice"}
    samplers, times, order, noise = offset.stimulus()
    text = offset.deck(corner, tmp_path / "cells.spice", 3, offset.stimulus_pwl(times, order, noise),
                       offset.count_stop(times), offset.COUNT_STEP)
    assert text.index(".option seed=3") < text.index(f".include {corner['header']}")
    assert text.count(".option seed") == 1
