"""Tests of the behavioural lane (kascaderx/behav_lane.py): known answers from a rectangular
pulse, sign and factor of 2, slicer offsets and trim, the phase unwrapped across 63 -> 0, the
code's one-call delay, frequency offset, the front end's offset table and trim code, the
transmitter's idle, and garbled inputs."""

import numpy as np
import pytest

from kascaderx.behav_lane import BehavLane, linear_fe_table, unwrap_phases, T_CK0_PS

UI = 62.5
STEP = 125 / 64


def table(start):
    return [(start + c * STEP) % 125 for c in range(64)]


def rect_pulse(height_v=0.2, t_on=500.0, t_off=562.5):
    """A full-swing pulse that is height_v from t_on to t_off ps after the launch, 0 elsewhere."""
    t = np.arange(0, 1500.0, 0.05)
    v = np.where((t >= t_on) & (t < t_off), height_v, 0.0)
    return t * 1e-12, v


def lane_at(sample_in_bit_ps, height_v=0.2, edge_lag_ps=31.25, **kw):
    """A lane whose data slicer samples sample_in_bit_ps into the rectangle (code 0)."""
    t, v = rect_pulse(height_v)
    aperture = 10.0
    ckd0 = (500.0 + sample_in_bit_ps - T_CK0_PS - aperture) % 125
    args = dict(offsets_mv=[0, 0, 0, 0], trim_step_mv=1.5, rj_ps=0.0)
    args.update(kw)
    return BehavLane(t, v, table(ckd0), table(ckd0 + edge_lag_ps), aperture, **args)


def test_data_samples_equal_the_bits_sent():
    lane = lane_at(20.0)
    for _ in range(20):
        d, e = lane.step(0)
        i = lane.bit_index
        assert d == lane.sent[i:i + 8]
        # edge sample 31.25 ps later is still inside the same bit's rectangle: e[k] == d[k]
        assert e == d


def test_edge_sample_in_the_next_bit():
    lane = lane_at(40.0)            # the edge sample lands 8.75 ps into the next bit
    for _ in range(10):
        d, e = lane.step(0)
        i = lane.bit_index
        assert d == lane.sent[i:i + 8]
        assert e == lane.sent[i + 1:i + 9]


def test_swapped_sign_inverts_decisions():
    lane = lane_at(20.0, height_v=-0.2)
    for _ in range(10):
        d, _ = lane.step(0)
        i = lane.bit_index
        assert d == [1 - b for b in lane.sent[i:i + 8]]


def test_level_is_half_the_pulse():
    # full-swing pulse 200 mV: the slicer sees +-100 mV. An offset of 99 mV still passes the
    # ones, 101 mV does not (a factor of 2 in the superposition would pass both).
    lane = lane_at(20.0, offsets_mv=[99, 99, 99, 99])
    d, _ = lane.step(0)
    assert d == lane.sent[lane.bit_index:lane.bit_index + 8]
    lane = lane_at(20.0, offsets_mv=[101, 101, 101, 101])
    d, _ = lane.step(0)
    assert d == [0] * 8


def test_offset_follows_trim_code_in_cal():
    lane = lane_at(20.0, offsets_mv=[9.0, -9.0, 0.0, 0.0], trim_step_mv=1.5)
    # de: offset 9 + (code-32)*1.5 -> below 0 for code <= 25; do: -9 -> below 0 for code <= 37
    d, _ = lane.step(0, trim_codes=[26, 38, 32, 32], cal=True)
    assert d[0::2] == [0] * 4 and d[1::2] == [0] * 4
    d, _ = lane.step(0, trim_codes=[25, 37, 32, 32], cal=True)
    assert d[0::2] == [1] * 4 and d[1::2] == [1] * 4


def test_code_takes_effect_on_next_call_and_unwraps():
    lane = lane_at(20.0)
    lane.step(63)
    lane.step(63)
    t63 = lane.sample_time_ps(lane.cycle - 1)
    lane.step(0)                     # code 0 given: still 63 in this call
    assert lane.pi_code == 63
    lane.step(0)                     # now 0: one step later, not 123 ps earlier
    assert lane.pi_code == 0
    t0 = lane.sample_time_ps(lane.cycle - 1)
    assert t0 - t63 - 2 * 500.0 == pytest.approx(STEP, abs=1e-6)


