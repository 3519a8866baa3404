"""The self-test logic through the stock OpenROAD flow on sky130hd, and its sign-off figures.

The flow is rebuilt from scratch whenever its inputs change. Slack comes from OpenSTA on
6_final.odb with the flow's SPEF, one Liberty corner loaded at a time, with the derates of
the constraint file.
"""

import argparse
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
INPUTS = ("config.mk", "constraint.sdc", "register_map.v", "corner_slack.tcl")


class FlowError(RuntimeError):
    pass


def folders(work):
    tail = Path("sky130hd/logic/base")
    return {name: work / name / tail for name in ("results", "reports", "logs", "objects")}


def fingerprint(top, rtl, threads):
    digest = hashlib.sha256(f"{top}\n{threads}\n".encode())
    for path in [FLOW / name for name in INPUTS] + [Path(name) for name in rtl]:
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def make(work, top, rtl, threads):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"LOGIC_FLOW={FLOW}", f"LOGIC_TOP={top}", f"LOGIC_RTL={' '.join(rtl)}", f"NUM_CORES={threads}"]


def liberty(flow, corner):
    """The corner's Liberty file as the design config gives it to the flow."""
    name = f"{corner.upper()}_LIB_FILES"
    result = subprocess.run(flow + ["-s", f"print-{name}"], capture_output=True, text=True)
    match = re.search(rf"^{name}: (\S+)$", result.stdout, re.M)
    if result.returncode or not match or not Path(match.group(1)).exists():
        raise FlowError(f"no {name} from the design config:\n{result.stdout}{result.stderr}")
    return match.group(1)


def run_flow(flow, log):
    with open(log, "w") as stream:
        result = subprocess.run(flow + ["finish"], stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed (make exit {}), end of {}:\n{}".format(result.returncode, log, "\n".join(tail)))


def corner_slack(work, corner, library):
    dirs = folders(work)
    report = dirs["reports"] / f"6_slack_{corner}.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, CORNER_LIB=library, RESULTS_DIR=str(dirs["results"]),
                       LOGIC_SDC=str(FLOW / "constraint.sdc"), REPORT=str(report))
    log = dirs["logs"] / f"6_slack_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "corner_slack.tcl")],
                                stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode or not report.exists():
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    text = report.read_text()
    values = {}
    for key in ("setup_slack", "hold_slack"):
        match = re.search(rf"^{key} (\S+)$", text, re.M)
        if not match:
            raise FlowError(f"no {key} in {report}")
        values[key] = float(match.group(1))
        # OpenSTA reports a huge slack where no path is constrained
        if not math.isfinite(values[key]) or abs(values[key]) > 1e6:
            raise FlowError(f"{key} of {match.group(1)} in {report}: no constrained path")
    return values["setup_slack"], values["hold_slack"]


def route_violations(work):
    dirs = folders(work)
    log = dirs["logs"] / "5_2_route.log"
    report = dirs["reports"] / "5_route_drc.rpt"
    if not log.exists() or not report.exists():
        raise FlowError(f"no detailed-route log or report ({log}, {report})")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    listed = report.read_text().count("violation type:")
    if listed != int(counts[-1]):
        raise FlowError(f"{log} ends with {counts[-1]} violations, {report} lists {listed}")
    return listed


def antenna_violations(work):
    """Nets that break the antenna rule in the flow's check after detailed routing."""
    log = folders(work)["logs"] / "5_2_route.log"
    counts = re.findall(r"Found (\d+) net violations", log.read_text())
    if not counts:
        raise FlowError(f"no antenna check in {log}")
    return int(counts[-1])


def cell_usage(work):
    """Cell count and area of the logic, from report_cell_usage in the final report."""
    log = folders(work)["logs"] / "6_report.log"
    if not log.exists():
        raise FlowError(f"no final report {log}")
    rows = {}
    for name, count, area in re.findall(r"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+([\d.]+)\s*$", log.read_text(), re.M):
        rows.setdefault(name, (int(count), float(area)))
    for name in ("Total", "Fill cell", "Tap cell"):
        if name not in rows:
            raise FlowError(f"no '{name}' row in the cell usage of {log}")
    count = rows["Total"][0] - rows["Fill cell"][0] - rows["Tap cell"][0]
    area = rows["Total"][1] - rows["Fill cell"][1] - rows["Tap cell"][1]
    return count, area


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--top", required=True)
    parser.add_argument("--rtl", nargs="+", required=True)
    parser.add_argument("--work", default="build/flow")
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args()

    work = Path(args.work).resolve()
    rtl = [str(Path(name).resolve()) for name in args.rtl]
    try:
        flow = make(work, args.top, rtl, args.threads)
        stamp = work / "inputs.sha256"
        wanted = fingerprint(args.top, rtl, args.threads)
        if not stamp.exists() or stamp.read_text() != wanted:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            start = time.monotonic()
            run_flow(flow, work / "flow.log")
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"flow of {args.top}: {time.monotonic() - start:.0f} s wall, "
                  f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, {args.threads} threads")
            stamp.write_text(wanted)

        figures = {"route_violations": route_violations(work), "antenna_violations": antenna_violations(work)}
        for corner in CORNERS:
            setup, hold = corner_slack(work, corner, liberty(flow, corner))
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        figures["cell_count"], figures["area_um2"] = cell_usage(work)
    except OSError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
