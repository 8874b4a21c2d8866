"""The skew trim's measured table (kascaderx/skew_meas.py): its arithmetic on known tables, the
decks of its chains and their script."""
import math

import pytest

from kascaderx import pi_meas, runenv, skew_code, skew_meas
from kascaderx.measure import MeasureError


def phases_of(delays, cke=100.0):
    """{code: {"cke", "cke_b"}} with cke_b = cke + 62.5 + delays[code], both modulo 125."""
    return {c: {"cke": cke % 125, "cke_b": (cke + 62.5 + d) % 125} for c, d in enumerate(delays)}


def test_a_linear_trim_reads_its_step_and_range():
    # 0.4 ps a code, cke_b 1.2 ps early at the reset code
    d = [-1.2 + 0.4 * (c - 8) for c in range(16)]
    r = skew_meas.skew_table(phases_of(d))
    assert r["table_ps"][8] == 0.0
    assert r["table_ps"] == pytest.approx([0.4 * (c - 8) for c in range(16)], abs=1e-9)
    assert r["step_ps"] == pytest.approx(0.4) and r["range_ps"] == pytest.approx(6.0)
    assert r["skew_ps"] == pytest.approx(-1.2)


def test_a_planted_step_is_the_largest_in_both_orders():
    # one step of 0.9 ps (11 -> 12) among 0.3 ps steps; the same trim run backwards (a higher
    # code earlier) reads the same step and the range with its sign turned
    d = [0.3 * c + (0.6 if c >= 12 else 0.0) for c in range(16)]
    up = skew_meas.skew_table(phases_of(d))
    assert up["step_ps"] == pytest.approx(0.9) and up["range_ps"] == pytest.approx(5.1)
    assert up["table_ps"][12] - up["table_ps"][11] == pytest.approx(0.9)
    down = skew_meas.skew_table(phases_of([-x for x in d]))
    assert down["step_ps"] == pytest.approx(0.9) and down["range_ps"] == pytest.approx(-5.1)
    # the planted step at the other end, and a backward step, are found too
    d2 = [0.3 * c - (0.8 if c >= 2 else 0.0) for c in range(16)]
    r = skew_meas.skew_table(phases_of(d2))
    assert r["step_ps"] == pytest.approx(0.5)             # |0.3 - 0.8|
    assert r["table_ps"][2] - r["table_ps"][1] == pytest.approx(-0.5)


def test_the_table_is_cke_b_against_cke_across_the_wrap():
    # cke near the end of the period, so cke_b wraps past 0; cke moving with the code is taken out
    d = [0.35 * (c - 8) for c in range(16)]
    ph = {c: {"cke": (120.0 + 0.01 * c) % 125, "cke_b": (120.0 + 0.01 * c + 62.5 + d[c]) % 125}
          for c in range(16)}
    r = skew_meas.skew_table(ph)
    assert r["table_ps"] == pytest.approx(d, abs=1e-9) and r["skew_ps"] == pytest.approx(0.0, abs=1e-9)
    # the nets swapped: cke_b leads, the range turns negative
    sw = {c: {"cke": v["cke_b"], "cke_b": v["cke"]} for c, v in ph.items()}
    assert skew_meas.skew_table(sw)["range_ps"] == pytest.approx(-5.25)


@pytest.mark.parametrize("bad", ["missing", "nan", "no_net", "extra", "text"])
def test_a_missing_or_garbled_code_fails(bad):
    ph = phases_of([0.4 * c for c in range(16)])
    if bad == "missing":
        del ph[5]
    elif bad == "nan":
        ph[3]["cke_b"] = math.nan
    elif bad == "no_net":
        del ph[15]["cke"]
    elif bad == "extra":
        ph[16] = dict(ph[15])
    else:
        ph[7]["cke_b"] = "12p"
    with pytest.raises(MeasureError):
        skew_meas.skew_table(ph)


def test_pair_skew():
    assert skew_meas.pair_skew({"ckd": 10.0, "ckd_b": 72.1}, "ckd_b", "ckd") == pytest.approx(-0.4)
    assert skew_meas.pair_skew({"ckd": 100.0, "ckd_b": 38.0}, "ckd_b", "ckd") == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        skew_meas.pair_skew({"ckd": 10.0}, "ckd_b", "ckd")


def test_skew_codes():
    assert skew_code.bits(8) == [0, 0, 0, 1] and skew_code.bits(5) == [1, 0, 1, 0]
    assert skew_code.names() == ["tsk_0", "tsk_1", "tsk_2", "tsk_3"] and skew_code.RESET == 8
    for bad in (16, -1, 2.0, True, "3", None):
        with pytest.raises(MeasureError):
            skew_code.bits(bad)
    assert skew_meas.prev_code(0) == 15 and skew_meas.prev_code(8) == 7
    assert [c for ch in skew_meas.CHAINS for c in ch] == list(range(16))


