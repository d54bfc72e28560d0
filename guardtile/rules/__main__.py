"""Runs both own checks on every cell of the set in BUILD/gds: python3 -m guardtile.rules [BUILD]."""

import sys
import time
import traceback
from pathlib import Path

from guardtile import cellset
from guardtile.rules import latchup, rings
from guardtile.rules.common import CannotJudge

CHECKS = {
    "rings": lambda path, name: rings.judge(path, name, net="B"),
    "latchup": lambda path, name: latchup.judge(path, name),
}


def judge_cell(path, name):
    """Both checks on one cell, as (check, verdict, text, violation lines, seconds)."""
    results = []
    for check, judge in CHECKS.items():
        start = time.perf_counter()
        try:
            report = judge(path, name)
            verdict, text, violations = report.verdict, report.text, report.violations
        except CannotJudge as error:
            verdict, text, violations = "CANNOT JUDGE", str(error), []
        except Exception as error:
            traceback.print_exc(file=sys.stderr)
            reason = str(error).splitlines()[0] if str(error) else ""
            verdict, text, violations = "CRASH", f"{type(error).__name__}: {reason}", []
        results.append((check, verdict, text, violations, time.perf_counter() - start))
    return results


def main(argv):
    build = Path(argv[1]) if len(argv) > 1 else Path("build")
    names = [primitive(**arguments).name for primitive, arguments in cellset.CELLS]
    width = max(len(name) for name in names)

    failed = 0
    slowest = ("", 0.0)
    start = time.perf_counter()
    for name in names:
        results = judge_cell(build / "gds" / f"{name}.gds", name)
        for check, verdict, text, violations, seconds in results:
            print(f"{name:<{width}}  {check:<7}  {verdict:<7}  {seconds:6.3f} s  {text}")
            for line in violations:
                print(f"    {line}")
            failed += verdict != "PASS"
        both = sum(result[4] for result in results)
        if both > slowest[1]:
            slowest = (name, both)

    total = time.perf_counter() - start
    verdict = "PASS" if failed == 0 else "FAIL"
    print(f"rules {verdict}: {len(names)} cells, {len(names) * len(CHECKS)} checks, {failed} failed, "
          f"{total:.2f} s; slowest cell {slowest[0]}, both checks in {slowest[1]:.2f} s")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
