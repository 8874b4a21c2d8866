"""Reading of value change dump (VCD, IEEE 1364 section 18) files: the header's scopes and
variables, then each variable's changes in time. Used by the flow's gate-level replay
(flow/activity.py) on the logic bench's record of a trained run.

    v = read(path)                   # raises VcdError on a missing or malformed file
    v.names                          # full names, scopes joined by "." ("tb.u_rx.d_0")
    v.width(name)
    v.changes(name)                  # [(time_ps, value string, MSB first), ...] in time order
    v.value_at(name, t_ps)           # the value string as of t_ps, changes at t_ps included
    v.end_ps                         # the last time stamp

Times are converted to ps from the file's $timescale. Vector values are padded on the left to
the variable's width as the standard says (with 0, or with x / z when the value starts with one).
Values listed before the first time stamp (Icarus writes its parameters' values so) count from
time 0. Real variables and strength values are not supported: a file that has them is refused.
"""
import bisect
import re
from pathlib import Path
from kascaderx.errors import KascaderxError

_UNITS_PS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}


class VcdError(KascaderxError):
    pass


class Vcd:
    def __init__(self, vars_, changes, end_ps):
        self._vars = vars_            # name -> (id, width)
        self._changes = changes       # id -> ([times], [values])
        self.end_ps = end_ps

    @property
    def names(self):
        return list(self._vars)

    def width(self, name):
        return self._var(name)[1]

    def _var(self, name):
        if name not in self._vars:
            raise VcdError(f"no variable {name} in the VCD")
        return self._vars[name]

    def changes(self, name):
        ts, vs = self._changes[self._var(name)[0]]
        return list(zip(ts, vs))

    def value_at(self, name, t_ps):
        ts, vs = self._changes[self._var(name)[0]]
        k = bisect.bisect_right(ts, t_ps) - 1
        if k < 0:
            raise VcdError(f"{name} has no value at {t_ps} ps")
        return vs[k]


def _pad(value, width):
    if len(value) > width:
        raise VcdError(f"value {value!r} is wider than its variable ({width} bits)")
    fill = value[0] if value[0] in "xz" else "0"
    return fill * (width - len(value)) + value


def parse(text):
    """A Vcd from the text of a file."""
    tokens = text.split()
    pos = 0
    scope = []
    vars_ = {}
    id_width = {}
    timescale = None
    n = len(tokens)

    def until_end(start):
        try:
            return tokens.index("$end", start)
        except ValueError:
            raise VcdError(f"a {tokens[start - 1]} section has no $end")

    while pos < n:
        tok = tokens[pos]
        if tok == "$enddefinitions":
            pos = until_end(pos + 1) + 1
            break
        end = until_end(pos + 1)
        body = tokens[pos + 1:end]
        if tok == "$timescale":
            m = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(body))
            if not m:
                raise VcdError(f"unreadable $timescale {' '.join(body)!r}")
            timescale = int(m.group(1)) * _UNITS_PS[m.group(2)]
        elif tok == "$scope":
            if len(body) != 2:
                raise VcdError(f"unreadable $scope {' '.join(body)!r}")
            scope.append(body[1])
        elif tok == "$upscope":
            if not scope:
                raise VcdError("$upscope outside any scope")
            scope.pop()
        elif tok == "$var":
            if len(body) < 4:
                raise VcdError(f"unreadable $var {' '.join(body)!r}")
            kind, width, ident, ref = body[0], body[1], body[2], body[3]
            if kind in ("real", "realtime"):
                raise VcdError(f"real variable {ref} is not supported")
            if not width.isdigit() or int(width) < 1:
                raise VcdError(f"$var {ref} has width {width!r}")
            name = ".".join(scope + [ref])
            vars_[name] = (ident, int(width))
            if ident in id_width and id_width[ident] != int(width):
                raise VcdError(f"identifier {ident} declared with two widths")
            id_width[ident] = int(width)
        elif tok.startswith("$") and tok not in ("$date", "$version", "$comment"):
            raise VcdError(f"unknown header section {tok}")
        pos = end + 1
    else:
        raise VcdError("no $enddefinitions: the header is incomplete")
    if timescale is None:
        raise VcdError("no $timescale")
    if not vars_:
        raise VcdError("no variables")

    changes = {ident: ([], []) for ident in id_width}
    t = None
    last_t = None
    while pos < n:
        tok = tokens[pos]
        c = tok[0]
        if c == "#":
            if not tok[1:].isdigit():
                raise VcdError(f"unreadable time stamp {tok!r}")
            t_new = int(tok[1:])
            if t is not None and t_new < t:
                raise VcdError(f"time goes back from #{t} to {tok}")
            t = t_new
            last_t = t
            pos += 1
            continue
        if tok in ("$dumpvars", "$dumpon", "$dumpoff", "$dumpall", "$end"):
            pos += 1
            continue
        if tok == "$comment":
            try:
                pos = tokens.index("$end", pos + 1) + 1
            except ValueError:
                raise VcdError("a $comment has no $end")
            continue
        if t is None:
            t = 0       # values before the first time stamp (Icarus dumps parameters so): time 0
        if c in "bB":
            if pos + 1 >= n:
                raise VcdError(f"vector value {tok!r} has no identifier")
            value, ident = tok[1:].lower(), tokens[pos + 1]
            pos += 2
            if not value or not re.fullmatch(r"[01xz]+", value):
                raise VcdError(f"unreadable vector value {tok!r}")
            if ident not in changes:
                raise VcdError(f"value for undeclared identifier {ident!r}")
            value = _pad(value, id_width[ident])
        elif c in "01xzXZ":
            value, ident = c.lower(), tok[1:]
            pos += 1
            if ident not in changes:
                raise VcdError(f"value for undeclared identifier {ident!r}")
            if id_width[ident] != 1:
                value = _pad(value, id_width[ident])
        else:
            raise VcdError(f"unreadable value change {tok!r}")
        ts, vs = changes[ident]
        ps = t * timescale
        if ts and ts[-1] == ps:
            vs[-1] = value                 # the last change at one time stamp is the value
        else:
            ts.append(ps)
            vs.append(value)
    if last_t is None:
        raise VcdError("no time stamp: the file has no value changes")
    return Vcd(vars_, changes, last_t * timescale)


def read(path):
    """Vcd from a file; VcdError if it is missing or cannot be read."""
    p = Path(path)
    if not p.is_file():
        raise VcdError(f"{p}: no such file")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise VcdError(f"{p}: cannot be read ({exc})")
    try:
        return parse(text)
    except VcdError as exc:
        raise VcdError(f"{p}: {exc}")