def test_unwrap_table_rejects_garbage():
    u = unwrap_phases(table(120.0))
    assert np.all(np.diff(u) > 0) and u[-1] - u[0] == pytest.approx(63 * STEP)
    with pytest.raises(ValueError):
        unwrap_phases([5.0] * 64)            # spans nothing
    with pytest.raises(ValueError):
        unwrap_phases(table(0.0)[:63])


def test_frequency_offset_slips_bits():
    lane = lane_at(31.25, ppm=300.0)
    lane.step(0)
    i0 = lane.bit_index
    n = 2000
    for _ in range(n):
        lane.step(0)
    drift = lane.bit_index - i0 - 8 * n
    assert drift == pytest.approx(8 * n * 300e-6, abs=1.0)


def decisions(lane, cycles=25):
    return [lane.step(0) for _ in range(cycles)]


def test_jitter_seeded():
    """Sampling on the rectangle's rising edge, where 2 ps of jitter moves a sample to either
    side: one seed repeats its decisions exactly, two seeds give other decisions, and the
    jitter reaches the decisions (they differ from those without it)."""
    a = decisions(lane_at(0.0, rj_ps=2.0, seed=4))
    assert a == decisions(lane_at(0.0, rj_ps=2.0, seed=4))
    assert a != decisions(lane_at(0.0, rj_ps=2.0, seed=99))
    assert a != decisions(lane_at(0.0, rj_ps=0.0, seed=4))
    # the jitter is rms 2 ps, not far more: 20 ps into the bit every decision is the bit sent
    lane = lane_at(20.0, rj_ps=2.0, seed=4)
    for _ in range(25):
        d, _ = lane.step(0)
        assert d == lane.sent[lane.bit_index:lane.bit_index + 8]


@pytest.mark.parametrize("bad", [
    dict(pulse_t=[0, 1e-12, 1e-12] + [2e-12 + k * 1e-12 for k in range(20)]),
    dict(pulse_v=[float("nan")] * 23),
    dict(ckd_phase_ps=[0.0] * 63),
    dict(offsets_mv=[0, 0, 0]),
    dict(trim_step_mv=0.0),
    dict(slicer_tables_mv=[[0.0] * 64] * 3),
    dict(slicer_tables_mv=[[0.0] * 64] * 3 + [[0.0] * 63]),
    dict(slicer_tables_mv=[[0.0] * 64] * 3 + [[0.0] * 63 + [float("nan")]]),
])
def test_garbled_inputs_raise(bad):
    args = dict(pulse_t=[k * 1e-12 for k in range(23)], pulse_v=[0.1] * 23,
                ckd_phase_ps=table(0), cke_phase_ps=table(31.25), aperture_ps=10.0,
                offsets_mv=[0, 0, 0, 0], trim_step_mv=1.5)
    args.update(bad)
    with pytest.raises(ValueError):
        BehavLane(**args)


def test_bad_codes_raise():
    lane = lane_at(20.0)
    with pytest.raises(ValueError):
        lane.step(64)
    with pytest.raises(ValueError):
        lane.step(0, trim_codes=[32, 32, 32])


# ---------------------------------------------------------------- the front end's offset and trim

def test_linear_fe_table_known_answer():
    t = linear_fe_table(40.0, 6.0)
    assert len(t) == 64
    assert t[32] == pytest.approx(40.0)
    assert t[39] == pytest.approx(-2.0)              # a higher code lowers the offset
    assert t[0] == pytest.approx(232.0) and t[63] == pytest.approx(-146.0)
    with pytest.raises(ValueError):
        linear_fe_table(40.0, 0.0)
    with pytest.raises(ValueError):
        linear_fe_table(float("nan"), 6.0)


