"""Decimator flow bench: routed slack at both Liberty corners and the router's violations."""

import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
RESULTS = Path("ihp-sg13g2") / "decimator" / "base"
TIMEOUT = 1500
LONGEST = 1000.0


class FlowError(Exception):
    pass


def slack(text):
    """Worst of setup and hold slack (ns) from one corner's timing log."""
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError("the timing run reported an error")
    found = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{name} is printed {len(values)} times")
        found.append(float(values[0]))
    # OpenSTA gives a path-less check a slack of about 1e30, so a figure that large means nothing was timed
    if max(abs(value) for value in found) > LONGEST:
        raise FlowError(f"a slack of {max(found)} ns means that no path was timed")
    return min(found)


def violations(report, log):
    """Violations left after detailed routing. The report lists each one and is empty when the
    routing is clean, so its count is held against the router's own last total."""
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    totals = re.findall(r"Number of violations = (\d+)", log)
    if not totals:
        raise FlowError("the routing log gives no violation count")
    if int(totals[-1]) != listed:
        raise FlowError(f"the report lists {listed} violations and the log counts {totals[-1]}")
    return listed


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    build = Path(os.environ["SIGNOFF_DIR"]) / "build"
    # The flow runs in its own process group, so that a time-out also stops make's children
    with open(Path(os.environ["SIGNOFF_DIR"]) / "flow.log", "w") as log:
        flow = subprocess.Popen(["bash", str(RUN), str(build)], stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = flow.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGTERM)
            flow.wait()
            raise FlowError(f"the flow took longer than {TIMEOUT} s")
    if status != 0:
        raise FlowError(f"flow/run.sh exited with {status}, see flow.log")

    slow = slack(read(build / "timing_slow.log"))
    fast = slack(read(build / "timing_fast.log"))
    routing = violations(read(build / "reports" / RESULTS / "5_route_drc.rpt"),
                         read(build / "logs" / RESULTS / "5_2_route.log"))
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"route_violations = {routing}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as problem:
        print(f"decimator flow: {problem}", file=sys.stderr)
        sys.exit(1)
