import numpy as np
import pytest

from benches import sign_post
from measure.linearity import MeasurementError

VDD = 1.8
GM_OVER_ID = 12.0
UNIT = sign_post.UNIT
STEP = 0.8e-3


def waveform(thresholds, line_of_level, stop=1.285e-3, step=20e-9, vbp=None):
    """The SIGN sweep: fires at thresholds[level] and puts line_of_level(level) on the line.

    HIT rests low and rises on a hit, as X rises from 0.3 V. VBP is flat at 1.2 V unless
    `vbp(time)` is given.
    """
    time = np.arange(0, stop, step)
    cycle = (time - 20.5e-6) % 20e-6
    inp = np.where(time < 20.5e-6, 0.82, np.where(cycle < 8.5e-6, 0.82 + 0.12 * cycle / 8.5e-6, 0.82))
    hit = np.zeros_like(time)
    line = np.zeros_like(time)
    for level in sign_post.LEVELS:
        start = sign_post.phase_start(sign_post.fire_phase(level))
        fire = (time >= start) & (time < start + 10e-6)
        read = (time >= start + 10e-6) & (time < start + 20e-6)
        hit[fire] = VDD / 2 * (1 + np.tanh((inp[fire] - thresholds[level]) / 1e-3))
        line[read] = line_of_level(level)
    level = np.full_like(time, 1.2) if vbp is None else vbp(time)
    return {"time": time, "v(inp)": inp, "v(out)": VDD - hit, "v(hit)": hit, "i(vtline)": line,
            "v(xdut.vbp)": level, "v(xdut.x)": 0.3 + hit / VDD, "unit_gm_over_id": np.full_like(time, GM_OVER_ID)}


THRESHOLDS = {level: 0.9 + STEP * level for level in sign_post.LEVELS}


def magnitude(level):
    return abs(level) * UNIT


def count(result):
    return sum(result["ok"].values())


def test_a_good_channel_passes_every_level():
    result = sign_post.analyse(waveform(THRESHOLDS, magnitude), VDD)
    assert count(result) == 63
    assert result["firings"][31] == pytest.approx(THRESHOLDS[31], abs=20e-6)
    assert result["firings"][-31] == pytest.approx(THRESHOLDS[-31], abs=20e-6)
    assert result["late"][-31] == pytest.approx(31 * UNIT)


def test_sign_ignored_is_caught():
    # SIGN high steered into X as well: the threshold falls again above level 0
    folded = {level: 0.9 - STEP * abs(level) for level in sign_post.LEVELS}
    result = sign_post.analyse(waveform(folded, magnitude), VDD)
    assert count(result) == 32
    assert not any(result["ok"][level] for level in range(1, 32))


def test_a_line_that_counts_up_through_zero_is_caught():
    # the line read as if levels were codes 0 to 62
    result = sign_post.analyse(waveform(THRESHOLDS, lambda level: (level + 31) * UNIT), VDD)
    assert count(result) == 0


def test_a_level_that_never_fires_is_a_miss():
    late = dict(THRESHOLDS)
    late[5] = 1.5
    result = sign_post.analyse(waveform(late, magnitude), VDD)
    assert result["firings"][5] is None
    assert count(result) == 61


def test_a_short_run_fails():
    with pytest.raises(MeasurementError):
        sign_post.analyse(waveform(THRESHOLDS, magnitude, stop=1.2e-3), VDD)


def test_ramp_headroom_is_taken_against_both_ends():
    result = sign_post.analyse(waveform(THRESHOLDS, magnitude), VDD)
    below, above = result["margins"]
    # the test ramp runs from 0.82 V to 0.94 V
    assert below == pytest.approx(THRESHOLDS[-31] - 0.82, abs=0.2e-3)
    assert above == pytest.approx(0.94 - THRESHOLDS[31], abs=0.5e-3)


def test_the_slower_msb_carry_sets_the_settling():
    def kick(at_level, size):
        step = sign_post.phase_start(sign_post.fire_phase(at_level))

        def vbp(time):
            level = np.full_like(time, 1.2)
            after = time >= step
            level[after] -= size * np.exp(-(time[after] - step) / 0.3e-6)
            return level
        return vbp

    band = 0.1 / (16 * GM_OVER_ID)
    for at_level in sign_post.MSB_LEVELS:
        result = sign_post.analyse(waveform(THRESHOLDS, magnitude, vbp=kick(at_level, 2e-3)), VDD)
        assert result["settle"] == pytest.approx(0.3e-6 * np.log(2e-3 / band), abs=40e-9)
