import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
REPORT_SCRIPT = ROOT / "flow/report.tcl"
CORES = 2
FLOW_TIMEOUT_S = 1800
REPORT_TIMEOUT_S = 300
# the typical library's supply, for the leakage current
TYPICAL_VDD = 1.8
VARIABLES = ["DESIGN_NAME", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES"]


def last_number(text, pattern, what):
    """The number that the last line matching pattern gives."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ValueError(f"no {what} in the report")
    return found[-1]


def drc_violations(route_log, drc_report):
    """Routed DRC violations, from the router's last count, which its report must bear out."""
    count = int(last_number(route_log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                            "count of routing violations"))
    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    if listed != count:
        raise ValueError(f"the router counted {count} violations and its report lists {listed}")
    return count


def antenna_violations(route_log):
    """Nets that break the antenna rule in the router's last check."""
    return int(last_number(route_log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "antenna check"))


def area_um2(finish_log):
    return float(last_number(finish_log, r"^Design area (\d+(?:\.\d+)?) um\^2 ", "design area"))


def slack_ns(timing, kind):
    """Worst slack of one corner's session, kind max for setup or min for hold."""
    found = re.findall(rf"^worst slack {kind} (-?\d+\.\d+)$", timing, re.M)
    if len(found) != 1:
        raise ValueError(f"the timing report has no single worst {kind} slack")
    return float(found[0])


def power_w(timing):
    """Leakage and total power from the Total row of report_power, in W."""
    number = r"\s+(\d+\.\d+e[-+]\d+)"
    found = re.findall(rf"^Total{number * 4}\s+\d+\.\d%$", timing, re.M)
    if len(found) != 1:
        raise ValueError("the power report has no single Total row")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ValueError("the power report's Total row does not add up")
    return leakage, total


def figures(route_log, drc_report, finish_log, slow, fast, typical):
    """The bench's figures from the flow's logs and the three OpenSTA sessions."""
    leakage, total = power_w(typical)
    return {
        "violations": drc_violations(route_log, drc_report) + antenna_violations(route_log),
        "setup_slack_ns": min(slack_ns(slow, "max"), slack_ns(fast, "max")),
        "hold_slack_ns": min(slack_ns(slow, "min"), slack_ns(fast, "min")),
        "area_um2": area_um2(finish_log),
        "power_uw": total * 1e6,
        "leakage_na": leakage / TYPICAL_VDD * 1e9,
    }


def tool_environment(folder):
    # yosys keeps its history under HOME, and the flow writes only in its run folder
    home = folder / "home"
    home.mkdir(exist_ok=True)
    return dict(os.environ, HOME=str(home))


def flow_variables(folder, environment):
    """Values that the stock flow gives its own variables for this design."""
    run = subprocess.run(["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                          f"WORK_HOME={folder}", *(f"print-{name}" for name in VARIABLES)],
                         capture_output=True, text=True, env=environment, check=True, timeout=REPORT_TIMEOUT_S)
    values = dict(re.findall(r"^(\w+): (.*)$", run.stdout, re.M))
    missing = [name for name in VARIABLES if not values.get(name, "").strip()]
    if missing:
        raise ValueError(f"the flow does not set {', '.join(missing)}")
    return values


def one_library(variables, name):
    libraries = variables[name].split()
    if len(libraries) != 1:
        raise ValueError(f"{name} holds {len(libraries)} libraries, not one")
    return libraries[0]


def run_flow(folder, environment):
    with open(folder / "flow.log", "w") as log:
        subprocess.run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                        f"WORK_HOME={folder}", f"NUM_CORES={CORES}"],
                       stdout=log, stderr=subprocess.STDOUT, env=environment, check=True, timeout=FLOW_TIMEOUT_S)


def timing_session(folder, environment, variables, liberty, name):
    session = dict(environment, REPORT_LIBERTY=liberty, RESULTS_DIR=variables["RESULTS_DIR"],
                   DESIGN_NAME=variables["DESIGN_NAME"])
    run = subprocess.run(["sta", "-no_init", "-exit", str(REPORT_SCRIPT)],
                         capture_output=True, text=True, env=session, timeout=REPORT_TIMEOUT_S)
    (folder / f"timing_{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(\[ERROR|Error)", run.stdout + run.stderr, re.M):
        raise RuntimeError(f"OpenSTA failed on the {name} corner")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    # the stock flow skips steps whose results exist, and sees no change of config.mk
    for stale in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(folder / stale, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        environment = tool_environment(folder)
        run_flow(folder, environment)
        variables = flow_variables(folder, environment)
        logs, reports = Path(variables["LOG_DIR"]), Path(variables["REPORTS_DIR"])
        if "tt_025C_1v80" not in one_library(variables, "LIB_FILES"):
            raise ValueError("the flow's own library is not the typical one")
        sessions = {name: timing_session(folder, environment, variables, one_library(variables, key), name)
                    for name, key in [("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES"), ("typical", "LIB_FILES")]}
        results = figures((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text(),
                          (logs / "6_report.log").read_text(), **sessions)
    except (OSError, KeyError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"violations = {results['violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"area_um2 = {results['area_um2']:.0f}")
    print(f"power_uw = {results['power_uw']:.1f}")
    print(f"leakage_na = {results['leakage_na']:.2f}")


if __name__ == "__main__":
    main()
