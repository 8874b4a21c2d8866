# A file from 10 MHz fitted as a DC-coupled channel

**Symptom.** On the measured-like file (tests/cases/channel_long.s4p, gated at 7.8 ns), the link
model stopped in its tail check at tt and ff (boost code 0: 1.075 and 1.653 mV in the pulse over
the span's last 16 UI, against 1 mV). The pulse's difference from the linear tail was about -0.9 times
the linear tail itself, clock period by clock period (tt, code 0: 1.075, 0.620, 0.845, ... mV
against -1.132, -0.599, -0.969, ... mV): the small-signal transfer taken for the tail was not the
front end's in the transient.

**Cause.** The file starts at 10 MHz, as a network analyser's does, and the fit held its lowest
point down to 0 Hz: the fitted channel passed DC. The bench channel has 100 nF in series a side
at the transmitter end, and rx_term sets the pads' common mode at 0.785 vdd (0.55 V) behind it;
through a DC-coupled channel the transmitter's 0.35 V common mode pulled the pads to about 0.45
V, and the front end worked at another operating point than the one its ac run was taken at.

**First fix tried, and dropped.** 100 nF in series at in_p and in_n in the written subcircuit
(before the lines, then between the lines and the fitted network). The model's pulse runs then
took over 15 minutes each in ngspice against about 1.5 (a 5 ns piece of one: 32 s without the
capacitors, still running after 300 s with them, either place); the cause inside ngspice was not
found.

**Fix.** The coupling goes into the network before the fit (touchstone.with_coupling): below the
file's lowest point, on 10 points a decade from 1 Hz, each response held at the real part of its
lowest point with the lines' delay out (reciprocal, scaled to a singular value below 1), and
100 nF in series at in_p and in_n at every frequency (0.16 Ohm at 10 MHz). The fit holds the
coupling's kHz poles as it does on the channel bench's own files, which start at 1 Hz. The
measured-like file then fits at 20 pairs (through 0.35 %, receiver end 0.85 %, pulse 0.077 % into
50 Ohm and 0.100 % into 75 Ohm), the 5 ns piece of a pulse run takes 32 s, and the written files
say `coupling added`. A file with points below 1 MHz is fitted as it is.
