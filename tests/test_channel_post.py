import numpy as np
import pytest

from benches import channel_post
from measure.linearity import MeasurementError

VDD = 1.8
GM_OVER_ID = 12.0


def waveform(thresholds, line_of_code, stop=1.325e-3, step=20e-9, vbp=None, masked_hit=False):
    """A channel that fires at thresholds[range][code] and puts line_of_code(range, code) on the line.

    OUT rests high and falls on a hit, as X rises from 0.3 V, and HIT follows it inverted once
    the sweep has begun. In the masked window OUT falls at 0.88 V and HIT stays low, unless
    `masked_hit`. VBP is flat at 1.2 V unless `vbp(time)` is given.
    """
    time = np.arange(0, stop, step)
    cycle = (time - 20.5e-6) % 20e-6
    inp = np.where(time < 20.5e-6, 0.82, np.where(cycle < 8.5e-6, 0.82 + 0.11 * cycle / 8.5e-6, 0.82))
    out = np.full_like(time, VDD)
    line = np.zeros_like(time)
    window = (time >= channel_post.MASKED[0]) & (time < channel_post.MASKED[1])
    out[window] = VDD / 2 * (1 - np.tanh((inp[window] - 0.88) / 1e-3))
    for phase in range(128):
        start = channel_post.phase_start(phase)
        inside = (time >= start) & (time < start + 10e-6)
        range_name = "high" if phase >= 64 else "low"
        code = (phase % 64) // 2
        if phase % 2 == 0:
            level = thresholds[range_name][code]
            out[inside] = VDD / 2 * (1 - np.tanh((inp[inside] - level) / 1e-3))
        else:
            line[inside] = line_of_code(range_name, code)
    level = np.full_like(time, 1.2) if vbp is None else vbp(time)
    x = 0.3 + (VDD - out) / VDD
    hit = np.where((time >= channel_post.phase_start(0)) | (window & masked_hit), VDD - out, 0.0)
    return {"time": time, "v(inp)": inp, "v(out)": out, "v(hit)": hit, "i(vtline)": line,
            "v(xdut.vbp)": level, "v(xdut.x)": x, "unit_gm_over_id": np.full_like(time, GM_OVER_ID)}


def straight(range_name, code):
    return code * channel_post.IREF / (16 if range_name == "high" else 32)


THRESHOLDS = {"low": [0.9 - 0.8e-3 * k for k in range(32)],
              "high": [0.9 - 1.6e-3 * k for k in range(32)]}


def count(results):
    return sum(sum(r["ok"]) for r in results.values())


def test_a_good_channel_passes_every_code():
    results = channel_post.analyse(waveform(THRESHOLDS, straight), VDD)
    assert count(results) == 64
    assert results["high"]["firings"][31] == pytest.approx(THRESHOLDS["high"][31], abs=20e-6)
    assert results["low"]["late"][31] == pytest.approx(31 * 0.3e-6 / 32)


def test_swapped_bit_order_is_caught():
    def swapped(range_name, code):
        reversed_code = int(f"{code:05b}"[::-1], 2)
        return straight(range_name, reversed_code)
    assert count(channel_post.analyse(waveform(THRESHOLDS, swapped), VDD)) < 20


def test_half_the_reference_is_caught():
    half = lambda range_name, code: straight(range_name, code) / 2
    # only the two code 0s, whose line is empty either way
    assert count(channel_post.analyse(waveform(THRESHOLDS, half), VDD)) == 2


def test_a_lost_trim_path_is_caught():
    # every code fires at the same level, as with the X-side gate held open
    flat = {name: [0.9] * 32 for name in THRESHOLDS}
    assert count(channel_post.analyse(waveform(flat, straight), VDD)) == 2


def test_a_code_that_never_fires_is_a_miss():
    late = {name: list(values) for name, values in THRESHOLDS.items()}
    late["high"][20] = 0.5
    results = channel_post.analyse(waveform(late, straight), VDD)
    assert results["high"]["firings"][20] is None
    assert count(results) == 62  # code 20, and code 21 with nothing to compare with


