import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import recovery_post
from measure.linearity import MeasurementError

VDD = 1.8
GM_OVER_ID = 10.0
REST, HIT, LARGE, EDGE = 0.8, 1.0, 1.3, 20e-9
RAMPS = {16: (0.88, 0.91), 31: (0.855, 0.885)}
ROOT = Path(__file__).resolve().parents[1]

# per code: rising and falling threshold, VBP's deviation 1 us after the hit, and the share
# of the trim current that X keeps at the top of the hit
GOOD = {16: dict(rise=0.895, fall=0.893, deviation=1.0e-3, hold=0.80),
        31: dict(rise=0.870, fall=0.8695, deviation=-0.5e-3, hold=0.90)}


def inp_of(time):
    """INP as benches/recovery.sp drives it."""
    points = [(0, REST)]
    for event in recovery_post.SCHEDULE:
        bottom, top = RAMPS[event.code]
        (hit_start, hit_stop), (rise_start, rise_stop), (_, fall_stop) = event.hit, event.rise, event.fall
        points += [(hit_start, REST), (hit_start + EDGE, HIT), (hit_stop, HIT), (hit_stop + EDGE, REST),
                   (rise_start, REST), (rise_start + EDGE, bottom), (rise_stop, top), (fall_stop, bottom),
                   (fall_stop + EDGE, REST)]
    start, stop = recovery_post.LARGE_HIT
    points += [(start, REST), (start + EDGE, LARGE), (stop, LARGE), (stop + EDGE, REST)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def waveform(codes=GOOD, stop=recovery_post.STOP, step=10e-9):
    """A clamped channel: OUT falls when INP passes the code's rising threshold and comes back
    below its falling one; VBP decays from each hit's end with a 1 us time constant."""
    time = np.arange(0, stop + step / 2, step)
    inp = inp_of(time)
    out = np.full_like(time, VDD)
    vbp = np.full_like(time, 0.77)
    current = np.zeros_like(time)
    fired, code = False, 0
    for i, moment in enumerate(time):
        for event in recovery_post.SCHEDULE:
            if moment >= event.hit[0] - 6e-6:
                code = event.code
        rise = codes[code]["rise"] if code else 0.9
        fall = codes[code]["fall"] if code else 0.9
        fired = inp[i] > rise if not fired else inp[i] > fall
        out[i] = 0.0 if fired else VDD
        current[i] = code * recovery_post.UNIT
        inside_hit = any(e.hit[0] <= moment <= e.hit[1] + EDGE for e in recovery_post.SCHEDULE)
        if fired and inside_hit:
            current[i] *= codes[code]["hold"]
    for event in recovery_post.SCHEDULE:
        back = event.hit[1] + EDGE / 2
        after = time > back
        vbp[after] += codes[event.code]["deviation"] * np.e * np.exp(-(time[after] - back) / 1e-6)
    x = np.where(out < VDD / 2, 1.45, 0.3)
    return {"time": time, "v(inp)": inp, "v(out)": out, "v(xdut.x)": x, "v(xdut.vbp)": vbp,
            "v(xdut.xout.trip)": np.full_like(time, 1.31), "into_x": current,
            "unit_gm_over_id": np.full_like(time, GM_OVER_ID)}


def write(path, columns, names=recovery_post.COLUMNS):
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows))


def test_known_answer_for_each_code():
    codes, large = recovery_post.analyse(waveform(), VDD)
    assert codes[16]["after_hit_lsb"] == pytest.approx(1.0e-3 * GM_OVER_ID * 16, rel=0.02)
    assert codes[31]["after_hit_lsb"] == pytest.approx(0.5e-3 * GM_OVER_ID * 31, rel=0.02)
    assert codes[16]["vbp_deviation_mv"] == pytest.approx(1.0, rel=0.02)
    assert codes[31]["vbp_deviation_mv"] == pytest.approx(-0.5, rel=0.02)
    assert codes[16]["trim_hold_pct"] == pytest.approx(80, abs=0.1)
    assert codes[31]["trim_hold_pct"] == pytest.approx(90, abs=0.1)
    assert codes[16]["rise_v"] == pytest.approx(0.895, abs=0.1e-3)
    assert codes[16]["fall_v"] == pytest.approx(0.893, abs=0.1e-3)
    # falling less rising, so a threshold that drops on the way down is negative
    assert codes[16]["fall_hysteresis_mv"] == pytest.approx(-2.0, abs=0.1)
    assert codes[31]["fall_hysteresis_mv"] == pytest.approx(-0.5, abs=0.1)
    assert codes[31]["x_top_v"] == pytest.approx(1.45)
    assert large == pytest.approx(1.45)


