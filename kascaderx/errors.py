"""The one error base of the project's measurement code, and how every entry point reports it.

Every error that the measurement code, the model, the benches' set-up and the tools raise on
purpose (an input it cannot use, a run that failed, a figure that cannot be made) derives from
KascaderxError. An entry point (a make target's module, a bench script) runs its main through
run_main, which prints such an error as one line, `NAME: message`, on standard error and exits 2;
anything else is a bug in the project and keeps its traceback.
"""

from __future__ import annotations

import sys

EXIT_ERROR = 2


class KascaderxError(Exception):
    """An error the project's own code raises on purpose, with a message for the user."""


def one_line(exc):
    """The error's message on one line (white space folded), never empty."""
    text = " ".join(str(exc).split())
    return text or type(exc).__name__


def run_main(name, main, argv=None):
    """main(argv) -> exit code; a KascaderxError becomes one line on stderr and exit 2."""
    try:
        code = main(argv) if argv is not None else main()
    except KascaderxError as exc:
        print(f"{name}: {one_line(exc)}", file=sys.stderr)
        return EXIT_ERROR
    return 0 if code is None else code
