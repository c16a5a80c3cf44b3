import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from niktailcal.iip3 import RecordError
from niktailcal.recal import analyse, main, read_pass

CASES = Path(__file__).parent / "cases"
STEP = 1e-9
TIME = np.arange(0.0, 6e-6, STEP)
ON, OFF, BURST = 1.0e-6, 3.2e-6, 5.0e-6
CODES = [(ON, 10.0), (2.0e-6, 10.5), (2.25e-6, 11.0), (2.5e-6, 11.5), (2.75e-6, 11.0), (3.0e-6, 11.5)]
UNIT = 6.25e-6


def code_trace():
    code = np.full(TIME.size, CODES[0][1])
    for start, value in CODES:
        code[TIME >= start] = value
    return code


def pass_record(scales=(1.0, 1.0, 1.0, 1.0)):
    """Lane current (6 + code) x 6.25 uA, as a DAC on a base of 6 units would give."""
    code = code_trace()
    record = {
        "code": code,
        "busy": ((TIME >= 0.9e-6) & (TIME < OFF)).astype(float),
        "rep_en": ((TIME >= ON) & (TIME < OFF)).astype(float),
        "burst": (TIME >= BURST).astype(float),
    }
    for lane, scale in enumerate(scales):
        record[f"lane{lane}"] = scale * UNIT * (6.0 + code)
    return record


def bump(height, centre, width=20e-9):
    return height * np.maximum(0.0, 1.0 - np.abs(TIME - centre) / width)


