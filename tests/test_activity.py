"""Tests of the activity's reading (kascaderx/vcd.py) and of the flow's replay stimulus and output
comparison (flow/activity.py), on typed-in VCD text in the form Icarus writes it and on the
small record tests/cases/activity_record.vcd (the logic bench's format: rx_logic's ports under
tb_rx_logic.u_rx and the window marker tb_rx_logic.act_q)."""
import importlib.util
import pathlib

import pytest

from kascaderx import vcd

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_activity", ROOT / "flow" / "activity.py")
activity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(activity)

SMALL = """$date today $end
$version Icarus Verilog $end
$timescale 1ns $end
$scope module top $end
$var wire 1 ! clk $end
$scope module u $end
$var wire 4 " bus [3:0] $end
$var reg 1 # q $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b101 "
x#
$end
#2
1!
b1x10 "
#3
1#
0#
#5
0!
bz "
"""


def test_known_values_and_time_scale():
    v = vcd.parse(SMALL)
    assert sorted(v.names) == ["top.clk", "top.u.bus", "top.u.q"]
    assert v.width("top.u.bus") == 4
    assert v.changes("top.clk") == [(0, "0"), (2000, "1"), (5000, "0")]     # ns to ps
    assert v.value_at("top.u.bus", 0) == "0101"                              # padded with 0
    assert v.value_at("top.u.bus", 1999) == "0101"
    assert v.value_at("top.u.bus", 2000) == "1x10"                           # change included
    assert v.value_at("top.u.bus", 5000) == "zzzz"                           # padded with z
    assert v.value_at("top.u.q", 3000) == "0"       # the last change at a time stamp counts
    assert v.end_ps == 5000


def test_values_before_the_first_time_stamp_are_at_time_0():
    v = vcd.parse(SMALL.replace("#0\n", ""))
    assert v.changes("top.clk")[0] == (0, "0")


def test_ps_time_scale():
    v = vcd.parse(SMALL.replace("$timescale 1ns $end", "$timescale 10ps $end"))
    assert v.changes("top.clk")[1] == (20, "1")


@pytest.mark.parametrize("bad", [
    SMALL.replace("$enddefinitions $end", ""),                  # header never ends
    SMALL.replace("$timescale 1ns $end", ""),                   # no time scale
    SMALL.replace("$timescale 1ns $end", "$timescale 3ns $end"),
    SMALL.replace("b1x10 \"", "b1210 \""),                      # not a logic value
    SMALL.replace("b1x10 \"", "b11010 \""),                     # wider than its variable
    SMALL.replace("1#", "1?"),                                  # undeclared identifier
    SMALL.replace("#5", "#1"),                                  # time goes back
    SMALL.replace("#2\n", "#2x\n"),                             # unreadable time stamp
    SMALL.split("#0")[0],                                       # no value changes
])
def test_garbled_vcd_fails(bad):
    with pytest.raises(vcd.VcdError):
        vcd.parse(bad)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(vcd.VcdError):
        vcd.read(tmp_path / "none.vcd")


def record():
    return vcd.read(CASES / "activity_record.vcd")


def test_window_of_the_record():
    # the marker rises at the word clock edge of 10040 ps and falls two words later
    assert activity.window(record()) == (10040, 14040, 2, 40)


