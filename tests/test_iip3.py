import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from niktailcal.iip3 import RecordError, iip3_dbm, lane_iip3, main

CASES = Path(__file__).parent / "cases"
F1, F2 = 10e6, 11e6
TIME = np.arange(2000) * 0.5e-9


def two_tone(amplitude, first=F1, second=F2):
    return amplitude * (np.cos(2 * math.pi * first * TIME) + np.cos(2 * math.pi * second * TIME + 0.7))


def dbm_of(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * 100.0) / 1e-3)


def square_law_pair(vin, vov=0.2):
    limit = math.sqrt(2) * vov
    clipped = np.clip(vin, -limit, limit)
    return 0.5 * clipped * np.sqrt(np.maximum(4 * vov**2 - clipped**2, 0.0))


def tone_amplitude_dbm(level_dbm):
    return math.sqrt(2 * 100.0 * 1e-3 * 10 ** (level_dbm / 10))


def write_record(path, time, lanes):
    names = ["time"]
    columns = [time]
    for index, (vin, vout) in enumerate(lanes):
        names += [f"vin{index}", f"vout{index}"]
        columns += [vin, vout]
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_cubic_gives_known_intercept():
    a1, a3 = 3.0, -0.8
    vin = two_tone(0.005)
    expected = dbm_of(math.sqrt(4 * a1 / (3 * abs(a3))))
    assert iip3_dbm(TIME, vin, a1 * vin + a3 * vin**3, F1, F2) == pytest.approx(expected, abs=0.05)


def test_cubic_gain_does_not_move_intercept():
    vin = two_tone(0.005)
    first = iip3_dbm(TIME, vin, 3.0 * vin - 0.8 * vin**3, F1, F2)
    second = iip3_dbm(TIME, vin, 6.0 * vin - 1.6 * vin**3, F1, F2)
    assert first == pytest.approx(second, abs=1e-6)


def test_stronger_cubic_lowers_intercept_by_3db():
    vin = two_tone(0.005)
    weak = iip3_dbm(TIME, vin, 3.0 * vin - 0.8 * vin**3, F1, F2)
    strong = iip3_dbm(TIME, vin, 3.0 * vin - 1.6 * vin**3, F1, F2)
    assert weak - strong == pytest.approx(10 * math.log10(2), abs=0.05)


def test_square_law_pair_at_test_level():
    vin = two_tone(tone_amplitude_dbm(-10))
    assert iip3_dbm(TIME, vin, square_law_pair(vin), F1, F2) == pytest.approx(1.86, abs=0.02)


def test_square_law_pair_small_signal_limit():
    vin = two_tone(tone_amplitude_dbm(-30))
    assert iip3_dbm(TIME, vin, square_law_pair(vin), F1, F2) == pytest.approx(3.28, abs=0.02)


def test_test_level_is_checked():
    vin = two_tone(tone_amplitude_dbm(-10))
    assert iip3_dbm(TIME, vin, square_law_pair(vin), F1, F2, level_dbm=-10) == pytest.approx(1.86, abs=0.02)
    half = vin / 2
    with pytest.raises(RecordError, match="not -10.00 dBm"):
        iip3_dbm(TIME, half, square_law_pair(half), F1, F2, level_dbm=-10)


def test_swapped_tones_give_same_result():
    vin = two_tone(tone_amplitude_dbm(-10))
    swapped = two_tone(tone_amplitude_dbm(-10), F2, F1)
    forward = iip3_dbm(TIME, vin, square_law_pair(vin), F1, F2)
    backward = iip3_dbm(TIME, swapped, square_law_pair(swapped), F2, F1)
    assert forward == pytest.approx(backward, abs=0.01)


@pytest.mark.parametrize("stronger", ["low", "high"])
def test_unequal_sidebands_report_the_worse(stronger):
    vin = two_tone(0.005)
    a1 = 3.0
    base = a1 * vin - 0.8 * vin**3
    extra = 1e-5 * np.cos(2 * math.pi * (2 * F1 - F2 if stronger == "low" else 2 * F2 - F1) * TIME)
    balanced = iip3_dbm(TIME, vin, base, F1, F2)
    skewed = iip3_dbm(TIME, vin, base + extra, F1, F2)
    assert skewed < balanced - 0.5


