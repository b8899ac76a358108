"""Runs the test sequencer (rtl/kedgegain_seq.sv) through OpenROAD-flow-scripts.

The stock ORFS Makefile in $FLOW_HOME, platform sky130hd, flow/config.mk as DESIGN_CONFIG and
flow/constraint.sdc (TCK at 100 ns, 5 % derate): synthesis, floorplan, placement, clock tree,
global and detailed route, the final report stage (extraction, GDS) and the routed netlist as
CDL. Everything is written under the work folder ($SIGNOFF_DIR, or the folder given, or
build/flow), in ORFS's WORK_HOME layout: orfs/{results,logs,reports,objects}/sky130hd/
kedgegain_seq/base. flow/sta.tcl then times the routed design at the slow and fast corners.

Prints, as "name = number":
  setup_slack_ns    worst setup slack over the slow and fast corners (derated)
  hold_slack_ns     worst hold slack over the same
  route_violations  detailed-route violations plus antenna violations of the routed design
and notes ('#'): each corner's slacks, the cell count, the core area, the cells used, the paths
of the routed netlist and CDL. Exits non-zero, printing no figure, when a flow step fails, a
report is missing or a number cannot be read.

    python3 flow/run.py [WORK_DIR]
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "kedgegain_seq"
PLATFORM = "sky130hd"
NUM_CORES = 2  # the flow's thread count (OpenROAD -threads, detailed route)
SC_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"  # equal to flow/config.mk's SLOW_LIB_FILES
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"  # equal to flow/config.mk's FAST_LIB_FILES
PHYSICAL_TYPES = {"CORE_WELLTAP", "CORE_SPACER", "CORE_ANTENNACELL", "ENDCAP"}
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class FlowError(Exception):
    pass


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def number(text, what):
    if not NUMBER.match(text.strip()):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what}: {value} is not a finite timing or count (unconstrained?)")
    return value


def run(cmd, log, cwd, extra_env):
    with open(log, "w") as out:
        proc = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                              env={**os.environ, **extra_env})
    if proc.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{' '.join(map(str, cmd[:4]))} ... failed ({proc.returncode}), "
                        f"see {log}:\n" + "\n".join(tail))


def main(argv):
    flow_home = Path(env("FLOW_HOME"))
    pdk_root = Path(env("PDK_ROOT"))
    work = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    work = work.resolve()
    work_home = work / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)  # a fresh run: no stale result is ever read
    work_home.mkdir(parents=True)
    sub = f"{PLATFORM}/{DESIGN}/base"
    results, logs, reports = (work_home / d / sub for d in ("results", "logs", "reports"))

    # The stock Makefile from inside the work folder, so that files a step writes in its
    # current folder land there too.
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
            f"WORK_HOME={work_home}", f"NUM_CORES={NUM_CORES}"]
    make_env = {"KG_ROOT": str(ROOT)}
    run(make + ["finish"], work / "flow.log", work, make_env)
    run(make + [str(results / "6_final.cdl")], work / "cdl.log", work, make_env)

    for f in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v", "6_final.cdl",
              "6_final.gds"):
        if not (results / f).is_file() or (results / f).stat().st_size == 0:
            raise FlowError(f"missing or empty: {results / f}")

    # Detailed-route violations: the router's own count at its last iteration (after antenna
    # repair), from the stage's metrics.
    metrics_file = logs / "5_2_route.json"
    if not metrics_file.is_file():
        raise FlowError(f"missing: {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{metrics_file} has no {key}")
    drt_violations = number(str(metrics[key]), key)

    sta_env = {"KG_RESULTS": str(results), "KG_SLOW_LIB": str(pdk_root / SC_LIB / SLOW_LIB),
               "KG_FAST_LIB": str(pdk_root / SC_LIB / FAST_LIB)}
    sta_log = work / "sta.log"
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(NUM_CORES),
         str(ROOT / "flow/sta.tcl")], sta_log, work, sta_env)

    values, cells = {}, []
    for line in sta_log.read_text(errors="replace").splitlines():
        if not line.startswith("KG "):
            continue
        fields = line.split()
        if fields[1] == "cell" and len(fields) == 5:
            cells.append((fields[2], fields[3], int(number(fields[4], fields[2]))))
        elif len(fields) == 3:
            values[fields[1]] = number(fields[2], fields[1])
        else:
            raise FlowError(f"{sta_log}: unreadable line '{line}'")
    wanted = ("setup_slow", "hold_slow", "setup_fast", "hold_fast", "timed_endpoints",
              "antenna_violations", "core_area_um2", "die_area_um2")
    for name in wanted:
        if name not in values:
            raise FlowError(f"{sta_log}: no {name}")
    if values["timed_endpoints"] < 1:
        raise FlowError(f"{sta_log}: no timed endpoint")
    if not cells:
        raise FlowError(f"{sta_log}: no cell listed")

    logic = [(n, c) for n, t, c in cells if t not in PHYSICAL_TYPES]
    physical = [(n, c) for n, t, c in cells if t in PHYSICAL_TYPES]
    setup = min(values["setup_slow"], values["setup_fast"])
    hold = min(values["hold_slow"], values["hold_fast"])
    violations = drt_violations + values["antenna_violations"]

    print(f"# corners: slow = {SLOW_LIB}, fast = {FAST_LIB}; late 1.05, early 0.95 derate; "
          f"TCK 100 ns; parasitics from the flow's extraction (6_final.spef)")
    for corner in ("slow", "fast"):
        print(f"# {corner}: setup slack {values['setup_' + corner]:.3f} ns, "
              f"hold slack {values['hold_' + corner]:.3f} ns")
    print(f"# detailed-route violations {drt_violations:.0f}, "
          f"antenna violations {values['antenna_violations']:.0f}")
    print(f"# cells: {sum(c for _, c in logic)} logic, {sum(c for _, c in physical)} "
          f"physical-only (tap, fill, decap)")
    print("# logic cells used: " + ", ".join(f"{n} x{c}" for n, c in logic))
    print("# physical cells used: " + ", ".join(f"{n} x{c}" for n, c in physical))
    print(f"# core area {values['core_area_um2']:.1f} um2, die area {values['die_area_um2']:.1f} um2")
    print(f"# routed netlist {results / '6_final.v'}, CDL {results / '6_final.cdl'}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FlowError, OSError, ValueError) as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
