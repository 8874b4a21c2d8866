"""How a path goes into a deck (runenv.spice_path): bare, in single quotes, or refused before any
run; and that ngspice 45 reads the quoted form in each of the three places the decks name files
(a netlist's .include, a control block's wrdata, a start-up file's osdi) and fails on what is
refused."""

import os
import pathlib
import subprocess

import pytest

from kascaderx import lane, runenv

SUB = ".subckt rdiv a b\nr1 a b 1k\n.ends rdiv\n"


@pytest.mark.parametrize("path, want", [
    ("/a/b_c-1.2+x/cells.spice", "/a/b_c-1.2+x/cells.spice"),
    ("relative/name.txt", "relative/name.txt"),
    ("/my run/cells.spice", "'/my run/cells.spice'"),
    ("/a;b (1)/x.sp", "'/a;b (1)/x.sp'"),
    ("/d\u00e9j\u00e0 vu/x.sp", "'/d\u00e9j\u00e0 vu/x.sp'"),
    (pathlib.Path("/p q/r"), "'/p q/r'"),
])
def test_spice_path_known_answers(path, want):
    assert runenv.spice_path(path) == want
    assert runenv.include(path) == f".include {want}"


@pytest.mark.parametrize("path, shown", [
    ("/cost$5/x.sp", "'$'"), ("/a`b`/x.sp", "'`'"), ("/a{b}/x.sp", "'{' '}'"),
    ("/it's/x.sp", '"\'"'), ('/say "x"/x.sp', "'\"'"), ("/a\tb/x.sp", "'\\t'"),
    ("/a\nb/x.sp", "'\\n'"), ("/a\rb/x.sp", "'\\r'"), ("/a\x00b", "'\\x00'"),
])
def test_spice_path_refuses_what_no_quote_protects_in_one_line(path, shown):
    with pytest.raises(runenv.SetupError) as err:
        runenv.spice_path(path)
    msg = str(err.value)
    assert "\n" not in msg and "\r" not in msg and shown in msg and "cannot name" in msg


def run_ngspice(folder, deck_text, env=None):
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env=env or dict(os.environ, SPICE_USERINIT_DIR=str(folder)))


def deck(sub, out):
    return (f"* path test\n{runenv.include(sub)}\nv1 1 0 1\nx1 1 0 rdiv\n.control\nop\n"
            f"set wr_singlescale\nset wr_vecnames\nwrdata {runenv.spice_path(out)} i(v1)\nquit\n.endc\n.end\n")


@pytest.mark.parametrize("name", ["my run", "a;b (1)", "x#&*[1]?!", "d\u00e9j\u00e0 vu"])
def test_ngspice_reads_the_quoted_form(tmp_path, name):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "sub part.sp").write_text(SUB)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = run_ngspice(tmp_path, deck(folder / "sub part.sp", folder / "out file.txt"))
    assert done.returncode == 0, done.stdout + done.stderr
    head, values = (line.split() for line in (folder / "out file.txt").read_text().splitlines())
    assert head[-1] == "i(v1)" and float(values[-1]) == pytest.approx(-1e-3, rel=1e-6)


def test_ngspice_loads_a_start_up_files_quoted_osdi(tmp_path):
    osdi = pathlib.Path(runenv.PDK_ROOT) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    folder = tmp_path / "kit copy"
    folder.mkdir()
    (folder / "bsim cmg.osdi").write_bytes(osdi.read_bytes())
    init = tmp_path / "init dir"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {runenv.spice_path(folder / 'bsim cmg.osdi')}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    # one FinFET on the kit's model (an OSDI device: it runs only when the model is loaded)
    model = pathlib.Path(runenv.PDK_ROOT) / "asap7" / "models" / "ngspice" / runenv.MODELS["tt"]
    fet = (f"* osdi\n{runenv.include(model)}\nvd d 0 0.7\nvg g 0 0.7\nN1 d g 0 0 nmos_rvt l=20n nfin=2\n"
           ".control\nop\nprint i(vd)\nquit\n.endc\n.end\n")
    done = run_ngspice(tmp_path, fet, env)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "couldn't be loaded" not in text, text
    current = float(text.split("i(vd) = ")[1].split()[0])
    assert -1e-3 < current < -1e-6                 # microamps to a milliamp out of the drain source
    # the double-quoted form, which the decks never write, is not read: the reason for single quotes
    (init / ".spiceinit").write_text(f'osdi "{folder / "bsim cmg.osdi"}"\n')
    done = run_ngspice(tmp_path, fet, env)
    assert "couldn't be loaded" in done.stdout + done.stderr and "i(vd) = " not in done.stdout


