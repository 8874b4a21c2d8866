"""Command bench `channel`: the channel's loss at 8 GHz and its pulse check.

Run from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set (signoff
sets them, and SPICE_USERINIT_DIR for a one-thread ngspice). kascaderx.channel_check writes two
decks into $SIGNOFF_DIR, each including the header, the netlist (its cell is not instantiated
here: the channel is off chip and the same at every corner) and the channel file: under signoff
always the bench fixture benches/fixtures/channel.sp; with --standalone, --channel FILE names
another (a file defining `.subckt channel in_p in_n out_p out_n`):

  channel_ac.sp    the single-ended 4-port from 1 Hz to 50 GHz: 50 Ohm on every port, each
                   port in turn driven through its 50 Ohm from a 1 V ac source (four sweeps);
                   scikit-rf turns it into mixed mode, S21dd in a 100 Ohm differential reference.
  channel_tran.sp  the transmitter's one-bit pulse from 50 Ohm per side into 50 Ohm per side:
                   0.6 V open-circuit differential (each side +-0.3 V), 62.5 ps from the middle
                   of its rising edge to the middle of its falling edge, 25 ps linear edges;
                   4 ns at a time step of at most 0.5 ps.

and prints, from kascaderx.channel_check:
  loss_8g_db = X       -20 log10 |S21dd(8 GHz)|
  pulse_error_pct = Y  transient pulse against the FFT of S21dd, largest difference, % of peak
  delay_ps = Z         the transient pulse's peak less the source pulse's centre
  pulse_peak_mv = P    the transient pulse's peak, differential

Beside them, the long bench channel of the DFE mode (benches/fixtures/channel_long.sp, subcircuit
`channel_long`; specification, section 11), measured the same way by its own two runs in the
folder long/ of the run's folder (channel_check.measure on runenv.long_channel_run):
  long_loss_8g_db, long_pulse_error_pct, long_delay_ps, long_predicted_delay_ps,
  long_pulse_peak_mv   as the five above, for the long channel
and its 4-port as long/channel_long.s4p.

It also writes the 4-port as the Touchstone file channel.s4p into the run's folder and prints a
line naming it. The file holds single-ended S-parameters, real and imaginary parts, frequency in
Hz, every port referred to 50 Ohm (`# Hz S RI R 50.0`), ports in this order (also in its
`! Port[n] =` comments):

  1 in_p, 2 in_n    transmitter end (+ and - side)
  3 out_p, 4 out_n  receiver end, the pads (+ and - side)

so the pairs (1, 2) and (3, 4) are the differential ports in and out. In scikit-rf:
`net = skrf.Network("channel.s4p"); net.se2gmm(p=2)` gives mixed-mode ports d-in, d-out, c-in,
c-out (100 Ohm differential, 25 Ohm common) and S21dd is `net.s[:, 1, 0]`. A tool that expects
the pairs as (1, 3) and (2, 4) needs the ports renumbered first.

It exits non-zero when a run fails (ngspice's exit code, an error in its log, a run that stops
short), a figure cannot be made or the channel file is missing or defines no four-port
`channel`. With --plot PATH it also writes a PNG of |S21dd| in dB to 20 GHz with the 8 GHz point
marked (drawn by kascaderx/run_plots.py, naming the commit it ran on). Every run leaves that
plot's data in its folder, plot_channel_loss.json (|S21dd| in dB from 10 MHz to 20 GHz and the
loss at 8 GHz), from which kascaderx.results draws the sign-off run's plot. With --standalone it writes its own header and netlist for --corner (default tt) into
--dir (default build/channel) and runs there on --channel (default the fixture).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kascaderx import channel_check, runenv  # noqa: E402


def fail(message):
    """Stop the bench with one line (the entry point prints it and exits 2)."""
    raise runenv.SetupError(message)


def environment(standalone, corner="tt", folder=None, channel=None):
    """The run: signoff's, or (make channel-plot) one written under folder (build/channel) on
    the channel file `channel` (default the bench fixture)."""
    try:
        run = runenv.standalone(corner, folder or ROOT / "build" / "channel", cells=["rx_term"],
                                channel=channel) if standalone else runenv.from_signoff()
    except runenv.SetupError as error:
        fail(str(error))
    if run is None:
        fail("SIGNOFF_HEADER is not set: run under signoff, or with --standalone")
    for path in (run.header, run.netlist):
        if not path.is_file():
            fail(f"{path} is not a file")
    run.folder.mkdir(parents=True, exist_ok=True)
    return run


def long_figures(run):
    """The long bench channel's figures, measured as the bench channel's (channel_check.measure)
    by runs of its own in run.folder/long, with its 4-port written there as channel_long.s4p:
    {name: text} in print order. A failed run or figure stops the bench (fail)."""
    folder = run.folder / "long"
    try:
        long_run = runenv.long_channel_run(run, folder)
        fig = channel_check.measure(long_run, folder)
        s4p = channel_check.write_touchstone(fig["network"], folder, name="channel_long",
                                             source=runenv.FIXTURE_CHANNEL_LONG)
    except (OSError, ValueError, channel_check.ChannelRunError, runenv.SetupError) as error:
        fail(f"long channel: {error}")
    print(f"# long channel file: {runenv.FIXTURE_CHANNEL_LONG} (its 4-port: {s4p})")
    return {"long_loss_8g_db": f"{fig['loss_8g_db']:.4f}",
            "long_pulse_error_pct": f"{fig['pulse_error_pct']:.4f}",
            "long_delay_ps": f"{fig['delay_ps']:.3f}",
            "long_predicted_delay_ps": f"{fig['predicted_delay_ps']:.3f}",
            "long_pulse_peak_mv": f"{fig['peak_v'] * 1e3:.3f}"}


def plot(path, f, s21, loss, title="bench channel", label=None):
    """The PNG of |S21dd| (kascaderx/run_plots.py draw_channel), naming its run (`label`,
    default the tree's commit: run_plots.design_label)."""
    from kascaderx import run_plots
    data = run_plots.read_back(run_plots.channel_data(f, s21, loss, title=title))
    return run_plots.draw_channel(data, path, label or run_plots.design_label("make channel-plot"))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--plot", help="write a PNG of |S21dd| to 20 GHz here")
    parser.add_argument("--standalone", action="store_true",
                        help="outside signoff: write the run's header and netlist under --dir")
    parser.add_argument("--corner", default="tt", help="with --standalone: the corner (default tt)")
    parser.add_argument("--dir", help="with --standalone: the run's folder (default build/channel)")
    parser.add_argument("--channel", help="with --standalone: the channel file (default the bench "
                        "fixture benches/fixtures/channel.sp)")
    args = parser.parse_args()
    if not args.standalone and (args.dir or args.corner != "tt" or args.channel):
        fail("--dir, --corner and --channel need --standalone (under signoff the run is signoff's, "
             "on the bench fixture)")
    run = environment(args.standalone, args.corner, args.dir, args.channel)
    print(f"# channel file: {run.channel}")
    try:
        figures = channel_check.measure(run, run.folder)
        touchstone = channel_check.write_touchstone(figures["network"], run.folder, source=run.channel)
    except (OSError, ValueError, channel_check.ChannelRunError, runenv.SetupError) as error:
        fail(str(error))
    print(f"loss_8g_db = {figures['loss_8g_db']:.4f}")
    print(f"pulse_error_pct = {figures['pulse_error_pct']:.4f}")
    print(f"delay_ps = {figures['delay_ps']:.3f}")
    print(f"predicted_delay_ps = {figures['predicted_delay_ps']:.3f}")
    print(f"pulse_peak_mv = {figures['peak_v'] * 1e3:.3f}")
    print(f"Touchstone file of the channel's 4-port (ports in_p in_n out_p out_n, 50 Ohm): {touchstone}")
    # the long bench channel (specification, section 11): its own runs, in its own folder
    for name, value in long_figures(run).items():
        print(f"{name} = {value}")
    # the plot's data, a report artefact of this run (kascaderx.results draws the sign-off
    # run's plot from it: kascaderx/run_plots.py)
    from kascaderx import run_plots
    title = "bench channel" if run.channel == runenv.FIXTURE_CHANNEL else run.channel.name
    data = run_plots.channel_data(figures["f"], figures["s21"], figures["loss_8g_db"],
                                  corner=run.corner, title=title)
    run_plots.write_data(run.folder / run_plots.CHANNEL_FILE, data)
    if args.plot:
        plot(args.plot, figures["f"], figures["s21"], figures["loss_8g_db"], title)


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("channel bench", main))
