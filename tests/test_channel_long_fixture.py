"""The long bench channel as a run's channel (runenv.long_channel_file, long_channel_run): the
file that names `channel_long` as `channel`, its refusals, the decks that include it; bench
channel's long figures (benches/channel.py long_figures) with the runs stood in; and the sizing
script's section (benches/design/channel_long_sizing.py) against the bench channel's values."""

import importlib.util
import sys

import pytest

from kascaderx import channel_check, pulse, runenv

ROOT = runenv.ROOT


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_the_long_file_names_channel_long_as_channel(tmp_path):
    path = runenv.long_channel_file(tmp_path / "run")
    assert path == (tmp_path / "run" / runenv.LONG_FILE).resolve()
    text = path.read_text()
    assert f".include {runenv.FIXTURE_CHANNEL_LONG}" in text.splitlines()
    assert "Xlong in_p in_n out_p out_n channel_long" in text
    assert runenv.check_channel(path) == path


def test_the_long_run_is_a_copy_on_the_long_channel(tmp_path):
    run = runenv.standalone("ss", tmp_path / "run", cells=["rx_term"])
    long_run = runenv.long_channel_run(run, tmp_path / "long")
    assert run.channel == runenv.FIXTURE_CHANNEL              # the run itself is untouched
    assert long_run.channel == (tmp_path / "long" / runenv.LONG_FILE).resolve()
    assert (long_run.corner, long_run.header, long_run.netlist, long_run.folder) == \
        (run.corner, run.header, run.netlist, run.folder)
    for text in (channel_check.ac_deck(long_run.header, long_run.netlist, long_run.channel),
                 channel_check.tran_deck(long_run.header, long_run.netlist, long_run.channel),
                 pulse.write_channel_deck(long_run, tmp_path / "c", n_ui=64)[0].read_text()):
        inc = [line for line in text.splitlines() if line.lower().startswith(".include")]
        assert f".include {long_run.channel}" in inc
        assert f".include {runenv.FIXTURE_CHANNEL}" not in inc


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("* nothing\n.subckt channel in_p in_n out_p out_n\nr1 in_p out_p 1\n.ends\n", "no single"),
    ("* three\n.subckt channel_long in_p in_n out_p\nr1 in_p out_p 1\n.ends\n", "no single"),
])
def test_a_bad_long_fixture_fails_in_one_line(tmp_path, text, words):
    fixture = tmp_path / "long.sp"
    if text is not None:
        fixture.write_text(text)
    with pytest.raises(runenv.SetupError) as err:
        runenv.long_channel_file(tmp_path / "run", fixture)
    assert words in str(err.value) and "\n" not in str(err.value)


def test_bench_channel_prints_the_long_figures_from_its_own_runs(tmp_path, monkeypatch, capsys):
    bench = load(ROOT / "benches" / "channel.py", "channel_bench")
    run = runenv.standalone("tt", tmp_path / "run", cells=["rx_term"])
    seen = {}

    def fake_measure(r, folder):
        seen["channel"], seen["folder"] = r.channel, folder
        return {"loss_8g_db": 26.04471, "pulse_error_pct": 0.04101, "delay_ps": 519.51,
                "predicted_delay_ps": 519.498, "peak_v": 0.05837, "network": "net"}
    monkeypatch.setattr(bench.channel_check, "measure", fake_measure)
    monkeypatch.setattr(bench.channel_check, "write_touchstone",
                        lambda net, folder, name, source: folder / f"{name}.s4p")
    got = bench.long_figures(run)
    assert list(got) == ["long_loss_8g_db", "long_pulse_error_pct", "long_delay_ps",
                         "long_predicted_delay_ps", "long_pulse_peak_mv"]
    assert got["long_loss_8g_db"] == "26.0447" and got["long_pulse_peak_mv"] == "58.370"
    assert seen["folder"] == run.folder / "long"
    assert seen["channel"].name == runenv.LONG_FILE and run.channel == runenv.FIXTURE_CHANNEL

    def broken(r, folder):
        raise channel_check.ChannelRunError("the transient stopped at 1e-9 s, not 4e-9 s")
    monkeypatch.setattr(bench.channel_check, "measure", broken)
    with pytest.raises(runenv.SetupError) as err:
        bench.long_figures(run)
    assert str(err.value).startswith("long channel: the transient stopped")


def test_the_sizing_gives_the_bench_channels_elements_and_loss():
    """With the bench channel's targets (5 Ohm, 110.8 Ohm, 0.045) the sizing script gives the
    elements of benches/fixtures/channel.sp to their printed digits and its 15.15 dB; the long
    channel's give its file's values and 26.05 dB (a factor 2 in R_s or tan(delta) moves either
    far off)."""
    cs = load(ROOT / "benches" / "design" / "channel_long_sizing.py", "channel_long_sizing")
    bench = cs.section(5.0, 110.8, 0.045)
    for key, want in (("lx", 227.9e-12), ("rs1", 0.3064), ("ls1", 195.1e-12), ("rs4", 4.090),
                      ("cx", 89.32e-15), ("rg1", 72.50e3), ("cg4", 6.845e-15), ("rg4", 290.6)):
        assert bench[key] == pytest.approx(want, rel=1.5e-3), key
    assert -20 * __import__("math").log10(abs(cs.s21(bench, 8e9))) == pytest.approx(15.15, abs=0.01)
    long = cs.section(8.7, 192.0, 0.078)
    for key, want in (("lx", 211.7e-12), ("rs1", 0.5311), ("ls1", 338.1e-12), ("cx", 81.49e-15),
                      ("rg4", 167.7), ("cg1", 12.68e-15)):
        assert long[key] == pytest.approx(want, rel=1.5e-3), key
    assert -20 * __import__("math").log10(abs(cs.s21(long, 8e9))) == pytest.approx(26.05, abs=0.01)
