"""Summed ngspice CPU of signoff runs: python3 doc/cputime.py REFERENCE_RUN RUN_FOLDER [RUN_FOLDER ...].

Each RUN_FOLDER is a build/signoff/NAME folder. Every run folder under its spec/ holds the logs of the
ngspice runs that made it, and their 'Total analysis time' lines are summed; the logs of the post
scripts and command benches (post.log, command.log) only repeat figures and are left out.
REFERENCE_RUN is the run folder of the tt ssb run that gives the unit, for example
build/signoff/awaiq/spec/ssb/tt. The table is printed in markdown.
"""

import re
import sys
from pathlib import Path

SCRIPT_LOGS = {"post.log", "command.log"}
TOTAL = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)")


class LogError(Exception):
    pass


def run_seconds(folder):
    """ngspice CPU of one run folder, from every ngspice log in it."""
    total, found = 0.0, False
    for log in sorted(folder.glob("*.log")):
        if log.name in SCRIPT_LOGS:
            continue
        for word in TOTAL.findall(log.read_text(errors="replace")):
            try:
                total += float(word)
            except ValueError:
                raise LogError(f"{log}: unreadable analysis time {word}") from None
            found = True
    if not found:
        raise LogError(f"{folder} holds no ngspice log with a 'Total analysis time' line")
    return total


def runs(build):
    """Every run folder of a signoff run: spec/BENCH/RUN."""
    return sorted(path for path in (build / "spec").glob("*/*") if path.is_dir())


def main(argv):
    if len(argv) < 3:
        print("usage: cputime.py REFERENCE_RUN RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        unit = run_seconds(Path(argv[1]))
        rows = []
        for build in map(Path, argv[2:]):
            folders = runs(build)
            if not folders:
                raise LogError(f"{build / 'spec'} holds no run folders")
            rows.append((build.name, len(folders), sum(run_seconds(folder) for folder in folders)))
    except (LogError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"| Configuration | Runs | ngspice CPU (s) | tt ssb runs ({unit:.1f} s each) |")
    print("|---|---|---|---|")
    for name, count, seconds in rows:
        print(f"| {name} | {count} | {seconds:.0f} | {seconds / unit:.0f} |")
    total = sum(seconds for _, _, seconds in rows)
    print(f"| all | {sum(count for _, count, _ in rows)} | {total:.0f} | {total / unit:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
