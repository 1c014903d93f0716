# ------------------------------------------------------------------------------
# test_ctrl_timing.py    tests of the control-input timing measurement
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_timing  # noqa: E402

HEADER = """$timescale 1 fs $end
$var wire 1 ! d_clk $end
$var wire 1 " d_h1 $end
$var wire 1 # d_eoc $end
$enddefinitions $end
$dumpvars
1!
0"
0#
$end
"""


def record(*lines):
    return HEADER + "\n".join(lines) + "\n"


def test_delays_in_both_orders():
    # clock falls at 10 ns and 60 ns; d_h1 moves 7 ns after a fall,
    # d_eoc 3 ns after the other one
    early_second = record("#10000000", "0!", "#17000000", '1"', "#35000000", "1!",
                          "#60000000", "0!", "#63000000", "1#")
    early_first = record("#10000000", "0!", "#13000000", "1#", "#35000000", "1!",
                         "#60000000", "0!", "#67000000", '1"')
    for text, wire in ((early_second, "d_eoc"), (early_first, "d_eoc")):
        delay, name = ctrl_timing.least_delay(ctrl_timing.read_vcd(text), "d_clk")
        assert delay == pytest.approx(3.0)
        assert name == wire


def test_rising_edge_is_not_the_reference():
    # a change 1 ns after a rising edge is 21 ns after the fall before it
    text = record("#10000000", "0!", "#30000000", "1!", "#31000000", '1"')
    delay, _ = ctrl_timing.least_delay(ctrl_timing.read_vcd(text), "d_clk")
    assert delay == pytest.approx(21.0)


def test_timescale_in_picoseconds():
    text = record("#1", "0!", "#2", '1"').replace("1 fs", "1 ps")
    text = text.replace("#1\n", "#10000\n").replace("#2\n", "#12500\n")
    delay, _ = ctrl_timing.least_delay(ctrl_timing.read_vcd(text), "d_clk")
    assert delay == pytest.approx(2.5)


@pytest.mark.parametrize("text, message", [
    (record("#10000000", "0!", "#12000000", "1?"), "unreadable"),
    (HEADER.split("$enddefinitions")[0], "truncated"),
    (record("#10000000", '1"'), "never falls"),
    (record("#10000000", "0!"), "no input changed"),
])
def test_refuses_bad_records(text, message):
    with pytest.raises(ctrl_timing.VcdError, match=message):
        ctrl_timing.least_delay(ctrl_timing.read_vcd(text), "d_clk")


def test_main_fails_on_missing_and_empty(tmp_path, capsys):
    assert ctrl_timing.main(["--record", str(tmp_path / "absent.vcd")]) == 1
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    assert ctrl_timing.main(["--record", str(empty)]) == 1
    assert "empty" in capsys.readouterr().err


def test_main_prints_figure(tmp_path, capsys):
    path = tmp_path / "ok.vcd"
    path.write_text(record("#10000000", "0!", "#14000000", '1"'))
    assert ctrl_timing.main(["--record", str(path)]) == 0
    assert "ctrl_input_margin_ns = 4.0000" in capsys.readouterr().out
