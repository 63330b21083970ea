"""Link model tests"""

import numpy as np
import pytest

from model import eye, figures, timing, waveform
from model.figures import UI, CornerFigures, FigureError, StepResponses
from ranzel import measure, prbs

PER_UI = 128
DT = UI / PER_UI
LENGTH = 60 * PER_UI
ARRIVAL = 5 * UI
TAU = UI / 3
SWING = 0.2
Q = eye.q_of(1e-12)
BER = 1e-12
FS = 1e-15


def single_pole(amplitude=SWING, tau=TAU, arrival=ARRIVAL, length=LENGTH):
    t = np.arange(length) * DT
    return np.where(t >= arrival, amplitude * (1 - np.exp(-(t - arrival) / tau)), 0.0)


def sharp_step(delay, amplitude=SWING, ramp=2 * DT, length=LENGTH):
    t = np.arange(length) * DT
    return amplitude * np.clip((t - delay) / ramp + 0.5, 0.0, 1.0)


def responses(own=None, data=None, strobe=None, bench=None, zero_level=None):
    own = single_pole() if own is None else own
    quiet = np.zeros_like(own)
    return StepResponses(
        dt=DT, own=own,
        data_neighbour=quiet if data is None else data,
        strobe_neighbour=quiet if strobe is None else strobe,
        bench_aggressor=quiet if bench is None else bench,
        zero_level=-own[-1] / 2 if zero_level is None else zero_level)


def corner(steps=None, **changes):
    values = dict(corner="tt", responses=steps or responses(), data_delay=np.full(128, 300e-12),
                  strobe_rise=np.full((64, 64), 600e-12), strobe_fall=np.full((64, 64), 600e-12),
                  amplifier_gain=5.0, data_pwd=0.0, strobe_dce=0.0, aperture=0.0, offset=0.0, jitter_rms=0.0)
    values.update(changes)
    return CornerFigures(**values)


# Known answers of a single-pole channel

def test_pad_eye_of_single_pole_matches_hand_result():
    # Worst 1 rises from a run of zeros, worst 0 falls from a run of ones: height A (1 - 2 e^-3)
    # at the end of the bit, width T + tau ln(1 - e^-3).
    bits = prbs.prbs7(200)
    found = eye.pad_eye(corner(), bits, 200 * UI)
    assert found.height == pytest.approx(SWING * (1 - 2 * np.exp(-3)), rel=1e-4)
    assert found.width == pytest.approx(1 + np.log(1 - np.exp(-3)) / 3, abs=2e-3)


def test_pad_eye_halves_with_half_the_swing():
    bits = prbs.prbs7(200)
    full = eye.pad_eye(corner(), bits, 200 * UI)
    half = eye.pad_eye(corner(responses(single_pole(SWING / 2))), bits, 200 * UI)
    assert half.height == pytest.approx(full.height / 2, rel=1e-4)


def test_folded_window_matches_hand_result_and_pad_eye():
    bit = eye.BitEye(corner(), 3)
    window = bit.window(0.0)
    assert window.width / UI == pytest.approx(1 + np.log(1 - np.exp(-3)) / 3, abs=1e-3)
    # opens tau ln 2 after the step arrives
    assert window.start - ARRIVAL == pytest.approx(TAU * np.log(2), abs=0.05e-12)


def test_noise_contour_matches_hand_result():
    bit = eye.BitEye(corner(noise_rms=1e-3), 3)
    lift = Q * 1e-3 / SWING
    expected = UI + TAU * np.log((1 - np.exp(-3)) / (0.5 + lift)) + TAU * np.log(0.5 - lift)
    assert bit.window(0.0, BER).width == pytest.approx(expected, abs=0.05e-12)


@pytest.mark.parametrize("sigma", [1e-12, 2e-12])
def test_jitter_contour_narrows_a_sharp_eye_by_q_sigma_each_side(sigma):
    sharp = responses(sharp_step(ARRIVAL, ramp=DT / 4))
    bit = eye.BitEye(corner(sharp, jitter_rms=sigma, noise_rms=1e-6), 3)
    plain = bit.window(0.0).width
    narrowed = bit.window(0.0, BER).width
    assert plain == pytest.approx(UI, abs=DT)
    assert plain - narrowed == pytest.approx(2 * Q * sigma, abs=DT)


def test_worst_bit_error_is_a_bathtub():
    bit = eye.BitEye(corner(noise_rms=1e-3, jitter_rms=1e-12), 3)
    rate = bit.worst_error(0.0)
    middle = np.argmin(rate)
    assert rate[middle] < 1e-15
    assert rate[0] > 0.1 and rate[-1] > 0.1
    assert np.all(np.diff(rate[:middle]) <= 1e-18) and np.all(np.diff(rate[middle:]) >= -1e-18)