def test_summary_takes_the_worse_code():
    summary = recovery_post.worst(recovery_post.analyse(waveform(), VDD)[0])
    assert summary["after_hit_lsb"] == pytest.approx(0.16, rel=0.02)
    assert summary["trim_hold_pct"] == pytest.approx(80, abs=0.1)
    assert summary["fall_hysteresis_mv"] == pytest.approx(-2.0, abs=0.1)


@pytest.mark.parametrize("order", [(16, 31), (31, 16)])
def test_worst_does_not_depend_on_the_order(order):
    values = {16: dict(after_hit_lsb=0.1, trim_hold_pct=99.0, fall_hysteresis_mv=3.0, x_top_v=1.4, out_low_v=0.01),
              31: dict(after_hit_lsb=0.3, trim_hold_pct=95.0, fall_hysteresis_mv=-4.0, x_top_v=1.5, out_low_v=0.02)}
    summary = recovery_post.worst({code: values[code] for code in order})
    assert summary == dict(after_hit_lsb=0.3, trim_hold_pct=95.0, fall_hysteresis_mv=-4.0, x_top_v=1.5,
                           out_low_v=0.02)


def test_swapped_codes_move_the_worst_with_them():
    swapped = {16: GOOD[31] | dict(rise=0.895, fall=0.8945), 31: GOOD[16] | dict(rise=0.870, fall=0.868)}
    codes, _ = recovery_post.analyse(waveform(swapped), VDD)
    summary = recovery_post.worst(codes)
    assert codes[31]["after_hit_lsb"] == pytest.approx(1.0e-3 * GM_OVER_ID * 31, rel=0.02)
    assert summary["after_hit_lsb"] == pytest.approx(0.31, rel=0.02)
    assert summary["trim_hold_pct"] == pytest.approx(80, abs=0.1)
    assert summary["fall_hysteresis_mv"] == pytest.approx(-2.0, abs=0.1)


def test_a_code_that_never_fires_fails():
    dead = dict(GOOD)
    dead[31] = GOOD[31] | dict(rise=1.2, fall=1.1)
    with pytest.raises(MeasurementError, match="never fired"):
        recovery_post.analyse(waveform(dead), VDD)


def test_a_run_cut_short_fails():
    with pytest.raises(MeasurementError, match="stops"):
        recovery_post.analyse(waveform(stop=30e-6), VDD)


def test_a_current_probe_of_the_wrong_sign_fails():
    columns = waveform()
    columns["into_x"] = -columns["into_x"]
    with pytest.raises(MeasurementError, match="LSB"):
        recovery_post.analyse(columns, VDD)


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "recovery.dat"
    write(path, waveform(step=50e-9), [name for name in recovery_post.COLUMNS if name != "into_x"])
    with pytest.raises(MeasurementError, match="into_x"):
        recovery_post.load(path)


def test_garbled_or_empty_data_fails(tmp_path):
    path = tmp_path / "recovery.dat"
    path.write_text(" ".join(recovery_post.COLUMNS) + "\n1.0 2.0 three\n")
    with pytest.raises(MeasurementError):
        recovery_post.load(path)
    path.write_text(" ".join(recovery_post.COLUMNS) + "\n")
    with pytest.raises(MeasurementError, match="no data"):
        recovery_post.load(path)


def test_the_script_exits_non_zero_without_data(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, "-m", "benches.recovery_post"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_the_script_prints_the_row_figure(tmp_path):
    write(tmp_path / "recovery.dat", waveform(step=20e-9))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, "-m", "benches.recovery_post"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line and line[0] != "#")
    assert float(figures["after_hit_lsb"]) == pytest.approx(0.16, rel=0.03)
