"""flow bench: the calibration FSM through the stock OpenROAD flow for ihp-sg13g2, timed at slow and fast."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "calib_fsm.sv"
DESIGN = "calib_fsm"
PLATFORM = "ihp-sg13g2"
PERIOD_NS = 10.0
DERATE = 0.05
IO_DELAY_NS = 2.0
THREADS = 2


class FlowError(Exception):
    pass


def config_mk(folder):
    return f"""# RODOC calibration FSM for the stock ORFS flow (written by rodoc/flow.py)
export DESIGN_NAME = {DESIGN}
export DESIGN_NICKNAME = {DESIGN}
export PLATFORM = {PLATFORM}
export VERILOG_FILES = {RTL}
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = {folder}/constraint.sdc
export RODOC_SDC = {folder}/constraint.sdc

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = {folder}/make_tracks.tcl
export FASTROUTE_TCL = {folder}/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = {folder}/post_cts.tcl
"""


def constraint_sdc():
    return f"""# RODOC calibration FSM: 100 MHz, a {DERATE:.0%} derate (written by rodoc/flow.py)
current_design {DESIGN}
create_clock -name clk -period {PERIOD_NS:g} [get_ports clk]
if {{[info exists ::clock_tree_built] && $::clock_tree_built}} {{
    set_propagated_clock [all_clocks]
}}
set_timing_derate -early {1 - DERATE:.2f}
set_timing_derate -late {1 + DERATE:.2f}
# start, bias_ok and cmp are asynchronous and synchronised in two stages, rst_n is asynchronous
# (timed through the flops' recovery and removal checks); all get a bounded delay
set_input_delay {IO_DELAY_NS:g} -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay {IO_DELAY_NS:g} -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]
"""


MAKE_TRACKS = """# tracks on the cells' grid: 0.48 um in x, 0.42 um in y on Metal1 to Metal5 (signoff help closing)
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

POST_CTS = """# repair after the clock tree, with the SDC's propagated clock (signoff help closing)
set ::clock_tree_built 1
source $::env(RODOC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
"""


def sta_tcl(results, corner, lib, sdc):
    return f"""# one corner at a time, as sign-off times it (written by rodoc/flow.py)
read_liberty {lib}
read_db {results}/6_final.odb
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {results}/6_final.spef
puts "corner {corner}"
puts "worst setup slack [format %.4f [worst_slack -max]]"
puts "worst hold slack [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
"""


SLACK = re.compile(r"^worst (setup|hold) slack (\S+)\s*$", re.M)
DRT_VIOLATIONS = re.compile(r"Number of violations = (\d+)")
DRC_MARKER = re.compile(r"^\s*violation type:", re.M)


def read_slacks(text):
    """(setup, hold) worst slacks in ns from an sta run's log; refuses a missing or unreadable one."""
    found = {}
    for kind, value in SLACK.findall(text):
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack {value!r} is not a number") from None
    if set(found) != {"setup", "hold"}:
        raise FlowError(f"sta log gives {sorted(found) or 'no'} slack, not setup and hold")
    return found["setup"], found["hold"]


def read_route_violations(report, log):
    """Violations left by the detailed router: the DRC report's markers, checked against the log's last count."""
    if not log:
        raise FlowError("no detailed-route log")
    counts = DRT_VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    last = int(counts[-1])
    if report is None:
        raise FlowError("no detailed-route DRC report")
    markers = len(DRC_MARKER.findall(report))
    if markers != last:
        raise FlowError(f"DRC report has {markers} violations, the log's last count is {last}")
    return last


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_inputs(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "config.mk").write_text(config_mk(folder))
    (folder / "constraint.sdc").write_text(constraint_sdc())
    (folder / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (folder / "fastroute.tcl").write_text(FASTROUTE)
    (folder / "post_cts.tcl").write_text(POST_CTS)


def run_flow(folder, flow_home):
    """make in the stock flow up to 6_final.odb and its SPEF; the flow's output goes to folder/make.log."""
    work = folder / "work"
    if work.exists():
        shutil.rmtree(work)
    variables = [f"DESIGN_CONFIG={folder / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    # 6_report.log is the last step that 6_final.odb and 6_final.spef come from; the GDS is not needed
    target = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    with open(folder / "make.log", "w") as log:
        status = subprocess.run(
            ["make", "-C", str(flow_home), *variables, str(target)],
            stdout=log,
            stderr=subprocess.STDOUT,
            env=dict(os.environ, OPENROAD_THREADS=str(THREADS)),
        ).returncode
    if status != 0:
        raise FlowError(f"the flow failed (exit {status}), see {folder / 'make.log'}")
    return work


def time_corners(folder, work, flow_home):
    results = work / "results" / PLATFORM / DESIGN / "base"
    libs = {
        "slow": flow_home / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast": flow_home / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    }
    slacks = {}
    for corner, lib in libs.items():
        script = folder / f"sta_{corner}.tcl"
        script.write_text(sta_tcl(results, corner, lib, folder / "constraint.sdc"))
        ran = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script)],
            capture_output=True,
            text=True,
        )
        text = ran.stdout + ran.stderr
        (folder / f"sta_{corner}.log").write_text(text)
        if ran.returncode != 0:
            raise FlowError(f"openroad failed timing the {corner} corner, see {folder / f'sta_{corner}.log'}")
        slacks[corner] = read_slacks(text)
    return slacks


def route_violations(work):
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    return read_route_violations(
        report.read_text() if report.is_file() else ("" if log.is_file() else None),
        log.read_text() if log.is_file() else "",
    )


def main():
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    base = os.environ.get("SIGNOFF_DIR")
    folder = (pathlib.Path(base) / "flow" if base else ROOT / "build" / "flow").resolve()
    cpu, wall = children_cpu(), time.monotonic()
    try:
        write_inputs(folder)
        work = run_flow(folder, flow_home)
        flow_cpu, flow_wall = children_cpu() - cpu, time.monotonic() - wall
        slacks = time_corners(folder, work, flow_home)
        violations = route_violations(work)
    except FlowError as error:
        print(f"# {error}")
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"# {corner}: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    print(f"# flow: {flow_wall / 60:.1f} min wall, {flow_cpu / 60:.1f} CPU-min (NUM_CORES={THREADS}); in {folder}")
    print(f"slack_slow_ns = {min(slacks['slow']):.4f}")
    print(f"slack_fast_ns = {min(slacks['fast']):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
