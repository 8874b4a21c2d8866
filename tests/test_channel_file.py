"""The channel as a property of a run: every deck that places the channel includes the run's
channel file; a missing file, or one without a four-port `.subckt channel`, fails at set-up;
under signoff the channel is always the bench fixture."""

import importlib.util
import subprocess
import sys

import pytest

from kascaderx import channel_check, lane, pulse, runenv

ROOT = runenv.ROOT
FOUR = """* a stand-in channel
.subckt channel in_p in_n out_p out_n
rp in_p out_p 10
rn in_n out_n 10
.ends channel
"""
CODES = {"boost": 1, "tde": 32, "tdo": 32, "tee": 32, "teo": 32, "tfe": 32, "pi": 11}


@pytest.fixture
def other(tmp_path):
    path = tmp_path / "other_channel.sp"
    path.write_text(FOUR)
    return path


def includes(text):
    return [line for line in text.splitlines() if line.lower().startswith(".include")]


def check_names(text, want):
    inc = includes(text)
    assert f".include {want}" in inc
    assert f".include {runenv.FIXTURE_CHANNEL}" not in inc or want == runenv.FIXTURE_CHANNEL
    assert sum("channel" in line.rsplit("/", 1)[-1] for line in inc) == 1


def test_default_is_the_fixture(tmp_path):
    run = runenv.standalone("tt", tmp_path, cells=["rx_term"])
    assert run.channel == runenv.FIXTURE_CHANNEL == ROOT / "benches" / "fixtures" / "channel.sp"
    assert runenv.check_channel(runenv.FIXTURE_CHANNEL) == runenv.FIXTURE_CHANNEL
    check_names(pulse.write_channel_deck(run, tmp_path)[0].read_text(), runenv.FIXTURE_CHANNEL)


def test_every_deck_names_the_given_channel(tmp_path, other):
    run = runenv.standalone("tt", tmp_path / "run", channel=other)
    assert run.channel == other.resolve()
    check_names(pulse.write_deck(run, tmp_path / "p", 1, "pulse", pulse.pattern_bits())[0].read_text(),
                other)
    check_names(pulse.write_channel_deck(run, tmp_path / "c", n_ui=64)[0].read_text(), other)
    check_names(lane.write_deck(run, tmp_path / "run", CODES)[0].read_text(), other)
    check_names(lane.write_deck(run, tmp_path / "run", CODES, op_only=True)[0].read_text(), other)
    check_names(channel_check.ac_deck(run.header, run.netlist, run.channel), other)
    check_names(channel_check.tran_deck(run.header, run.netlist, run.channel), other)
    spec = importlib.util.spec_from_file_location("frontend_pulse",
                                                  ROOT / "benches" / "design" / "frontend_pulse.py")
    fp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fp)
    (tmp_path / "fp").mkdir()
    check_names(fp.write_deck(run, tmp_path / "fp", 1, "pattern", [0, 1, 0])[0].read_text(), other)


def test_continuation_lines_and_parameters(tmp_path):
    path = tmp_path / "c.sp"
    path.write_text("* split over lines, with a parameter\n.SUBCKT Channel in_p in_n\n"
                    "+ out_p out_n params: len=0.1\nr1 in_p out_p 1\nr2 in_n out_n 1\n.ends\n")
    assert runenv.check_channel(path) == path.resolve()


@pytest.mark.parametrize("text, words", [
    ("* nothing here\nr1 a b 1\n", "no '.subckt channel"),
    (".subckt channel_seg a b\nr1 a b 1\n.ends\n", "no '.subckt channel"),
    ("* .subckt channel in_p in_n out_p out_n (a comment only)\n", "no '.subckt channel"),
    (".subckt channel in_p in_n out_p\nr1 in_p out_p 1\n.ends\n", "has 3 ports"),
    (".subckt channel a b c d e\n.ends\n", "has 5 ports"),
    (FOUR + FOUR, "defined 2 times"),
    ("", "no '.subckt channel"),
])
def test_a_bad_channel_file_fails_in_one_line(tmp_path, text, words):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    with pytest.raises(runenv.SetupError, match=words) as err:
        runenv.standalone("tt", tmp_path / "run", cells=["rx_term"], channel=path)
    assert "\n" not in str(err.value) and str(path) in str(err.value)
    assert not (tmp_path / "run").exists()          # refused before anything is written


def test_a_missing_channel_file_fails(tmp_path):
    with pytest.raises(runenv.SetupError, match="cannot be read"):
        runenv.bench_run("tt", tmp_path, channel=tmp_path / "none.sp")
    with pytest.raises(runenv.SetupError, match="cannot be read"):
        runenv.check_channel(tmp_path)               # a folder is not a channel file


