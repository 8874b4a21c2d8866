"""The edge clock's skew trim code: 4 bits, tsk_0 (the LSB) .. tsk_3, 16 codes, reset code 8, a
higher code delaying cke_b more (cells/clk_trim.sp on cke_b in levels/rx_clocks.sp; the logic's
register drives the bits, static between its changes)."""

from __future__ import annotations

from kascaderx.measure import MeasureError

WIDTH = 4
CODES = 1 << WIDTH
RESET = 8


def names(prefix="tsk"):
    """The four bits' port names, the LSB first: tsk_0 .. tsk_3."""
    return [f"{prefix}_{k}" for k in range(WIDTH)]


def bits(code):
    """The four bits (0 or 1, tsk_0 first) of `code`, a whole number 0 .. 15; anything else raises."""
    if isinstance(code, bool) or not hasattr(code, "__index__") or not 0 <= int(code) < CODES:
        raise MeasureError(f"a skew code is a whole number 0 .. {CODES - 1}, not {code!r}")
    return [(int(code) >> k) & 1 for k in range(WIDTH)]