def test_lanes_are_reported_separately(tmp_path):
    vin = two_tone(tone_amplitude_dbm(-10))
    record = tmp_path / "record.txt"
    write_record(record, TIME, [(vin, square_law_pair(vin, 0.2)), (vin, square_law_pair(vin, 0.18))])
    first, second = lane_iip3(record, F1, F2, 0.0, 1e-6, 2)
    assert first == pytest.approx(1.86, abs=0.02)
    assert second < first - 0.5


def test_cli_prints_one_figure_per_lane(tmp_path, capsys):
    vin = two_tone(tone_amplitude_dbm(-10))
    record = tmp_path / "record.txt"
    write_record(record, TIME, [(vin, square_law_pair(vin))] * 4)
    assert main([str(record), "--start", "0", "--lanes", "4"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert [line.split("=")[0].strip() for line in lines if line] == ["iip3_dbm"] * 4


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="short of the window"):
        lane_iip3(CASES / "iip3_truncated.txt", F1, F2, 0.0, 1e-6, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        lane_iip3(tmp_path / "absent.txt", F1, F2, 0.0, 1e-6, 1)


def test_garbled_line_fails():
    with pytest.raises(RecordError, match="line 4"):
        lane_iip3(CASES / "iip3_garbled.txt", F1, F2, 0.0, 1e-9, 1)


def test_missing_lane_column_fails(tmp_path):
    vin = two_tone(0.01)
    record = tmp_path / "record.txt"
    write_record(record, TIME, [(vin, vin)])
    with pytest.raises(RecordError, match="vin1"):
        lane_iip3(record, F1, F2, 0.0, 1e-6, 2)


@pytest.mark.parametrize("case", ["iip3_truncated.txt", "iip3_garbled.txt", "absent.txt"])
def test_command_exits_non_zero_with_message(case):
    result = subprocess.run(
        [sys.executable, "-m", "niktailcal.iip3", str(CASES / case), "--start", "0", "--lanes", "1"],
        capture_output=True,
        text=True,
        check=False,
    )
    assert result.returncode != 0
    assert result.stderr.startswith("iip3: ")
    assert "iip3_dbm" not in result.stdout


def test_cli_prints_under_the_given_name(tmp_path, capsys):
    vin = two_tone(tone_amplitude_dbm(-10))
    record = tmp_path / "record.txt"
    write_record(record, TIME, [(vin, square_law_pair(vin))])
    assert main([str(record), "--start", "0", "--lanes", "1", "--name", "iip3_frozen_dbm"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "iip3_frozen_dbm"
    assert float(value) == pytest.approx(1.86, abs=0.02)


def test_cli_refuses_a_name_that_is_no_figure(tmp_path):
    record = tmp_path / "record.txt"
    write_record(record, TIME, [(two_tone(0.01), two_tone(0.01))])
    with pytest.raises(SystemExit):
        main([str(record), "--start", "0", "--lanes", "1", "--name", "iip3 dbm"])


@pytest.mark.parametrize("late_vov", [0.2, 0.18])
def test_window_at_the_end_of_the_record(tmp_path, late_vov):
    early_vov = 0.38 - late_vov
    time = np.arange(5000) * 0.5e-9
    vin = tone_amplitude_dbm(-10) * (
        np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time + 0.7)
    )
    vout = np.where(time < 1.5e-6, square_law_pair(vin, early_vov), square_law_pair(vin, late_vov))
    record = tmp_path / "record.txt"
    write_record(record, time, [(vin, vout)])
    (at_end,) = lane_iip3(record, F1, F2, None, 1e-6, 1)
    (late,) = lane_iip3(record, F1, F2, time[-1] - 1e-6, 1e-6, 1)
    (early,) = lane_iip3(record, F1, F2, 0.0, 1e-6, 1)
    assert at_end == pytest.approx(late, abs=1e-6)
    assert abs(at_end - early) > 0.5


def test_window_at_the_end_of_a_short_record_fails(tmp_path):
    vin = two_tone(0.01)
    record = tmp_path / "record.txt"
    write_record(record, TIME[:1000], [(vin[:1000], vin[:1000])])
    with pytest.raises(RecordError, match="short of the window"):
        lane_iip3(record, F1, F2, None, 1e-6, 1)
