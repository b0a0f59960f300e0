"""Flow bench of the conversion control."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "control"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")

# OpenSTA returns a huge slack when nothing is timed, so anything beyond this is refused.
UNTIMED_NS = 1e6

# Second flop of the PD synchroniser, whose output clears every other flop, found by constraint.sdc
CLEAR_FLOP = "sequencer.synchroniser.clear"
RESET_CHECKS = {"recovery": "max", "removal": "min"}
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def progress(message):
    print(f"flow bench: {message}", file=sys.stderr, flush=True)


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir) / "flow"
    return ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at the ORFS flow folder")
    return Path(home)


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("missing tool " + ", ".join(missing))
    platform = flow_home() / "platforms" / PLATFORM
    if not platform.is_dir():
        raise BenchError(f"the flow has no platform {PLATFORM}")
    return platform


def read_report(path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work):
    # Start from an empty folder, since make would skip steps whose results are left over
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log_path = work / "flow.log"
    progress(f"running the ORFS flow in {work} (log {log_path})")
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            ["bash", str(FLOW / "run_flow.sh"), str(work)],
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
        )
        for line in process.stdout:
            log.write(line)
            if "/scripts/synth.sh " in line:
                progress("Running yosys, stage " + Path(line.split()[-1]).stem)
            elif line.startswith("Running ") or "DRT-0199" in line:
                progress(line.strip())
        code = process.wait()
    if code != 0:
        raise BenchError(f"the flow failed with exit code {code}, see {log_path}")
    progress(f"flow finished in {time.monotonic() - started:.0f} s")


def last_count(marker, pattern, text, what):
    lines = [line for line in text.splitlines() if marker in line]
    if not lines:
        raise BenchError(f"the route log gives no {what}")
    match = re.search(pattern, lines[-1])
    if not match:
        raise BenchError(f"unreadable {what} {lines[-1].strip()!r}")
    return int(match.group(1))


def route_violations(route_log, drc_report):
    """Return the DRC violations left after detailed routing plus the antenna nets."""
    drc = last_count("DRT-0199", r"Number of violations = (\d+)\.\s*$", route_log, "violation count")
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != drc:
        raise BenchError(f"the route log gives {drc} violations but the DRC report lists {listed}")
    antenna = last_count("ANT-0002", r"Found (\d+) net violations\.\s*$", route_log, "antenna count")
    return drc + antenna


def sta_script(liberty, netlist, spef, sdc):
    # Read the SDC ahead of the SPEF, because a load set later is timed wrongly until the SPEF is read again
    return "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {DESIGN}",
        f"read_sdc {{{sdc}}}",
        f"read_spef {{{spef}}}",
        "set_propagated_clock [all_clocks]",
        "set_timing_derate -early 0.95",
        "set_timing_derate -late 1.05",
        "check_setup -verbose",
        "report_checks -path_delay max -format full_clock_expanded -digits 4",
        "report_checks -path_delay min -format full_clock_expanded -digits 4",
        'puts "flow_bench setup_slack_ns [format %.4f [worst_slack -max]]"',
        'puts "flow_bench hold_slack_ns [format %.4f [worst_slack -min]]"',
        "",
        "# Time the synchronised clear alone",
        "set clear_flops {}",
        "catch {set clear_flops [synchroniser_flop clear]}",
        'puts "flow_bench clear_flops [llength $clear_flops]"',
        "if {[llength $clear_flops] == 1} {",
        *[f'  puts "flow_bench {check} begin"\n'
          f"  report_checks -path_delay {delay} -from $clear_flops -format full -digits 4\n"
          f'  puts "flow_bench {check} end"'
          for check, delay in RESET_CHECKS.items()],
        "}",
        "",
    ])


def slack_value(check, text):
    """Read one printed slack (ns), which must time a path."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"unreadable {check} slack {text!r}") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise BenchError(f"the {check} slack {text} times no path")
    return value


def parse_slacks(text):
    """Return the setup and hold slack (ns) that the STA script printed."""
    slacks = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^flow_bench {check}_slack_ns (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the timing report gives {len(values)} {check} slacks instead of one")
        slacks[check] = slack_value(check, values[0])
    return slacks["setup"], slacks["hold"]


def parse_reset_slacks(text):
    """Return the recovery and removal slack (ns) of the worst paths from the synchronised clear."""
    counts = re.findall(r"^flow_bench clear_flops (\S+)\s*$", text, re.MULTILINE)
    if counts != ["1"]:
        raise BenchError(f"the timing report finds {' and '.join(counts) or 'no count of'} flops"
                         f" named {CLEAR_FLOP} instead of one")
    slacks = {}
    for check in RESET_CHECKS:
        blocks = re.findall(rf"^flow_bench {check} begin$(.*?)^flow_bench {check} end$", text,
                            re.MULTILINE | re.DOTALL)
        if len(blocks) != 1:
            raise BenchError(f"the timing report gives {len(blocks)} {check} reports instead of one")
        if not re.search(rf"\blibrary {check} time\b", blocks[0]):
            raise BenchError(f"the worst path from the synchronised clear ends in no {check} check")
        values = SLACK_LINE.findall(blocks[0])
        if len(values) != 1:
            raise BenchError(f"the {check} report gives {len(values)} slacks instead of one")
        slacks[check] = slack_value(check, values[0])
    return slacks["recovery"], slacks["removal"]


def run_sta(corner, liberty, results, work):
    script = work / f"sta_{corner}.tcl"
    log_path = work / f"sta_{corner}.log"
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (liberty, netlist, spef):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    script.write_text(sta_script(liberty, netlist, spef, FLOW / "constraint.sdc"))
    progress(f"timing the routed netlist at the {corner} corner")
    process = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)],
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    log_path.write_text(process.stdout)
    if process.returncode != 0:
        raise BenchError(f"OpenSTA failed at the {corner} corner, see {log_path}")
    return parse_slacks(process.stdout) + parse_reset_slacks(process.stdout)


def main():
    platform = check_tools()
    work = work_folder()
    run_flow(work)

    # Count what routing left
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))
    progress(f"{violations} DRC and antenna violations after detailed routing")

    # Time both corners with a 5 % derate
    figures = {}
    for corner, name in LIBERTY.items():
        slacks = run_sta(corner, platform / "lib" / name, results, work)
        for check, slack in zip(("setup", "hold", "recovery", "removal"), slacks):
            figures[f"{check}_slack_{corner}_ns"] = slack

    print(f"violations = {violations}")
    for corner in LIBERTY:
        for check in ("setup", "hold", "recovery", "removal"):
            print(f"{check}_slack_{corner}_ns = {figures[f'{check}_slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
