"""Which wire loads scale with wsens: every wire capacitor on the equaliser output and slicer
input net (one net: rx_frontend's out_p/out_n is rx_lane's slc_p/slc_n, and each slicer's
in_p/in_n), and no other capacitor of the IP's cells and levels."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FILES = sorted((ROOT / "cells").glob("*.sp")) + sorted((ROOT / "levels").glob("*.sp"))
# The nets of that one net, as each subcircuit names them.
SENSITIVE = {"slicer": {"in_p", "in_n"}, "rx_frontend": {"out_p", "out_n"},
             "rx_lane": {"slc_p", "slc_n"},
             # the pulse decks' load of the slicer's input side (a bench load, as the cell)
             "slicer_load": {"in_p", "in_n"}}


def capacitors(text):
    """{subckt: [(name, node1, node2, value)]} of every C element inside a .subckt."""
    out, cur = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cur = words[1]
            out.setdefault(cur, [])
        elif words[0].lower() == ".ends":
            cur = None
        elif cur and words[0][0] in "Cc":
            out[cur].append((words[0], words[1], words[2], " ".join(words[3:])))
    return out


def scaling_faults(caps, sensitive=SENSITIVE):
    """What breaks the rule, as text: a wsens on another net, or a wire on the net without it."""
    bad = []
    for sub, elems in caps.items():
        nets = sensitive.get(sub, set())
        for name, n1, n2, val in elems:
            scaled = "wsens" in val
            on_net = n1 in nets or n2 in nets
            if scaled and not (on_net and name.startswith("Cw_")):
                bad.append(f"{sub}.{name} on {n1} scales with wsens")
            if on_net and name.startswith("Cw_") and not scaled:
                bad.append(f"{sub}.{name} on {n1} does not scale with wsens")
    return bad


def all_caps():
    caps = {}
    for path in FILES:
        caps.update(capacitors(path.read_text()))
    return caps


def test_only_the_sensitive_net_scales():
    caps = all_caps()
    assert set(SENSITIVE) <= set(caps), "a subcircuit of the sensitive net is missing"
    assert scaling_faults(caps) == []
    scaled = sorted((s, n) for s, el in caps.items() for n, _, _, v in el if "wsens" in v)
    assert scaled == [("rx_frontend", "Cw_out_n"), ("rx_frontend", "Cw_out_p"),
                      ("rx_lane", "Cw_slc_n"), ("rx_lane", "Cw_slc_p"),
                      ("slicer", "Cw_in_n"), ("slicer", "Cw_in_p"),
                      ("slicer_load", "Cw_in_n"), ("slicer_load", "Cw_in_p")]


def test_the_net_carries_its_stated_wire():
    """0.85 fF (rx_frontend) + 2.6 fF (rx_lane, across seven slicers: the first mode's four and
    the DFE mode's three) + 7 x 0.15 fF (the slicers) a side, x wsens."""
    caps = all_caps()
    val = {(s, n): v for s, el in caps.items() for n, _, _, v in el}
    assert val[("rx_frontend", "Cw_out_p")] == "{0.85f*wsens}"
    assert val[("rx_lane", "Cw_slc_p")] == "{2.6f*wsens}"
    assert val[("slicer", "Cw_in_p")] == "{0.15f*wsens}"
    assert val[("slicer_load", "Cw_in_p")] == val[("slicer", "Cw_in_p")]
    # stage 1's output, the inter-stage net, is fixed
    assert val[("rx_frontend", "Cw_e1_p")] == "0.85f"


@pytest.mark.parametrize("text", [
    ".subckt ctle_stage a b out_p out_n\nCw_out_p out_p vss {0.15f*wsens}\n.ends\n",
    ".subckt rx_lane slc_p slc_n\nCw_slc_p slc_p vss 1.5f\n.ends\n",
    ".subckt slicer in_p in_n\nCw_ck ck vss {0.15f*wsens}\n.ends\n"])
def test_a_wrong_scaling_is_found(text):
    assert scaling_faults(capacitors(text))
