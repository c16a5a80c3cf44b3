#!/usr/bin/env python3
"""sar_ctrl through the stock OpenROAD flow on sky130hd, then its routing violations, slack and power."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from activity import VcdError, vcd_activity

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parents[1]
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
CORNERS = ("slow", "fast")
POWER_BENCH = FLOW_DIR / "power_tb.sv"
RTL = ROOT / "logic" / "sar_ctrl.sv"
POWER_SCOPE = "power_tb.dut"
POWER_WINDOWS = ("held", "search")
CLOCK_PERIOD_NS = 50.0

ROUTE_CHECKS = """
read_db {odb}
drt::check_drc -output_file {drc_report}
puts "routed [design_is_routed -verbose]"
check_antennas
"""

CORNER_TIMING = """
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
check_setup -verbose

# The SDC derates too; setting it here keeps the figures derated whatever the SDC holds
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drivers with no load, which extraction skips
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -of_objects [get_cells *] -filter "direction==output"] {{
  set net [get_nets -quiet -of_objects $pin]
  set loads 0
  if {{$net ne "NULL"}} {{
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction==input"]]
    incr loads [llength [get_ports -quiet -of_objects $net]]
  }}
  if {{$loads == 0}} {{ puts "unloaded [get_full_name $pin]" }}
}}

report_checks -path_delay min_max -group_path_count 5 -fields {{slew cap}} > {paths}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


# Activity from an RTL simulation of the window: every input port but the clock and every
# register output gets the toggle rate and duty of its RTL signal, and OpenSTA carries them
# through the gates. talarm never moves in either window, so its clock is removed.
POWER = """
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
delete_clock [get_clocks talarm]
set_propagated_clock [all_clocks]
read_spef {spef}

set clock [get_clocks clk]
puts "clock period [get_property $clock period]"
array set activity {{
{activities}
}}
proc annotate {{name}} {{
  global activity
  if {{![info exists activity($name)]}} {{
    puts "unannotated $name"
    return {{}}
  }}
  return $activity($name)
}}
foreach port [all_inputs] {{
  set name [get_full_name $port]
  if {{$name eq "clk"}} {{ continue }}
  set value [annotate $name]
  if {{$value eq ""}} {{ continue }}
  lassign $value toggles duty
  set_power_activity -input_ports $port -activity $toggles -duty $duty -clock $clock
}}
foreach register [all_registers] {{
  regsub {{\$_.*$}} [get_full_name $register] "" name
  set value [annotate $name]
  if {{$value eq ""}} {{ continue }}
  lassign $value toggles duty
  set_power_activity -pins [get_pins -of_objects $register -filter "direction==output"] \\
      -activity $toggles -duty $duty -clock $clock
}}
report_power -digits 6
"""


class FlowError(Exception):
    pass


def find(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        raise FlowError(f"no {what} in the output")
    return match


def flow_variables(flow_home, orfs, names):
    command = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}"]
    result = subprocess.run(command + [f"print-{name}" for name in names],
                            capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"cannot read the flow's variables:\n{result.stderr}")
    values = {}
    for name in names:
        value = find(rf"^{name}: (.+)$", result.stdout, name).group(1).split()
        if not value:
            raise FlowError(f"{name} is empty")
        values[name] = value
    return values


def openroad(script, log, strict=False):
    script_file = log.with_suffix(".tcl")
    script_file.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script_file)],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode or re.search(r"^(\[ERROR|Error)", text, re.M):
        raise FlowError(f"openroad failed, see {log}")
    if strict and re.search(r"^(\[WARNING|Warning)", text, re.M):
        raise FlowError(f"the timing session warns, see {log}")
    return result.stdout


def route_violations(odb, reports, work):
    # router DRC, antennas and unrouted nets on the final database
    drc_report = work / "route_drc.rpt"
    drc_report.unlink(missing_ok=True)
    output = openroad(ROUTE_CHECKS.format(odb=odb, drc_report=drc_report),
                      work / "route_checks.log")
    drc = drc_report.read_text().count("violation type:")
    antenna = int(find(r"Found (\d+) net violations", output, "antenna count").group(1))
    routed = int(find(r"^routed (\d)$", output, "routing state").group(1))
    unrouted = output.count("ODB-0232")
    if not routed and not unrouted:
        raise FlowError("the design is not routed but no net is named")

    # the platform's KLayout deck (metal, vias and grid) on the final GDS
    items = ElementTree.parse(reports / "6_drc.lyrdb").getroot().find("items")
    if items is None:
        raise FlowError("the KLayout DRC report holds no item list")
    layout = len(items.findall("item"))

    print(f"routing: {drc} router DRC, {layout} KLayout DRC, {antenna} antenna, "
          f"{unrouted} unrouted", file=sys.stderr)
    return drc + layout + antenna + unrouted


