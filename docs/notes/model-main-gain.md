# The model's tail check on a long, low-loss channel: the bit's own excursion is compressed

**Symptom.** With the long measured-like channel fitted and coupled
(tests/cases/channel_long.s4p, gate 7.8 ns, 12.5 dB at 8 GHz; bench model standalone on its run
subcircuit), the link model stopped in its tail check at tt and ff, boost code 0: 1.077 and
1.227 mV between the measured pulse and its linear form over the span's last 16 UI, against
1 mV; at ss it passed (0.233 mV). The steps were within 0.11 to 0.43 mV.

**What the numbers showed.** Split the linear pulse into the front end's response to the channel
pulse's main part (up to 4 UI after its peak) and to the rest (the channel's own tail and
echoes). Over 16 to 32 UI at tt, code 0, clock-period means: main part -3.39, -2.62, ..., -0.57
mV (the undershoot the front end's low-frequency shelf leaves after the bit), rest +2.27, +2.02,
..., +0.36 mV, their sum -1.12 to -0.21 mV, while the measured pulse stayed within 0.13 mV of 0.
The measured pulse less the rest is 0.671 times the main part, to 0.133 mV; at ff 0.664 (to
0.076 mV), at ss 0.917 (to 0.172 mV); codes 1 to 3 alike (0.59 to 0.66 at tt and ff). A first
try, an exponential memory told from a wrong tail by the share of the linear tail's shape in it,
was refused on these runs: the main part's undershoot is itself near an exponential (share
-0.49 at tt, -0.14 at ff).

**Cause.** The linear tail is the front end's small-signal transfer about the run of zeros. The
bit's own full-swing excursion is compressed by the front end (288 mV at the pads on this
channel, against about 220 mV on the bench channel), and the slow state its shelf leaves behind
follows the compressed excursion, about two thirds of the small-signal one at tt and ff. On the
bench channel the difference had stayed below the bound; a lower-loss channel brings a larger
excursion.

**Fix.** model.main_gain: the gain of the main part's slow response is read from the transient
over the overlap (least squares on the period means, within 0.25 to 1.05: compression only
lowers it), the later arrivals stay linear, and the pulse is carried past the span with the
main part at that gain; the misfit left is what the check bounds (1 mV, unchanged). The three
corners then pass at every code (largest 0.175 mV in the pulse, 0.43 mV in the steps). What it
gives up: a wrong channel run whose error looks like a change in the main part's size is taken up
in part (the test's tail twice as large: its misfit drops from 0.332 to 0.178 mV), so the check
still catches it at a bound of half the tail, and a channel run of twice the tail fails the
default bound as before.
