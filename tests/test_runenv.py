"""The run set-up's wire-load scale: every deck that places the equaliser output and slicer
input nets writes `.param wsens=` from the run, 1 unless a run outside signoff sets it."""

import pytest

from kascaderx import runenv


def test_wsens_param_follows_the_run(tmp_path):
    one = runenv.standalone("tt", tmp_path / "a", cells=["rx_term"])
    two = runenv.standalone("ss", tmp_path / "b", cells=["rx_term"], wsens=2)
    assert runenv.wsens_param(one) == ".param wsens=1"
    assert runenv.wsens_param(two) == ".param wsens=2"
    assert two.wsens == 2.0 and one.wsens == 1.0


@pytest.mark.parametrize("bad", [0, -1, 12, "2", None])
def test_wsens_out_of_range_or_not_a_number_fails(tmp_path, bad):
    with pytest.raises(runenv.SetupError):
        runenv.standalone("tt", tmp_path, cells=["rx_term"], wsens=bad)


def test_lane_deck_carries_the_runs_wsens(tmp_path):
    from kascaderx import lane
    run = runenv.standalone("ff", tmp_path, wsens=2)
    codes = {"boost": 2, "tde": 32, "tdo": 32, "tee": 32, "teo": 32, "tfe": 32, "pi": 11}
    deck = lane.write_deck(run, tmp_path, codes)[0]
    lines = deck.read_text().splitlines()
    assert ".param wsens=2" in lines and ".param wsens=1" not in lines
    assert not any(line.startswith("alter ") for line in lines)


def test_lane_deck_carries_the_die_and_the_trim_code(tmp_path):
    """Every transistor's draw of the die goes in as an alter on Xlane's device before the
    transient; the front end's trim code 20 (010100) reaches its six pins."""
    from kascaderx import lane, mismatch
    run = runenv.standalone("tt", tmp_path)
    codes = {"boost": 1, "tde": 31, "tdo": 31, "tee": 31, "teo": 31, "tfe": 20, "pi": 54}
    draws = mismatch.draws(1)
    lines = lane.write_deck(run, tmp_path, codes, draws=draws)[0].read_text().splitlines()
    alters = [line for line in lines if line.startswith("alter ")]
    assert len(alters) == len(draws) > 1000
    path = "xfe.xls.ntail_p"
    assert f"alter @n.xlane.{path}[delvtrand] = {draws[path]:.6e}" in alters
    assert lines.index(alters[-1]) < next(i for i, x in enumerate(lines) if x.startswith("tran "))
    levels = {k: next(x for x in lines if x.startswith(f"Vtfe_{k} ")).split()[-1] for k in range(6)}
    assert [levels[k] != "0" for k in range(6)] == [False, False, True, False, True, False]


def test_lane_deck_drives_the_decoded_interpolator_code(tmp_path):
    """The interpolator code reaches rx_lane as its 20 enables (kascaderx/pi_code.py), each from
    a static source through 1 kOhm as the code bits are, on the ports where rx_lane has them."""
    from kascaderx import lane, pi_code
    run = runenv.standalone("tt", tmp_path)
    for pi in (54, 9):
        codes = {"boost": 1, "tde": 31, "tdo": 31, "tee": 31, "teo": 31, "tfe": 32, "pi": pi}
        lines = lane.write_deck(run, tmp_path, codes)[0].read_text().splitlines()
        assert not any(x.startswith("Vpi_0 ") for x in lines)
        want = pi_code.enables(pi)
        for en, name in zip(pi_code.names(), pi_code.names("pi")):
            v = next(x for x in lines if x.startswith(f"V{name} ")).split()
            assert v[1:3] == [f"{name}_s", "0"] and (v[-1] != "0") == bool(want[en]), (pi, name)
            assert f"R{name} {name}_s {name} 1k" in lines
        # the deck's Xlane ports are rx_lane's, in its order
        xl = next(x for x in lines if x.startswith("Xlane ")).split()[1:-1]
        text = (runenv.ROOT / "levels" / "rx_lane.sp").read_text().replace("\n+", " ")
        sub = next(x for x in text.splitlines() if x.startswith(".subckt rx_lane ")).split()[2:]
        assert len(xl) == len(sub) == 121
        # vdd is the deck's supply node (lane.SUPPLY), vss its ground
        assert [a for a, b in zip(xl, sub) if a != b] == [lane.SUPPLY, "0"]
    on = [n for n, x in zip(pi_code.names("pi"), pi_code.enables(9).values()) if x]
    assert on == ["pi_ip_1", "pi_ip_2", "pi_ip_e", "pi_qp_0", "pi_qp_3"]


