# ------------------------------------------------------------------------------
# test_residues.py    tests of the stage-residue and flash-decision reading
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import residues  # noqa: E402
import stage_stats  # noqa: E402

TIME = np.linspace(0, 100e-9, 10001)
VREF = 0.4


def pulse(rises, width=2e-9):
    wave = np.zeros_like(TIME)
    for start in rises:
        wave[(TIME >= start) & (TIME < start + width)] = 1.2
    return wave


def chain(first, stages, errors=(0.0,) * 5):
    """Stage outputs of one conversion from stage 1's residue, the
    decisions of stages 2 to 6 and their residue errors."""
    outputs = [first]
    for decision, error in zip(stages, errors):
        outputs.append(2 * outputs[-1] - decision * VREF + error)
    return outputs


def write_segment(folder, conversions, codes):
    """One segment: CLK falls at 10 and 60 ns, stage k requests 6k ns
    after each fall and holds its output of that conversion until the next
    fall, and the code of each conversion is read 125 ns after its fall."""
    folder.mkdir(parents=True)
    falls = [10e-9, 60e-9]
    clk = np.zeros_like(TIME)
    for fall in falls:
        clk[(TIME >= fall - 25e-9) & (TIME < fall)] = 1.2
    columns = [TIME, np.full_like(TIME, 1.2), clk, np.zeros_like(TIME)]
    names = ["time", "v(vdd)", "v(clk)", "v(ack)"]
    for k in range(stage_stats.STAGES):
        differential = np.where(TIME < falls[1], conversions[0][k], conversions[1][k])
        requests = [fall + 6e-9 * (k + 1) for fall in falls]
        columns += [0.6 + differential / 2, 0.6 - differential / 2, pulse([t - 1e-9 for t in requests]),
                    pulse(requests), np.zeros_like(TIME)]
        names += [f"s{k}_{n}" for n in stage_stats.SIGNALS]
    with open(folder / "stages.txt", "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    lines = ["# time_ns code dvalid late", "85 0 0 0"]
    lines += [f"{fall * 1e9 + 125:.0f} {code} 1 0" for fall, code in zip(falls, codes)]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


def code_of(first_decision, stages, flash):
    return flash + sum((d + 1) << (6 - k) for k, d in enumerate([first_decision] + list(stages)))


def test_residue_error_and_wrong_flash_decision(tmp_path):
    stages = [0, 1, 0, 0, 0]
    # 0.1062, 0.2124, 0.0248, 0.0525, 0.1050 and 0.2101 V: stage 4 comes
    # out 3 mV high, and the flash reads stage 6's 0.21 V below +0.2 V
    wrong = chain(0.10619, stages, errors=(0.0, 0.0, 0.003, 0.0, 0.0))
    # -0.03, -0.06, -0.12, 0.16, -0.08 and -0.16 V, read right
    right = chain(-0.03, [0, 0, -1, 1, 0])
    assert wrong[-1] == pytest.approx(0.2101, abs=1e-4)
    write_segment(tmp_path / "segment0", [wrong, right],
                  [code_of(1, stages, 2), code_of(0, [0, 0, -1, 1, 0], 1)])
    rows = residues.read_record(tmp_path, 1, 2, 125.0, 50.0, VREF)
    assert rows[0]["stages"] == stages
    assert [row["flash"] for row in rows] == [2, 1]
    assert [row["ideal"] for row in rows] == [3, 1]
    figures = residues.figures(rows)
    assert figures["residue_err_mv_s4"] == pytest.approx(3.0, abs=0.01)
    assert figures["residue_err_mv_s3"] == pytest.approx(0.0, abs=0.01)
    assert figures["flash_wrong"] == 1
    # with ideal stages after stage 6 the wrong decision is put right; the
    # right conversion keeps its code whichever stage the ideal part starts at
    assert residues.ideal_back_end(rows[0], 6, VREF) == rows[0]["code"] + 1
    for stage in range(1, 7):
        assert residues.ideal_back_end(rows[1], stage, VREF) == rows[1]["code"]


def test_refuses_code_that_does_not_fit_the_stages(tmp_path):
    outputs = chain(0.1, [0, 0, 0, 0, 0])
    write_segment(tmp_path / "segment0", [outputs, outputs], [code_of(0, [0] * 5, 2) + 8, code_of(0, [0] * 5, 2)])
    with pytest.raises(residues.ResidueError, match="does not fit"):
        residues.read_record(tmp_path, 1, 2, 125.0, 50.0, VREF)


def test_refuses_a_clamped_code():
    with pytest.raises(residues.ResidueError, match="clamped"):
        residues.decisions(chain(0.3, [1, 1, 1, 1, 1]), 255, VREF)


def test_refuses_a_stage_with_no_request(tmp_path):
    outputs = chain(0.1, [0, 0, 0, 0, 0])
    write_segment(tmp_path / "segment0", [outputs, outputs], [code_of(0, [0] * 5, 2)] * 2)
    path = tmp_path / "segment0" / "stages.txt"
    lines = path.read_text().split("\n")
    header = lines[0].split()
    column = header.index("s5_req")
    kept = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        if words:
            words[column] = "0"
            kept.append(" ".join(words))
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(residues.ResidueError, match="stage 6 has no request"):
        residues.read_record(tmp_path, 1, 2, 125.0, 50.0, VREF)


def test_refuses_too_few_codes(tmp_path):
    outputs = chain(0.1, [0, 0, 0, 0, 0])
    write_segment(tmp_path / "segment0", [outputs, outputs], [code_of(0, [0] * 5, 2)] * 2)
    with pytest.raises(residues.ResidueError, match="3 needed"):
        residues.read_record(tmp_path, 1, 3, 125.0, 50.0, VREF)


def test_command_fails_on_missing_folder(tmp_path):
    assert residues.main([str(tmp_path / "none"), "--segments", "1", "--samples", "2", "--latency-ns", "125"]) == 1
