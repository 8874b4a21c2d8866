"""What a plotting function drew, for the tests: the figure it made (kept when it closes it) and
the size that its PNG's header gives."""

import struct


def capture(monkeypatch):
    """A list that receives each matplotlib figure the code under test closes (pyplot.close
    still runs)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    kept = []
    close = plt.close

    def keep(fig=None):
        kept.append(fig)
        return close(fig)
    monkeypatch.setattr(plt, "close", keep)
    return kept


def png_size(path):
    """(width, height) in pixels from a PNG's IHDR chunk; AssertionError when it is no PNG."""
    data = open(path, "rb").read(24)
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR", f"{path} is no PNG"
    return struct.unpack(">II", data[16:24])


def curves(ax):
    """{label: (x, y)} of an axis's lines (unlabelled lines under '_lineN', matplotlib's own)."""
    import numpy as np
    return {line.get_label(): (np.asarray(line.get_xdata(), float), np.asarray(line.get_ydata(), float))
            for line in ax.get_lines()}