def test_stimulus_of_the_record():
    stim, expected, win = activity.stimulus(record())
    assert len(stim) == (14040 - 250) // 500 + 1 == len(expected)
    # cycle 0: everything low; rst_n is the top bit of 39
    assert stim[0] == "0000000000"
    # cycle 3 (ck2g falls at 1750 ps): rst_n high, d = 0xA5, e = 0x0F, reg_addr 0x0C
    assert int(stim[3], 16) == (1 << 38) | (0xA5 << 30) | (0x0F << 22) | (0x0C << 16)
    # cycle 4: reg_wr with address 1 and data 1 (start)
    assert int(stim[4], 16) == (1 << 38) | (0xA5 << 30) | (0x0F << 22) | (1 << 21) | (1 << 16) | 1
    # the word as of the rising edge that ends cycle 4 (2500 ps): 0x12345678 from 2040 ps on
    assert expected[3][:32] == "0" * 32
    assert int(expected[4][:32], 2) == 0x12345678
    # the interpolator code's enables from bit 78 of 108 on (32 word + 16 rdata + 6 + 4 x 6
    # trims): code 0 (pi_ip_0 .. pi_ip_e high) before 2040 ps, code 1 after it (pi_ip_0 low,
    # pi_qp_0, bit 78 + 10, high)
    assert len(expected[3]) == activity.OUT_BITS == 108
    assert expected[3][78:98] == "11111" + "0" * 15
    assert expected[4][78:98] == "01111" + "00000" + "10000" + "00000"
    assert expected[4][98:104] == "000001"       # tfe 32, bit 0 first
    assert expected[4][104:] == "0001"           # tsk 8 (its reset code), bit 0 first
    assert win == (10040, 14040, 2, 40)


def edit(tmp_path, old, new, count=1):
    text = (CASES / "activity_record.vcd").read_text()
    assert old in text
    p = tmp_path / "r.vcd"
    p.write_text(text.replace(old, new, count))
    return vcd.read(p)


def test_a_window_that_does_not_close_fails(tmp_path):
    v = edit(tmp_path, "#14040\n1ck\n0$\n", "#14040\n1ck\n")
    with pytest.raises(activity.ActivityError):
        activity.window(v)


def test_a_window_off_the_word_clock_fails(tmp_path):
    text = (CASES / "activity_record.vcd").read_text()
    text = text.replace("1ck\n1$\n", "1ck\n").replace("#10000\n1!\n", "#10000\n1!\n1$\n")
    p = tmp_path / "r.vcd"
    p.write_text(text)
    v = vcd.read(p)
    with pytest.raises(activity.ActivityError):
        activity.window(v)


def test_a_clock_that_is_not_the_benchs_fails(tmp_path):
    v = edit(tmp_path, "#1000\n1!", "#1100\n1!")
    with pytest.raises(activity.ActivityError):
        activity.window(v)


def test_an_unknown_input_fails(tmp_path):
    v = edit(tmp_path, "1d0\n", "xd0\n")
    with pytest.raises(activity.ActivityError):
        activity.stimulus(v)


def test_a_record_without_the_marker_fails(tmp_path):
    v = edit(tmp_path, "act_q", "act_x")
    with pytest.raises(activity.ActivityError):
        activity.stimulus(v)


def test_compare_counts_known_bits_only():
    exp = ["x" * 90, "0" * 89 + "1", "1" + "0" * 89, "x" * 48 + "1" * 42]
    got = ["x" * 90, "0" * 89 + "1", "1" + "0" * 89, "x" * 48 + "1" * 42]
    assert activity.compare(exp, got) == (3, 222, 0, None)


def test_compare_takes_a_known_bit_beside_unknown_ones():
    # the netlist's reg_rdata unknown, the boost bits beside it known: no difference
    exp = ["x" * 48 + "11" + "0" * 40]
    got = ["x" * 46 + "zz" + "11" + "0" * 40]
    assert activity.compare(exp, got) == (1, 42, 0, None)


@pytest.mark.parametrize("got", [
    ["x" * 90, "0" * 90, "1" + "0" * 89],              # the last bit of cycle 1 differs
    ["x" * 90, "0" * 89 + "x", "1" + "0" * 89],        # the netlist does not know it
    ["x" * 90, "0" * 89 + "1", "0" * 90],              # the first bit of cycle 2 differs
    ["x" * 90, "0" * 89 + "1"],                        # cycle 2 missing
])
def test_compare_finds_a_difference(got):
    exp = ["x" * 90, "0" * 89 + "1", "1" + "0" * 89]
    assert activity.compare(exp, got)[2] >= 1


@pytest.mark.parametrize("line", ["0" * 89, "0" * 91, "0" * 88 + "2" + "0"])
def test_compare_refuses_a_garbled_line(line):
    with pytest.raises(activity.ActivityError):
        activity.compare(["0" * 90], [line])
