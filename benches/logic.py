#!/usr/bin/env python3
import argparse
import json
import os
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibrad import training  # noqa: E402


def read_results(path):
    """Cases and failed cases from cocotb's xUnit file."""
    root = ElementTree.parse(path).getroot()
    cases = {}
    for testcase in root.iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        if testcase.find("skipped") is not None:
            continue
        cases[testcase.get("name")] = failed
    return cases


def read_record(path):
    record = {}
    if path.exists():
        for line in path.read_text().splitlines():
            entry = json.loads(line)
            record[entry.pop("case")] = entry
    return record


def describe(name, failed, entry):
    if entry is None:
        return f"  {name:30s} {'FAIL' if failed else 'pass'}  (no record)"
    details = ", ".join(f"{key} {value}" for key, value in entry.items()
                        if key not in ("passed", "cpu_s", "error"))
    text = f"  {name:30s} {'FAIL' if failed else 'pass'}  {entry.get('cpu_s', '?'):>6} s CPU  {details}"
    if failed and entry.get("error"):
        text += f"\n  {'':30s} {entry['error']}"
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", help="run only these cases, while working on the logic")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record_path = folder / "cases.jsonl"
    record_path.unlink(missing_ok=True)
    results_path = folder / "results.xml"
    results_path.unlink(missing_ok=True)
    start = time.process_time()

    try:
        runner = training.build(folder)
        training.simulate(runner, folder, "test_logic", {"LOGIC_RECORD": str(record_path)}, args.cases)
    except SystemExit as error:
        print(f"the simulator stopped with code {error.code}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"the logic bench could not build or run: {error} (logs in {folder})", file=sys.stderr)
        return 1

    if not results_path.exists():
        print(f"the simulator wrote no {results_path}", file=sys.stderr)
        return 1
    cases = read_results(results_path)
    record = read_record(record_path)
    missing = [name for name in cases if name not in record]
    if not cases or missing:
        print(f"cases that ran without finishing: {', '.join(missing) or 'all'}", file=sys.stderr)
        return 1

    print("logic bench cases")
    for name, failed in cases.items():
        print(describe(name, failed, record.get(name)))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"CPU time of the bench, build and simulator included: {cpu:.1f} s")
    print(f"cpu_s = {cpu:.1f}")

    print(f"failures = {sum(cases.values())}")
    print(f"cases = {len(cases)}")
    unknowns = record.get("reset", {}).get("reset_unknowns")
    if unknowns is None:
        print("the reset case gave no count of unknown outputs", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
