#!/usr/bin/env python3
import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

from usage import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sylvan_tick_logic.sv"
CASES = ROOT / "benches" / "logic"
TOP = "sylvan_tick_logic"
LOCK_CASES = {"lock_n8": 8, "lock_n10": 10, "lock_n12": 12}
DRIFT_CASES = ("drift_ahead", "drift_behind")


class BenchError(RuntimeError):
    pass


def work_dir():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def runner(folder):
    """An Icarus runner with the logic built in folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog and vvp are needed on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)

    simulator = get_runner("icarus")
    try:
        simulator.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim", timescale=("1ns", "1ps"),
                        always=True, log_file=folder / "build.log")
    except (SystemExit, RuntimeError) as error:
        raise BenchError(f"the logic does not build, see {folder / 'build.log'}: {error}") from error
    return simulator


def simulate(simulator, folder, module, name, environment, test_filter=None):
    """Run one cocotb module; {case: passed} from its results file."""
    results = folder / f"{name}.xml"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_PROJECT": str(ROOT), **environment}
    try:
        simulator.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                       results_xml=str(results), extra_env=environment, log_file=folder / f"{name}.log",
                       test_filter=test_filter)
    except (SystemExit, RuntimeError) as error:
        raise BenchError(f"the {name} simulation stopped, see {folder / (name + '.log')}: {error}") from error
    if not results.is_file():
        raise BenchError(f"the {name} simulation left no results, see {folder / (name + '.log')}")

    outcome = {}
    for testcase in ElementTree.parse(results).getroot().iter("testcase"):
        failure = testcase.find("failure")
        if failure is None:
            failure = testcase.find("error")
        outcome[testcase.get("name")] = failure is None
        if failure is not None:
            message = (failure.get("message") or "").splitlines()
            print(f"failed case: {testcase.get('name')}: {message[0] if message else failure.get('type')}",
                  file=sys.stderr)
    if not outcome:
        raise BenchError(f"the {name} simulation ran no case")
    return outcome


def read_records(path):
    records = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            entry = json.loads(line)
            records.setdefault(entry.pop("case"), {}).update(entry)
    return records


# CASES AND RESET TEST

def run_cases():
    folder = work_dir()
    start = time.monotonic()
    simulator = runner(folder)

    records_path = folder / "records.jsonl"
    records_path.unlink(missing_ok=True)
    outcome = simulate(simulator, folder, "test_cases", "cases", {"LOGIC_RECORDS": str(records_path)})
    records = read_records(records_path)
    missing = sorted(set(records) - set(outcome))
    if missing:
        raise BenchError(f"cases started but left no result: {missing}")

    failed = [name for name, passed in outcome.items() if not passed]
    calibration = sum(1 for name in outcome if records.get(name, {}).get("calibration_failure"))
    for name, ratio in LOCK_CASES.items():
        if "lock_time_us" in records.get(name, {}):
            print(f"lock time at N = {ratio}: {records[name]['lock_time_us']:.2f} us", file=sys.stderr)
    for name in DRIFT_CASES:
        if "lol_drift_counts" in records.get(name, {}):
            print(f"{name}: lol at {records[name]['lol_drift_counts']:+.3f} counts of drift, lock held to "
                  f"{records[name]['last_locked_drift_counts']:+.3f}", file=sys.stderr)

    reset_path = folder / "reset.json"
    reset_path.unlink(missing_ok=True)
    simulate(simulator, folder, "test_reset", "reset", {"LOGIC_RESET_RESULT": str(reset_path)})
    if not reset_path.is_file():
        raise BenchError("the reset test left no count of unknown outputs")
    reset = json.loads(reset_path.read_text())
    if reset["bits"]:
        print(f"unknown after reset: {', '.join(reset['bits'])}", file=sys.stderr)

    print(f"cpu time {cpu_seconds():.1f} s, wall {time.monotonic() - start:.1f} s", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"cases = {len(outcome)}")
    print(f"calibration_failure_cases = {calibration}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


# LOCK TIME FOR ONE PARAMETER FILE

def run_lock_time(parameters):
    parameters = Path(parameters).resolve()
    sys.path.insert(0, str(ROOT))
    from model.core import CoreError, load_parameters
    try:
        load_parameters(parameters)
    except CoreError as error:
        raise BenchError(str(error)) from error

    folder = work_dir() / "lock_time" / parameters.stem
    folder.mkdir(parents=True, exist_ok=True)
    simulator = runner(folder)
    records_path = folder / "records.jsonl"
    records_path.unlink(missing_ok=True)
    environment = {"LOGIC_RECORDS": str(records_path), "LOGIC_PARAMETERS": str(parameters)}
    outcome = simulate(simulator, folder, "test_cases", "lock_time", environment,
                       test_filter=r"\.(" + "|".join(LOCK_CASES) + r")$")
    records = read_records(records_path)

    times = {}
    for name, ratio in LOCK_CASES.items():
        if name not in outcome:
            raise BenchError(f"{name} did not run")
        if not outcome[name]:
            print(f"{name} failed a check, see {folder / 'lock_time.log'}", file=sys.stderr)
        times[ratio] = records.get(name, {}).get("lock_time_us")
    for ratio, value in times.items():
        print(f"lock_time_n{ratio}_us = {'none' if value is None else f'{value:.3f}'}")
    never = [ratio for ratio, value in times.items() if value is None]
    if never:
        raise BenchError(f"no lock at N = {', '.join(map(str, never))}")
    print(f"lock_time_us = {max(times.values()):.3f}")


def main():
    parser = argparse.ArgumentParser(description="Logic bench: the RTL in Icarus closed around the core model")
    commands = parser.add_subparsers(dest="command")
    lock_time = commands.add_parser("lock-time", help="lock from reset release at N = 8, 10 and 12")
    lock_time.add_argument("--parameters", required=True, help="core parameter file (JSON)")
    arguments = parser.parse_args()
    try:
        if arguments.command == "lock-time":
            run_lock_time(arguments.parameters)
        else:
            run_cases()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
