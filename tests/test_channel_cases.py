"""The project's own test channels (tests/cases/channel_10db.sp, channel_stub.sp) against the
bench fixture's construction: each defines the four-port `channel`, holds no element but R, L
and C (subcircuit instances of its own subcircuits aside), every value positive; and their
insertion loss at 8 GHz, from a nodal solution of the netlist as written, is the one their
header states (the fixture's 15.15 dB checks the solver)."""

import re

import numpy as np
import pytest
import scipy.sparse
import scipy.sparse.linalg

from kascaderx import runenv

CASES = runenv.ROOT / "tests" / "cases"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def value(word):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not m:
        raise ValueError(f"not a value: {word}")
    return float(m[1]) * SUFFIX.get(m[2] or "", 1.0)


def parse(path):
    """{subckt name: (ports, [element lines as word lists])} and the top-level lines."""
    subs, top, cur = {}, [], None
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            assert cur is None, f"{path.name}: nested .subckt"
            cur = words[1].lower()
            subs[cur] = (words[2:], [])
        elif key == ".ends":
            cur = None
        elif key.startswith("."):
            raise AssertionError(f"{path.name}: a control line {words[0]} in a channel file")
        else:
            (subs[cur][1] if cur else top).append(words)
    assert cur is None, f"{path.name}: a .subckt without .ends"
    return subs, top


def check_elements(path):
    subs, top = parse(path)
    assert not top, f"{path.name}: elements outside any subcircuit"
    for name, (_, lines) in subs.items():
        for w in lines:
            kind = w[0][0].lower()
            if kind == "x":
                assert w[-1].lower() in subs, f"{path.name}: {w[0]} uses an undefined {w[-1]}"
            else:
                assert kind in "rlc", f"{path.name}: element {w[0]} in {name} is not R, L or C"
                assert len(w) == 4 and value(w[3]) > 0, f"{path.name}: {' '.join(w)}"
    return subs


def flatten(subs, name, nodes, prefix, out):
    ports, lines = subs[name]
    local = dict(zip([p.lower() for p in ports], nodes))

    def node(n):
        n = n.lower()
        return "0" if n in ("0", "gnd") else local.setdefault(n, f"{prefix}{n}")
    for w in lines:
        if w[0][0].lower() == "x":
            flatten(subs, w[-1].lower(), [node(n) for n in w[1:-1]], f"{prefix}{w[0].lower()}.", out)
        else:
            out.append((w[0][0].lower(), node(w[1]), node(w[2]), value(w[3])))


def s21dd(path, freqs, name="channel"):
    """S21dd of the file's subcircuit `name` in a 50 Ohm a side reference (the channel bench's:
    sources +-1/2 V open circuit behind 50 Ohm, 50 Ohm loads, S21dd = 2 V(out, differential))."""
    subs = check_elements(path)
    elems = []
    flatten(subs, name, ["in_p", "in_n", "out_p", "out_n"], "", elems)
    names = sorted({n for _, a, b, _ in elems for n in (a, b)} - {"0"})
    index = {n: k for k, n in enumerate(names)}
    out = []
    for f in freqs:
        w = 2 * np.pi * f
        rows, cols, vals = [], [], []
        i = np.zeros(len(names), complex)

        def stamp(a, b, g):
            for p, q, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p != "0" and q != "0":
                    rows.append(index[p])
                    cols.append(index[q])
                    vals.append(s * g)
        for kind, a, b, v in elems:
            stamp(a, b, {"r": 1 / v, "c": 1j * w * v, "l": 1 / (1j * w * v)}[kind])
        for port, vs in (("in_p", 0.5), ("in_n", -0.5), ("out_p", 0.0), ("out_n", 0.0)):
            stamp(port, "0", 1 / 50)
            i[index[port]] += vs / 50
        y = scipy.sparse.csc_matrix((vals, (rows, cols)), shape=(len(names),) * 2)
        v = scipy.sparse.linalg.spsolve(y, i)
        out.append(2 * (v[index["out_p"]] - v[index["out_n"]]))
    return np.array(out)


@pytest.mark.parametrize("name, loss", [("channel_10db.sp", 9.997), ("channel_stub.sp", 12.491)])
def test_case_channel_is_a_passive_four_port_of_the_stated_loss(name, loss):
    path = CASES / name
    assert path.is_file()
    assert runenv.check_channel(path) == path.resolve()
    got = -20 * np.log10(abs(s21dd(path, [8e9])[0]))
    assert got == pytest.approx(loss, abs=0.02)


def test_the_solver_on_the_fixture():
    got = -20 * np.log10(abs(s21dd(runenv.FIXTURE_CHANNEL, [8e9])[0]))
    assert got == pytest.approx(15.150, abs=0.02)


def test_the_long_fixture_is_passive_and_26_db_down():
    """The long bench channel (benches/fixtures/channel_long.sp, subcircuit channel_long): R, L
    and C only, every value positive, 26.05 dB at 8 GHz as its header states (the bench's ac run
    measured 26.045 dB on commit 6b77ec8's tree with the fixture added), well above the bench
    channel's 15.15 dB and falling with frequency."""
    path = runenv.FIXTURE_CHANNEL_LONG
    subs = check_elements(path)
    assert {"channel_long", "channel_long_seg", "channel_long_ten"} <= set(subs)
    assert "channel" not in subs              # the run's wrapper gives the decks' name
    got = -20 * np.log10(abs(s21dd(path, [1e9, 4e9, 8e9], name="channel_long")))
    assert got[2] == pytest.approx(26.046, abs=0.02)
    assert got[0] == pytest.approx(7.178, abs=0.02) and got[1] == pytest.approx(15.937, abs=0.02)


def test_the_stub_channel_has_its_notch_and_the_line_has_none():
    f = [9e9, 11e9, 12.1e9]
    stub = 20 * np.log10(abs(s21dd(CASES / "channel_stub.sp", f)))
    line = 20 * np.log10(abs(s21dd(CASES / "channel_10db.sp", f)))
    assert stub[1] < stub[2] < stub[0]            # a local minimum near 11 GHz
    assert line[0] > line[1] > line[2]            # falls steadily


@pytest.mark.parametrize("bad", ["Gleak b 0 1m", "Eamp b 0 a 0 2", "Rneg a b -5", "Vsrc a 0 1"])
def test_an_element_other_than_r_l_c_or_a_negative_value_is_refused(tmp_path, bad):
    path = tmp_path / "bad.sp"
    path.write_text(f".subckt channel in_p in_n out_p out_n\nR1 in_p out_p 1\n{bad}\n.ends\n")
    with pytest.raises(AssertionError):
        check_elements(path)