def test_bench_run_outside_signoff_needs_a_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(runenv.SetupError):
        runenv.bench_run(None, tmp_path)
    run = runenv.bench_run("ff", tmp_path / "ff", cells=["rx_term"])
    assert run.corner == "ff" and run.folder == (tmp_path / "ff").resolve()


def test_lane_remeasure_needs_codes_and_folder():
    from kascaderx import lane
    with pytest.raises(SystemExit):
        lane.main(["--corner", "tt", "--remeasure"])
    with pytest.raises(SystemExit):
        lane.main(["--corner", "tt", "--remeasure", "--codes", "boost=1,tde=31,tdo=31,tee=31,teo=31,pi=54"])


def test_lane_remeasure_of_a_missing_waveform_fails(tmp_path, monkeypatch):
    from kascaderx import channel_check, lane
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(channel_check, "channel_delay", lambda run, folder: 5.1e-10)
    with pytest.raises(lane.MeasureError):
        lane.main(["--corner", "tt", "--dir", str(tmp_path), "--remeasure",
                   "--codes", "boost=1,tde=31,tdo=31,tee=31,teo=31,pi=54"])


def test_read_op_print_reads_nodes_and_refuses_garbled():
    from kascaderx import measure
    from kascaderx.measure import MeasureError
    text = "\n".join([f"v(xlane.n{k}) = {0.001 * k:.6e}" for k in range(120)]
                     + ["vdd#branch = -1.4e-03", "slc_p = 5.0e-01", "No. of Data Rows : 1"])
    got = measure.read_op_print(text)
    assert got["xlane.n7"] == pytest.approx(0.007) and got["slc_p"] == 0.5
    assert "vdd#branch" not in got and len(got) == 121
    with pytest.raises(MeasureError):
        measure.read_op_print(text + "\nv(x) = nan")
    with pytest.raises(MeasureError):
        measure.read_op_print(text + "\nv(x) = 1.2.3")
    with pytest.raises(MeasureError):
        measure.read_op_print("v(a) = 1.0\nv(b) = 2.0\n")


def test_lane_deck_from_given_node_voltages(tmp_path):
    from kascaderx import lane
    run = runenv.standalone("tt", tmp_path)
    codes = {"boost": 1, "tde": 31, "tdo": 31, "tee": 31, "teo": 31, "tfe": 32, "pi": 54}
    lines = lane.write_deck(run, tmp_path, codes, ic={"xlane.slc_p": 0.51})[0].read_text().splitlines()
    assert ".ic v(xlane.slc_p)=0.51" in lines
    assert any(x.startswith("tran ") and x.endswith(" uic") for x in lines)
    op = lane.write_deck(run, tmp_path, codes, op_only=True)[0]
    assert op.name == "lane_op.sp"
    text = op.read_text().splitlines()
    assert "op" in text and "print all" in text and not any(x.startswith("tran ") for x in text)
    assert not any(x.startswith(".save") for x in text)       # every node, not the probes


def test_lane_deck_drives_the_skew_trim(tmp_path):
    """The edge clock's skew trim reaches rx_lane as tsk_0 .. tsk_3 (tsk_0 the LSB), each from a
    static source through 1 kOhm as the other codes are: code 8 where the codes leave it out,
    the code given otherwise, on the ports after tfe_5."""
    from kascaderx import lane
    run = runenv.standalone("tt", tmp_path)
    base = {"boost": 1, "tde": 31, "tdo": 31, "tee": 31, "teo": 31, "tfe": 32, "pi": 9}
    for codes, want in ((base, [0, 0, 0, 1]), (dict(base, tsk=5), [1, 0, 1, 0]),
                        (dict(base, tsk=14), [0, 1, 1, 1])):
        lines = lane.write_deck(run, tmp_path, codes)[0].read_text().splitlines()
        for k, b in enumerate(want):
            v = next(x for x in lines if x.startswith(f"Vtsk_{k} ")).split()
            assert v[1:3] == [f"tsk_{k}_s", "0"] and (v[-1] != "0") == bool(b), (codes, k)
            assert f"Rtsk_{k} tsk_{k}_s tsk_{k} 1k" in lines
        xl = next(x for x in lines if x.startswith("Xlane ")).split()[1:-1]
        i = xl.index("tfe_5")
        # the skew trim, then the DFE mode's codes (dfe_en first), then the interpolator's
        assert xl[i + 1:i + 6] == ["tsk_0", "tsk_1", "tsk_2", "tsk_3", "dfe_en"]
        assert xl[i + 5 + 31] == "pi_ip_0"
    with pytest.raises(Exception):
        lane.write_deck(run, tmp_path, dict(base, tsk=16))