def test_offset_moves_threshold_and_narrows_single_pole_eye():
    bit = eye.BitEye(corner(), 3)
    centred = bit.window(0.0)
    high = bit.window(0.02)
    low = bit.window(-0.02)
    assert high.width < centred.width and low.width < centred.width
    # a threshold above zero delays the opening
    assert high.start > centred.start


def test_q_at_1e12():
    assert eye.q_of(1e-12) == pytest.approx(7.034, abs=1e-3)
    with pytest.raises(FigureError):
        eye.q_of(0.7)
    with pytest.raises(FigureError):
        eye.BitEye(corner(), 3).window(0.0, 0.6)


# Pure delay

@pytest.mark.parametrize("delay", [3.3 * UI, 7.71 * UI])
def test_crossing_phase_of_pure_delay(delay):
    found, _, _ = eye.crossing_phase(corner(responses(sharp_step(delay))))
    assert found == pytest.approx(delay, abs=0.05e-12)


def test_superposition_of_pure_delay_reproduces_the_bits():
    bits = prbs.prbs7(50)
    delay = 3 * UI
    steps = responses(sharp_step(delay))
    time = np.arange(0, 50 * UI, DT)
    wave = eye.pad_waveform(corner(steps), bits, time)
    centres = delay + (np.arange(45) + 0.5) * UI
    assert np.array_equal(measure.sample(time, wave, centres), bits[:45])
    assert wave.max() == pytest.approx(SWING / 2) and wave.min() == pytest.approx(-SWING / 2)


def test_history_holds_the_first_bit_before_the_start():
    steps = responses(sharp_step(3 * UI))
    time = np.arange(0, 10 * UI, DT)
    wave = eye.pad_waveform(corner(steps), [1, 1, 1, 1, 0, 0], time)
    assert wave[0] == pytest.approx(SWING / 2)
    assert np.interp(7.5 * UI, time, wave) == pytest.approx(-SWING / 2)


def test_aggressor_adds_its_crosstalk():
    delay = 3 * UI
    own = sharp_step(delay)
    bench = 0.01 * sharp_step(delay)
    time = np.arange(0, 30 * UI, DT)
    quiet = eye.pad_waveform(corner(responses(own, bench=bench)), np.zeros(30, int), time)
    loud = eye.pad_waveform(corner(responses(own, bench=bench)), np.zeros(30, int), time,
                            {"bench_aggressor": np.ones(30, int)})
    assert (loud - quiet).max() == pytest.approx(0.01 * SWING)
    with pytest.raises(FigureError):
        eye.pad_waveform(corner(), np.zeros(30, int), time, {"sideways": np.ones(30, int)})


# Neighbours and their pull

def test_neighbours_follow_die_order():
    assert eye.neighbours(0) == [("d1", "data_neighbour")]
    assert eye.neighbours(3) == [("d2", "data_neighbour"), ("s", "strobe_neighbour")]
    assert eye.neighbours(4) == [("s", "strobe_neighbour"), ("d5", "data_neighbour")]
    assert eye.neighbours(7) == [("d6", "data_neighbour")]
    for wrong in (-1, 8, 2.0, True):
        with pytest.raises(FigureError):
            eye.neighbours(wrong)


@pytest.mark.parametrize("sign", [1, -1])
def test_aggressor_range_splits_positive_and_negative_cursors(sign):
    pulse = np.zeros(10 * PER_UI)
    pulse[2 * PER_UI] = 0.003 * sign
    pulse[3 * PER_UI] = -0.001 * sign
    down, up = waveform.aggressor_range(pulse, PER_UI, np.array([0]))
    assert (down[0], up[0]) == pytest.approx((0.001, 0.003) if sign > 0 else (0.003, 0.001))


def test_data_neighbour_narrows_eye_more_than_strobe_neighbour():
    own = single_pole()
    coupled = 0.03 * (single_pole(tau=TAU / 2) - single_pole(tau=TAU / 2, arrival=ARRIVAL + UI / 2))
    steps = responses(own, data=coupled, strobe=coupled / 3)
    model = corner(steps)
    inner = eye.BitEye(model, 1).window(0.0).width
    next_to_strobe = eye.BitEye(model, 3).window(0.0).width
    edge = eye.BitEye(model, 0).window(0.0).width
    alone = eye.BitEye(corner(), 1).window(0.0).width
    assert inner < next_to_strobe < edge < alone


# Windows at the sampler

