"""The DFE mode's devices as the block decks carry them (levels/rx_lane.sp): the three slicers
ne (on ckd), no (ckd_b) and xe (ckd) on the slicer input net beside the first mode's four, their
bias copy dfe_bias (ib_dfe from bias_gen's fifth slicer leg), the slicer net's wire across seven slicers, and the
clock nets' added wire. The decks that stand for the lane's load on the front end's output
(kascaderx/frontend_meas.py load_lines, kascaderx/pulse.py write_deck) and on the clock nets
(kascaderx/pi_meas.py write_deck) take their lines from here, so that each names the devices
as rx_lane does and a die's draws land on them by the lane's paths (xsne., xsno., xsxe.,
xdbias.).

In the first mode the three slicers are clocked and held at their DAC's code 0 (no threshold
shift) and their trims at the zero code, as the lane runs them with dfe_en low.
"""

from __future__ import annotations

# (slicer, its clock net in rx_lane, the bench's source phase that stands for it, hs)
SLICERS = (("ne", "ckd", "ck0", "0"), ("no", "ckd_b", "ck180", "0"), ("xe", "ckd", "ck0", "vdd"))
NAMES = tuple(s for s, _, _, _ in SLICERS)
UNDER = tuple(f"xs{s}." for s in NAMES) + ("xdbias.",)
# the slicer input net's wire in rx_lane, a side (before wsens): ~14 um across seven slicers
SLC_WIRE = "2.6f"
# the clock wire that the DFE's clock pins add on ckd and ckd_b (rx_lane's Cw_ckd_dfe, Cw_ckd_b_dfe)
CLOCK_WIRE = {"ckd": "1.0f", "ckd_b": "0.5f"}


# bias_gen's slicer lines as rx_lane names them (cells/bias_gen.sp branch 3): one mirror leg a
# first-mode slicer, and a fifth, ib_sdf, that dfe_bias ends in its own diode and copies three
# times onto ib_dfe for the DFE mode's three slicers.
SLICER_BIAS = {"de": "ib_sde", "do": "ib_sdo", "ee": "ib_see", "eo": "ib_seo"}
DFE_REF = "ib_sdf"
SLICER_BIAS_NETS = tuple(SLICER_BIAS.values()) + (DFE_REF,)


def bias_gen_line(ground="0", supply="vdd", name="Xbias", nets=None):
    """The instance line of bias_gen as rx_lane wires it: iref, the front end's three lines, the
    five slicer lines (SLICER_BIAS_NETS, or `nets` in their place), the interpolators' two."""
    sl = " ".join(nets or SLICER_BIAS_NETS)
    return f"{name} iref ib_ls ib_eq1 ib_eq2 {sl} ib_pid ib_pie {supply} {ground} bias_gen"


def bias_lines(ground="0"):
    """dfe_bias on bias_gen's fifth slicer leg into ib_dfe, with ib_dfe's 3.5 fF wire, as rx_lane
    has them."""
    return [f"Xdbias {DFE_REF} ib_dfe vdd {ground} dfe_bias", f"Cw_ib_dfe ib_dfe {ground} 3.5f"]


def slc_wire_lines(ground="0"):
    """The slicer input net's wire a side, x wsens, as rx_lane's Cw_slc_p / Cw_slc_n."""
    return [f"Cw_slc_p slc_p {ground} {{{SLC_WIRE}*wsens}}",
            f"Cw_slc_n slc_n {ground} {{{SLC_WIRE}*wsens}}"]


def whole_slicer_lines(ck, cal="cal", trim="tlo tlo tlo tlo tlo thi", prefix="Xs", sep="",
                       ground="0"):
    """The three slicers whole (cells/slicer.sp on its DAC ports, code 0, hs as in rx_lane), each
    with its outputs' wires (q_p 0.5 fF, q_n 0.2 fF as an edge slicer's; the load of dfe_sel on
    ne's and no's q_n is on the decision only): `ck` maps each slicer to the deck's clock net
    (a dict, or one net name for all), `trim` the trim pins (code 32 by default), `prefix` and
    `sep` the instance names (Xs + ne: Xsne, or Xs_ + ne with sep "_"), q nets q{sep}{s} and
    qn{sep}{s}."""
    out = []
    for s, _, _, hs in SLICERS:
        c = ck[s] if isinstance(ck, dict) else ck
        h = hs if hs == "vdd" else ground
        code0 = " ".join([ground] * 6)        # the DAC's code 0: h_0 .. h_5 low
        out.append(f"{prefix}{sep}{s} slc_p slc_n {c} {cal} {trim} {code0} {h} q{sep}{s} qn{sep}{s} "
                   f"ib_dfe vdd {ground} slicer")
        out.append(f"Cw_q{sep}{s} q{sep}{s} {ground} 0.5f")
        out.append(f"Cw_qn{sep}{s} qn{sep}{s} {ground} 0.2f")
    return out
