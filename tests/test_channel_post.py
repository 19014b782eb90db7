import numpy as np
import pytest

from benches import channel_post
from model.linearity import MeasurementError

VDD = 1.8


def waveform(thresholds, line_of_code, stop=1.3e-3, step=20e-9):
    """A channel that fires at thresholds[range][code] and puts line_of_code(range, code) on the line."""
    time = np.arange(0, stop, step)
    cycle = (time - 10.5e-6) % 20e-6
    inp = np.where(time < 10.5e-6, 0.88, np.where(cycle < 8.5e-6, 0.88 + 0.11 * cycle / 8.5e-6, 0.88))
    out = np.zeros_like(time)
    line = np.zeros_like(time)
    for phase in range(128):
        start = channel_post.phase_start(phase)
        inside = (time >= start) & (time < start + 10e-6)
        range_name = "high" if phase >= 64 else "low"
        code = (phase % 64) // 2
        if phase % 2 == 0:
            level = thresholds[range_name][code]
            out[inside] = VDD / 2 * (1 + np.tanh((inp[inside] - level) / 1e-3))
        else:
            line[inside] = line_of_code(range_name, code)
    return {"time": time, "v(inp)": inp, "v(out)": out, "i(vtline)": line}


def straight(range_name, code):
    return code * channel_post.IREF / (16 if range_name == "high" else 32)


THRESHOLDS = {"low": [0.9 + 0.8e-3 * k for k in range(32)],
              "high": [0.9 + 1.6e-3 * k for k in range(32)]}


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
    late["high"][20] = 1.5
    results = channel_post.analyse(waveform(late, straight), VDD)
    assert results["high"]["firings"][20] is None
    assert count(results) == 62  # code 20, and code 21 with nothing to compare with


def test_a_short_run_fails():
    with pytest.raises(MeasurementError):
        channel_post.analyse(waveform(THRESHOLDS, straight, stop=1.0e-3), VDD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text("time v(inp) v(out)\n0 0.88 0\n1e-6 0.88 0\n")
    with pytest.raises(MeasurementError):
        channel_post.load(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text("time v(inp) v(out) i(vtline)\n")
    with pytest.raises((MeasurementError, ValueError)):
        channel_post.load(path)
