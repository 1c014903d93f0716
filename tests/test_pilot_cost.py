# ------------------------------------------------------------------------------
# test_pilot_cost.py    tests of the pilot's cost figures
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import pilot_cost  # noqa: E402


def report(cpu, iterations, points):
    return (f"Total analysis time (seconds) = {cpu}\n\nTotal iterations = {iterations}\n\n"
            f"Transient iterations = {iterations}\n\nTransient timepoints = {points}\n")


LOG = "Circuit: pilot\n" + report(100.0, 3000, 1000) + "note\n" + report(500.0, 11000, 3000)

NETLIST = """
.subckt inv a y vdd vss
XM1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
XM3 y m
+ vss vss sg13_lv_nmos w=1u l=0.13u
C1 y vss 1f
.ends
.subckt top a y vdd vss
x1 a m vdd vss pair
x2 m y vdd vss inv
.ends
.subckt inv a y vdd vss
XM1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
"""


def test_cost_of_one_conversion():
    figures = pilot_cost.per_conversion(LOG, 4)
    assert figures["cpu_s_per_conversion"] == pytest.approx(100.0)
    assert figures["points_per_conversion"] == pytest.approx(500.0)
    assert figures["iterations_per_conversion"] == pytest.approx(2000.0)
    assert figures["preroll_cpu_s"] == pytest.approx(100.0)


def test_refuses_single_report():
    with pytest.raises(pilot_cost.CostError, match="2 expected"):
        pilot_cost.per_conversion(report(1, 2, 3), 4)


def test_refuses_incomplete_report():
    with pytest.raises(pilot_cost.CostError, match="incomplete"):
        pilot_cost.per_conversion(LOG.replace("Transient timepoints = 3000", ""), 4)


def test_refuses_report_that_did_not_grow():
    with pytest.raises(pilot_cost.CostError, match="did not grow"):
        pilot_cost.per_conversion(report(5.0, 10, 10) + report(5.0, 20, 20), 4)


def test_counts_every_instance_and_keeps_first_definition():
    # pair: 2 inverters of 2 plus one more; top: pair and one inverter
    assert pilot_cost.devices(pilot_cost.subcircuits(NETLIST), "top") == 7


def test_refuses_missing_top():
    with pytest.raises(pilot_cost.CostError, match="no subcircuit"):
        pilot_cost.devices(pilot_cost.subcircuits(NETLIST), "nitap_adc")


def test_refuses_recursion():
    cells = pilot_cost.subcircuits(".subckt a x\nx1 x a\n.ends\n")
    with pytest.raises(pilot_cost.CostError, match="contains itself"):
        pilot_cost.devices(cells, "a")


def test_command_fails_on_missing_log(tmp_path, capsys):
    assert pilot_cost.main([str(tmp_path / "none.log"), "--conversions", "4"]) == 1
