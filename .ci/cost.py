"""CI's CPU time as a multiple of one calibration run timed in the same clone.

Usage: python3 .ci/cost.py CALIBRATION_TIME CI_TIMES

CALIBRATION_TIME holds the bash `time` of the calibration run as "USER SYSTEM" in seconds
(TIMEFORMAT='%U %S'), and CI_TIMES the output of the shell's `times` at the end of CI: the
shell's own user and system time, then its children's, each as 1m2.345s.
"""
import re
import sys

BOUND = 800
AIM = 390
LEAST_CALIBRATION_S = 1.0


class CostError(Exception):
    pass


def calibration_seconds(text):
    fields = text.split()
    if len(fields) != 2:
        raise CostError(f"the calibration time should be 'USER SYSTEM', not {text.strip()!r}")
    try:
        seconds = sum(float(field) for field in fields)
    except ValueError:
        raise CostError(f"the calibration time is not two numbers: {text.strip()!r}")
    if seconds < LEAST_CALIBRATION_S:
        raise CostError(f"the calibration run took {seconds:.2f} CPU-s, too little to have simulated")
    return seconds


def children_seconds(text):
    """User and system time of the children, the second line of `times`."""
    lines = text.strip().splitlines()
    if len(lines) != 2:
        raise CostError(f"`times` should print two lines, not {len(lines)}")
    parts = lines[1].split()
    if len(parts) != 2:
        raise CostError(f"the children's line of `times` is garbled: {lines[1]!r}")
    total = 0.0
    for part in parts:
        match = re.fullmatch(r"(\d+)m([\d.]+)s", part)
        if not match:
            raise CostError(f"not a time of `times`: {part!r}")
        total += 60 * int(match.group(1)) + float(match.group(2))
    return total


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            calibration = calibration_seconds(f.read())
        with open(argv[2]) as f:
            ci = children_seconds(f.read())
    except (OSError, CostError) as e:
        print(f"cost.py: {e}", file=sys.stderr)
        return 1
    runs = ci / calibration
    print(f"calibration run: {calibration:.1f} CPU-s")
    print(f"CI CPU time: {ci:.0f} s, {ci / 60:.1f} CPU-min")
    print(f"CI cost: {runs:.0f} calibration runs (bound {BOUND}, aim {AIM})")
    if runs > BOUND:
        print(f"cost.py: CI cost {runs:.0f} calibration runs is over the bound of {BOUND}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
