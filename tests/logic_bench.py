#!/usr/bin/env python3
# Logic bench around the loop model

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.sv"
TIMEOUT_S = 600


def failed_cases(scenarios):
    # a case fails when it misses its expectation or trips an assertion
    failed = []
    for record in scenarios:
        assertions = model_bench.number(record, "assertions")
        if record["expectation"] != "held" or assertions > 0:
            failed.append(record["name"])
    return failed


def main():
    if not PARAMETERS.is_file():
        raise model_bench.BenchError(f"{PARAMETERS} not found")
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "model"
    build.mkdir(parents=True, exist_ok=True)

    # build and run the logic cases
    command = ["make", "-s", "-C", str(ROOT / "model"), "run", f"PARAMETERS={PARAMETERS}",
               f"BUILD={build}", "PLUSARGS=+logic"]
    print("logic: building and running the logic cases on the model", flush=True)
    start = time.time()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise model_bench.BenchError(f"the model ran past {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (build / "logic_run.log").write_text(output)
    print(f"logic: model run took {time.time() - start:.0f} s", flush=True)
    if result.returncode != 0:
        raise model_bench.BenchError(f"the model run failed with {result.returncode}, see {build / 'logic_run.log'}")

    # count the cases
    scenarios, _ = model_bench.parse_model(output)
    failed = failed_cases(scenarios)
    for record in scenarios:
        verdict = "failed" if record["name"] in failed else "passed"
        print(f"logic: case {record['name']} {verdict}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(scenarios)}")


if __name__ == "__main__":
    try:
        main()
    except model_bench.BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