def test_the_script_changes_only_the_bits_that_move():
    until = pi_meas.CHAIN_UNTIL
    lines = skew_meas.skew_control(until, [7, 8, 9], 800.0, 0.7, "tran 0.5p 1e-8 0 0.5p")
    i8 = lines.index("* skew code 8 (from 7)")
    i9 = lines.index("* skew code 9 (from 8)")
    # 7 -> 8: every bit moves (0111 -> 1000) from the levels the deck starts at (old = new = 7's)
    first = [l for l in lines[i8:i9] if l.startswith(("alter vtold", "alter vtnew"))]
    assert first == ["alter vtnew_0 dc = 0", "alter vtnew_1 dc = 0", "alter vtnew_2 dc = 0",
                     "alter vtnew_3 dc = 0.7"]
    # 8 -> 9: bit 0 ramps up; the others hold their new level (old set to it), bit 0 from 0
    second = [l for l in lines[i9:] if l.startswith(("alter vtold", "alter vtnew"))]
    assert second == ["alter vtold_0 dc = 0", "alter vtnew_0 dc = 0.7", "alter vtold_1 dc = 0",
                      "alter vtold_2 dc = 0", "alter vtold_3 dc = 0.7"]
    assert lines.count("alter vtch dc = $&tn") == 2
    assert not any(l.startswith(("alter vold_", "alter vnew_")) for l in lines)   # the word holds
    assert lines.count("resume") == 2 and lines[-1] == "echo PI_END $&jb"
    assert "echo PI_WINDOW 1 9 $&jon $&jb $&ok" in lines
    # the log it prints reads back as pi_meas's windows
    log = "PI_WINDOW 0 8 0 3 1\nPI_WINDOW 1 9 3 7 0\nPI_END 7\n"
    rows, settled = pi_meas.parse_windows(log, [7, 8, 9], 800.0)
    assert rows == [(7, 0.0, 800.0), (8, 800.0, 1175.0), (9, 1175.0, 1675.0)] and settled == [8]
    with pytest.raises(MeasureError):
        skew_meas.skew_control(until, [8], 800.0, 0.7, "tran")
    with pytest.raises(MeasureError):
        skew_meas.skew_control(until, [8, 16], 800.0, 0.7, "tran")


def test_the_chain_deck_ramps_the_trim_and_holds_the_interpolator_code(tmp_path):
    run = runenv.standalone("tt", tmp_path)
    deck = skew_meas.write_chain(run, tmp_path / "c.sp", [7, 8, 9], 800.0, pi_meas.CHAIN_UNTIL)[0]
    lines = deck.read_text().splitlines()
    assert not any(l.startswith("Vtsk_") for l in lines)
    assert "Btsk_3 tsk_3_s 0 V = v(told_3) + (v(tnew_3) - v(told_3)) * " \
        "min(max((time * 1e9 - v(tch)) / 0.02, 0), 1)" in lines
    assert [l.split()[-1] for l in lines if l.startswith("Vtold_")] == ["{vdd}", "{vdd}", "{vdd}", "0"]
    assert all(f"Rtsk_{k} tsk_{k}_s tsk_{k} 1k" in lines for k in range(4))
    # the interpolator word at PI_CODE, never altered by the script
    on = [l.split()[0][len("Vold_"):] for l in lines if l.startswith("Vold_") and l.endswith("{vdd}")]
    want = [k for k, b in zip(pi_meas.WORD_KEYS, pi_meas.word_levels(skew_meas.PI_CODE)) if b]
    assert on == want
    assert not any(l.startswith(("alter vold_", "alter vnew_")) for l in lines)
    assert any(l.startswith("alter vtnew_3 ") for l in lines)
    assert any(l.startswith(f"tran {skew_meas.TSTEP_PS:g}p ") for l in lines)
    # the operating point at the start code: static bits
    op = skew_meas.write_chain(run, tmp_path / "o.sp", [7, 8], 800.0, pi_meas.CHAIN_UNTIL,
                               op_only=True)[0].read_text().splitlines()
    assert [next(l for l in op if l.startswith(f"Vtsk_{k} ")).split()[-1] for k in range(4)] == \
        ["{vdd}", "{vdd}", "{vdd}", "0"]
    assert "op" in op and not any(l.startswith("Btsk_") for l in op)


@pytest.mark.parametrize("draws,lead", [(None, pi_meas.T_START_PS),
                                        ({"xck.x": 0.01}, skew_meas.T_START_DRAWN_PS)])
def test_the_chains_lead_in_and_time_step(monkeypatch, draws, lead):
    """Each chain holds its start code (the code before its first) for the lead-in: the matched
    chains pi_meas's, the drawn ones this module's 1.5 ns (not the interpolator chains' 3 ns);
    every deck at TSTEP_PS (0.75 ps), and the drawn chains start from the matched operating
    point (run_decks' drawn flag)."""
    seen = {}

    def fake_run_decks(run, folder, n, write, parse, workers, drawn):
        seen.update(n=n, drawn=drawn)
        for i in range(n):
            write(i, f"chain{i}.sp", None, False)
        return [], 0.0
    monkeypatch.setattr(pi_meas, "run_decks", fake_run_decks)
    got = []
    monkeypatch.setattr(skew_meas, "write_chain",
                        lambda run, path, codes, t_start, until, *a, **k: got.append((codes, t_start)))
    skew_meas.run_chains(None, "unused", skew_meas.CHAINS, pi_meas.CHAIN_UNTIL, draws)
    assert seen == {"n": 2, "drawn": bool(draws)}
    assert skew_meas.TSTEP_PS == 0.75 and skew_meas.T_START_DRAWN_PS == 1500.0
    assert lead == (1500.0 if draws else 800.0)
    assert got == [([15] + list(range(8)), lead), ([7] + list(range(8, 16)), lead)]
