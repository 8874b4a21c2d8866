"""Known answers of rtl/popcount32.sv in Icarus, and that the modules that count ones use it: every
bit alone (a swapped or lost input shows), all ones (32, the carry out of five bits), none, and a
seeded set of random words against Python's count."""
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"

TB = """`timescale 1ns/1ps
module tb;
  logic [31:0] x; logic [5:0] n;
  popcount32 u (.x(x), .n(n));
  integer f, r;
  initial begin
    f = $fopen("in.hex", "r");
    while (!$feof(f)) begin
      r = $fscanf(f, "%h\\n", x);
      if (r == 1) begin #1 $display("N %0d", n); end
    end
    $finish;
  end
endmodule
"""


def test_popcount32_known_answers(tmp_path):
    rng = np.random.default_rng(3)
    words = [1 << k for k in range(32)] + [0xFFFFFFFF, 0, 0xAAAAAAAA, 0x0000FFFF]
    words += [int(w) for w in rng.integers(0, 1 << 32, 200, dtype=np.uint64)]
    (tmp_path / "in.hex").write_text("".join(f"{w:08x}\n" for w in words))
    (tmp_path / "tb.sv").write_text(TB)
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tmp_path / "tb.sv"),
                    str(RTL / "popcount32.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True,
                         cwd=tmp_path).stdout
    got = [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("N ")]
    assert got == [bin(w).count("1") for w in words]
    assert got[32] == 32 and got[33] == 0


def test_the_counting_modules_share_it():
    for f in ("cdr_bbpd.sv", "skew_cal.sv", "fe_cal.sv", "prbs7_chk.sv", "cal_reader.sv"):
        text = (RTL / f).read_text()
        assert re.search(r"\bpopcount32\s+u_\w+\s*\(", text), f
        assert "function automatic logic [5:0] popcount32" not in text, f
        assert "s1[j] =" not in text and "c1[j] =" not in text, f