def corner_slack(corner, lib, results, work):
    script = CORNER_TIMING.format(lib=lib, odb=results / "6_final.odb", sdc=SDC,
                                  spef=results / "6_final.spef",
                                  paths=work / f"paths_{corner}.rpt")
    output = openroad(script, work / f"timing_{corner}.log", strict=True)

    # every driver with a load must carry parasitics
    block = find(r"^Found (\d+) unannotated drivers\.\n((?:\s.*\n)*)", output,
                 "annotation report")
    unannotated = {line.strip().replace("\\", "") for line in block.group(2).splitlines()}
    if len(unannotated) != int(block.group(1)):
        raise FlowError("cannot read the list of unannotated drivers")
    partial = find(r"^Found (\d+) partially unannotated drivers", output, "annotation report")
    unloaded = set(re.findall(r"^unloaded (\S+)$", output, re.M))
    missing = unannotated - unloaded
    if missing or int(partial.group(1)):
        raise FlowError(f"{corner}: loaded nets without parasitics: {sorted(missing)}")

    setup = float(find(r"^worst slack max (-?[\d.]+)$", output, "setup slack").group(1))
    hold = float(find(r"^worst slack min (-?[\d.]+)$", output, "hold slack").group(1))
    print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)
    return setup, hold


def window_activity(work, window):
    # RTL activity of one window, in toggles per clock period
    result = subprocess.run(["vvp", "-n", str(work / "power.vvp"), f"+window={window}"],
                            cwd=work, capture_output=True, text=True)
    (work / f"power_{window}_sim.log").write_text(result.stdout + result.stderr)
    if result.returncode or f"power_tb: {window} window" not in result.stdout:
        raise FlowError(f"the {window} activity run failed, see power_{window}_sim.log")
    activity, _ = vcd_activity((work / f"{window}.vcd").read_text(), POWER_SCOPE)
    period = CLOCK_PERIOD_NS * 1e-9
    return "\n".join(f"  {{{name}}} {{{toggles * period:.6g} {duty:.6g}}}"
                     for name, (toggles, duty) in sorted(activity.items()))


def window_power(lib, results, work, window):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(work / "power.vvp"),
                             str(POWER_BENCH), str(RTL)], capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"the activity bench does not build:\n{result.stderr}")
    script = POWER.format(lib=lib, odb=results / "6_final.odb", sdc=SDC,
                          spef=results / "6_final.spef",
                          activities=window_activity(work, window))
    output = openroad(script, work / f"power_{window}.log")

    period = float(find(r"^clock period ([\d.]+)$", output, "clock period").group(1))
    if abs(period - CLOCK_PERIOD_NS) > 1e-6:
        raise FlowError(f"clk has a {period} ns period, the activity assumes {CLOCK_PERIOD_NS}")
    missing = re.findall(r"^unannotated (\S+)$", output, re.M)
    if missing:
        raise FlowError(f"{window}: no RTL activity for {missing}")
    total = find(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", output, "total power").group(1)
    microwatts = float(total) * 1e6
    print(f"power {window}: {microwatts:.2f} uW", file=sys.stderr)
    return microwatts


def check_work_folder(work, flow_home):
    if work.is_relative_to(flow_home):
        raise FlowError(f"{work} lies inside FLOW_HOME")
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        raise FlowError(f"{work} lies in the repository outside build/")


def main():
    if len(sys.argv) != 2:
        raise FlowError("usage: logic/flow/run.py WORK_FOLDER")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = Path(sys.argv[1]).resolve()
    check_work_folder(work, flow_home)
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    # flow
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
                                 f"WORK_HOME={orfs}", "NUM_CORES=2", "all", "drc"],
                                stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))
    print(f"flow: {minutes:.1f} minutes", file=sys.stderr)

    libraries = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "LIB_FILES"] + libraries
    variables = flow_variables(str(flow_home), orfs, names)
    results, reports, logs = (Path(variables[name][0]) for name in names[:3])

    report = json.loads((logs / "6_report.json").read_text())
    cells = report["finish__design__instance__count__stdcell"]
    taps = report["finish__design__instance__count__class:tap_cell"]
    core = report["finish__design__core__area"]
    print(f"cells: {cells - taps} and {taps} taps, core {core:.0f} um2", file=sys.stderr)

    violations = route_violations(results / "6_final.odb", reports, work)
    slacks = []
    for corner in CORNERS:
        libs = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libs) != 1:
            raise FlowError(f"the {corner} corner has {len(libs)} Liberty files, not one")
        slacks.append(corner_slack(corner, libs[0], results, work))

    # power at the platform's typical Liberty (tt, 1.80 V, 25 C)
    if len(variables["LIB_FILES"]) != 1:
        raise FlowError(f"the typical corner has {len(variables['LIB_FILES'])} Liberty files")
    power = {window: window_power(variables["LIB_FILES"][0], results, work, window)
             for window in POWER_WINDOWS}

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.3f}")
    print(f"power_held_uw = {power['held']:.2f}")
    print(f"power_search_uw = {power['search']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, VcdError, OSError, KeyError, ValueError, ElementTree.ParseError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