def test_sampler_windows_lose_pwd_and_aperture_half_each_side():
    model = corner(responses(sharp_step(3 * UI, ramp=DT)), aperture=4e-12)
    found = timing.sampler_timing(model, 32)
    start, width = found.windows[0, 0]
    assert width == pytest.approx(UI - 6e-12 - 4e-12, abs=1.5 * DT)
    assert start == pytest.approx(5e-12, abs=1.5 * DT)


def test_strobe_at_limits_sets_dce_and_adds_offset_in_the_same_direction():
    rise = np.full((64, 64), 600e-12)
    for nominal in (1e-12, -1e-12):
        model = corner(strobe_rise=rise, strobe_fall=rise + nominal, strobe_dce=nominal, offset=0.012)
        strobe = timing.strobe_at_limits(model, 32)
        spread = strobe.fall[32, timing.REFERENCE_TRIM] - strobe.rise[32, timing.REFERENCE_TRIM]
        shift = 0.012 / strobe.slew
        assert abs(spread) == pytest.approx(5e-12 + 2 * shift, abs=FS)
        assert np.sign(spread) == np.sign(nominal)


def test_sampling_phase_and_residual_of_known_codes():
    delay = np.arange(128) * 3e-12 + 200e-12
    rise = np.full((64, 64), 700e-12)
    fall = rise + 2e-12
    codes = np.array([10, 20, 30, 40, 50, 60, 70, 80])
    skews = np.zeros(8)
    phases = timing.sampling_phases(delay, rise, fall, codes, 5, 3, skews)
    expected = (700e-12 - delay[codes]) % UI
    assert phases[:, 0] == pytest.approx(expected, abs=FS)
    assert phases[:, 1] == pytest.approx((expected + 2e-12) % UI, abs=FS)

    # The worse of the two edges counts, whichever it is.
    windows = np.zeros((8, 2, 2))
    windows[..., 1] = 40e-12
    windows[..., 0] = (phases - 20e-12)[..., None][..., 0]
    windows[2, 0, 0] -= 5e-12
    windows[5, 1, 0] += 7e-12
    found = timing.residuals(phases, windows)
    assert found[2].max() == pytest.approx(5e-12, abs=FS) and found[2].argmax() == 0
    assert found[5].max() == pytest.approx(7e-12, abs=FS) and found[5].argmax() == 1


def test_residual_folds_across_the_ui():
    phases = np.array([[1e-12, 77e-12]])
    windows = np.array([[[UI - 10e-12, 18e-12], [UI - 10e-12, 18e-12]]])
    # centre at UI - 1 ps
    assert timing.residuals(phases, windows) == pytest.approx(np.array([[2e-12, 0.125e-12]]), abs=FS)


def test_margin_is_distance_to_nearer_end_and_negative_outside():
    contours = np.array([[[10e-12, 40e-12], [10e-12, 40e-12]]])
    assert timing.margins(np.array([[20e-12, 45e-12]]), contours) == pytest.approx(np.array([[20e-12, 10e-12]]), abs=FS)
    assert timing.margins(np.array([[55e-12, 5e-12]]), contours) == pytest.approx(np.array([[-10e-12, -10e-12]]), abs=FS)


# Missing or garbled inputs

def test_short_response_fails():
    with pytest.raises(FigureError, match="UI after its arrival"):
        responses(single_pole(length=30 * PER_UI))


@pytest.mark.parametrize("garble", ["nan", "shape", "negative", "none"])
def test_garbled_delays_fail(garble):
    delay = np.full(128, 300e-12)
    if garble == "nan":
        delay[7] = np.nan
    elif garble == "shape":
        delay = delay[:127]
    elif garble == "negative":
        delay[3] = -1e-12
    else:
        delay = None
    with pytest.raises(FigureError):
        corner(data_delay=delay)


def test_garbled_responses_fail():
    step = single_pole()
    step[100] = np.inf
    with pytest.raises(FigureError):
        responses(step)
    with pytest.raises(FigureError):
        StepResponses(dt=DT * 1.3, own=single_pole(), data_neighbour=step, strobe_neighbour=step,
                      bench_aggressor=step, zero_level=0.0)
    with pytest.raises(FigureError):
        responses(-single_pole())


def test_lag_over_half_a_ui_fails():
    with pytest.raises(FigureError):
        corner(sampler_lag=40e-12)


def test_figures_above_their_limits_are_kept():
    rise = np.full((64, 64), 600e-12)
    strobe = timing.strobe_at_limits(corner(strobe_rise=rise, strobe_fall=rise + 7e-12), 32)
    assert strobe.dce_added == 0.0
    model = corner(responses(sharp_step(3 * UI, ramp=DT)), data_pwd=-8e-12)
    assert timing.sampler_timing(model, 32).windows[0, 0, 1] == pytest.approx(UI - 8e-12, abs=1.5 * DT)


