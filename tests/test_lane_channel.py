"""The lane's --channel: a subcircuit passes through, a Touchstone file it cannot hold is a
one-line refusal naming the file (kascaderx.lane.user_channel, with kascaderx.touchstone's CLI);
each file's runs go to a folder of their own (user_folder), and a name may hold spaces."""

import pathlib
import shlex
import subprocess

import pytest

from kascaderx import lane
from kascaderx.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_subcircuit_passes_through(tmp_path):
    path = CASES / "channel_10db.sp"
    assert lane.user_channel(path, tmp_path / "fit") == path.resolve()
    assert not (tmp_path / "fit").exists()


def test_garbled_touchstone_refused(tmp_path):
    bad = tmp_path / "garbled.s4p"
    bad.write_text("# Hz S RI R 50\n1e9 0.1 0.2 not a number\n")
    with pytest.raises(MeasureError) as err:
        lane.user_channel(bad, tmp_path / "fit")
    msg = str(err.value)
    assert "garbled.s4p" in msg and "\n" not in msg
    assert not list(tmp_path.glob("fit/*_fit.sp"))


def test_two_port_refused(tmp_path):
    two = tmp_path / "two.s2p"
    two.write_text("# Hz S RI R 50\n1e7 0 0 1 0 1 0 0 0\n2e10 0 0 0.5 0 0.5 0 0 0\n")
    four = tmp_path / "two.s4p"
    four.write_text(two.read_text())
    with pytest.raises(MeasureError) as err:
        lane.user_channel(four, tmp_path / "fit")
    assert "two.s4p" in str(err.value)


def test_missing_touchstone_refused(tmp_path):
    with pytest.raises(MeasureError) as err:
        lane.user_channel(tmp_path / "none.s4p", tmp_path / "fit")
    assert "none.s4p" in str(err.value)


def one_line(err, *words):
    msg = str(err.value)
    assert "\n" not in msg and "Traceback" not in msg
    for word in words:
        assert word in msg, msg
    return msg


@pytest.mark.parametrize("name, ports", [("cable.s2p", 2), ("cable.s3p", 3)])
def test_touchstone_of_another_port_count_refused(tmp_path, capsys, name, ports):
    path = tmp_path / name
    path.write_text("# Hz S RI R 50\n1e7" + " 0.5 0" * ports * ports + "\n")
    with pytest.raises(MeasureError) as err:
        lane.user_channel(path, tmp_path / "fit")
    msg = one_line(err, f"channel {path}: a {ports}-port Touchstone file", "4-port", ".s4p", "SPICE subcircuit")
    assert msg.count(str(path)) == 1 and "no '.subckt channel" not in msg
    assert not (tmp_path / "fit").exists()
    # the whole command line, with the run folder its own: one line, and nothing written
    assert lane.entry(["--corner", "tt", "--channel", str(path)]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and f"{ports}-port Touchstone" in lines[0]
    assert not lane.user_folder(path).exists()


@pytest.mark.parametrize("text, words", [
    ((CASES / "channel_bench.s4p").read_text()[:100000], ("truncated", "9215 numbers", "9240 numbers expected")),
    ("", ("is empty",)),
    ("! comments only\n# Hz S RI R 50\n", ("holds no data",)),
])
def test_truncated_or_empty_touchstone_refused(tmp_path, text, words):
    bad = tmp_path / "my folder" / "long cable.s4p"     # a name with spaces is named as given
    bad.parent.mkdir()
    bad.write_text(text)
    with pytest.raises(MeasureError) as err:
        lane.user_channel(bad, tmp_path / "fit")
    msg = one_line(err, f"channel {bad}: ", *words)
    assert "reshape" not in msg and "EOFError" not in msg
    assert not (tmp_path / "fit").exists()


def test_subcircuit_with_spaces_passes_through_named_in_quotes(tmp_path):
    spaced = tmp_path / "my folder" / "long cable.sp"
    spaced.parent.mkdir()
    spaced.write_text((CASES / "channel_10db.sp").read_text())
    assert lane.user_channel(spaced, tmp_path / "fit") == spaced
    run = lane.runenv.standalone("tt", tmp_path / "run", cells=["rx_term"], channel=spaced)
    assert run.channel == spaced.resolve()
    assert lane.runenv.channel_include(run) == f".include '{spaced.resolve()}'"
    assert sorted(p.name for p in (tmp_path / "run").iterdir()) == [".spiceinit", "cells.spice", "header.spice"]
    bad = tmp_path / "my folder" / "no channel.sp"
    bad.write_text("* nothing\n")
    with pytest.raises(lane.runenv.SetupError) as err:
        lane.runenv.standalone("tt", tmp_path / "run2", cells=["rx_term"], channel=bad)
    one_line(err, str(bad), "no '.subckt channel")
    assert not (tmp_path / "run2").exists()


def test_each_channel_file_has_its_own_folder(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    files = [tmp_path / "cable.sp", tmp_path / "cable.s4p", tmp_path / "a" / "cable.s4p",
             tmp_path / "b" / "cable.s4p", tmp_path / "my cable.s4p", tmp_path / "cable"]
    folders = [lane.user_folder(f) for f in files]
    assert len(set(folders)) == len(files)
    for folder in folders:
        assert folder.parent == lane.ROOT / "build" / "lane" / "user" and " " not in folder.name
    assert folders[1].name.startswith("cable_s4p_") and len(folders[1].name) == len("cable_s4p_") + 8
    assert folders[4].name.startswith("my_cable_s4p_")
    # the same file, named another way, finds the same folder
    assert lane.user_folder(tmp_path / "a" / ".." / "cable.s4p") == folders[1]


def test_run_folder(tmp_path, capsys):
    channel = tmp_path / "cable.s4p"
    folder, plot = lane.run_folder(None, str(channel), "tt", None)
    assert folder == lane.user_folder(channel) / "tt"
    assert plot == str(lane.user_folder(channel) / "eye_tt.png")
    out = capsys.readouterr().out
    assert f"# run folder: {folder}" in out and f"# eye plot: {plot}" in out
    assert lane.run_folder(str(tmp_path / "d"), str(channel), "tt", "e.png") == (tmp_path / "d", "e.png")
    assert lane.run_folder(None, None, "ss", None) == (lane.ROOT / "build" / "lane" / "ss", None)
    assert lane.run_folder(str(tmp_path / "my runs"), str(channel), "tt", None)[0] == tmp_path / "my runs"
    with pytest.raises(lane.runenv.SetupError) as err:
        lane.run_folder(str(tmp_path / "my `runs`"), str(channel), "tt", None)
    one_line(err, "'`'", "cannot name")


def test_make_passes_the_channel_as_one_word():
    done = subprocess.run(["make", "-n", "lane", "CHANNEL=my dir/long cable.s4p", "CORNER=tt"],
                          cwd=lane.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    line = [x for x in done.stdout.splitlines() if "-m kascaderx.lane" in x]
    assert len(line) == 1
    words = shlex.split(line[0])
    assert words[words.index("--channel") + 1] == "my dir/long cable.s4p"
    assert "--dir" not in words and "--plot" not in words
    check = [x for x in done.stdout.splitlines() if x.startswith("[ -f") and "no channel file" in x]
    assert shlex.split(check[0])[:4] == ["[", "-f", "my dir/long cable.s4p", "]"]
