import pytest

from measure import mismatch
from measure.mismatch import SummaryError


def write_run(root, samples):
    """A made-up --out folder with one transfer log for each (dnl_low, dnl_high, inl_high)."""
    for index, (dnl_low, dnl_high, inl_high) in enumerate(samples, 1):
        folder = root / "spec" / "transfer" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            "m2_headroom_low_0_v = 0.99\n"
            "# low  0 0.900066\n"
            f"dnl_low_lsb = {dnl_low}\n"
            "range_low_mv = 24.4\n"
            f"dnl_high_lsb = {dnl_high}\n"
            f"inl_high_lsb = {inl_high}\n"
            "full_scale_high_ua = 0.579\n"
        )
    return root


SET = [(0.1, 0.3, 0.2), (0.3, 0.6, 0.4), (0.2, 0.1, 0.9)]


def test_known_answer(tmp_path):
    summary = mismatch.summarize(mismatch.read_samples(write_run(tmp_path, SET), 3))

    low = summary["dnl_low_lsb"]
    assert low["worst"] == 0.3
    assert low["worst_sample"] == 2
    assert low["mean"] == pytest.approx(0.2)
    assert low["sigma"] == pytest.approx(0.1)
    assert low["over"] == {0.25: 1, 0.5: 0}

    high = summary["dnl_high_lsb"]
    assert high["worst"] == 0.6
    assert high["over"] == {0.25: 2, 0.5: 1}

    inl = summary["inl_high_lsb"]
    assert inl["worst"] == 0.9
    assert inl["worst_sample"] == 3
    assert inl["mean"] == pytest.approx(0.5)
    assert inl["sigma"] == pytest.approx(0.360555, rel=1e-5)


def test_exactly_at_limit_is_not_over(tmp_path):
    run = write_run(tmp_path, [(0.25, 0.5, 0.5), (0.1, 0.1, 0.1)])
    summary = mismatch.summarize(mismatch.read_samples(run, 2))
    assert summary["dnl_low_lsb"]["over"] == {0.25: 0, 0.5: 0}
    assert summary["dnl_high_lsb"]["over"] == {0.25: 1, 0.5: 0}


@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_worst_in_either_order(tmp_path, order):
    run = write_run(tmp_path, [(value, value, value) for value in order])
    summary = mismatch.summarize(mismatch.read_samples(run, 2))
    for name in mismatch.FIGURES:
        assert summary[name]["worst"] == 0.4
        assert summary[name]["worst_sample"] == order.index(0.4) + 1


def test_report_lines(tmp_path):
    run = write_run(tmp_path, SET)
    text = mismatch.render(mismatch.summarize(mismatch.read_samples(run, 3)), 3)
    assert "| DNL, high range | 0.600 | 2 |" in text
    assert "dnl_high_worst_lsb = 0.6" in text.splitlines()
    assert "inl_high_over_0p5 = 1" in text.splitlines()
    assert "samples = 3" in text.splitlines()


def test_main_exit_codes(tmp_path, capsys):
    run = write_run(tmp_path, SET)
    assert mismatch.main([str(run), "--samples", "3"]) == 0
    assert "dnl_low_worst_lsb = 0.3" in capsys.readouterr().out
    assert mismatch.main([str(run), "--samples", "4"]) == 1
    assert mismatch.main([str(tmp_path / "nowhere"), "--samples", "3"]) == 1


def test_missing_sample(tmp_path):
    run = write_run(tmp_path, SET)
    (run / "spec" / "transfer" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(SummaryError, match="missing"):
        mismatch.read_samples(run, 3)


def test_missing_sample_folder(tmp_path):
    run = write_run(tmp_path, SET)
    (run / "spec" / "transfer" / "tt_sample_2").rename(run / "spec" / "transfer" / "elsewhere")
    with pytest.raises(SummaryError, match=r"missing \[2\]"):
        mismatch.read_samples(run, 3)


def test_extra_sample(tmp_path):
    run = write_run(tmp_path, SET)
    with pytest.raises(SummaryError, match=r"unexpected \[3\]"):
        mismatch.read_samples(run, 2)


def test_missing_figure(tmp_path):
    run = write_run(tmp_path, SET)
    log = run / "spec" / "transfer" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("inl_high_lsb", "step_min_high_lsb"))
    with pytest.raises(SummaryError, match="no inl_high_lsb"):
        mismatch.read_samples(run, 3)


@pytest.mark.parametrize("garbled", [
    "dnl_high_lsb = 0.3x",
    "dnl_high_lsb = ",
    "dnl_high_lsb = 0.3 0.4",
    "dnl_high_lsb = nan",
    "dnl_high_lsb = inf",
    "dnl_high_lsb = -0.3",
])
def test_garbled_figure(tmp_path, garbled):
    run = write_run(tmp_path, SET)
    log = run / "spec" / "transfer" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("dnl_high_lsb = 0.3", garbled))
    with pytest.raises(SummaryError):
        mismatch.read_samples(run, 3)


def test_figure_printed_twice(tmp_path):
    run = write_run(tmp_path, SET)
    log = run / "spec" / "transfer" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text() + "dnl_low_lsb = 0.1\n")
    with pytest.raises(SummaryError, match="twice"):
        mismatch.read_samples(run, 3)


def test_identical_samples_fail(tmp_path):
    run = write_run(tmp_path, [(0.1, 0.2, 0.3)] * 3)
    with pytest.raises(SummaryError, match="mismatch did not act"):
        mismatch.summarize(mismatch.read_samples(run, 3))