@pytest.mark.parametrize("name", ["cost$x", "a{b}", "a\tb"])
def test_ngspice_does_not_read_what_spice_path_refuses(tmp_path, name):
    """The refusals are ngspice's own limits: with the name in single quotes anyway, the control
    block's wrdata writes no file (and ngspice still exits 0)."""
    folder = tmp_path / name
    folder.mkdir()
    (tmp_path / "sub.sp").write_text(SUB)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = deck(tmp_path / "sub.sp", tmp_path / "out.txt").replace(
        f"wrdata {tmp_path / 'out.txt'}", f"wrdata '{folder / 'out.txt'}'")
    done = run_ngspice(tmp_path, text)
    assert done.returncode == 0
    assert not (folder / "out.txt").exists()


def test_ngspice_wrdata_does_not_read_a_double_quoted_name(tmp_path):
    """The reason the decks quote with single quotes: wrdata keeps double quotes in the name."""
    folder = tmp_path / "my run"
    folder.mkdir()
    (tmp_path / "sub.sp").write_text(SUB)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = deck(tmp_path / "sub.sp", folder / "out.txt").replace(f"'{folder / 'out.txt'}'",
                                                                 f'"{folder / "out.txt"}"')
    assert f'"{folder / "out.txt"}"' in text
    done = run_ngspice(tmp_path, text)
    assert done.returncode == 0 and "No such file" in done.stdout + done.stderr
    assert not (folder / "out.txt").exists()


def test_the_lane_refuses_a_folder_no_deck_can_name_before_any_run(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bad = tmp_path / "run$1"
    assert lane.entry(["--corner", "tt", "--dir", str(bad)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "'$'" in err[0] and not bad.exists()
    # a folder with a space is taken as it is
    assert lane.run_folder(str(tmp_path / "my run"), None, "tt", None)[0] == tmp_path / "my run"


def test_signoffs_paths_are_checked_before_any_run(tmp_path, monkeypatch):
    for key, value in (("SIGNOFF_HEADER", tmp_path / "h.spice"), ("SIGNOFF_NETLIST", tmp_path / "c.spice"),
                       ("SIGNOFF_DIR", tmp_path / "run dir"), ("SIGNOFF_CORNER", "tt"),
                       ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(key, str(value))
    assert runenv.from_signoff().folder == (tmp_path / "run dir").resolve()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run\tdir"))
    with pytest.raises(runenv.SetupError, match="cannot name"):
        runenv.from_signoff()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run dir"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "$cells.spice"))
    with pytest.raises(runenv.SetupError, match="cannot name"):
        runenv.from_signoff()


def test_a_pipe_session_writes_by_the_quoted_name(tmp_path):
    """slicer_meas's pipe-mode session (its commands typed, as the slicer bench's wrdata is):
    the same quoted form, from a folder with a space."""
    import types
    from kascaderx import slicer_meas
    folder = tmp_path / "my run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "sub part.sp").write_text(SUB)
    deck = folder / "deck.sp"
    deck.write_text(f"* pipe\n{runenv.include(folder / 'sub part.sp')}\nv1 1 0 1\nx1 1 0 rdiv\n.end\n")
    run = types.SimpleNamespace(env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    s = slicer_meas.Session(deck, run, folder / "pipe.log", timeout=60)
    try:
        s.cmd("op")
        s.cmd(f"wrdata {runenv.spice_path(folder / 'out file.txt')} i(v1)")
    finally:
        s.close()
    assert float((folder / "out file.txt").read_text().split()[-1]) == pytest.approx(-1e-3, rel=1e-6)
