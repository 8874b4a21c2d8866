"""The block store (kascaderx/blockstore.py): a result is measured once a key and read back to the
bit; every input that a result depends on changes the key, a comment does not; a garbled or
foreign entry fails; off outside signoff."""

import pathlib
import pickle
import numpy as np
import pytest

from kascaderx import blockstore
from kascaderx.runenv import Run
from kascaderx.blockstore import Store, StoreError, block_key, run_fingerprint, store_folder


def make_run(tmp_path, corner="tt", header_extra="", netlist_extra="", title="bench lane",
             channel_text="* a channel\n.subckt channel a b c d\nR1 a c 50\nR2 b d 50\n.ends\n"):
    """A run in the folder tmp_path (created); the kit's stand-in model file one folder up, so
    that runs in sibling folders include the same kit file, as signoff's headers do."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    model = tmp_path.parent / "model.pm"
    if not model.exists():
        model.write_text("* stand-in kit model\n.model nmos_lvt nmos level=1\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner}\n.include {model}\n.option seed=1\n.temp 25\n"
                      f".param vdd=0.7\n{header_extra}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* The cells of {title}\n.subckt inv a y vdd vss\n"
                       f"M1 y a vss vss nmos_lvt l=20n nfin=2{netlist_extra}\n.ends inv\n")
    channel = tmp_path / "channel.sp"
    channel.write_text(channel_text)
    return Run(corner, 0.7, 25.0, header, netlist, tmp_path, {}, 1.0, channel)


@pytest.fixture(autouse=True)
def fixed_ngspice(monkeypatch):
    monkeypatch.setattr(blockstore, "ngspice_version", lambda: "ngspice-45 (stand-in)")


def key_of(run, block="pulse", args=None):
    return block_key(run_fingerprint(run), block, {"codes": [0, 1]} if args is None else args)


def test_store_folder_under_signoff_and_off_outside(tmp_path):
    spec = tmp_path / "build" / "signoff" / "kascaderx" / "spec" / "lane" / "tt"
    assert store_folder({"SIGNOFF_DIR": str(spec)}) == (spec.parents[2] / "blocks").resolve()
    fault = tmp_path / "faults" / "ctle_zero_cap" / "run" / "spec" / "model" / "ss"
    assert store_folder({"SIGNOFF_DIR": str(fault)}) == (fault.parents[2] / "blocks").resolve()
    assert store_folder({}) is None
    assert store_folder({"SIGNOFF_DIR": str(tmp_path / "elsewhere")}) is None
    assert store_folder({"KASCADERX_BLOCK_STORE": str(tmp_path / "s")}) == (tmp_path / "s").resolve()


def test_measured_once_and_read_back_to_the_bit(tmp_path):
    calls = []
    value = {"t": np.linspace(0, 1e-9, 7), "pulse": [0.1, -0.2, 1.0 / 3.0], "code": 2}

    def make():
        calls.append(1)
        return value

    a = Store(make_run(tmp_path / "lane"), folder=tmp_path / "store")
    got, origin = a.fetch("pulse", {"codes": [0, 1]}, make, where=tmp_path / "lane" / "pulse")
    assert origin is None and got is value and len(calls) == 1
    # the other bench at the same corner: its own folder and title, the same circuit
    b = Store(make_run(tmp_path / "model", title="bench model"), folder=tmp_path / "store")
    got, origin = b.fetch("pulse", {"codes": [0, 1]}, make)
    assert len(calls) == 1
    assert origin["folder"] == str(tmp_path / "lane" / "pulse") and origin["corner"] == "tt"
    assert np.array_equal(got["t"], value["t"]) and got["pulse"] == value["pulse"]
    assert got["code"] == 2
    # other arguments: another key, measured again
    b.fetch("pulse", {"codes": [0, 1, 2]}, make)
    assert len(calls) == 2


def test_every_input_moves_the_key_and_a_comment_does_not(tmp_path):
    base = key_of(make_run(tmp_path / "a"))
    assert key_of(make_run(tmp_path / "b", title="bench model")) == base
    assert key_of(make_run(tmp_path / "c", netlist_extra="\n* a comment line")) == base
    changed = {
        "device": make_run(tmp_path / "d", netlist_extra=" m=2"),
        "header": make_run(tmp_path / "e", header_extra=".option reltol=1e-3\n"),
        "corner": make_run(tmp_path / "f", corner="ss"),
        "channel": make_run(tmp_path / "g", channel_text="* another\n.subckt channel a b c d\n"
                            "R1 a c 51\nR2 b d 50\n.ends\n"),
    }
    keys = {name: key_of(run) for name, run in changed.items()}
    assert all(k != base for k in keys.values()), keys
    assert len(set(keys.values())) == len(keys)
    run = make_run(tmp_path / "h")
    run.wsens = 2.0
    assert key_of(run) != base
    run = make_run(tmp_path / "i")
    run.vdd = 0.665
    assert key_of(run) != base
    assert key_of(make_run(tmp_path / "j"), block="noise") != base
    assert key_of(make_run(tmp_path / "k"), args={"codes": [1, 0]}) != base


def test_a_changed_kit_model_file_moves_the_key(tmp_path):
    run = make_run(tmp_path / "a")
    base = key_of(run)
    (tmp_path / "model.pm").write_text("* stand-in kit model\n.model nmos_lvt nmos level=3\n")
    assert key_of(run) != base


def test_the_start_up_files_osdi_model_is_in_the_key(tmp_path):
    run = make_run(tmp_path / "a")
    init = tmp_path / "init"
    init.mkdir()
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"\x00one")
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    run.env = {"SPICE_USERINIT_DIR": str(init)}
    base = key_of(run)
    osdi.write_bytes(b"\x00two")
    assert key_of(run) != base
    osdi.unlink()
    with pytest.raises(StoreError, match="OSDI"):
        key_of(run)


def test_missing_inputs_fail(tmp_path):
    run = make_run(tmp_path / "a")
    run.header.unlink()
    with pytest.raises(StoreError, match="header"):
        run_fingerprint(run)
    run = make_run(tmp_path / "b")
    run.channel = tmp_path / "b" / "no_such_channel.sp"
    with pytest.raises(StoreError, match="channel"):
        run_fingerprint(run)
    with pytest.raises(StoreError):
        block_key("0" * 64, "Pulse Runs", {})


def test_garbled_or_foreign_entries_fail(tmp_path):
    store = tmp_path / "store"
    run = make_run(tmp_path / "a")
    s = Store(run, folder=store)
    s.fetch("pulse", {"codes": [0, 1]}, lambda: {"v": 1.0})
    (entry,) = store.glob("pulse-*.pkl")
    good = entry.read_bytes()
    entry.write_bytes(good[: len(good) // 2])          # cut short
    with pytest.raises(StoreError, match="cannot be read"):
        Store(run, folder=store).fetch("pulse", {"codes": [0, 1]}, lambda: {"v": 2.0})
    entry.write_bytes(pickle.dumps({"key": "0" * 64, "value": {"v": 3.0}, "origin": {}}))
    with pytest.raises(StoreError, match="does not hold"):
        Store(run, folder=store).fetch("pulse", {"codes": [0, 1]}, lambda: {"v": 2.0})


def test_a_failed_measurement_stores_nothing(tmp_path):
    store = tmp_path / "store"
    run = make_run(tmp_path / "a")

    def fail():
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        Store(run, folder=store).fetch("pulse", {}, fail)
    assert not list(store.glob("*.pkl"))
    got, origin = Store(run, folder=store).fetch("pulse", {}, lambda: [1, 2])
    assert got == [1, 2] and origin is None


def test_off_outside_signoff_measures_every_time(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("KASCADERX_BLOCK_STORE", raising=False)
    s = Store(make_run(tmp_path / "a"))
    assert not s.enabled
    calls = []
    for _ in range(2):
        s.fetch("pulse", {}, lambda: calls.append(1))
    assert len(calls) == 2


def test_origin_lines_name_each_block_and_its_folder():
    lines = blockstore.origin_lines({"pulse": {"corner": "ss", "folder": "/r/lane/ss/model/pulse"},
                                     "channel": {"corner": "ss", "folder": "/r/lane/ss/model/channel"}})
    assert len(lines) == 2 and lines[0].startswith("# channel: ") and lines[1].startswith("# pulse: ")
    assert "measured at ss in /r/lane/ss/model/pulse" in lines[1]
    assert blockstore.origin_lines({}) == []
