// kascaderx CDR: default loop parameters of cdr_filter (reset values of the rx_regs gain
// registers). The link model reads the five localparam lines below with a regular expression and
// runs the same loop equations on the behavioural lane; keep one parameter a line, in this form.
//
// Loop, once every CDR_UPDATE_WORDS words (rtl/cdr_filter.sv holds the equations):
//   pd    = sign of the Alexander detector's vote sum over the words since the last update
//           (+1 = clock early: delay it, raise the code)
//   integ <= integ + CDR_KI * pd
//   acc   <= (acc + CDR_KP * pd + integ) mod 2^(6 + CDR_FRAC)   (integ before this update's addition)
//   code   = acc >> CDR_FRAC                                     (the 6-bit interpolator code)
//
// Why these values. +-300 ppm is 0.31 interpolator codes a 2 ns word (125/64 ps a code), so with
// an update every second word the integral path must settle near 0.61 codes an update, 157 in
// units of 2^-8 codes: KI = 2 gets there in about 80 updates (0.3 us). The proportional step
// KP = 48 (0.19 codes, 0.37 ps) is below that drift, so +-300 ppm is held by the integral path,
// and it keeps the proportional dither (its step times the loop delay in updates) near one code.
// Run: the logic bench (benches/logic.py: the RTL in Icarus, its loops closed around the
// behavioural lane (model) with the tt pulse response tests/cases/pulse_tt.csv (schematic,
// boost code 2), ideal interpolator tables, 0.3 ps rms jitter, 5.85 mV rms of noise at every
// decision, one seed a case, each case with its front end's offset calibrated first (+40, -75,
// +117 mV at code 32); `make sim BENCH=logic CORNER=tt` on commit 3d56462): the CDR step's lock
// indicator passed 1.03 us after the step began at 0 ppm, 1.54 us at +300 and 1.79 us at
// -300 ppm; the data sampling phase stayed within 0.125 UI of its mean over the last 512 words
// from 0.16 us (0 ppm), 0.63 us (+300 ppm) and 0.92 us (-300 ppm) on; its largest distance from
// that mean over those words was 0.035, 0.038 and 0.038 UI (2.2 to 2.4 ps, jitter included).
//
// Latency: the code computed from word n (the 32 bits of 2 GHz cycles 4n..4n+3 at rx_logic's
// stream inputs) is in force for every cycle of word n + CDR_LATENCY_WORDS on (it reaches the
// interpolator in the last cycle of word n + 3 already), with ck500m rising less than half a
// ck2g period (250 ps) after its ck2g edge, as the divider chain makes it. The count: two
// to five ck2g cycles through rx_deser's registers to the word register, one word in cdr_bbpd's
// vote register, one in the filter's update, then the interpolator's code register (the
// behavioural lane's step() applies a code from the next 2 GHz cycle).
localparam int CDR_FRAC = 8;
localparam int CDR_KP = 48;
localparam int CDR_KI = 2;
localparam int CDR_UPDATE_WORDS = 2;
localparam int CDR_LATENCY_WORDS = 4;