def test_fe_offset_adds_to_every_slicer_input_when_idle():
    # the data zero (idle): a slicer decides 1 when the front end's offset is above its own.
    # Table +5 mV at code 32; slicers at +4 and +6 mV: the first pair 1, the second 0 (a factor of
    # 2 on the table or a swapped sign would give another answer).
    table = linear_fe_table(5.0, 6.0)
    lane = lane_at(20.0, offsets_mv=[4.0, 6.0, 4.0, 6.0], fe_table_mv=table)
    d, e = lane.step(0, fe_code=32, tx_idle=True)
    assert d == [1, 0] * 4 and e == [1, 0] * 4
    d, e = lane.step(0, fe_code=33, tx_idle=True)    # -1 mV: every slicer 0
    assert d == [0] * 8 and e == [0] * 8
    lane = lane_at(20.0, offsets_mv=[-2.0, -0.5, -2.0, -0.5], fe_table_mv=table)
    d, e = lane.step(0, fe_code=33, tx_idle=True)    # -1 mV against -2 and -0.5 mV
    assert d == [1, 0] * 4 and e == [1, 0] * 4


def test_fe_offset_moves_data_decisions_the_right_way():
    # +-100 mV at the slicer (200 mV pulse): the front end's offset +150 mV makes every decision
    # 1, -150 mV every decision 0, and at the code where the table is 0 the bits come back.
    table = linear_fe_table(150.0, 6.0)              # 0 mV at code 57, -150 mV at code 82 (none)
    lane = lane_at(20.0, fe_table_mv=table)
    d, _ = lane.step(0, fe_code=32)
    assert d == [1] * 8
    d, _ = lane.step(0, fe_code=57)
    assert d == lane.sent[lane.bit_index:lane.bit_index + 8]
    lane = lane_at(20.0, fe_table_mv=linear_fe_table(-150.0, 6.0))
    d, _ = lane.step(0, fe_code=32)
    assert d == [0] * 8
    # +50 mV: the ones still pass, the zeros (-100 + 50 = -50 mV) still fail: data unchanged, and
    # a slicer at +60 mV now sees the ones (100 + 50) above it, not the zeros
    lane = lane_at(20.0, offsets_mv=[60, 60, 60, 60], fe_table_mv=linear_fe_table(50.0, 6.0))
    d, _ = lane.step(0, fe_code=32)
    assert d == lane.sent[lane.bit_index:lane.bit_index + 8]


def test_idle_gives_zero_data_and_cal_shorts_the_front_end():
    lane = lane_at(20.0, offsets_mv=[-1.0, 1.0, -1.0, 1.0])
    for _ in range(5):
        d, e = lane.step(0, tx_idle=True)            # zero data, no front-end offset by default
        assert d == [1, 0] * 4 and e == [1, 0] * 4
    d, _ = lane.step(0)                              # the data back
    assert d == lane.sent[lane.bit_index:lane.bit_index + 8]
    # with cal high the slicers' short is after the front end: its offset does not reach them
    lane = lane_at(20.0, offsets_mv=[-1.0, 1.0, -1.0, 1.0],
                   fe_table_mv=linear_fe_table(30.0, 6.0))
    d, e = lane.step(0, cal=True)
    assert d == [1, 0] * 4 and e == [1, 0] * 4
    d, e = lane.step(0, tx_idle=True)                # idle: +30 mV above both
    assert d == [1] * 8 and e == [1] * 8


def test_default_is_no_front_end_offset():
    a = lane_at(20.0, rj_ps=0.3, seed=5)
    b = lane_at(20.0, rj_ps=0.3, seed=5, fe_table_mv=[0.0] * 64)
    for code in (32, 0, 63):
        assert a.step(0, fe_code=code) == b.step(0)


@pytest.mark.parametrize("bad", [[0.0] * 63, [0.0] * 65, [0.0] * 63 + [float("nan")],
                                 [0.0] * 63 + [float("inf")], "abc", [[0.0] * 64, [0.0] * 64]])
def test_garbled_fe_table_raises(bad):
    with pytest.raises(ValueError):
        lane_at(20.0, fe_table_mv=bad)


def test_bad_fe_code_or_idle_raises():
    lane = lane_at(20.0)
    for code in (64, -1, 31.5, True, None):
        with pytest.raises(ValueError):
            lane.step(0, fe_code=code)
    with pytest.raises(ValueError):
        lane.step(0, tx_idle="yes")


