"""Decimator bench: rtl/sinc3.sv in Icarus on every stored case, against the stored words."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "decimator_tb.sv"
SUMMARY = re.compile(r"^checked (\d+) words, (\d+) failing, (\d+) on power-down bits, "
                     r"(\d+) unknown outputs$", re.M)


def fail(message):
    print(f"decimator bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran past 300 s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases" / "decimator")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sinc3.sv")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator")))
    args = parser.parse_args()

    streams = sorted(args.cases.glob("*.bits"))
    if not streams:
        fail(f"no stream in {args.cases}")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")

    # compile
    args.work.mkdir(parents=True, exist_ok=True)
    program = args.work.resolve() / "decimator_tb.vvp"
    compiled = run(["iverilog", "-g2012", "-o", str(program), str(args.rtl.resolve()),
                    str(TESTBENCH)], args.work)
    if compiled.returncode != 0:
        fail(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # one run a stream
    failures = powerdown_words = unknown_outputs = 0
    for stream in streams:
        words = stream.with_suffix(".words")
        result = run(["vvp", "-n", str(program), f"+bits={stream.resolve()}",
                      f"+words={words.resolve()}"], args.work)
        log = result.stdout + result.stderr
        (args.work / f"{stream.stem}.log").write_text(log)
        summary = SUMMARY.search(log)
        if result.returncode != 0 or "FATAL" in log or not summary:
            fail(f"the run on {stream.name} gave no result:\n{log}")

        for line in log[:summary.start()].splitlines():
            print(f"{stream.stem}: {line}")
        checked, failing, powerdown, unknown = (int(group) for group in summary.groups())
        print(f"{stream.stem}: {checked} words checked, {failing} failing, {powerdown} on "
              f"power-down bits, {unknown} unknown outputs")
        failures += failing
        powerdown_words += powerdown
        unknown_outputs += unknown

    print(f"failures = {failures}")
    print(f"powerdown_words = {powerdown_words}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
