"""Writes tests/cases/pulse_long_tt.csv, the logic bench's pulse response of the long bench
channel (benches/fixtures/channel_long.sp, specification section 11) and the front end at boost
code 2, corner tt: schematic (ngspice), matched devices, the run that includes the long channel
as the decks' channel (kascaderx/runenv.py, long_channel_run) and kascaderx/pulse.py's responses
(one bit of one after a long run of zeros, less the run of zeros, at the slicer input, full
swing). Why code 2: at code 3 the front end alone leaves a first post-cursor of 0.2 mV at the
pulse's peak on this channel at tt (the DFE has next to nothing to cancel: the logic bench's
dfe_bench case holds that), at code 2 28.3 mV, the case where the DFE's h is a few codes and the
eye with the DFE off (some 28 mV) is still open for the CDR's lock before the DFE step. Figures of
the run on this branch: code 2's cursors at the peak -0.2, 17.8, 138.6, 28.3, 11.5, 11.3, 8.4 mV
(k = -2 .. 4), the level of a one after a one (p0 + p1) / 2 about 86 mV, within the error slicer's
range (about 91 mV in the logic bench's stated table).

    build/venv/bin/python tests/cases/write_pulse_long.py [--dir build/pulse_long_case]

(about 1.6 CPU minutes: two ngspice runs of the front end, the operating point and the pulse)
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kascaderx import pulse, runenv  # noqa: E402

OUT = ROOT / "tests" / "cases" / "pulse_long_tt.csv"
CODE = 2


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", default=str(ROOT / "build" / "pulse_long_case"))
    args = ap.parse_args()
    folder = Path(args.dir).resolve() / "tt"
    run = runenv.long_channel_run(runenv.standalone("tt", folder), folder / "channel")
    res = pulse.responses(run, folder, (CODE,))[CODE]
    pulse.write_csv(OUT, res["t"], res["pulse"],
                    f"full-swing pulse response at the slicer input, schematic (ngspice), corner "
                    f"tt, boost code {CODE} on both stages, the long bench channel "
                    f"(benches/fixtures/channel_long.sp), time from the transmitter's launch of "
                    f"the bit (one bit of one after a long run of zeros, less the run of zeros); "
                    f"made by tests/cases/write_pulse_long.py (kascaderx/pulse.py's responses on "
                    f"runenv.long_channel_run)")
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