def test_idle_ignored_keeps_the_data_on_the_line():
    # a transmitter that does not go idle: tx_idle changes nothing, the data reach the slicers
    lane = lane_at(20.0, offsets_mv=[-1.0, 1.0, -1.0, 1.0], idle_ignored=True)
    d, _ = lane.step(0, tx_idle=True)
    assert d == lane.sent[lane.bit_index:lane.bit_index + 8]
    assert d != [1, 0] * 4                          # not the idle line's decisions
    for bad in ("yes", 1, None):
        with pytest.raises(ValueError):
            lane_at(20.0, idle_ignored=bad)


def test_noise_moves_decisions_about_a_threshold_by_its_rms():
    # an idle line 0.5 sigma above the slicer: about Phi(0.5) = 0.69 of the decisions are ones
    # (0.84 for a factor of 2 in the noise's rms taken as 1 sigma, 0.60 for half of it)
    lane = lane_at(20.0, rj_ps=0.0, noise_mv=12.5, seed=3,
                   fe_table_mv=[6.25] * 64)
    ones = sum(sum(lane.step(0, tx_idle=True)[0]) for _ in range(2000))
    assert ones / 16000 == pytest.approx(0.691, abs=0.02)


def test_slicer_tables_set_each_slicer_threshold():
    """With the die's tables each slicer's threshold is its table at its code, not the equal
    steps: de's table jumps 8 mV between 31 and 32; with cal high it decides 1 exactly where its
    offset is below 0."""
    de = [-4.0 - (31 - c) * 1.0 if c <= 31 else 4.0 + (c - 32) * 1.0 for c in range(64)]
    flat = [(c - 32) * 1.5 for c in range(64)]
    lane = lane_at(20.0, slicer_tables_mv=[de, flat, flat, flat])
    d, _ = lane.step(0, trim_codes=(31, 32, 32, 32), cal=True)
    assert d[0] == 1 and d[2] == 1               # de at 31: -4 mV, below 0
    d, _ = lane.step(0, trim_codes=(32, 31, 32, 32), cal=True)
    assert d[0] == 0 and d[1] == 1               # de at 32: +4 mV; do at 31: -1.5 mV
    # the equal steps give de -1.5 mV at 31 and 0 at 32: at 33 it is +1.5, still above 0
    plain = lane_at(20.0)
    d, _ = plain.step(0, trim_codes=(33, 31, 32, 32), cal=True)
    assert d[0] == 0 and d[1] == 1


# ---------------------------------------------------------------- four clock nets, the skew trim

def four_net_lane(sample_in_bit_ps, ckd_b_extra=0.0, cke_b_extra=0.0, **kw):
    """lane_at's lane with its odd nets given as tables: ckd_b and cke_b each 62.5 ps after its
    even net plus the extra (ps)."""
    t, v = rect_pulse()
    aperture = 10.0
    ckd0 = (500.0 + sample_in_bit_ps - T_CK0_PS - aperture) % 125
    args = dict(offsets_mv=[0, 0, 0, 0], trim_step_mv=1.5, rj_ps=0.0)
    args.update(kw)
    return BehavLane(t, v, table(ckd0), table(ckd0 + 31.25), aperture,
                     ckd_b_phase_ps=table(ckd0 + 62.5 + ckd_b_extra),
                     cke_b_phase_ps=table(ckd0 + 31.25 + 62.5 + cke_b_extra), **args)


def test_odd_net_tables_at_their_default_change_nothing():
    """The odd nets' tables given as the even nets' + 62.5 ps decide exactly as without them,
    jitter and noise draws included."""
    a, b = lane_at(20.0, rj_ps=2.0, noise_mv=1.0, seed=3), \
        four_net_lane(20.0, rj_ps=2.0, noise_mv=1.0, seed=3)
    for _ in range(20):
        assert a.step(0) == b.step(0)


@pytest.mark.parametrize("start, extra, odd_moves", [(20.0, +15.0, True), (40.0, -15.0, True),
                                                     (20.0, -15.0, False), (40.0, +15.0, False)])
def test_cke_b_table_moves_only_the_odd_edge_samples(start, extra, odd_moves):
    """cke_b 15 ps late: eo's sample (51.25 ps into the bit at 20 ps) crosses into the next bit;
    15 ps early at 40 ps (8.75 ps into the next bit) it comes back into the data's bit; the even
    edge samples stay; the other way round neither crosses."""
    lane = four_net_lane(start, cke_b_extra=extra)
    for _ in range(10):
        d, e = lane.step(0)
        i = lane.bit_index
        assert d == lane.sent[i:i + 8]
        same, nxt = lane.sent[i:i + 8], lane.sent[i + 1:i + 9]
        even = same if start == 20.0 else nxt
        odd = (nxt if start == 20.0 else same) if odd_moves else even
        assert e[0::2] == even[0::2]
        assert e[1::2] == odd[1::2]


