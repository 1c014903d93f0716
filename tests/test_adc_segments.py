# ------------------------------------------------------------------------------
# test_adc_segments.py    tests of the segmented converter record
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import adc_segments  # noqa: E402
import fft  # noqa: E402


def segment(codes, first_ns=535.0, warmup=3):
    rows = [(85.0 + 50 * index, 0, 0, 0) for index in range(warmup)]
    rows += [(first_ns + 50 * index, code, 1, 0) for index, code in enumerate(codes)]
    return rows


def test_join_keeps_segment_order():
    joined = adc_segments.join([segment([1, 2, 3]), segment([4, 5, 6])], 2)
    assert [row[1] for row in joined] == [1, 2, 4, 5]


def test_joined_segments_rebuild_a_coherent_tone():
    # four segments of a 64-sample record, 15 cycles, each shifted by 16
    # samples as the deck's segment_shift does
    samples, cycles, per = 64, 15, 16
    index = np.arange(samples)
    codes = np.round(127.5 + 120 * np.sin(2 * np.pi * cycles * index / samples)).astype(int)
    parts = [segment(list(codes[k * per:(k + 1) * per]) + [0]) for k in range(4)]
    joined = adc_segments.join(parts, per)
    figures = fft.spectrum_figures(np.array([row[1] for row in joined]), cycles)
    assert figures["sndr_db"] > 45


def test_refuses_misaligned_segment():
    with pytest.raises(adc_segments.SegmentError, match="first valid code"):
        adc_segments.join([segment([1, 2]), segment([3, 4], first_ns=585.0)], 2)


def test_refuses_short_segment():
    with pytest.raises(adc_segments.SegmentError, match="valid codes"):
        adc_segments.join([segment([1, 2]), segment([3])], 2)


def test_refuses_garbled_record(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# time_ns code dvalid late\n85 12 1\n")
    with pytest.raises(adc_segments.SegmentError, match="unreadable"):
        adc_segments.read_segment(path)


def test_deck_needs_its_shift_line():
    with pytest.raises(adc_segments.SegmentError, match="segment_shift"):
        adc_segments.segment_deck("title\nvdd vdd 0 1.2\n", "/root", "h.spice", "c.spice", 0.0, "ctrl.vvp", 1)


def test_deck_shift_seed_and_model_path():
    template = ('title\n.param segment_shift = 0\n'
                '.model nitap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_fast.vvp"] delay=5p\n'
                '.include $ROOT/spice/x.spice\n')
    deck = adc_segments.segment_deck(template, "/project", "h.spice", "c.spice", 8e-7, "ctrl_fast.vvp", 3)
    assert ".param segment_shift = 8.000000000e-07" in deck
    assert ".option seed=3" in deck
    assert 'sim_args=["./ctrl_fast.vvp"]' in deck
    assert ".include /project/spice/x.spice" in deck
    assert deck.split("\n")[0] == "title"


def test_main_fails_without_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = adc_segments.main(["--deck", "benches/adc_fs4.sp", "--segments", "4", "--samples", "64",
                                "--cycles", "15", "--stats-from-ns", "0"])
    assert status == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
