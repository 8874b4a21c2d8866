"""The lane's own small measurements: the model-against-transistor eye error and the parsing of
a design run's codes."""
import math
import re

import pytest

from kascaderx import lane, runenv
from kascaderx.measure import MeasureError


def test_pd_eye_error_known_answer():
    # 150 mV from the model against 200 mV on transistors is 25 % off; 100 mV would be 50 %.
    assert lane.pd_eye_error_pct(150.0, 200.0) == pytest.approx(25.0)
    assert lane.pd_eye_error_pct(100.0, 200.0) == pytest.approx(50.0)


def test_pd_eye_error_both_orders_and_reference():
    # The transistor eye is the reference: swapping the two gives a different answer.
    assert lane.pd_eye_error_pct(250.0, 200.0) == pytest.approx(25.0)
    assert lane.pd_eye_error_pct(200.0, 250.0) == pytest.approx(20.0)


@pytest.mark.parametrize("model_mv, lane_mv", [(100.0, 0.0), (100.0, -5.0), (math.nan, 100.0),
                                                (100.0, math.inf)])
def test_pd_eye_error_refuses_no_eye(model_mv, lane_mv):
    with pytest.raises(MeasureError):
        lane.pd_eye_error_pct(model_mv, lane_mv)


def test_parse_codes():
    c = lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11")
    # the DFE mode's codes at the first mode's values where left out
    assert c == {"boost": 1, "tde": 30, "tdo": 33, "tee": 32, "teo": 31, "tfe": 32, "tsk": 8,
                 "pi": 11, "dfe_en": 0, "h": 0, "lv": 0, "tne": 32, "tno": 32, "txe": 32}
    c = lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11,dfe_en=1,h=17,lv=40,"
                         "tne=29,tno=35,txe=63")
    assert (c["dfe_en"], c["h"], c["lv"], c["tne"], c["tno"], c["txe"]) == (1, 17, 40, 29, 35, 63)
    c = lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,tfe=20,pi=11")
    assert c["tfe"] == 20
    # the skew trim: its reset code 8 where left out, any of 0 .. 15 where given
    c = lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,tsk=15,pi=11")
    assert c["tsk"] == 15 and c["tfe"] == 32
    assert lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,tsk=0,pi=11")["tsk"] == 0


@pytest.mark.parametrize("text", ["boost=1,tde=30,tdo=33,tee=32,teo=31",          # pi missing
                                  "boost=4,tde=30,tdo=33,tee=32,teo=31,pi=11",    # boost > 3
                                  "boost=1,tde=64,tdo=33,tee=32,teo=31,pi=11",    # trim > 63
                                  "boost=1,tde=x,tdo=33,tee=32,teo=31,pi=11",     # garbled
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,tfe=64,pi=11",  # tfe > 63
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,tsk=16,pi=11",  # tsk > 15
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,tsk=-1,pi=11",  # tsk < 0
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11,dfe_en=2",  # not 0/1
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11,h=64",      # h > 63
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11,lv=-1",     # lv < 0
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11,txe=64",    # trim > 63
                                  ""])
def test_parse_codes_refuses(text):
    with pytest.raises(runenv.SetupError):
        lane.parse_codes(text)


OP_TEXT = "\n".join([f"v(xlane.n{k}) = {0.001 * k:.6e}" for k in range(120)])
DIE_CODES = {"boost": 2, "tde": 49, "tdo": 12, "tee": 15, "teo": 29, "tfe": 33, "pi": 59}


def _fake_op(monkeypatch, tmp_path, fails):
    """lane.matched_ic with its deck writer replaced and an ngspice that fails on the decks whose
    slicer trims are in `fails` (a list of code tuples); returns (call log, the ngspice)."""
    seen = []

    def write_deck(run, folder, codes, op_only=False, op_name="lane_op.sp", **kw):
        assert op_only
        deck = tmp_path / op_name
        deck.write_text(repr(codes))
        seen.append((op_name, dict(codes)))
        return deck, None, None, None, None

    def ngspice(deck, run, log):
        codes = eval(deck.read_text())
        if tuple(codes[s] for s in lane.SLICERS) in fails:
            raise runenv.SetupError(f"ngspice failed on {deck.name}: timestep too small")
        return OP_TEXT

    monkeypatch.setattr(lane, "write_deck", write_deck)
    return seen, ngspice


def test_matched_ic_on_the_die_codes_first(monkeypatch, tmp_path):
    seen, ng = _fake_op(monkeypatch, tmp_path, fails=[])
    ic, used = lane.matched_ic(None, tmp_path, DIE_CODES, ngspice=ng)
    assert used == DIE_CODES and len(seen) == 1 and ic["xlane.n5"] == pytest.approx(0.005)


def test_matched_ic_falls_back_to_zero_trims_only(monkeypatch, tmp_path):
    # the die's own codes fail; the second try changes the four slicer trims and nothing else
    seen, ng = _fake_op(monkeypatch, tmp_path, fails=[(49, 12, 15, 29)])
    ic, used = lane.matched_ic(None, tmp_path, DIE_CODES, ngspice=ng)
    assert [name for name, _ in seen] == ["lane_op.sp", "lane_op_zero_trims.sp"]
    assert used == {**DIE_CODES, "tde": 32, "tdo": 32, "tee": 32, "teo": 32}
    assert used["tfe"] == 33 and used["pi"] == 59 and used["boost"] == 2
    assert used != DIE_CODES and len(ic) == 120


def test_matched_ic_fails_when_both_fail(monkeypatch, tmp_path):
    seen, ng = _fake_op(monkeypatch, tmp_path, fails=[(49, 12, 15, 29), (32, 32, 32, 32)])
    with pytest.raises(runenv.SetupError, match="nor with the slicer trims at zero"):
        lane.matched_ic(None, tmp_path, DIE_CODES, ngspice=ng)
    assert len(seen) == 2


