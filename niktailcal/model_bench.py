"""Model bench: block simulations, the error model and one whole-circuit iip3 run at a corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from niktailcal import model
from niktailcal.iip3 import RecordError, lane_iip3

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
IIP3_DECK = ROOT / "benches" / "iip3.sp"
TOP = "ip/niktailcal.sp"

# the record that the iip3 bench's post step reads, at the deck's output step
RECORD_LENGTH = 1e-6
RECORD_STEP = 0.25e-9
LANES = 4
LEVEL_DBM = -10.0

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
KIT_CELLS = re.compile(r"sky130_fd_sc_\w+\.spice$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|no such vector", re.IGNORECASE)

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""


class BenchError(Exception):
    """A simulation failed or its result cannot be read."""


class Runner:
    """Composes block decks with the corner's models and cells and runs them in one folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.top = None

    def top_level(self):
        """The top level with the logic's library path made absolute, since $ROOT is a signoff name."""
        if self.top is None:
            text = (ROOT / TOP).read_text()
            if "$ROOT" not in text:
                raise BenchError(f"{TOP} no longer names the logic library through $ROOT")
            self.top = self.folder / "niktailcal_top.sp"
            self.top.write_text(text.replace("$ROOT", str(ROOT)))
        return self.top

    def compose(self, deck, name, params=None):
        lines = Path(deck).read_text().splitlines()
        if not lines:
            raise BenchError(f"{deck} is empty")
        params = dict(params or {})
        body = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        for line in lines[1:]:
            include = INCLUDE.match(line)
            param = PARAM.match(line)
            if include:
                target = include.group(1)
                # kit cells come with the netlist, which lists the ones the circuit uses
                if KIT_CELLS.search(target):
                    continue
                path = self.top_level() if target == TOP else ROOT / target
                if not path.is_file():
                    raise BenchError(f"{deck} includes {target}, which is missing")
                line = f".include {path}"
            elif param and param.group(1) in params:
                line = f".param {param.group(1)}={params.pop(param.group(1))}"
            body.append(line)
        if params:
            raise BenchError(f"{deck} has no .param line for {', '.join(sorted(params))}")
        run_deck = self.folder / f"{name}.sp"
        run_deck.write_text("\n".join(body) + "\n")
        return run_deck

    def run(self, deck, name, params=None):
        """Run one deck and return its log; any ngspice error fails the bench."""
        run_deck = self.compose(deck, name, params)
        result = subprocess.run(
            ["ngspice", "-b", run_deck.name], cwd=self.folder, capture_output=True, text=True
        )
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice stopped on {name} (exit {result.returncode}), see {name}.log")
        errors = [line for line in log.splitlines() if FAILURE.search(line)]
        if errors:
            raise BenchError(f"ngspice reported on {name}: {errors[0].strip()}")
        return log


