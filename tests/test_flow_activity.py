import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic" / "flow"))

from activity import VcdError, vcd_activity  # noqa: E402

CASES = ROOT / "tests" / "cases"


def clock_case():
    return (CASES / "flow_activity_clock.vcd").read_text()


def test_known_toggle_rates():
    activity, span = vcd_activity(clock_case(), "power_tb.dut")
    assert span == pytest.approx(200e-9)
    # clk: 8 edges in 200 ns, high half the time
    assert activity["clk"][0] == pytest.approx(8 / 200e-9)
    assert activity["clk"][1] == pytest.approx(0.5)
    # state goes 00, 01, 10, 11: bit 0 toggles three times, bit 1 twice
    assert activity["state[0]"][0] == pytest.approx(3 / 200e-9)
    assert activity["state[1]"][0] == pytest.approx(1 / 200e-9)
    assert activity["state[1]"][1] == pytest.approx(125 / 200)
    assert activity["state[0]"][1] == pytest.approx(75 / 200)


def test_unknown_start_is_no_toggle():
    activity, _ = vcd_activity(clock_case(), "power_tb.dut")
    # x to 0 is not a toggle, 0 to 1 is
    assert activity["done"][0] == pytest.approx(1 / 200e-9)
    assert activity["done"][1] == pytest.approx(100 / 200)


def test_scope_keeps_to_its_own_variables():
    activity, _ = vcd_activity(clock_case(), "power_tb.dut")
    assert "Phase" not in activity
    outer, _ = vcd_activity(clock_case(), "power_tb")
    assert set(outer) == {"clk"}
    assert outer["clk"][0] == pytest.approx(1 / 200e-9)


def test_timescale_sets_the_rate():
    text = clock_case().replace("1ps", "1ns")
    activity, span = vcd_activity(text, "power_tb.dut")
    assert span == pytest.approx(200e-6)
    assert activity["clk"][0] == pytest.approx(8 / 200e-6)


def test_garbled_time_fails():
    with pytest.raises(VcdError):
        vcd_activity((CASES / "flow_activity_garbled.vcd").read_text(), "power_tb.dut")


def test_missing_scope_fails():
    with pytest.raises(VcdError):
        vcd_activity(clock_case(), "power_tb.core")


def test_truncated_header_fails():
    text = clock_case().split("$enddefinitions")[0]
    with pytest.raises(VcdError):
        vcd_activity(text, "power_tb.dut")


def test_no_timescale_fails():
    text = clock_case().replace("$timescale\n\t1ps\n$end\n", "")
    with pytest.raises(VcdError):
        vcd_activity(text, "power_tb.dut")


def test_empty_dump_fails():
    text = clock_case().split("#25000")[0]
    with pytest.raises(VcdError):
        vcd_activity(text, "power_tb.dut")