def write_pass(path, record, skip=()):
    names = ["time"] + [name for name in record if name not in skip]
    columns = [TIME] + [record[name] for name in names[1:]]
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_steps_of_a_half_lsb():
    result = analyse(TIME, pass_record())
    assert result["steps"] == 5
    assert result["step_pct"] == pytest.approx(100 * 0.5 / 16.0, rel=1e-3)
    assert result["switch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["glitch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_lane_scale_does_not_move_the_figures():
    plain = analyse(TIME, pass_record())
    scaled = analyse(TIME, pass_record((1.0, 1.3, 0.7, 2.0)))
    assert scaled["step_pct"] == pytest.approx(plain["step_pct"], rel=1e-6)


def test_clock_ripple_and_code_glitches_are_ignored():
    record = pass_record()
    record["code"][(TIME >= 2.5e-6) & (TIME < 2.503e-6)] = 0.0
    for lane in range(4):
        record[f"lane{lane}"] = record[f"lane{lane}"] * (1 + 2e-3 * np.sin(2 * math.pi * 20e6 * TIME))
    result = analyse(TIME, record)
    assert result["steps"] == 5
    assert result["step_pct"] == pytest.approx(100 * 0.5 / 16.0, rel=1e-3)


@pytest.mark.parametrize("lane", [0, 3])
def test_largest_step_of_any_lane(lane):
    record = pass_record()
    record[f"lane{lane}"] = record[f"lane{lane}"] * np.where((TIME >= 2.25e-6) & (TIME < 2.5e-6), 1.02, 1.0)
    expected = 100 * (17.0 * 1.02 - 16.5) / 16.5
    assert analyse(TIME, record)["step_pct"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("lane, sign", [(0, -1.0), (3, 1.0)])
def test_carry_glitch_of_ten_nanoseconds(lane, sign):
    record = pass_record()
    # step 10.5 to 11 at 2.25 us: 16.5 to 17 units, mean 16.75
    depth = 0.4 * UNIT
    edge = 16.5 * UNIT if sign < 0 else 17.0 * UNIT
    record[f"lane{lane}"][(TIME >= 2.252e-6) & (TIME < 2.262e-6)] = edge + sign * depth
    result = analyse(TIME, record)
    assert result["glitch_pct"] == pytest.approx(100 * 0.4 / 16.75, rel=1e-6)
    assert result["step_pct"] == pytest.approx(100 * 0.5 / 16.0, rel=1e-3)


def test_largest_glitch_of_several_steps():
    record = pass_record()
    record["lane1"][(TIME >= 2.001e-6) & (TIME < 2.011e-6)] = 15.9 * UNIT
    record["lane2"][(TIME >= 2.751e-6) & (TIME < 2.761e-6)] = 17.7 * UNIT
    assert analyse(TIME, record)["glitch_pct"] == pytest.approx(100 * 0.2 / 17.25, rel=1e-6)


def test_settling_inside_the_band_is_no_glitch():
    record = pass_record()
    after = TIME >= 2.5e-6
    settling = np.where(after, np.exp(-(TIME - 2.5e-6) / 10e-9), 0.0)
    record["lane0"] = record["lane0"] - 0.5 * UNIT * settling * (TIME < 2.75e-6)
    assert analyse(TIME, record)["glitch_pct"] == pytest.approx(0.0, abs=1e-6)


def test_glitch_at_the_last_step():
    record = pass_record()
    record["lane0"][(TIME >= 3.003e-6) & (TIME < 3.013e-6)] = 16.8 * UNIT
    assert analyse(TIME, record)["glitch_pct"] == pytest.approx(100 * 0.2 / 17.25, rel=1e-6)


@pytest.mark.parametrize("larger", ["on", "off"])
def test_switching_peak_of_either_edge(larger):
    record = pass_record()
    idle = UNIT * 16.0
    final = UNIT * 17.5
    on_height, off_height = (0.3, 0.15) if larger == "on" else (0.15, 0.3)
    record["lane1"] = record["lane1"] + bump(on_height / 100 * idle, ON + 100e-9)
    record["lane2"] = record["lane2"] - bump(off_height / 100 * final, OFF + 300e-9)
    assert analyse(TIME, record)["switch_pct"] == pytest.approx(max(on_height, off_height), rel=1e-3)


def test_step_settling_is_not_a_switching_peak():
    record = pass_record()
    record["lane0"] = record["lane0"] + bump(0.05 * UNIT, 2.0e-6 + 20e-9)
    assert analyse(TIME, record)["switch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_first_step_carry_is_not_a_switching_peak():
    # the code lines pass 17.5 for 1 ns on the way to 10.5, and the lane dips with them
    record = pass_record()
    skew = (TIME >= 2.0e-6 - STEP) & (TIME < 2.0e-6)
    record["code"][skew] = 17.5
    record["lane0"][(TIME >= 2.0e-6 - STEP) & (TIME < 2.01e-6)] = 15.0 * UNIT
    result = analyse(TIME, record)
    assert result["steps"] == 5
    assert result["switch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["glitch_pct"] == pytest.approx(100 * 1.0 / 16.25, rel=1e-6)


def test_last_step_settling_as_rep_en_falls():
    record = pass_record()
    record["code"][TIME >= OFF - 50e-9] = 12.0
    settling = np.where(TIME >= OFF - 50e-9, np.exp(-(TIME - OFF + 50e-9) / 15e-9), 0.0)
    plateau = np.where((TIME >= OFF + 200e-9) & (TIME < OFF + 1.2e-6), 0.0012, 0.0)
    final = UNIT * 18.0
    record["lane0"] = UNIT * (6.0 + record["code"]) - 0.02 * final * settling + plateau * final
    assert analyse(TIME, record)["switch_pct"] == pytest.approx(0.12, rel=1e-3)


def test_second_burst_is_not_a_switching_peak():
    record = pass_record()
    for lane in range(4):
        record[f"lane{lane}"][TIME >= BURST] *= 1.05
    assert analyse(TIME, record)["switch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_code_moving_after_rep_en_falls_fails():
    record = pass_record()
    record["code"][TIME >= 3.5e-6] = 12.0
    with pytest.raises(RecordError, match="after rep_en falls"):
        analyse(TIME, record)


def test_pass_without_steps_fails():
    record = pass_record()
    record["code"][:] = 10.0
    with pytest.raises(RecordError, match="never moves"):
        analyse(TIME, record)


def test_dead_lane_fails():
    record = pass_record()
    record["lane2"][:] = 0.0
    with pytest.raises(RecordError, match="no current"):
        analyse(TIME, record)


def test_the_pass_is_the_last_stretch_with_the_replica_on():
    record = pass_record()
    power_up = TIME < 0.5e-6
    record["rep_en"][power_up] = 1.0
    for lane in range(4):
        record[f"lane{lane}"][power_up] = 0.0
    assert analyse(TIME, record)["step_pct"] == pytest.approx(100 * 0.5 / 16.0, rel=1e-3)


def test_replica_never_on_fails():
    record = pass_record()
    record["rep_en"][:] = 0.0
    with pytest.raises(RecordError, match="never rises"):
        analyse(TIME, record)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "pass.txt"
    write_pass(path, pass_record(), skip=("lane3",))
    with pytest.raises(RecordError, match="lane3"):
        read_pass(path)


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="line 3"):
        read_pass(CASES / "recal_garbled.txt")


def test_cli_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "pass.txt"
    write_pass(path, pass_record())
    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"pass_steps", "step_pct", "glitch_pct", "switch_pct"}
    assert float(printed["step_pct"]) == pytest.approx(3.125, rel=1e-3)


@pytest.mark.parametrize("case", ["recal_garbled.txt", "absent.txt"])
def test_command_exits_non_zero_with_message(case):
    result = subprocess.run(
        [sys.executable, "-m", "niktailcal.recal", str(CASES / case)],
        capture_output=True,
        text=True,
        check=False,
    )
    assert result.returncode != 0
    assert result.stderr.startswith("recal: ")
    assert "step_pct" not in result.stdout
