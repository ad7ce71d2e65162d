#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
TOOLS = ["make", "yosys", "openroad", "klayout"]
OUTPUTS = ["logs", "objects", "reports", "results"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def check_setup():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(name):
            fail(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        fail(f"no flow makefile at {makefile}")
    lib_dir = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    for corner in ["slow_1p08V_125C", "fast_1p32V_m40C"]:
        lib = lib_dir / f"sg13g2_stdcell_{corner}.lib"
        if not lib.is_file():
            fail(f"missing liberty {lib}")
    return makefile


def run_flow(makefile, run_dir):
    # an earlier run in the same folder would let make skip steps
    for name in OUTPUTS:
        shutil.rmtree(run_dir / name, ignore_errors=True)
    run_dir.mkdir(parents=True, exist_ok=True)

    # a calling make's job server must not reach the flow
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    command = [
        "make", "-f", str(makefile),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={run_dir}",
        f"LOG_DIR={run_dir / 'logs'}",
        f"OBJECTS_DIR={run_dir / 'objects'}",
        f"REPORTS_DIR={run_dir / 'reports'}",
        f"RESULTS_DIR={run_dir / 'results'}",
        "finish",
    ]
    log_path = run_dir / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=run_dir, env=env, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        fail(f"flow failed with exit code {result.returncode}, see {log_path}")

    # the timer only warns about an sdc line that names nothing, and drops it
    for step_log in sorted((run_dir / "logs").glob("*.log")):
        for line in step_log.read_text(errors="replace").splitlines():
            if line.startswith("[WARNING STA-"):
                fail(f"{step_log.name}: {line}")


def read_metric(path, key):
    if not path.is_file():
        fail(f"missing metrics file {path}")
    try:
        with open(path) as handle:
            # keep the number's text as the flow wrote it
            metrics = json.load(handle, parse_float=str, parse_int=str)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if key not in metrics:
        fail(f"{key} is missing from {path}")
    text = metrics[key]
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{key} in {path} is not a number: {text!r}")
    if not math.isfinite(value) or abs(value) >= 1e29:
        fail(f"{key} in {path} has no constrained path: {text}")
    return text, value


def main():
    makefile = check_setup()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    run_flow(makefile, run_dir)

    # the final report times the extracted route with both corners loaded,
    # so its worst slacks are the worst over slow and fast
    report = run_dir / "logs/6_report.json"
    setup, _ = read_metric(report, "finish__timing__setup__ws")
    hold, _ = read_metric(report, "finish__timing__hold__ws")

    # violations left by the last iteration of the detailed router
    route = run_dir / "logs/5_2_route.json"
    violations, count = read_metric(route, "detailedroute__route__drc_errors")
    if count < 0 or count != int(count):
        fail(f"route violation count is not a whole number: {violations}")

    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
