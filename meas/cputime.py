"""CPU time of a bench run, from ngspice's 'rusage all' report in $SIGNOFF_DIR/run.log."""

import os
import re
import sys


def seconds(text):
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise ValueError("the log holds no 'Total analysis time' line; the deck must end its .control with 'rusage all'")
    return sum(float(word) for word in found)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as stream:
            print(f"cpu_s = {seconds(stream.read()):.4g}")
    except (OSError, ValueError) as error:
        print(f"error: cpu time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
