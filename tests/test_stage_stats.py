# ------------------------------------------------------------------------------
# test_stage_stats.py    tests of the per-stage common-mode figures
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import stage_stats  # noqa: E402

TIME = np.linspace(0, 100e-9, 10001)


def pulse(rises, width=2e-9):
    wave = np.zeros_like(TIME)
    for start in rises:
        wave[(TIME >= start) & (TIME < start + width)] = 1.2
    return wave


def stage(common_before, common_after, switch, differential=0.2, rises=(20e-9, 70e-9), timeouts=()):
    common = np.where(TIME < switch, common_before, common_after)
    sd = pulse(rises)
    req = pulse([t + 3e-9 for t in rises])
    return [0.6 + common + differential / 2, 0.6 + common - differential / 2, sd, req, pulse(timeouts)]


def write(path, stages):
    columns = [TIME, np.full_like(TIME, 1.2)]
    for signals in stages:
        columns += signals
    names = ["time", "v(vdd)"] + [f"s{k}_{n}" for k in range(len(stages)) for n in stage_stats.SIGNALS]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def six(first):
    return [first] + [stage(0.0, 0.0, 50e-9) for _ in range(5)]


def test_common_mode_error_at_both_events(tmp_path):
    # stage 1 sits 12 mV high until 50 ns and 5 mV low after it
    figures = stage_stats.stage_figures(stage_stats.read_waves(write(tmp_path / "w.txt", six(stage(0.012, -0.005, 50e-9)))), 0)
    assert figures["cm_sd_mv_s1"] == pytest.approx(12, abs=0.01)
    assert figures["cm_req_mv_s1"] == pytest.approx(12, abs=0.01)
    assert figures["cm_sd_mv_s2"] == pytest.approx(0, abs=0.01)


def test_worst_is_found_in_either_order(tmp_path):
    late = stage_stats.stage_figures(stage_stats.read_waves(write(tmp_path / "a.txt", six(stage(0.003, -0.017, 50e-9)))), 0)
    early = stage_stats.stage_figures(stage_stats.read_waves(write(tmp_path / "b.txt", six(stage(-0.017, 0.003, 50e-9)))), 0)
    assert late["cm_sd_mv_s1"] == pytest.approx(17, abs=0.01)
    assert early["cm_sd_mv_s1"] == pytest.approx(17, abs=0.01)


def test_differential_swing_does_not_read_as_common_mode(tmp_path):
    figures = stage_stats.stage_figures(
        stage_stats.read_waves(write(tmp_path / "w.txt", six(stage(0.004, 0.004, 50e-9, differential=0.6)))), 0)
    assert figures["cm_sd_mv_s1"] == pytest.approx(4, abs=0.01)


def test_start_time_leaves_out_earlier_events(tmp_path):
    waves = stage_stats.read_waves(write(tmp_path / "w.txt", six(stage(0.030, 0.002, 50e-9, timeouts=[30e-9, 80e-9]))))
    figures = stage_stats.stage_figures(waves, 50e-9)
    assert figures["cm_sd_mv_s1"] == pytest.approx(2, abs=0.01)
    assert figures["requests_s1"] == 1
    assert figures["timeouts_s1"] == 1
    assert stage_stats.stage_figures(waves, 0)["requests_s1"] == 2


def test_merge_takes_worst_and_sums_counts():
    merged = stage_stats.merge([{"cm_sd_mv_s1": 3.0, "requests_s1": 8}, {"cm_sd_mv_s1": 9.0, "requests_s1": 8}])
    assert merged == {"cm_sd_mv_s1": 9.0, "requests_s1": 16}
    merged = stage_stats.merge([{"cm_sd_mv_s1": 9.0, "requests_s1": 8}, {"cm_sd_mv_s1": 3.0, "requests_s1": 7}])
    assert merged == {"cm_sd_mv_s1": 9.0, "requests_s1": 15}


def test_refuses_missing_file(tmp_path):
    with pytest.raises(stage_stats.StatsError):
        stage_stats.read_waves(tmp_path / "none.txt")


def test_refuses_short_header(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(vdd)\n0 1.2\n1e-9 1.2\n")
    with pytest.raises(stage_stats.StatsError, match="columns"):
        stage_stats.read_waves(path)


def test_refuses_garbled_number(tmp_path):
    path = write(tmp_path / "w.txt", six(stage(0.0, 0.0, 50e-9)))
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(stage_stats.StatsError, match="unreadable"):
        stage_stats.read_waves(path)


def test_refuses_truncated_row(tmp_path):
    path = write(tmp_path / "w.txt", six(stage(0.0, 0.0, 50e-9)))
    text = path.read_text()
    path.write_text(text[: text.rindex(" ")] + "\n")
    with pytest.raises(stage_stats.StatsError):
        stage_stats.read_waves(path)


def test_command_fails_on_bad_file(tmp_path, capsys):
    assert stage_stats.main([str(tmp_path / "none.txt"), "--start-ns", "0"]) == 1