def test_ckd_b_table_moves_the_odd_data_samples():
    """ckd_b 45 ps late: do samples 65 ps into the bit, the next bit's first 2.5 ps; de stays."""
    lane = four_net_lane(20.0, ckd_b_extra=45.0)
    for _ in range(10):
        d, _ = lane.step(0)
        i = lane.bit_index
        assert d[0::2] == lane.sent[i:i + 8][0::2]
        assert d[1::2] == lane.sent[i + 1:i + 9][1::2]


def test_skew_trim_moves_cke_b_by_its_table_at_the_code():
    """A trim table whose code 12 adds 15 ps and code 3 takes 15 ps off: at 20 ps into the bit,
    code 12 puts eo's sample in the next bit and code 3 does not; at 40 ps, code 3 brings it back
    into the data's bit and code 12 does not; code 8 (the reset, 0 ps) is the lane without it."""
    trim = [0.0] * 16
    trim[12], trim[3] = 15.0, -15.0
    for start, code, moves in ((20.0, 12, True), (20.0, 3, False), (40.0, 3, True),
                               (40.0, 12, False), (20.0, 8, False)):
        lane = four_net_lane(start, skew_trim_ps=trim)
        for _ in range(8):
            d, e = lane.step(0, skew_code=code)
            i = lane.bit_index
            same, nxt = lane.sent[i:i + 8], lane.sent[i + 1:i + 9]
            even = same if start == 20.0 else nxt
            odd = (nxt if start == 20.0 else same) if moves else even
            assert e[0::2] == even[0::2]
            assert e[1::2] == odd[1::2]


@pytest.mark.parametrize("bad", [
    dict(skew_trim_ps=[0.0] * 15),
    dict(skew_trim_ps=[1.0] * 16),                       # entry 8 not 0
    dict(skew_trim_ps=[0.0] * 8 + [0.0] + [40.0] * 7),   # a quarter period or more
    dict(skew_trim_ps=[0.0] * 8 + [0.0] + [float("nan")] * 7),
    dict(cke_b_phase_ps=[0.0] * 63),
    dict(ckd_b_phase_ps=[0.0] * 63 + [float("inf")]),
])
def test_four_net_garbled_inputs_raise(bad):
    with pytest.raises(ValueError):
        four_net_lane(20.0, **bad) if "ckd_b_phase_ps" not in bad and "cke_b_phase_ps" not in bad \
            else BehavLane(*rect_pulse(), table(0), table(31.25), 10.0, **bad)


def test_bad_skew_code_raises():
    lane = lane_at(20.0)
    for bad in (16, -1, True, 8.0):
        with pytest.raises(ValueError):
            lane.step(0, skew_code=bad)


def test_data_dc_term_acts_only_while_data_run():
    """A data DC term of +150 mV lifts the +-100 mV data above every slicer's threshold (all
    ones); -150 mV gives all zeros; with the transmitter idle or cal high it is gone (the front
    end's offset, 0 here, and the slicer offsets alone decide: -1 mV offsets read 1)."""
    for dc, want in ((150.0, 1), (-150.0, 0)):
        lane = lane_at(20.0, data_dc_mv=dc)
        for _ in range(5):
            d, e = lane.step(0)
            assert d == [want] * 8 and e == [want] * 8
        lane = lane_at(20.0, data_dc_mv=dc, offsets_mv=[-1, -1, -1, -1])
        for kw in ({"tx_idle": True}, {"cal": True}):
            d, e = lane.step(0, **kw)
            assert d == [1] * 8 and e == [1] * 8
    # 0 (the default) changes nothing
    a, b = lane_at(20.0), lane_at(20.0, data_dc_mv=0.0)
    for _ in range(5):
        assert a.step(0) == b.step(0)
    with pytest.raises(ValueError):
        lane_at(20.0, data_dc_mv=float("nan"))
