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


def clock(falls=(10e-9, 60e-9), high=25e-9):
    """High for `high` before every fall, low otherwise."""
    wave = np.zeros_like(TIME)
    for fall in falls:
        wave[(TIME >= fall - high) & (TIME < fall)] = 1.2
    return wave


def write(path, stages, clk=None, ack=None):
    columns = [TIME, np.full_like(TIME, 1.2), clock() if clk is None else clk, pulse([48e-9, 98e-9]) if ack is None else ack]
    for signals in stages:
        columns += signals
    names = ["time", "v(vdd)", "v(clk)", "v(ack)"] + [f"s{k}_{n}" for k in range(len(stages)) for n in stage_stats.SIGNALS]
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


def chained(offsets):
    """Six stages whose requests come at each CLK fall plus offsets[k]."""
    stages = []
    for offset in offsets:
        rises = [10e-9 + offset - 3e-9, 60e-9 + offset - 3e-9]
        stages.append(stage(0.0, 0.0, 50e-9, rises=rises))
    return stages


def test_stage_times_from_sampling_request_to_own_request(tmp_path):
    # requests 9, 15, 21, 27, 33 and 39 ns after each CLK fall
    offsets = [9e-9, 15e-9, 21e-9, 27e-9, 33e-9, 39e-9]
    figures = stage_stats.stage_figures(stage_stats.read_waves(write(tmp_path / "w.txt", chained(offsets))), 0)
    assert figures["stage_ns_s1"] == pytest.approx(9, abs=0.02)
    for k in range(2, 7):
        assert figures[f"stage_ns_s{k}"] == pytest.approx(6, abs=0.02)
    # the flash acknowledges at 48 and 98 ns, 38 ns after each fall, not
    # 13 ns after each rising CLK edge
    assert figures["chain_ns"] == pytest.approx(38, abs=0.02)


def test_worst_stage_time_in_either_order(tmp_path):
    slow_first = chained([9e-9, 15e-9, 21e-9, 27e-9, 33e-9, 39e-9])
    slow_first[2] = stage(0.0, 0.0, 50e-9, rises=[10e-9 + 24e-9 - 3e-9, 60e-9 + 21e-9 - 3e-9])
    slow_last = chained([9e-9, 15e-9, 21e-9, 27e-9, 33e-9, 39e-9])
    slow_last[2] = stage(0.0, 0.0, 50e-9, rises=[10e-9 + 21e-9 - 3e-9, 60e-9 + 24e-9 - 3e-9])
    for name, stages in (("a", slow_first), ("b", slow_last)):
        figures = stage_stats.stage_figures(stage_stats.read_waves(write(tmp_path / f"{name}.txt", stages)), 0)
        assert figures["stage_ns_s3"] == pytest.approx(9, abs=0.02)
        assert figures["stage_ns_s4"] == pytest.approx(6, abs=0.02)
    merged = stage_stats.merge([{"stage_ns_s1": 7.0, "chain_ns": 40.0}, {"stage_ns_s1": 9.0, "chain_ns": 38.0}])
    assert merged == {"stage_ns_s1": 9.0, "chain_ns": 40.0}


def test_refuses_missing_file(tmp_path):
    with pytest.raises(stage_stats.StatsError):
        stage_stats.read_waves(tmp_path / "none.txt")


def test_refuses_short_header(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(vdd) v(clk) v(ack)\n0 1.2 0 0\n1e-9 1.2 0 0\n")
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
