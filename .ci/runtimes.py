"""Time of every simulation of a sign-off run, summed by bench.

Usage: python3 .ci/runtimes.py build/signoff/skodel

Each run folder (spec/BENCH/RUN) holds the deck run.sp, written as the run starts, and its
log run.log, written to its end, so the time between them is the run's time. A command bench
leaves command.log.cmd and command.log instead, and a post script's post.log ends the run. The
sign-off runs one single-thread ngspice a core, so on an otherwise idle machine this is its CPU
time.
"""
import sys
from pathlib import Path


class RunError(Exception):
    pass


def bench_times(folder):
    """{bench: [seconds of each run]}; raise RunError where a run has no deck or log."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RunError(f"{spec} is not a folder")
    times = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            deck, log = run / "run.sp", run / "run.log"
            if not deck.is_file():
                deck, log = run / "command.log.cmd", run / "command.log"
            if not deck.is_file() or not log.is_file():
                raise RunError(f"{run} has no run.sp or run.log, nor a command's log")
            if (run / "post.log").is_file():
                log = run / "post.log"
            seconds = log.stat().st_mtime - deck.stat().st_mtime
            if seconds < 0:
                raise RunError(f"{run}: {log.name} is older than {deck.name}")
            times.setdefault(bench.name, []).append(seconds)
    if not times:
        raise RunError(f"{spec} holds no runs")
    return times


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        times = bench_times(argv[1])
    except RunError as e:
        print(f"runtimes.py: {e}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Seconds | Longest run, s |")
    print("|---|---|---|---|")
    for bench, runs in times.items():
        print(f"| {bench} | {len(runs)} | {sum(runs):.0f} | {max(runs):.0f} |")
    total = sum(sum(runs) for runs in times.values())
    print(f"| all benches | {sum(len(r) for r in times.values())} | {total:.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
