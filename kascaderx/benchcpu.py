"""A bench's own CPU and wall time, printed after it: the README's benchmark counts each bench's
CPU minutes a corner from these lines of the sign-off run.

    build/venv/bin/python -m kascaderx.benchcpu SCRIPT [ARGS ...]

runs `python SCRIPT ARGS` (this interpreter) as a child process with this process's standard
streams, waits for it, then prints

    bench_cpu_s = user + system CPU seconds of the script and every process it waited for
    bench_wall_s = wall seconds from its start to its end

and exits with the script's own exit code (a script killed by a signal exits 128 + the signal).
The figures are printed whether the script passed or failed, so that a failed bench's cost is
seen too. A script that is missing or not a file is refused with one line and exit 2, before
anything runs.
"""

from __future__ import annotations

import os
import pathlib
import resource
import subprocess
import sys
import time


def usage_s():
    """CPU seconds (user + system) of every waited-for child of this process so far."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print("benchcpu: usage: python -m kascaderx.benchcpu SCRIPT [ARGS ...]", file=sys.stderr)
        return 2
    script = pathlib.Path(argv[0])
    if not script.is_file():
        print(f"benchcpu: no bench script {script}", file=sys.stderr)
        return 2
    sys.stdout.flush()
    cpu0, t0 = usage_s(), time.monotonic()
    proc = subprocess.run([sys.executable, str(script), *argv[1:]], env=os.environ)
    wall, cpu = time.monotonic() - t0, usage_s() - cpu0
    print(f"bench_cpu_s = {cpu:.1f}")
    print(f"bench_wall_s = {wall:.1f}")
    sys.stdout.flush()
    code = proc.returncode
    return 128 - code if code < 0 else code


if __name__ == "__main__":
    sys.exit(main())