def test_matched_ic_does_not_retry_the_same_codes(monkeypatch, tmp_path):
    # codes already at zero trims: the one failure is the answer, no second identical run
    zero = {**DIE_CODES, "tde": 32, "tdo": 32, "tee": 32, "teo": 32}
    seen, ng = _fake_op(monkeypatch, tmp_path, fails=[(32, 32, 32, 32)])
    with pytest.raises(runenv.SetupError):
        lane.matched_ic(None, tmp_path, zero, ngspice=ng)
    assert len(seen) == 1


def _lane_ports():
    """rx_lane's ports as levels/rx_lane.sp declares them (continuation lines joined)."""
    text = (lane.ROOT / "levels" / "rx_lane.sp").read_text().splitlines()
    i = next(k for k, ln in enumerate(text) if ln.lower().startswith(".subckt rx_lane"))
    words = text[i].split()[2:]
    for ln in text[i + 1:]:
        if not ln.startswith("+"):
            break
        words += ln[1:].split()
    return words


def _deck(tmp_path, codes):
    tmp_path.mkdir(parents=True, exist_ok=True)
    run = runenv.Run("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice",
                     tmp_path, {}, 1.0, runenv.FIXTURE_CHANNEL)
    deck = lane.write_deck(run, tmp_path, lane.parse_codes(codes))[0]
    return deck.read_text().splitlines()


def test_deck_wires_every_lane_port_in_order(tmp_path):
    lines = _deck(tmp_path, "boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11")
    xl = next(ln for ln in lines if ln.startswith("Xlane "))
    wired = xl.split()[1:-1]
    ports = _lane_ports()
    assert len(ports) == 121 and len(wired) == len(ports)
    # the deck's ground stands for vss and its supply node for vdd; every other port by its own
    # name, in order
    assert wired[-2:] == [lane.SUPPLY, "0"]
    assert [{"0": "vss", lane.SUPPLY: "vdd"}.get(w, w) for w in wired] == ports
    # no node past the 100th on the instance may carry a parameter's name (ngspice 45 reads it
    # as that parameter): the header's and the cells' parameters
    params = {"vdd", "rfac", "cfac", "wsens"}
    assert not params & {w.lower() for w in wired[100:]}
    assert f"Vdd {lane.SUPPLY} 0 {{vdd}}" in lines
    i = ports.index("tsk_3")
    assert ports[i + 1:i + 32] == lane.lane_dfe_ports()
    assert ports[ports.index("e_7") + 1:ports.index("e_7") + 5] == ["x_0", "x_1", "x_2", "x_3"]


def _level(lines, net):
    src = next(ln for ln in lines if ln.startswith(f"V{net} "))
    return src.split()[-1]


def test_deck_codes_first_mode_and_dfe(tmp_path):
    first = _deck(tmp_path / "a", "boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11")
    assert _level(first, "dfe_en") == "0"
    assert all(_level(first, f"h_{k}") == "0" and _level(first, f"lv_{k}") == "0" for k in range(6))
    # trims at 32: bit 5 high only
    for t in ("tne", "tno", "txe"):
        assert [_level(first, f"{t}_{k}") for k in range(6)] == ["0"] * 5 + ["{vdd}"]
    dfe = _deck(tmp_path / "b", "boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11,dfe_en=1,h=5,lv=40,"
                                "tne=1,tno=62,txe=32")
    assert _level(dfe, "dfe_en") == "{vdd}"
    # h = 5 = 000101 (h_0 the LSB), lv = 40 = 101000; a swapped bit order would read 101000 for h
    assert [_level(dfe, f"h_{k}") for k in range(6)] == ["{vdd}", "0", "{vdd}", "0", "0", "0"]
    assert [_level(dfe, f"lv_{k}") for k in range(6)] == ["0", "0", "0", "{vdd}", "0", "{vdd}"]
    assert [_level(dfe, f"tne_{k}") for k in range(6)] == ["{vdd}"] + ["0"] * 5
    assert [_level(dfe, f"tno_{k}") for k in range(6)] == ["0"] + ["{vdd}"] * 5


def _wide_instance_mid(tmp_path, supply):
    """ngspice on a 121-node instance whose 120th node is `supply` (driven at 0.7 V) and whose
    subcircuit divides its vdd port by two: the divider's mid-point (V)."""
    import subprocess
    n = 121
    ports = [f"p{k}" for k in range(n - 2)] + ["vdd", "vss"]
    deck = tmp_path / f"wide_{supply}.sp"
    deck.write_text("* wide\n.param vdd=0.7\n"
                    f".subckt big {' '.join(ports)}\nR1 vdd mid 1k\nR2 mid vss 1k\n.ends big\n"
                    f"Vdd {supply} 0 {{vdd}}\n"
                    f"Xb {' '.join(f'n{k}' for k in range(n - 2))} {supply} 0 big\n"
                    ".control\nop\nprint v(xb.mid)\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, env={**__import__("os").environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    m = re.search(r"v\(xb\.mid\)\s*=\s*(\S+)", out.stdout)
    assert m, out.stdout + out.stderr
    return float(m.group(1))


def test_the_supply_node_is_read_as_a_node_past_the_hundredth(tmp_path):
    # the lane deck's supply name reaches the subcircuit; `vdd` there would be read as the
    # parameter and leave the port undriven (the reason for lane.SUPPLY)
    assert _wide_instance_mid(tmp_path, lane.SUPPLY) == pytest.approx(0.35, abs=1e-6)
    assert _wide_instance_mid(tmp_path, "vdd") == pytest.approx(0.0, abs=1e-6)
