"""Run a command, then print the CPU time of it and its children as the bench-time table reads it."""

import resource
import subprocess
import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: timed.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    status = subprocess.run(argv).returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Total CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.1f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
