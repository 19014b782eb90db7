import os

import pytest

from tools import run_times


def make_run(folder, start, stop, log="run.log"):
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / log
    first.write_text("* deck\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_runs_are_summed_per_bench(tmp_path):
    make_run(tmp_path / "spec/channel/tt", 100, 340)
    make_run(tmp_path / "spec/channel/fast_hot", 100, 160)
    make_run(tmp_path / "spec/model/tt", 50, 62, log="command.log")
    rows = {bench: rest for bench, *rest in run_times.summary(tmp_path)}
    assert rows["spec/channel"] == [2, pytest.approx(300), pytest.approx(240)]
    assert rows["spec/model"] == [1, pytest.approx(12), pytest.approx(12)]


def test_the_longest_run_is_found_in_either_order(tmp_path):
    make_run(tmp_path / "a/first", 0, 90)
    make_run(tmp_path / "a/second", 0, 30)
    make_run(tmp_path / "b/first", 0, 30)
    make_run(tmp_path / "b/second", 0, 90)
    rows = {bench: rest for bench, *rest in run_times.summary(tmp_path)}
    assert rows["a"][2] == rows["b"][2] == pytest.approx(90)


def test_no_runs_fail(tmp_path):
    with pytest.raises(run_times.RunTimeError):
        run_times.summary(tmp_path)


def test_a_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec/x/tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    with pytest.raises(run_times.RunTimeError):
        run_times.summary(tmp_path)


def test_a_folder_above_other_runs_is_not_a_run(tmp_path):
    make_run(tmp_path / "faults/slip", 0, 400, log="command.log")
    make_run(tmp_path / "faults/slip/run/spec/testline/tt", 0, 200, log="command.log")
    rows = {bench: rest for bench, *rest in run_times.summary(tmp_path)}
    assert list(rows) == ["faults/slip/run/spec/testline"]
    assert rows["faults/slip/run/spec/testline"][1] == pytest.approx(200)


def test_a_link_to_an_older_file_does_not_stretch_the_run(tmp_path):
    image = tmp_path / "seq.vvp"
    image.write_text("image\n")
    os.utime(image, (10, 10))
    make_run(tmp_path / "spec/channel/tt", 100, 290)
    (tmp_path / "spec/channel/tt/cosim1612").symlink_to(image)
    rows = {bench: rest for bench, *rest in run_times.summary(tmp_path / "spec")}
    assert rows["channel"] == [1, pytest.approx(190), pytest.approx(190)]