def signoff_env(monkeypatch, tmp_path):
    run = runenv.standalone("tt", tmp_path / "so", cells=["rx_term"])
    for key, value in (("HEADER", run.header), ("NETLIST", run.netlist), ("DIR", run.folder),
                       ("CORNER", "tt"), ("VDD", "0.7"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


def test_signoff_keeps_the_fixture(tmp_path, monkeypatch, other):
    signoff_env(monkeypatch, tmp_path)
    assert runenv.bench_run(None, tmp_path).channel == runenv.FIXTURE_CHANNEL
    assert runenv.bench_run(None, tmp_path, channel=runenv.FIXTURE_CHANNEL).channel == \
        runenv.FIXTURE_CHANNEL
    with pytest.raises(runenv.SetupError, match="outside signoff"):
        runenv.bench_run(None, tmp_path, channel=other)


def test_command_lines_refuse_a_bad_channel(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt channel a b\n.ends\n")
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import model as model_bench
    finally:
        sys.path.remove(str(ROOT / "benches"))
    assert model_bench.entry(["--corner", "tt", "--dir", str(tmp_path / "m"), "--channel", str(bad)]) == 2
    assert "has 2 ports" in capsys.readouterr().err
    assert lane.entry(["--corner", "tt", "--dir", str(tmp_path / "l"), "--channel",
                       str(tmp_path / "none.sp")]) == 2
    assert "cannot be read" in capsys.readouterr().err
    bench = [sys.executable, str(ROOT / "benches" / "channel.py")]
    done = subprocess.run(bench + ["--channel", str(bad)], capture_output=True, text=True)
    assert done.returncode == 2 and "need --standalone" in done.stderr
    done = subprocess.run(bench + ["--standalone", "--dir", str(tmp_path / "c"), "--channel", str(bad)],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "has 2 ports" in done.stderr


def test_included_definition_counts(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "inner.sp").write_text(FOUR)
    outer = tmp_path / "outer.sp"
    outer.write_text("* the channel from another file\n.include parts/inner.sp\n")
    assert runenv.check_channel(outer) == outer.resolve()
    quoted = tmp_path / "quoted.sp"
    quoted.write_text(f'.INC "{tmp_path / "parts" / "inner.sp"}"\n')
    assert runenv.check_channel(quoted) == quoted.resolve()
    twice = tmp_path / "twice.sp"
    twice.write_text(FOUR + ".include parts/inner.sp\n")
    with pytest.raises(runenv.SetupError, match="defined 2 times"):
        runenv.check_channel(twice)
    loop = tmp_path / "loop.sp"
    loop.write_text(".include loop.sp\n.include none.sp\n")
    with pytest.raises(runenv.SetupError, match="no '.subckt channel"):
        runenv.check_channel(loop)


def test_a_channel_path_with_spaces_is_named_in_quotes_and_read(tmp_path):
    folder = tmp_path / "my channels"
    (folder / "parts").mkdir(parents=True)
    (folder / "parts" / "inner part.sp").write_text(FOUR)
    spaced = folder / "long channel.sp"
    spaced.write_text('* relative, quoted\n.include "parts/inner part.sp"\n')
    # the run folder holds a space too
    run = runenv.standalone("tt", tmp_path / "my run", channel=spaced)
    assert run.channel == spaced.resolve() and run.folder == (tmp_path / "my run").resolve()
    quoted = f"'{spaced.resolve()}'"
    for text in (lane.write_deck(run, run.folder, CODES)[0].read_text(),
                 pulse.write_channel_deck(run, tmp_path / "c d", n_ui=64)[0].read_text(),
                 channel_check.tran_deck(run.header, run.netlist, run.channel)):
        check_names(text, quoted)
        for line in includes(text):
            name = line.split(None, 1)[1]
            # one name a line: bare without a space, or whole in single quotes
            assert (" " not in name) or (name[0] == name[-1] == "'" and name.count("'") == 2), line
    assert "osdi '" not in (run.folder / ".spiceinit").read_text()   # the kit's path needs none
    # ngspice reads the channel by its quoted name, the file's own relative include too, from a
    # folder with a space, and writes its wrdata file there
    deck = run.folder / "op.sp"
    out = run.folder / "op out.txt"
    deck.write_text(f"* op\n{runenv.channel_include(run)}\nv1 a 0 1\nv2 b 0 0\nx1 a b c d channel\n"
                    "r3 c 0 10\nr4 d 0 10\n.control\nop\nprint v(c)\nset wr_singlescale\nset wr_vecnames\n"
                    f"wrdata {runenv.spice_path(out)} v(c)\n.endc\n.end\n")
    text = runenv.ngspice(deck, run, run.folder / "op.log")
    assert "v(c) = 5.0" in text, text
    assert out.read_text().split()[-1].startswith("5.0")


def test_a_channel_path_that_no_deck_can_name_is_refused_before_any_run(tmp_path):
    bad = tmp_path / "cost$5"
    bad.mkdir()
    (bad / "cable.sp").write_text(FOUR)
    with pytest.raises(runenv.SetupError) as err:
        runenv.standalone("tt", tmp_path / "run", cells=["rx_term"], channel=bad / "cable.sp")
    assert "\n" not in str(err.value) and "'$'" in str(err.value) and str(bad) in str(err.value)
    assert not (tmp_path / "run").exists()
    with pytest.raises(runenv.SetupError) as err:
        runenv.standalone("tt", tmp_path / "run\tx", cells=["rx_term"])
    assert "\n" not in str(err.value) and "'\\t'" in str(err.value)
    assert not (tmp_path / "run\tx").exists()