def deck_params(path, names):
    """Values of single .param lines and of .param lines holding several, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} has no .param {', '.join(missing)}")
    return {name: model.spice_number(values[name]) for name in names}


def two_tone():
    params = deck_params(IIP3_DECK, ["tone", "f1", "f2", "tone_start", "record_start"])
    return model.TwoTone(
        tone=params["tone"],
        f1=params["f1"],
        f2=params["f2"],
        tone_start=params["tone_start"],
        record_start=params["record_start"],
        record_length=RECORD_LENGTH,
        step=RECORD_STEP,
        level_dbm=LEVEL_DBM,
    )


# Block simulations

def read_dac_mirror(log, vdd):
    """DAC transfer and mirror ratios from the codes that dac_mirror.sp steps through."""
    points = sorted(set(re.findall(r"^idac_(\d+h?) = ", log, re.MULTILINE)), key=lambda name: int(name.rstrip("h")))
    plain = [point for point in points if not point.endswith("h")]
    halves = [point for point in points if point.endswith("h")]
    if len(plain) < 3 or len(halves) != 1:
        raise BenchError("dac_mirror gives fewer than three codes or no single code with the half cell")
    names = ["ready_v"]
    for point in points:
        names += [f"idac_{point}", f"irep_{point}"] + [f"ilane{lane}_{point}" for lane in range(LANES)]
    figures = model.read_figures(log, names, "dac_mirror")
    if figures["ready_v"] < 0.9 * vdd:
        raise BenchError(f"the reference's ready reads {figures['ready_v']:.3f} V in dac_mirror")

    dac = model.fit_dac(
        [int(point) for point in plain],
        [figures[f"idac_{point}"] for point in plain],
        int(halves[0].rstrip("h")),
        figures[f"idac_{halves[0]}"],
    )
    mirror = model.fit_mirror(
        [figures[f"idac_{point}"] for point in points],
        [np.mean([figures[f"ilane{lane}_{point}"] for lane in range(LANES)]) for point in points],
        [figures[f"irep_{point}"] for point in points],
    )
    return dac, mirror


def read_trip(log):
    names = [f"{kind}_swap{state}" for kind in ("trip_ibench", "trip_itail", "flip_itail") for state in (0, 1)]
    figures = model.read_figures(log, names, "trip")
    for state in (0, 1):
        if figures[f"flip_itail_swap{state}"] <= 0:
            raise BenchError(f"the comparator did not flip on the ramp with swap {'low' if state == 0 else 'high'}")
    return figures


STRONGARM_FIGURES = [
    "strongarm_window_s", "strongarm_gm_integral", "strongarm_tail_a", "strongarm_pair_gm_s",
]


def read_strongarm(folder, log):
    """The StrongARM's own noise on one decision, and what it was computed from.

    The pair's signal and its noise both build up with gm over the window, so the integration
    time is the window's gm integral over the gm at which the density was simulated.
    """
    figures = model.read_figures(log, STRONGARM_FIGURES, "strongarm_noise")
    bad = [name for name in STRONGARM_FIGURES if figures[name] <= 0]
    if bad:
        raise BenchError(f"strongarm_noise: {', '.join(bad)} is not positive")
    frequency, density = model.read_noise_spectrum(Path(folder) / "strongarm_noise.txt")
    integration_time = figures["strongarm_gm_integral"] / figures["strongarm_pair_gm_s"]
    figures["integration_time"] = integration_time
    figures["white_density"] = float(density[-1])
    return model.integrated_noise(frequency, density, integration_time), figures


def read_comparator(folder, trip_log, noise_log, strongarm_log):
    figures = read_trip(trip_log)
    curves = tuple(model.read_sense_curve(Path(folder) / f"sense_swap{state}.txt", state) for state in (0, 1))
    input_noise = model.read_figures(noise_log, ["sense_noise_v"], "comparator_noise")["sense_noise_v"]
    own_noise, strongarm = read_strongarm(folder, strongarm_log)
    comparator = model.Comparator(
        curves=curves,
        flip=(figures["flip_itail_swap0"], figures["flip_itail_swap1"]),
        input_noise=input_noise,
        own_noise=own_noise,
    )
    return comparator, figures | strongarm


def simulate_blocks(runner, vdd):
    dac, mirror = read_dac_mirror(runner.run(DECKS / "dac_mirror.sp", "dac_mirror"), vdd)
    trip_log = runner.run(DECKS / "trip.sp", "trip")
    trip = {"itrip": f"{read_trip(trip_log)['trip_ibench_swap0']:.6e}"}
    noise_log = runner.run(DECKS / "comparator_noise.sp", "comparator_noise", trip)
    strongarm_log = runner.run(DECKS / "strongarm_noise.sp", "strongarm_noise", trip)
    comparator, figures = read_comparator(runner.folder, trip_log, noise_log, strongarm_log)
    return dac, mirror, comparator, figures


def load_blocks(folder, vdd):
    """The same blocks read back from a finished run of this bench."""
    folder = Path(folder)
    names = ("dac_mirror", "trip", "comparator_noise", "strongarm_noise")
    try:
        logs = {name: (folder / f"{name}.log").read_text() for name in names}
    except OSError as error:
        raise BenchError(f"cannot read the block logs in {folder}: {error.strerror}") from None
    dac, mirror = read_dac_mirror(logs["dac_mirror"], vdd)
    comparator, _ = read_comparator(folder, logs["trip"], logs["comparator_noise"], logs["strongarm_noise"])
    return dac, mirror, comparator


def lane_curve(runner, tail, name="lane"):
    runner.run(DECKS / "lane.sp", name, {"itail": f"{tail:.6e}"})
    return model.read_lane_curve(runner.folder / "lane_dc.txt")


def whole_circuit(runner, stimulus):
    """One run of the iip3 deck as it stands, and the worst lane as its post step reads it."""
    log = runner.run(IIP3_DECK, "iip3")
    figures = model.read_figures(log, ["code", "done_us"], "the whole-circuit iip3 run")
    try:
        lanes = lane_iip3(
            runner.folder / "twotone.txt", stimulus.f1, stimulus.f2,
            stimulus.record_start, RECORD_LENGTH, LANES, LEVEL_DBM,
        )
    except RecordError as error:
        raise BenchError(f"whole-circuit record: {error}") from None
    return figures["code"], min(lanes), figures["done_us"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def main():
    try:
        runner = Runner(
            environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        )
        stimulus = two_tone()

        # model from the blocks
        dac, mirror, comparator, blocks = simulate_blocks(runner, float(environment("SIGNOFF_VDD")))
        calibration = model.calibrate(comparator, dac, mirror)
        curve = lane_curve(runner, calibration.lane_current)
        model_iip3 = model.lane_iip3(curve, stimulus)
        overdrive = model.residual_overdrive(comparator.curves[0], calibration.replica_current)

        # transistors
        code, transistor_iip3, done_us = whole_circuit(runner, stimulus)
    except (BenchError, model.BlockDataError, RecordError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    held_dac = dac.current(calibration.code, calibration.half)
    figures = [
        ("iip3_error_db", abs(model_iip3 - transistor_iip3)),
        ("model_iip3_dbm", model_iip3),
        ("transistor_iip3_dbm", transistor_iip3),
        ("model_code", calibration.held),
        ("transistor_code", code),
        ("model_first_code", calibration.first),
        ("model_second_code", calibration.second),
        ("model_residual_overdrive_mv", 1e3 * overdrive),
        ("model_lane_current_ua", 1e6 * calibration.lane_current),
        ("model_closest_decision_mv", 1e3 * calibration.closest_margin),
        ("decision_noise_estimate_mv", 1e3 * comparator.decision_noise()),
        ("input_node_noise_mv", 1e3 * comparator.input_noise),
        ("strongarm_noise_mv", 1e3 * comparator.own_noise),
        ("strongarm_density_nv", 1e9 * blocks["white_density"]),
        ("strongarm_window_ps", 1e12 * blocks["strongarm_window_s"]),
        ("strongarm_integration_ps", 1e12 * blocks["integration_time"]),
        ("strongarm_tail_ua", 1e6 * blocks["strongarm_tail_a"]),
        ("comparator_offset_mv", 1e3 * comparator.offset()),
        ("comparator_common_error_mv", 1e3 * comparator.common_error()),
        ("dac_lsb_ua", 1e6 * dac.lsb),
        ("dac_base_lsb", dac.base),
        ("dac_half_lsb", dac.half),
        ("dac_fit_residual_lsb", dac.residual),
        ("mirror_lane_ratio", mirror.lane(held_dac) / held_dac),
        ("mirror_replica_ratio", mirror.replica(held_dac) / held_dac),
        ("transistor_done_us", done_us),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