def test_a_short_run_fails():
    with pytest.raises(MeasurementError):
        channel_post.analyse(waveform(THRESHOLDS, straight, stop=1.2e-3), VDD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text("time v(inp) v(out) v(hit) v(xdut.vbp) v(xdut.x) unit_gm_over_id v(others)\n"
                    "0 0.82 0 0 1.2 0.3 12 0\n1e-6 0.82 0 0 1.2 0.3 12 0\n")
    with pytest.raises(MeasurementError):
        channel_post.load(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text("time v(inp) v(out) i(vtline) v(xdut.vbp) v(xdut.x) unit_gm_over_id\n")
    with pytest.raises((MeasurementError, ValueError)):
        channel_post.load(path)


def test_a_small_residual_move_is_not_a_trim():
    # a lost trim path that still moves the firing level by 0.1 mV a code
    drifting = {name: [0.9 - 0.1e-3 * k for k in range(32)] for name in THRESHOLDS}
    assert count(channel_post.analyse(waveform(drifting, straight), VDD)) == 2


def test_firing_time_is_taken_from_the_ramp():
    results = channel_post.analyse(waveform(THRESHOLDS, straight), VDD)
    # the ramp starts 0.5 us into the phase at 0.82 V and climbs 0.11 V in 8.5 us
    expected = 0.5e-6 + (THRESHOLDS["high"][31] - 0.82) / 0.11 * 8.5e-6
    assert results["high"]["delays"][31] == pytest.approx(expected, abs=40e-9)
    assert min(results["low"]["delays"]) < results["low"]["delays"][0]


def msb_kick(size, tau):
    """VBP dips by `size` volts at the MSB step of each range and recovers with `tau`."""
    steps = [channel_post.phase_start(64 * r + 2 * channel_post.MSB_CODE) for r in (0, 1)]

    def vbp(time):
        level = np.full_like(time, 1.2)
        for step in steps:
            after = time >= step
            level[after] -= size * np.exp(-(time[after] - step) / tau)
        return level
    return vbp


def test_vbp_settling_is_timed_from_the_msb_step():
    results = channel_post.analyse(waveform(THRESHOLDS, straight, vbp=msb_kick(2e-3, 0.3e-6)), VDD)
    band = 0.1 / (16 * GM_OVER_ID)
    expected = 0.3e-6 * np.log(2e-3 / band)
    assert results["low"]["settle"] == pytest.approx(expected, abs=40e-9)


def test_flat_vbp_settles_at_once():
    results = channel_post.analyse(waveform(THRESHOLDS, straight), VDD)
    assert results["high"]["settle"] == 0.0


def test_vbp_still_moving_at_the_crossing_is_never_settled():
    slow = channel_post.analyse(waveform(THRESHOLDS, straight, vbp=msb_kick(2e-3, 20e-6)), VDD)
    assert slow["low"]["settle"] > slow["low"]["delays"][channel_post.MSB_CODE]


def test_missing_vbp_column_fails(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text("time v(inp) v(out) i(vtline) v(xdut.x) unit_gm_over_id\n0 0.82 0 0 0.3 12\n1e-6 0.82 0 0 0.3 12\n")
    with pytest.raises(MeasurementError):
        channel_post.load(path)


def test_the_decision_ends_the_settling_window():
    # X kicked by the step, back at rest, then its last rise from 12 us: VBP kicked after that
    time = np.arange(0, 20e-6, 20e-9)
    x = np.where((time > 10e-6) & (time < 10.2e-6), 0.5, np.where(time > 12e-6, 1.3, 0.3))
    vbp = np.where(time > 12.2e-6, 1.21, 1.2)
    until = channel_post.decision_start(time, x, 10e-6, 14e-6)
    assert until == pytest.approx(12e-6, abs=40e-9)
    assert channel_post.settle_time(time, vbp, 10e-6, until, 1e-4) == 0.0


def test_decision_comes_before_the_firing():
    results = channel_post.analyse(waveform(THRESHOLDS, straight), VDD)
    for result in results.values():
        assert all(0 < d < f for d, f in zip(result["decisions"], result["delays"]))


def test_a_garbled_gm_over_id_fails():
    columns = waveform(THRESHOLDS, straight)
    columns["unit_gm_over_id"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        channel_post.analyse(columns, VDD)


def test_a_larger_gm_over_id_needs_longer_to_settle():
    kick = msb_kick(2e-3, 0.3e-6)
    loose = channel_post.analyse(waveform(THRESHOLDS, straight, vbp=kick), VDD)["low"]["settle"]
    columns = waveform(THRESHOLDS, straight, vbp=kick)
    columns["unit_gm_over_id"] = np.full_like(columns["time"], 2 * GM_OVER_ID)
    tight = channel_post.analyse(columns, VDD)["low"]["settle"]
    assert tight - loose == pytest.approx(0.3e-6 * np.log(2), abs=40e-9)


def test_ramp_headroom_takes_both_sides_of_the_sweep():
    columns = waveform(THRESHOLDS, straight)
    results = channel_post.analyse(columns, VDD)
    below, above = results["high"]["margins"]
    # the test ramp runs from 0.82 V to 0.93 V; the high range fires from 0.8504 to 0.9 V
    assert below == pytest.approx(THRESHOLDS["high"][31] - 0.82, abs=0.2e-3)
    assert above == pytest.approx(0.93 - THRESHOLDS["high"][0], abs=0.5e-3)
    below, above = results["low"]["margins"]
    assert below == pytest.approx(THRESHOLDS["low"][31] - 0.82, abs=0.2e-3)


def test_ramp_headroom_is_the_smaller_margin_in_either_order():
    time = np.arange(0, 60e-6, 10e-9)
    # phase 0 runs from 10 to 20 us and ramps from 0.80 V to 0.95 V
    inp = np.where(time >= 10e-6, 0.80 + 0.15 * ((time - 10e-6) % 20e-6) / 10e-6, 0.80)
    inp = np.where(((time - 10e-6) % 20e-6) >= 10e-6, 0.80, inp)
    phase = [(10e-6, 20e-6)]
    assert channel_post.ramp_headroom(time, inp, [0.90, 0.93], phase)[1] == pytest.approx(
        0.95 - 0.93, abs=0.2e-3)
    low_first = channel_post.ramp_headroom(time, inp, [0.81, 0.85], phase)
    high_first = channel_post.ramp_headroom(time, inp, [0.85, 0.81], phase)
    assert low_first == high_first
    assert low_first[0] == pytest.approx(0.01, abs=0.2e-3)


def test_ramp_headroom_with_no_firing_fails():
    time = np.arange(0, 40e-6, 10e-9)
    with pytest.raises(MeasurementError):
        channel_post.ramp_headroom(time, np.full_like(time, 0.8), [None, None], [(10e-6, 20e-6)])


def test_the_masked_pattern_is_silent():
    columns = waveform(THRESHOLDS, straight)
    hit, out = channel_post.masked(columns["time"], columns["v(out)"], columns["v(hit)"])
    assert hit == pytest.approx(0.0)
    assert out < VDD / 2


def test_a_mask_that_lets_the_hit_through_is_seen():
    columns = waveform(THRESHOLDS, straight, masked_hit=True)
    hit, out = channel_post.masked(columns["time"], columns["v(out)"], columns["v(hit)"])
    assert hit > VDD / 2 and out < VDD / 2


def test_the_masked_window_needs_samples():
    columns = waveform(THRESHOLDS, straight)
    late = columns["time"] >= channel_post.MASKED[1]
    with pytest.raises(MeasurementError):
        channel_post.masked(columns["time"][late], columns["v(out)"][late], columns["v(hit)"][late])


def test_a_rising_output_fires_where_a_falling_one_would():
    time = np.linspace(0, 10e-6, 1001)
    inp = 0.8 + 0.02 * time / 1e-6
    out = np.where(inp > 0.9, 0.0, VDD)
    falling = channel_post.firing(time, inp, out, 0, 10e-6, VDD / 2)
    rising = channel_post.firing(time, inp, VDD - out, 0, 10e-6, VDD / 2, rising=True)
    assert rising == pytest.approx(falling)
    assert falling[0] == pytest.approx(0.9, abs=0.2e-3)
    assert channel_post.firing(time, inp, out, 0, 10e-6, VDD / 2, rising=True) is None


def test_a_pixel_whose_hit_never_rises_fails_the_run():
    # the discriminator fires, but the mask holds HIT at rest through the whole sweep, so no
    # code fires at the pixel's output and there is no ramp margin to measure
    columns = waveform(THRESHOLDS, straight)
    columns["v(hit)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        channel_post.analyse(columns, VDD)


def test_a_code_whose_hit_stays_low_is_a_miss():
    columns = waveform(THRESHOLDS, straight)
    start = channel_post.phase_start(2 * 7)
    inside = (columns["time"] >= start) & (columns["time"] < start + 10e-6)
    columns["v(hit)"][inside] = 0.0
    results = channel_post.analyse(columns, VDD)
    assert results["low"]["firings"][7] is None
    assert count(results) == 62


def test_the_level_is_taken_from_out_where_hit_switches_within_a_step():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    inp = np.array([0.80, 0.82, 0.84, 0.86])
    out = np.array([VDD, VDD, 0.0, 0.0])
    # HIT reached VDD by the sample after OUT's, so its own crossing would read 20 mV late
    hit = np.array([0.0, 0.0, 0.0, VDD])
    found = channel_post.pixel_firing(time, inp, out, hit, 0, 3e-6, VDD / 2)
    assert found[0] == pytest.approx(0.83)
