// kt_cal: the calibration search, trim decode and calibration exit of the Keatrip comparator.
module kt_cal #(
  parameter int F         = 63,      // fine units per side
  parameter int WINDOW    = 22,      // counted comparisons per window
  parameter int ACCEPT_LO = 9,       // accept when ACCEPT_LO <= count <= ACCEPT_HI
  parameter int ACCEPT_HI = 13,
  parameter int SETTLE    = 4,       // comparisons discarded after a start
  localparam int KW       = $clog2(2 * F + 2) + 1    // code bits: -K..K, K = 2F+1
) (
  input  logic          CLK,
  input  logic          RESET,
  input  logic          CAL_EN,
  input  logic          DEC,
  input  logic [KW-1:0] TRIM_INIT,
  output logic          CAL_DONE,
  output logic [KW-1:0] TRIM,
  output logic          CAL_HOLD,
  output logic          BLANK,
  output logic          ENP_C,
  output logic [F-1:0]  ENP_F,
  output logic          ENN_C,
  output logic [F-1:0]  ENN_F
);
  localparam int K      = 2 * F + 1;      // largest |k|
  localparam int CENTER = WINDOW / 2;     // 11: a balanced window
  localparam int CW     = $clog2(WINDOW + 1);
  localparam int SW     = (SETTLE > 0) ? $clog2(SETTLE + 1) : 1;

  // ---------------------------------------------------------------- RESET AND CAL_EN
  logic rst_s1, rst;                       // rst: asynchronous assert, synchronous release
  always_ff @(posedge CLK or posedge RESET)
    if (RESET) {rst, rst_s1} <= 2'b11;
    else       {rst, rst_s1} <= {rst_s1, 1'b0};

  // CAL_EN feeds the synchroniser and, for BLANK only, the asynchronous set of cal_seen;
  // rst clears the search state asynchronously and loads the code synchronously.
  /* verilator lint_off SYNCASYNCNET */
  logic cal_s1, cal_sync;                  // two-flop synchroniser of CAL_EN
  always_ff @(posedge CLK or posedge rst)
    if (rst) {cal_sync, cal_s1} <= 2'b00;
    else     {cal_sync, cal_s1} <= {cal_s1, CAL_EN};

  // ---------------------------------------------------------------- CODE AND ITS DECODE
  // The code k and its decoded enables live in rising-edge registers (k_s, en_s); the
  // outputs TRIM and EN* are plain copies of them taken on every falling edge (code, en_q).
  // So TRIM and every enable change only at a falling edge and come straight from a flop,
  // and half a cycle carries no logic: the decode of both neighbours, k_s+1 and k_s-1, is
  // ready a full cycle ahead and the search only selects one. The neighbours' enables are
  // the present ones shifted by one unit (the side's thermometer grows or shrinks at its
  // top), with the coarse element swapped for F units at m = F <-> F+1: no adder stands
  // between the enable registers. While rst is high k_s takes TRIM_INIT, clamped to +/-K,
  // at every rising edge, and the code register at the next falling edge. These are the
  // registers without an asynchronous clear: RESET must leave TRIM_INIT in them, not 0.
  localparam int EW = 2 * F + 2;           // {ENN_F, ENN_C, ENP_F, ENP_C}

  function automatic logic [EW-1:0] decode(input logic signed [KW-1:0] k);
    logic [KW-1:0] m, nf;
    logic          coarse;
    logic [F-1:0]  fine;
    m      = k[KW-1] ? KW'(-k) : KW'(k);   // |k|
    coarse = (m > KW'(F));
    nf     = coarse ? (m - KW'(F) - KW'(1)) : m;
    for (int i = 0; i < F; i++) fine[i] = (KW'(i) < nf);  // units on in index order
    if (k[KW-1]) return {fine, coarse, {F{1'b0}}, 1'b0};  // k < 0: LN side
    else         return {{F{1'b0}}, 1'b0, fine, coarse};  // k >= 0: LP side (all 0 at k = 0)
  endfunction

  // One side {fine[F-1:0], coarse} one unit up or down in |k|; top: m = F (up) or F+1 (down).
  // (The unit that leaves the top of a shift is 0 wherever a move is possible.)
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [F:0] side_up(input logic [F:0] t, input logic top);
    return top ? {{F{1'b0}}, 1'b1} : {t[F-1:1], 1'b1, t[0]};
  endfunction
  function automatic logic [F:0] side_dn(input logic [F:0] t, input logic top);
    return top ? {{F{1'b1}}, 1'b0} : {1'b0, t[F:2], t[0]};
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  logic signed [KW-1:0] init_clamped, k_s, k_up, k_dn, code;
  logic [EW-1:0]        en_init, en_up, en_dn, en_s, en_q;
  logic                 step_up, step_dn;  // the search moves the code at this rising edge

  always_comb begin
    if      (int'($signed(TRIM_INIT)) >  K) init_clamped = KW'(K);
    else if (int'($signed(TRIM_INIT)) < -K) init_clamped = KW'(-K);
    else                                    init_clamped = $signed(TRIM_INIT);
    k_up    = k_s + KW'(1);
    k_dn    = k_s - KW'(1);
    en_init = decode(init_clamped);
    // k+1: from k >= 0 the P side grows; from k < 0 the N side shrinks
    // k-1: from k > 0 the P side shrinks; from k <= 0 the N side grows
    en_up = en_s;
    en_dn = en_s;
    if (!k_s[KW-1]) en_up[F:0]      = side_up(en_s[F:0], k_s == KW'(F));
    else            en_up[EW-1:F+1] = side_dn(en_s[EW-1:F+1], k_s == KW'(-(F + 1)));
    if (!k_s[KW-1] && k_s != '0) en_dn[F:0]      = side_dn(en_s[F:0], k_s == KW'(F + 1));
    else                         en_dn[EW-1:F+1] = side_up(en_s[EW-1:F+1], k_s == KW'(-F));
  end

  always_ff @(posedge CLK)
    if      (rst)     begin k_s <= init_clamped; en_s <= en_init; end
    else if (step_up) begin k_s <= k_up;         en_s <= en_up;   end
    else if (step_dn) begin k_s <= k_dn;         en_s <= en_dn;   end

  always_ff @(negedge CLK) begin
    code <= k_s;
    en_q <= en_s;
  end
  /* verilator lint_on SYNCASYNCNET */

  // ---------------------------------------------------------------- SEARCH (RISING EDGE)
  typedef enum logic [1:0] {DIR_NONE = 2'd0, DIR_UP = 2'd1, DIR_DN = 2'd2} dir_t;

  logic          armed, active, done_r;    // done_r: CAL_DONE as decided on the rising edge
  logic [SW-1:0] settle_n;                 // discards left after a start
  logic          disc;                     // discard the next sample (after a move)
  logic [CW-1:0] win_n;                    // counted samples in this window
  logic [CW-1:0] ones;                     // ones among them
  dir_t          last_dir;
  logic          rev1;                     // one reversal seen
  logic [CW:0]   pair_sum;                 // count of the previous code's window plus the
                                           // ones so far in this one

  // Window evaluation, on the count including this edge's sample. Comparisons are written
  // on the registers with DEC selecting between two constants, so no adder lies between a
  // register and the judgement.
  logic [CW-1:0] ones_now;
  logic          judge, win_end, in_band, more, sum_lt, sum_eq, sum_gt;
  logic          at_end_out, reversal, second_rev, back_better, back_smaller, move;

  always_comb begin
    ones_now   = ones + CW'(DEC);
    win_end    = (win_n == CW'(WINDOW - 1));
    // a counted sample that completes a window, in a running search
    judge      = cal_sync && !armed && active && (settle_n == '0) && !disc && win_end;
    in_band    = DEC ? (ones >= CW'(ACCEPT_LO - 1)) && (ones <= CW'(ACCEPT_HI - 1))
                     : (ones >= CW'(ACCEPT_LO))     && (ones <= CW'(ACCEPT_HI));
    more       = DEC ? (ones >= CW'(CENTER)) : (ones > CW'(CENTER));   // ones_now > CENTER
    at_end_out = more ? (k_s == KW'(K)) : (k_s == KW'(-K));
    reversal   = (last_dir != DIR_NONE) && ((last_dir == DIR_UP) != more);
    second_rev = reversal && rev1;
    // At a reversal both counts are outside the band, on opposite sides of CENTER, so the
    // one nearer CENTER follows from their sum S = previous + this: when this count is below
    // CENTER (a move down), the previous one (above) is nearer iff S < 2 CENTER; when this
    // count is above, iff S > 2 CENTER; S = 2 CENTER is a tie.
    sum_lt     = DEC ? (pair_sum <  (CW + 1)'(2 * CENTER - 1)) : (pair_sum <  (CW + 1)'(2 * CENTER));
    sum_eq     = DEC ? (pair_sum == (CW + 1)'(2 * CENTER - 1)) : (pair_sum == (CW + 1)'(2 * CENTER));
    sum_gt     = !sum_lt && !sum_eq;
    // The previous code is where the last move came from, one step toward the majority now;
    // its |k| is the smaller when that step goes toward 0 (from 0 both ways lead away).
    back_smaller = more ? k_s[KW-1] : (k_s != '0 && !k_s[KW-1]);
    back_better  = (more ? sum_gt : sum_lt) || (sum_eq && back_smaller);
    // a move: one code toward the majority, or back to the nearer code at the second reversal
    move       = judge && !in_band && !at_end_out && (!second_rev || back_better);
    step_up    = !rst && move && more;
    step_dn    = !rst && move && !more;
  end

  always_ff @(posedge CLK or posedge rst)
    if (rst) begin
      armed <= 1'b1; active <= 1'b0; done_r <= 1'b0;
      settle_n <= '0; disc <= 1'b0; win_n <= '0; ones <= '0;
      last_dir <= DIR_NONE; rev1 <= 1'b0; pair_sum <= '0;
    end else begin
      if (!cal_sync) begin                 // arm; stop a search, drop its window
        armed  <= 1'b1;
        active <= 1'b0;
      end else if (armed) begin            // start: clear every piece of search state
        armed <= 1'b0; active <= 1'b1; done_r <= 1'b0;
        settle_n <= SW'(SETTLE); disc <= 1'b0; win_n <= '0; ones <= '0;
        last_dir <= DIR_NONE; rev1 <= 1'b0; pair_sum <= '0;
      end else if (active) begin
        if (settle_n != '0)  settle_n <= settle_n - 1'b1;
        else if (disc)       disc <= 1'b0;
        else if (!win_end) begin
          win_n    <= win_n + 1'b1;
          ones     <= ones_now;
          pair_sum <= pair_sum + (CW + 1)'(DEC);
        end else begin                     // a window is complete: judge it
          win_n <= '0;
          ones  <= '0;
          if (in_band || at_end_out || second_rev) begin
            active <= 1'b0;                // accept (at a second reversal, after the
            done_r <= 1'b1;                // move back when that code was nearer)
          end else begin                   // one code toward the majority
            disc <= 1'b1;
            if (more) last_dir <= DIR_UP; else last_dir <= DIR_DN;
            pair_sum <= (CW + 1)'(ones_now);   // this count is the next window's previous
            if (reversal) rev1 <= 1'b1;
          end
        end
      end
    end

  // ---------------------------------------------------------------- FALLING-EDGE OUTPUTS
  logic hold_q, blank_q, done_q, cal_seen;
  always_ff @(negedge CLK or posedge CAL_EN)   // set by CAL_EN at once, cleared by an edge
    if (CAL_EN) cal_seen <= 1'b1;
    else        cal_seen <= 1'b0;

  always_ff @(negedge CLK or posedge rst)
    if (rst) begin
      hold_q <= 1'b0; blank_q <= 1'b1; done_q <= 1'b0;
    end else begin
      hold_q  <= cal_sync;
      blank_q <= hold_q | cal_seen;
      done_q  <= done_r;
    end

  assign CAL_HOLD = hold_q;
  assign BLANK    = CAL_EN | hold_q | cal_seen | blank_q;
  assign CAL_DONE = done_q;
  assign TRIM     = code;
  assign {ENN_F, ENN_C, ENP_F, ENP_C} = en_q;
endmodule