def test_sampler_lag_moves_windows_earlier():
    plain = timing.sampler_timing(corner(responses(sharp_step(3 * UI, ramp=DT))), 32)
    late = timing.sampler_timing(corner(responses(sharp_step(3 * UI, ramp=DT)), sampler_lag=7e-12), 32)
    assert (plain.windows[0, 0, 0] - late.windows[0, 0, 0]) % UI == pytest.approx(7e-12, abs=FS)


def test_garbled_bits_fail():
    with pytest.raises(FigureError):
        eye.pad_waveform(corner(), [0, 1, 2], np.arange(10) * DT)
    with pytest.raises(FigureError):
        eye.BitEye(corner(), 3, pattern=np.zeros(20, int))


def test_saved_figures_load_back_and_a_damaged_file_fails(tmp_path):
    model = corner(aperture=3e-12, notes={"source": "test"})
    figures.save(model, tmp_path / "figures.npz")
    again = figures.load(tmp_path / "figures.npz")
    assert again.aperture == model.aperture and again.notes == {"source": "test"}
    assert np.array_equal(again.responses.own, model.responses.own)
    (tmp_path / "broken.npz").write_bytes(b"not a file")
    with pytest.raises(Exception):
        figures.load(tmp_path / "broken.npz")
    with pytest.raises(FigureError):
        figures.load(tmp_path / "missing.npz")


# Crosstalk with random neighbour data

def test_random_data_sum_of_known_cursors():
    sums, probabilities = waveform.random_data_sum([0.003, -0.001, 0.002], 0.0005)
    found = dict(zip(np.round(sums * 1e3, 6), probabilities))
    assert found[-1.0] == pytest.approx(0.125) and found[5.0] == pytest.approx(0.125)
    assert found[2.0] == pytest.approx(0.25)
    assert probabilities.sum() == pytest.approx(1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_alignment_takes_the_phase_with_the_largest_sum(sign):
    pulse = np.zeros(10 * PER_UI)
    pulse[2 * PER_UI + 5] = 0.004 * sign
    pulse[3 * PER_UI + 5] = 0.001
    pulse[2 * PER_UI + 50] = 0.002
    cursors = waveform.worst_alignment(pulse, PER_UI)
    assert np.abs(cursors).sum() == pytest.approx(0.005)


def test_single_cursor_neighbour_error_matches_hand_result():
    # One neighbour cursor of 10 mV, at every phase of a flat coupling step, pulls a 1 down half the time.
    own = sharp_step(ARRIVAL, ramp=DT)
    coupled = np.where(np.arange(LENGTH) * DT >= ARRIVAL - 3 * UI, 0.01, 0.0) - np.where(
        np.arange(LENGTH) * DT >= ARRIVAL - 2 * UI, 0.01, 0.0)
    model = corner(responses(own, data=coupled), noise_rms=1e-3)
    bit = eye.BitEye(model, 0)
    middle = np.argmin(np.abs(bit.phases * DT - (ARRIVAL + UI / 2)))
    found = bit.error_probability(0.0)[:, bit.reach + middle]
    level = SWING / 2
    from scipy.stats import norm
    expected = 0.5 * norm.sf(level / 1e-3) + 0.5 * norm.sf((level - 0.01) / 1e-3)
    assert found.max() == pytest.approx(expected, rel=0.02)


def test_random_crosstalk_closes_the_contour_less_than_its_worst_case():
    own = single_pole()
    many = np.zeros(LENGTH)
    for k in range(55):
        many += 0.0008 * (np.arange(LENGTH) * DT >= ARRIVAL + k * UI)
    coupled = responses(own, data=many)
    worst = eye.BitEye(corner(coupled, noise_rms=1e-3), 1)
    alone = eye.BitEye(corner(noise_rms=1e-3), 1)
    statistical = worst.window(0.0, BER).width
    deterministic = worst.window(0.0).width
    assert statistical < alone.window(0.0, BER).width
    # two neighbours of 55 cursors of 0.8 mV: the worst case pulls up 88 mV, but 1e-12 sees far fewer
    assert (worst.down, worst.up) == pytest.approx((0.0, 2 * 55 * 0.0008), abs=1e-9)
    assert deterministic < statistical


def test_training_window_holds_the_1e12_contour():
    model = corner(noise_rms=1e-3, jitter_rms=1e-12)
    found = timing.sampler_timing(model, 32)
    for bit in range(8):
        start, width = found.windows[bit, 0]
        inner_start, inner_width = found.contours[bit, 0]
        assert width > inner_width
        assert (inner_start - start) % UI < width - inner_width + FS
    with pytest.raises(FigureError):
        corner(training_ber=0.7)
