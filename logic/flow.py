"""Stock OpenROAD flow on the trim SAR"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
ROOT = LOGIC.parent
DESIGN = "sky130hd/mautrim_trim_sar/base"
CORES = 2
LIBERTY = {
    "slow": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FINAL = ("6_final.odb", "6_final.sdc", "6_final.spef")


class FlowError(Exception):
    """The flow or its timing cannot give a figure."""


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} line in the routing log")
    return int(counts[-1])


def route_violations(text):
    """Routing and antenna violations at the end of detailed routing, from 5_2_route.log."""
    routing = last_count(text, r"Number of violations = (\d+)\.", "'Number of violations'")
    nets = last_count(text, r"ANT-0002\] Found (\d+) net violations", "antenna net")
    pins = last_count(text, r"ANT-0001\] Found (\d+) pin violations", "antenna pin")
    return routing, nets, pins


def route_metrics(text):
    """The same counts from 5_2_route.json."""
    try:
        metrics = json.loads(text)
        return (int(metrics["detailedroute__route__drc_errors"]),
                int(metrics["detailedroute__antenna__violating__nets"]),
                int(metrics["detailedroute__antenna__violating__pins"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"cannot read the routing metrics: {error}") from None


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = []
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
        try:
            slack = float(lines[0])
        except ValueError:
            raise FlowError(f"cannot read worst slack {kind} {lines[0]!r}") from None
        # OpenSTA gives INF, or a slack near 1e30, when nothing is timed
        if not math.isfinite(slack) or abs(slack) >= 1e29:
            raise FlowError(f"worst slack {kind} is {lines[0]}, so no path is timed")
        slacks.append(slack)
    return tuple(slacks)


def corner_worst(text):
    """Worst of setup and hold slack at one corner."""
    return min(worst_slacks(text))


def sta_script(liberty, results):
    return "\n".join([
        f"read_db {results}/6_final.odb",
        f"read_liberty {liberty}",
        f"read_sdc {results}/6_final.sdc",
        f"read_spef {results}/6_final.spef",
        "report_checks -path_delay max -digits 4",
        "report_checks -path_delay min -digits 4",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "exit",
        "",
    ])


def required(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"${name} is not set")
    return value


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run_flow(folder, flow_home, pdk_root):
    # clear the last run, so no old report is read
    for name in ("logs", "reports", "results", "objects"):
        shutil.rmtree(folder / name, ignore_errors=True)

    print(f"running the stock flow in {folder} on {CORES} cores")
    # config.mk takes the slow and fast Liberty from here, so the flow and OpenSTA read the same files
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES), LOGIC_DIR=str(LOGIC),
                       SLOW_LIBERTY=str(Path(pdk_root) / LIBERTY["slow"]),
                       FAST_LIBERTY=str(Path(pdk_root) / LIBERTY["fast"]))
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={LOGIC / 'config.mk'}"],
                                cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode} (see {folder / 'flow.log'})")


def corner_slack(folder, corner, liberty):
    """Worst of setup and hold at one corner, with that corner's Liberty alone."""
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(liberty, folder / "results" / DESIGN))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"sta_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner exited with {result.returncode}")
    errors = [line for line in text.splitlines() if "[ERROR" in line]
    if errors:
        raise FlowError(f"OpenSTA at the {corner} corner: {errors[0]}")
    setup, hold = worst_slacks(text)
    print(f"{corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns")
    return corner_worst(text)


def main():
    try:
        flow_home = required("FLOW_HOME")
        pdk_root = required("PDK_ROOT")
        if not shutil.which("openroad"):
            raise FlowError("openroad is not on PATH")
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        folder.mkdir(parents=True, exist_ok=True)

        run_flow(folder, flow_home, pdk_root)

        # check the results of every stage
        results = folder / "results" / DESIGN
        for name in FINAL:
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        # read violations from the log and the metrics, which must agree
        logs = folder / "logs" / DESIGN
        counts = route_violations(read(logs / "5_2_route.log"))
        metrics = route_metrics(read(logs / "5_2_route.json"))
        if counts != metrics:
            raise FlowError(f"routing log gives {counts} and metrics {metrics} (routing, antenna nets, antenna pins)")
        print(f"routing violations {counts[0]}, antenna net violations {counts[1]}, antenna pin violations {counts[2]}")

        slacks = {}
        for corner, liberty in LIBERTY.items():
            path = Path(pdk_root) / liberty
            if not path.is_file():
                raise FlowError(f"missing Liberty {path}")
            slacks[corner] = corner_slack(folder, corner, path)
    except FlowError as error:
        print(f"Error: {error}")
        return 1

    print(f"violations = {counts[0] + counts[1]}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
