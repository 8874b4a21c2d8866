`timescale 1ns / 1ps
// cdr_filter: second-order digital loop filter of kascaderx's CDR, proportional and integral
// paths, driving the 6-bit interpolator code. One clock = one 500 MHz word.
//
// Equations (the link model runs the same ones; defaults in rtl/cdr_defaults.svh). Once every
// UPDATE_WORDS words, at an update:
//   pd    = sign(the detector's votes summed over the UPDATE_WORDS words since the last update),
//           in {-1, 0, +1}; +1 = clock early: delay it = raise the code
//   integ <= integ + KI * pd
//   acc   <= (acc + KP * pd + integ) mod 2^(6 + FRAC)     (integ as it was before this update)
//   code   = acc >> FRAC                                   (acc's top six bits)
// KP and KI are in units of 2^-FRAC codes (KI: 2^-FRAC codes an update, per update). code is
// acc's top bits, and acc changes only at an update or at a kick, so the code changes only on
// its loop's update or on a kick; upd is high for the one clock after each update and kicked for
// the one clock after each kick (the clock in which a new code appears), so that a bench can
// check it. integ saturates at +-(2^(INTEG_BITS-1) - 1), which is
// 128 codes an update with the defaults, far beyond any frequency offset the loop is meant to
// follow (300 ppm needs 0.6 codes an update), so the equations above hold unchanged in use.
//
// en low (training before the CDR step): the code holds, the vote sum, the update counter and
// integ are cleared, so each acquisition starts with no frequency memory from the last.
//
// Kick (train_seq's retry of the CDR step, one clock, only while en is low, between two
// acquisitions): at that clock
//   acc   <= (acc + KICK_CODES * 2^FRAC) mod 2^(6 + FRAC)   (code + 16 mod 64: half a UI)
// with everything else cleared as en low clears it, so the new acquisition starts half a UI
// away from the old phase with no frequency memory. kick is ignored while en is high: the add
// is a separate path into acc's register input (a constant added to acc's top two bits), used
// only in the en-low branch, so it is not in series with the update's adder.
//
// Lock indicator, over windows of LOCK_UPDATES updates: at the end of each window the votes are
// balanced when the sum of the window's pd has a magnitude of at most LOCK_SUM and no run of equal
// non-zero pd in it (counted across windows) was longer than LOCK_RUN updates. locked is set when
// the votes are balanced and at most LOCK_BAD of the window's words failed the PRBS7 self-check
// (dbad, from prbs7_chk: the training pattern's bit n = bit(n-7) xor bit(n-6)), and cleared
// otherwise; parked is set when the votes are balanced and at least PARK_BAD words failed it, and
// cleared otherwise; window is high for the clock after each such evaluation.
// Why the data too: a bang-bang loop also balances its votes on its unstable equilibrium, the
// data clock on the data's edge (docs/notes/cdr-hangup.md); there the data decisions are the
// crossings' and fail the self-check in nearly every word, while with the data clock in the eye
// they pass it (docs/notes/logic-cdr-edge-lock.md holds the counts, from a design-time run on
// the behavioural lane that the repository does not keep). So the votes alone are
// not lock; the votes balanced with the data failing is the signature of the edge (parked), on
// which train_seq kicks the code by half a UI. The counts count words with en high, one a clock
// (a window is LOCK_UPDATES x UPDATE_WORDS = 128 words); the count saturates at PARK_BAD, which
// leaves both decisions (at most LOCK_BAD, at least PARK_BAD) as the full count gives them, in
// 7 bits.
// Why LOCK_RUN = 24. At 0 ppm a tracked phase dithers in a limit cycle of a few updates (runs of
// at most 10). At +-300 ppm the code turns through all 64 codes every 0.41 us, and where the
// interpolator's step is larger or smaller than 125/64 ps the phase that the integral path
// commands runs ahead of or behind the data until the integral path has turned: on the
// interpolators' measured tables (tests/cases/pi_tables_*.csv, tt, ss and ff) a tracked loop
// keeps runs of up to 16 updates in its windows, 17 with the tables' INL scaled to 4.6 ps; the
// integral path's response (KI) sets them, not the INL's size. A window early in an acquisition
// whose sum balances and whose data pass the self-check while the phase still slips or slews has
// runs of 29 or more on those tables (a phase that slips through a bit mostly crosses the data's edge, and then
// LOCK_BAD refuses the window whatever its runs). 24 lies between; the figures are model runs of
// benches/design/cdr_lock_runs.py (docs/notes/logic-cdr-lock-run.md).
//
// Latency (with rx_deser and cdr_bbpd in front): a word lands in rx_deser's word register at a
// ck500m edge W; its votes are registered at W+1; an update at W+2 puts the new code out right
// after W+2 (and rx_logic's pi_decode its decoded word at the lane's pins at the same edge, from
// code_next).
module cdr_filter #(
    parameter int FRAC         = 8,
    parameter int UPDATE_WORDS = 2,
    parameter int GAIN_BITS    = 10,
    parameter int INTEG_BITS   = 16,
    parameter int LOCK_UPDATES = 64,
    parameter int LOCK_SUM     = 16,
    parameter int LOCK_RUN     = 24,
    parameter int KICK_CODES   = 16,
    parameter int LOCK_BAD     = 8,
    parameter int PARK_BAD     = 64
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   en,
    input  logic                   kick,       // one clock, en low: add KICK_CODES to the code
    input  logic signed [6:0]      vote,       // this word's vote sum from cdr_bbpd
    input  logic                   dbad,       // a word failed the PRBS7 self-check
    input  logic [GAIN_BITS-1:0]   kp,
    input  logic [GAIN_BITS-1:0]   ki,
    output logic [5:0]             code,
    output logic [5:0]             code_next,  // the code after this clock edge (acc's input)
    output logic                   upd,
    output logic                   kicked,     // one clock: a kick's new code is out
    output logic                   locked,
    output logic                   parked,     // votes balanced, data failing: on the edge
    output logic                   window,     // one clock: locked was just evaluated
    output logic signed [INTEG_BITS-1:0] integ
);
    localparam int ACC_BITS = 6 + FRAC;
    localparam int CNT_BITS = (UPDATE_WORDS > 1) ? $clog2(UPDATE_WORDS) : 1;
    localparam int LCK_BITS = $clog2(LOCK_UPDATES + 1) + 1;
    localparam logic signed [INTEG_BITS-1:0] IMAX = {1'b0, {(INTEG_BITS-1){1'b1}}};
    localparam logic signed [INTEG_BITS-1:0] IMIN = -IMAX;

    logic [ACC_BITS-1:0]   acc;
    localparam logic [ACC_BITS-1:0] KICK_ACC = ACC_BITS'(KICK_CODES) << FRAC;
    logic signed [11:0]    vsum;        // votes since the last update (at most 8 words x 32 fit)
    logic [CNT_BITS-1:0]   cnt;
    logic signed [LCK_BITS-1:0] lsum;
    logic [LCK_BITS-1:0]   lcnt;
    logic signed [1:0]     last_pd;     // the last non-zero pd
    logic [5:0]            run;         // updates in the current run of equal non-zero pd
    logic [5:0]            maxrun;      // longest run seen in this window before this update
    localparam int BAD_BITS = $clog2(PARK_BAD + 1);
    logic [BAD_BITS-1:0]   nbad;        // words of this window that failed the self-check
    logic [BAD_BITS-1:0]   nbad_next;   // (saturating at PARK_BAD)
    assign nbad_next = (nbad >= BAD_BITS'(PARK_BAD)) ? nbad : nbad + BAD_BITS'(dbad);

    assign code = acc[ACC_BITS-1:FRAC];

    logic signed [11:0] total;
    logic signed [1:0]  pd;
    logic               at_update;
    assign total     = vsum + 12'(vote);
    assign pd        = (total > 0) ? 2'sd1 : (total < 0) ? -2'sd1 : 2'sd0;
    assign at_update = en && (cnt == CNT_BITS'(UPDATE_WORDS - 1));

    // runs of equal pd, saturating at 63
    logic [5:0] run_next, maxrun_next;
    always_comb begin
        if (pd == 2'sd0)         run_next = run;
        else if (pd == last_pd)  run_next = (run == 6'd63) ? run : run + 6'd1;
        else                     run_next = 6'd1;
        maxrun_next = (run_next > maxrun) ? run_next : maxrun;
    end

    // the window's votes balanced (evaluated at its last update)
    logic balanced;
    assign balanced = ((lsum + LCK_BITS'(pd)) <= LCK_BITS'(LOCK_SUM)) &&
                      ((lsum + LCK_BITS'(pd)) >= -LCK_BITS'(LOCK_SUM)) &&
                      (maxrun_next <= 6'(LOCK_RUN));

    // integ + KI*pd with saturation, and acc + KP*pd + integ, modulo 2^ACC_BITS
    logic signed [INTEG_BITS:0] integ_next_w;
    logic signed [INTEG_BITS-1:0] integ_next;
    logic [ACC_BITS-1:0] kp_term, integ_term;
    always_comb begin
        integ_next_w = (INTEG_BITS+1)'(integ);
        if (pd > 0)      integ_next_w = integ_next_w + (INTEG_BITS+1)'(ki);
        else if (pd < 0) integ_next_w = integ_next_w - (INTEG_BITS+1)'(ki);
        if (integ_next_w > (INTEG_BITS+1)'(IMAX))      integ_next = IMAX;
        else if (integ_next_w < (INTEG_BITS+1)'(IMIN)) integ_next = IMIN;
        else                                           integ_next = integ_next_w[INTEG_BITS-1:0];
        if (pd > 0)      kp_term = ACC_BITS'(kp);
        else if (pd < 0) kp_term = -ACC_BITS'(kp);
        else             kp_term = '0;
        integ_term = ACC_BITS'(integ);     // two's complement, sign-extended or cut: modulo 2^ACC_BITS
    end

    // acc holds the interpolator code (its top bits), whose decode reaches the lane's pins: an
    // asynchronous reset, so that the code is known before the clocks run. It changes only at a
    // kick (en low) and at an update. acc_next is its register's input, and code_next its top
    // bits: rx_logic's pi_decode registers their decode at the same edge, so the decoded word
    // follows the code with no clock of delay. The rest of the filter takes a synchronous reset
    // (the plain flip-flop).
    logic [ACC_BITS-1:0] acc_next;
    always_comb
        if (!en)            acc_next = kick ? acc + KICK_ACC : acc;
        else if (at_update) acc_next = acc + kp_term + integ_term;
        else                acc_next = acc;
    assign code_next = acc_next[ACC_BITS-1:FRAC];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) acc <= '0;
        else        acc <= acc_next;

    always_ff @(posedge clk)
        if (!rst_n) begin
            integ  <= '0;
            vsum   <= '0;
            cnt    <= '0;
            upd    <= 1'b0;
            kicked <= 1'b0;
            lsum   <= '0;
            lcnt   <= '0;
            locked <= 1'b0;
            parked <= 1'b0;
            window <= 1'b0;
            last_pd <= '0;
            run    <= '0;
            maxrun <= '0;
            nbad   <= '0;
        end else if (!en) begin
            kicked <= kick;
            integ  <= '0;
            vsum   <= '0;
            cnt    <= '0;
            upd    <= 1'b0;
            lsum   <= '0;
            lcnt   <= '0;
            locked <= 1'b0;
            parked <= 1'b0;
            window <= 1'b0;
            last_pd <= '0;
            run    <= '0;
            maxrun <= '0;
            nbad   <= '0;
        end else if (at_update) begin
            kicked <= 1'b0;
            integ <= integ_next;
            run   <= run_next;
            if (pd != 2'sd0) last_pd <= pd;
            vsum  <= '0;
            cnt   <= '0;
            upd   <= 1'b1;
            if (lcnt == LCK_BITS'(LOCK_UPDATES - 1)) begin
                locked <= balanced && (nbad_next <= BAD_BITS'(LOCK_BAD));
                parked <= balanced && (nbad_next >= BAD_BITS'(PARK_BAD));
                lsum   <= '0;
                lcnt   <= '0;
                maxrun <= '0;
                nbad   <= '0;
                window <= 1'b1;
            end else begin
                lsum   <= lsum + LCK_BITS'(pd);
                lcnt   <= lcnt + 1'b1;
                maxrun <= maxrun_next;
                nbad   <= nbad_next;
                window <= 1'b0;
            end
        end else begin
            kicked <= 1'b0;
            nbad   <= nbad_next;
            vsum   <= total;
            cnt    <= cnt + 1'b1;
            upd    <= 1'b0;
            window <= 1'b0;
        end
endmodule
