#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flow_reports import (ReportError, count_report_lines, derate_pct, design_figures, parse_sta,  # noqa: E402
                          route_violations)
from usage import cpu_seconds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sylvan_tick_logic"
PLATFORM = "ihp-sg13g2"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class BenchError(RuntimeError):
    pass


def platform_dir():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    folder = Path(flow_home) / "platforms" / PLATFORM
    if not folder.is_dir():
        raise BenchError(f"no {PLATFORM} platform under {flow_home}")
    return folder


def run_flow(work):
    """The stock flow from RTL to the final report, its log in the work folder."""
    log = work / "flow.log"
    with log.open("w") as stream:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], stdout=stream, stderr=subprocess.STDOUT,
                              env={**os.environ, "FLOW_WORK": str(work), "TMPDIR": "/tmp"})
    if done.returncode:
        tail = log.read_text().splitlines()[-15:]
        raise BenchError(f"the flow stopped (exit {done.returncode}), see {log}:\n" + "\n".join(tail))


def time_corner(work, corner, platform):
    """flow/sta.tcl at one Liberty corner; its figures and the count of setup-check warnings."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    out = work / "sta" / corner
    out.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "RESULTS": str(results), "OUT": str(out), "PLATFORM_DIR": str(platform),
                   "LIBERTY": str(platform / "lib" / LIBERTY[corner])}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                          capture_output=True, text=True, env=environment)
    (out / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"timing at the {corner} corner stopped (exit {done.returncode}), see {out / 'sta.log'}")
    figures = parse_sta(done.stdout)
    figures["check_warnings"] = count_report_lines(out / "check_setup.rpt")
    return figures


def main():
    start = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    try:
        platform = platform_dir()
        if shutil.which("openroad") is None or shutil.which("yosys") is None:
            raise BenchError("openroad and yosys are needed on PATH")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        run_flow(work)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
        design = design_figures(logs / "6_report.json")
        if design["flow_errors"]:
            raise BenchError(f"the flow logged {design['flow_errors']} errors, see {work / 'flow.log'}")
        corners = {corner: time_corner(work, corner, platform) for corner in LIBERTY}
        derate = min(derate_pct(figures) for figures in corners.values())
    except (BenchError, ReportError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"cells {design['cells']}, cell area {design['cell_area_um2']:.0f} um2, core {design['core_area_um2']:.0f} "
          f"um2, die {design['die_area_um2']:.0f} um2", file=sys.stderr)
    print(f"cpu time {cpu_seconds():.1f} s, wall {time.monotonic() - start:.1f} s", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.3f}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print("electrical_violations = " + str(sum(int(figures[name]) for figures in corners.values() for name in
                                               ("slew_violations", "capacitance_violations", "fanout_violations"))))
    print(f"check_warnings = {sum(figures['check_warnings'] for figures in corners.values())}")
    print(f"cells = {design['cells']}")
    print(f"cell_area_um2 = {design['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {design['die_area_um2']:.1f}")


if __name__ == "__main__":
    main()
