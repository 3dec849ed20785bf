#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "Vkt_cal.h"
#include "verilated.h"

#ifndef KT_F
#define KT_F 63
#endif

static constexpr int bits_of(int v) { return v == 0 ? 0 : 1 + bits_of(v >> 1); }

static const int F = KT_F;                 // fine units per side (the build's parameter)
static const int K = 2 * F + 1;            // largest |k|
static const int CB = bits_of(K) + 1;      // bits of TRIM and TRIM_INIT (two's complement)
static const int CMASK = (1 << CB) - 1;
static const int CMIN = -(1 << (CB - 1)), CMAX = (1 << (CB - 1)) - 1;  // every TRIM_INIT
static const int WIN = 22, LO = 9, HI = 13, SETTLE = 4, CENTER = WIN / 2;
// Time runs in NPH phases per 5 ns cycle: the rising edge of CLK opens phase 0, the falling
// edge opens phase NPH/2. Asynchronous inputs (RESET, CAL_EN, TRIM_INIT) change after the
// edge of the phase they are scheduled in, so every point of a cycle is reachable and no
// change coincides with an edge.
static const int NPH = 10;                 // phases per cycle
static const int NEG = NPH / 2;            // phase of the falling edge

// ------------------------------------------------------------------ check bookkeeping
struct Group {
  long checks = 0, fails = 0;
};
static std::map<std::string, Group> g_groups;
static std::vector<std::string> g_order;
static long g_failures = 0;

static Group &group(const std::string &g) {
  if (!g_groups.count(g)) g_order.push_back(g);
  return g_groups[g];
}

static bool check(const std::string &grp, bool ok, const char *fmt, ...) {
  Group &g = group(grp);
  g.checks++;
  if (!ok) {
    g.fails++;
    g_failures++;
    char buf[512];
    va_list ap;
    va_start(ap, fmt);
    vsnprintf(buf, sizeof buf, fmt, ap);
    va_end(ap);
    printf("FAIL [F=%d %s] %s\n", F, grp.c_str(), buf);
  }
  return ok;
}

// ------------------------------------------------------------------ seeded random numbers
struct Rng {  // splitmix64: the same sequence on every compiler
  uint64_t s;
  explicit Rng(uint64_t seed) : s(seed * 0x9E3779B97F4A7C15ull + 1) {}
  uint64_t next() {
    uint64_t z = (s += 0x9E3779B97F4A7C15ull);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return z ^ (z >> 31);
  }
  double uni() { return (next() >> 11) * (1.0 / 9007199254740992.0); }
  int range(int lo, int hi) { return lo + (int)(next() % (uint64_t)(hi - lo + 1)); }
  double gauss() {  // Box-Muller
    double u1 = uni(), u2 = uni();
    if (u1 < 1e-300) u1 = 1e-300;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
  }
};

// ------------------------------------------------------------------ the rules, written out
static int sx(int v) { v &= CMASK; return v > CMAX ? v - (1 << CB) : v; }  // CB-bit signed

static int clamp_init(int bits) {  // TRIM_INIT (CB-bit two's complement) clamped to +/-K
  int v = sx(bits);
  return v > K ? K : (v < -K ? -K : v);
}

struct Enables {
  bool pc, nc;
  uint64_t pf, nf;
};
static Enables decode(int k) {  // m = |k|: m <= F: m fine units; m > F: coarse and m-F-1
  int m = k < 0 ? -k : k;
  bool coarse = m > F;
  int nfine = coarse ? m - F - 1 : m;
  uint64_t fine = nfine >= 64 ? ~0ull : ((1ull << nfine) - 1ull);
  Enables e{false, false, 0, 0};
  if (k > 0) { e.pc = coarse; e.pf = fine; }
  if (k < 0) { e.nc = coarse; e.nf = fine; }
  return e;
}

// ------------------------------------------------------------------ reference model
// A cycle model of kt_cal's rules with the same registers: the synchronisers, the search
// on the rising edge, and the code, CAL_DONE, CAL_HOLD and BLANK on the falling edge.
struct Ref {
  bool rst_s1 = false, rst = false;     // reset, asynchronous assert, released by two edges
  bool cal_s1 = false, cal_sync = false;
  int k_s = 0, code = 0;                 // the code: rising-edge register, falling-edge copy
  bool armed = true, active = false, done_r = false;
  int settle_n = 0;
  bool disc = false;
  int win_n = 0, ones = 0;
  int last_dir = 0;                     // 0 none, +1 up, -1 down
  bool rev1 = false;
  int prev_ones = 0;
  bool hold = false, blank_q = true, done_q = false, cal_seen = false;

  void clear_on_reset() {
    cal_s1 = cal_sync = false;
    armed = true; active = false; done_r = false;
    settle_n = 0; disc = false; win_n = 0; ones = 0;
    last_dir = 0; rev1 = false; prev_ones = 0;
    hold = false; blank_q = true; done_q = false;
  }
  // Asynchronous inputs changed (no clock edge).
  void async(bool RESET, bool CAL_EN) {
    if (RESET) { rst_s1 = rst = true; }
    if (rst) clear_on_reset();
    if (CAL_EN) cal_seen = true;
  }
  void posedge(bool RESET, bool CAL_EN, bool DEC, int trim_init) {
    bool o_rst = rst, o_rst_s1 = rst_s1, o_cal_s1 = cal_s1, o_cal_sync = cal_sync;
    if (!RESET) { rst = o_rst_s1; rst_s1 = false; }
    if (o_rst) { clear_on_reset(); k_s = clamp_init(trim_init); return; }
    cal_s1 = CAL_EN;
    cal_sync = o_cal_s1;
    if (!o_cal_sync) { armed = true; active = false; return; }
    if (armed) {  // start: every piece of search state cleared, from the current code
      armed = false; active = true; done_r = false;
      settle_n = SETTLE; disc = false; win_n = 0; ones = 0;
      last_dir = 0; rev1 = false; prev_ones = 0;
      return;
    }
    if (!active) return;
    if (settle_n > 0) { settle_n--; return; }   // inputs settling after the start
    if (disc) { disc = false; return; }          // belongs to the code before the move
    int n = ones + (DEC ? 1 : 0);
    if (win_n < WIN - 1) { win_n++; ones = n; return; }
    win_n = 0; ones = 0;                         // window of WIN comparisons complete
    int dir = n > CENTER ? +1 : -1;              // toward the majority
    if (n >= LO && n <= HI) { active = false; done_r = true; return; }
    if (k_s + dir > K || k_s + dir < -K) { active = false; done_r = true; return; }
    bool reversal = last_dir != 0 && dir != last_dir;
    if (reversal && rev1) {                      // second reversal: nearer to CENTER wins
      int prev = k_s + dir;
      int dn = std::abs(n - CENTER), dp = std::abs(prev_ones - CENTER);
      bool back = dp < dn || (dp == dn && std::abs(prev) < std::abs(k_s));
      if (back) k_s = prev;
      active = false; done_r = true;
      return;
    }
    k_s += dir;
    disc = true; last_dir = dir; prev_ones = n;
    if (reversal) rev1 = true;
  }
  void negedge(bool CAL_EN) {
    code = k_s;
    if (rst) { hold = false; blank_q = true; done_q = false; }
    else { blank_q = hold || cal_seen; hold = cal_sync; done_q = done_r; }
    cal_seen = CAL_EN;
  }
  bool blank(bool CAL_EN) const { return CAL_EN || hold || cal_seen || blank_q; }
};

// ------------------------------------------------------------------ simulation harness
struct Sample {
  int trim;
  bool done, hold, blank, enp_c, enn_c;
  uint64_t enp_f, enn_f;
  bool dec, dec_clean;
};

struct Sim {
  std::unique_ptr<VerilatedContext> ctx;
  std::unique_ptr<Vkt_cal> d;
  Ref r;
  bool use_ref = true;
  std::string grp, name;
  long pe = 0;  // rising edges so far (P_pe opened the current cycle)
  int ph = 0;
  bool RESET = false, CAL_EN = false, DEC = false;
  int TRIM_INIT = 0;
  // A comparator model stands in for the macro: it evaluates while CLK is high with the code
  // on TRIM, and its decision appears on DEC at the falling edge (the retiming flop). Shorted
  // inputs (CAL_EN OR CAL_HOLD) give a differential input of 0, so DEC = 1 when noise
  // exceeds the trip point of the code; an evaluation during which the short changed gives a
  // random bit. Directed groups script DEC instead.
  bool scripted = true;
  std::function<int(long)> script = [](long) { return 0; };  // DEC for rising edge P_e
  std::vector<double> trip;                                   // trip point per code, mV
  double sigma = 0.6, vin = 0.0;                              // noise rms; real input, mV
  Rng rng{1};
  bool ev_any = false, ev_all = true;  // short seen during the current evaluation
  bool dec_clean = true;               // DEC came from an evaluation on the real inputs
  std::map<std::pair<long, int>, std::vector<std::function<void()>>> ev;
  std::vector<Sample> tr;  // one sample per phase, index pe * NPH + ph
  std::map<std::string, bool> reported;  // per-case mismatch reported once per signal
  long mismatches = 0;
  long unsafe = 0;

  Sim(const std::string &g, const std::string &n, uint64_t seed) : grp(g), name(n), rng(seed) {
    ctx.reset(new VerilatedContext);
    d.reset(new Vkt_cal{ctx.get()});
    trip.assign(2 * K + 1, 0.0);
    d->CLK = 1; d->RESET = 0; d->CAL_EN = 0; d->DEC = 0; d->TRIM_INIT = 0;
    d->eval();
    RESET = true;  // a real rising edge of RESET, after the first evaluation
    d->RESET = 1;
    d->eval();
    r.async(true, false);
    tr.resize(1);
    record();
  }
  bool shorted() const { return CAL_EN || d->CAL_HOLD; }
  void apply() {  // push asynchronous inputs
    d->RESET = RESET; d->CAL_EN = CAL_EN; d->TRIM_INIT = TRIM_INIT & CMASK;
    d->eval();
    r.async(RESET, CAL_EN);
  }
  void at(long e, int p, std::function<void()> f) { ev[{e, p}].push_back(f); }
  void set_cal(long e, int p, bool v) { at(e, p, [this, v] { CAL_EN = v; apply(); }); }
  void set_reset(long e, int p, bool v) { at(e, p, [this, v] { RESET = v; apply(); }); }
  void set_init(long e, int p, int v) { at(e, p, [this, v] { TRIM_INIT = v; apply(); }); }

  int decide(int code) {
    if (ev_any && !ev_all) return (int)(rng.next() & 1);  // short changed mid-evaluation
    double v = ev_all ? 0.0 : vin;
    double t = trip[code + K];
    return (v - t + sigma * rng.gauss()) > 0 ? 1 : 0;
  }
  void step() {
    ph = (ph + 1) % NPH;
    if (ph == 0) pe++;
    if (ph == 0) {  // rising edge: DEC sampled; a new evaluation begins
      if (use_ref) r.posedge(RESET, CAL_EN, DEC, TRIM_INIT & CMASK);
      d->CLK = 1;
      d->eval();
      ev_any = ev_all = shorted();
    } else if (ph == NEG) {  // falling edge: code moves; the decision is retimed onto DEC
      if (use_ref) r.negedge(CAL_EN);
      int code = sx(d->TRIM);
      d->CLK = 0;
      d->eval();
      int dv = scripted ? script(pe + 1) : decide(code);
      dec_clean = !ev_any;
      DEC = dv;
      d->DEC = DEC;
      d->eval();
    }
    auto it = ev.find({pe, ph});
    if (it != ev.end()) for (auto &f : it->second) f();
    if (ph < NEG) { bool s = shorted(); ev_any |= s; ev_all &= s; }
    tr.resize(pe * NPH + ph + 1);
    record();
  }
  void record() {
    Sample s;
    s.trim = sx(d->TRIM);
    s.done = d->CAL_DONE; s.hold = d->CAL_HOLD; s.blank = d->BLANK;
    s.enp_c = d->ENP_C; s.enn_c = d->ENN_C; s.enp_f = d->ENP_F; s.enn_f = d->ENN_F;
    s.dec = DEC; s.dec_clean = dec_clean;
    tr[pe * NPH + ph] = s;
    // Fail-safe: a decision not made on the real inputs is never visible on TRIP.
    if (!dec_clean && !s.blank) {
      unsafe++;
      report("failsafe", "DEC from a shorted evaluation with BLANK = 0 at P%ld+%d", pe, ph);
    }
    // The enables always decode TRIM.
    Enables e = decode(s.trim);
    if (e.pc != s.enp_c || e.nc != s.enn_c || e.pf != s.enp_f || e.nf != s.enn_f)
      report("decode", "enables do not decode TRIM=%d at P%ld+%d", s.trim, pe, ph);
    if (use_ref && pe >= 1) {
      if (r.code != s.trim) report("ref.TRIM", "TRIM %d, reference %d at P%ld+%d", s.trim, r.code, pe, ph);
      if (r.done_q != s.done) report("ref.CAL_DONE", "CAL_DONE %d, reference %d at P%ld+%d", s.done, r.done_q, pe, ph);
      if (r.hold != s.hold) report("ref.CAL_HOLD", "CAL_HOLD %d, reference %d at P%ld+%d", s.hold, r.hold, pe, ph);
      if (r.blank(CAL_EN) != s.blank) report("ref.BLANK", "BLANK %d, reference %d at P%ld+%d", s.blank, r.blank(CAL_EN), pe, ph);
    }
  }
  void report(const char *what, const char *fmt, ...) {
    mismatches++;
    if (reported[what]) return;
    reported[what] = true;
    char buf[400];
    va_list ap;
    va_start(ap, fmt);
    vsnprintf(buf, sizeof buf, fmt, ap);
    va_end(ap);
    check(grp, false, "%s: %s: %s", name.c_str(), what, buf);
  }
  void run_to(long e, int p = 0) {
    while (pe < e || (pe == e && ph < p)) step();
  }
  const Sample &at_s(long e, int p) { run_to(e, p); return tr[e * NPH + p]; }
  // The per-phase checks of this case count as one check each (passed when never reported).
  void finish() {
    for (const char *w : {"failsafe", "decode"}) if (!reported[w]) group(grp).checks++;
    if (use_ref)
      for (const char *w : {"ref.TRIM", "ref.CAL_DONE", "ref.CAL_HOLD", "ref.BLANK"})
        if (!reported[w]) group(grp).checks++;
  }
};

// Expected edges (from the synchronisers: two flops, then the search's own register):
//   CAL_EN rising in cycle c (after P_c):    search start at P_{c+3}; CAL_HOLD rises at N_{c+2}
//   CAL_EN falling in cycle c:               the search acts for the last time at P_{c+2}
//                                            and stops at P_{c+3}; CAL_HOLD falls at N_{c+2};
//                                            BLANK falls at N_{c+3}
//   RESET falling in cycle c:                reset released at P_{c+2}; with CAL_EN high,
//                                            start at P_{c+5}
//   start at P_S: samples at P_{S+1}..P_{S+SETTLE} are discarded, the first window is
//   P_{S+SETTLE+1}..P_{S+SETTLE+WIN}, judged at P_W, W = S + SETTLE + WIN; code and
//   CAL_DONE change at N_W. After a move at P_W, P_{W+1} is discarded and the next window
//   ends at P_{W+1+WIN}.
static const int LAT_START = 3, LAT_STOP = 2, LAT_RESET_START = 5;

// A case with reset released in cycle 3 and CAL_EN rising in cycle `c_en` at phase `p_en`.
static std::unique_ptr<Sim> start_case(const std::string &g, const std::string &n, int k0, long c_en = 8,
                                       int p_en = 2, uint64_t seed = 1) {
  std::unique_ptr<Sim> s(new Sim(g, n, seed));
  s->TRIM_INIT = k0 & CMASK;
  s->apply();
  s->set_reset(3, 3, false);
  s->set_cal(c_en, p_en, true);
  return s;
}

// DEC script for one window: `n` ones among WIN, spread out, with `first` leading.
static int window_bit(int n, int i) {  // i in 0..WIN-1
  return ((i + 1) * n) / WIN - (i * n) / WIN;
}

// ------------------------------------------------------------------ directed groups
// Expected values written from the rules (architecture.md "Calibration search", design
// review R5, R6), with scripted DEC.
static void g_decode_and_clamp() {
  // Every code through TRIM_INIT, the enables at every m, and the clamp of TRIM_INIT.
  for (int v = CMIN; v <= CMAX; v++) {
    Sim s("decode_clamp", "TRIM_INIT=" + std::to_string(v), 1);
    s.use_ref = true;
    s.TRIM_INIT = v & CMASK;
    s.apply();
    const Sample &a = s.at_s(2, 2);
    int want = v > K ? K : (v < -K ? -K : v);
    check("decode_clamp", a.trim == want, "TRIM_INIT %d gives TRIM %d, expected %d", v, a.trim, want);
    Enables e = decode(want);
    int m = std::abs(want);
    bool coarse = m > F;
    int nfine = coarse ? m - F - 1 : m;
    uint64_t fine = a.trim > 0 ? a.enp_f : a.enn_f;
    int count = __builtin_popcountll(fine);
    check("decode_clamp", count == nfine && fine == e.pf + e.nf, "k=%d: %d fine units on, expected %d in index order", want, count, nfine);
    check("decode_clamp", (want > 0 ? a.enp_c : a.enn_c) == coarse && !(want > 0 ? a.enn_c : a.enp_c),
          "k=%d: coarse enables P %d N %d", want, a.enp_c, a.enn_c);
    check("decode_clamp", want > 0 ? (a.enn_f == 0 && !a.enn_c) : (want < 0 ? (a.enp_f == 0 && !a.enp_c) : (a.enp_f == 0 && a.enn_f == 0 && !a.enp_c && !a.enn_c)),
          "k=%d: the other side is not all zero", want);
    s.finish();
  }
  // The named clamp cases of R6: the most negative input, -K-1, K+1 and the most positive
  // input, each once (at F = 63, -K-1 is the most negative and K+1 does not fit CB bits).
  std::vector<int> named = {CMIN};
  if (-K - 1 != CMIN) named.push_back(-K - 1);
  if (K + 1 <= CMAX) named.push_back(K + 1);
  named.push_back(CMAX);
  for (int v : named) {
    Sim s("clamp_named", "TRIM_INIT=" + std::to_string(v), 1);
    s.TRIM_INIT = v & CMASK;
    s.apply();
    int want = v > K ? K : (v < -K ? -K : v);
    // taken at the rising edge P1 while RESET is high, on TRIM from the falling edge N1
    check("clamp_named", s.at_s(1, NEG - 1).trim == 0, "TRIM moved before the first falling edge after a rising edge");
    const Sample &a = s.at_s(1, NEG);
    check("clamp_named", a.trim == want, "TRIM_INIT %d gives TRIM %d at N1, expected %d", v, a.trim, want);
    // a new TRIM_INIT while RESET is high, set after P2: taken at P3, on TRIM from N3
    int v2 = (v < 0) ? 5 : -5;
    s.set_init(2, 1, v2 & CMASK);
    check("clamp_named", s.at_s(3, NEG - 1).trim == want, "TRIM moved before N3 after TRIM_INIT changed");
    check("clamp_named", s.at_s(3, NEG).trim == v2, "TRIM %d at N3, expected %d", s.at_s(3, NEG).trim, v2);
    s.set_init(4, 1, v & CMASK);
    check("clamp_named", s.at_s(5, NEG).trim == want, "TRIM_INIT %d back: TRIM %d, expected %d", v, s.at_s(5, NEG).trim, want);
    s.finish();
  }
}

// One window with n ones after a start: accept in 9..13, otherwise one code toward the
// majority, at exactly N_W; nothing changes before.
static void g_window_bounds() {
  for (int k0 : {0, 7, -7}) {
    for (int n = 0; n <= WIN; n++) {
      auto s = start_case("window_bounds", "k0=" + std::to_string(k0) + " n=" + std::to_string(n), k0);
      long S = 8 + LAT_START, W = S + SETTLE + WIN;
      // settle samples are ones for n < 11 and zeros otherwise, so counting any of them
      // moves the count toward the other bound
      s->script = [=](long e) {
        if (e > S && e <= S + SETTLE) return n <= CENTER ? 1 : 0;
        if (e > S + SETTLE && e <= W) return window_bit(n, (int)(e - S - SETTLE - 1));
        return n <= CENTER ? 1 : 0;  // after the window: the opposite majority
      };
      bool acc = n >= LO && n <= HI;
      int want = acc ? k0 : (n > CENTER ? k0 + 1 : k0 - 1);
      bool steady = true;
      for (long e = S; e <= W; e++)
        for (int p = 0; p < NPH; p++) {
          if (e == W && p >= NEG) break;
          const Sample &a = s->at_s(e, p);
          if (a.trim != k0 || a.done) steady = false;
        }
      check("window_bounds", steady, "k0=%d n=%d: TRIM or CAL_DONE changed before the window's end at N_W", k0, n);
      const Sample &a = s->at_s(W, NEG);
      check("window_bounds", a.trim == want && a.done == acc, "k0=%d n=%d: at N_W TRIM %d CAL_DONE %d, expected %d %d", k0, n,
            a.trim, a.done, want, acc);
      // accepted: the code and CAL_DONE hold for 100 cycles more, whatever DEC does
      if (acc) {
        bool held = true;
        for (long e = W + 1; e < W + 100; e++) { const Sample &b = s->at_s(e, 7); if (b.trim != k0 || !b.done) held = false; }
        check("window_bounds", held, "k0=%d n=%d: accepted code or CAL_DONE did not hold", k0, n);
      } else {
        // the next window, after the discarded sample, is judged at W + 1 + WIN
        const Sample &b = s->at_s(W + 1 + WIN, NEG - 1);
        check("window_bounds", b.trim == want, "k0=%d n=%d: code moved again before the next window ended", k0, n);
      }
      s->finish();
    }
  }
}

// The comparison after a move is discarded: a window after a move whose first (discarded)
// sample is a one and whose 22 counted samples have 13 ones ending with a zero is accepted
// at W2 = W + 1 + WIN; counting the discarded sample would give 14 and a move at W2 - 1.
static void g_discard_after_move() {
  for (int k0 : {0, 20, -3}) for (int variant = 0; variant < 2; variant++) {
    auto s = start_case("discard_after_move", "k0=" + std::to_string(k0) + " v=" + std::to_string(variant), k0);
    long S = 8 + LAT_START, W = S + SETTLE + WIN, W2 = W + 1 + WIN;
    // variant 0: move up then 13 ones (accept); variant 1: move down then 9 ones with the
    // discarded sample a zero and the last counted sample a one (counting the discard and
    // dropping the last gives 8: a move)
    s->script = [=](long e) {
      if (e <= S + SETTLE) return 0;
      if (e <= W) return variant == 0 ? (e - S - SETTLE <= 14 ? 1 : 0) : (e - S - SETTLE <= 8 ? 1 : 0);
      if (e == W + 1) return variant == 0 ? 1 : 0;
      if (e <= W2) {
        int i = (int)(e - W - 2);
        if (variant == 0) return i < 13 ? 1 : 0;
        return (i < 8 || i == WIN - 1) ? 1 : 0;
      }
      return 0;
    };
    int k1 = variant == 0 ? k0 + 1 : k0 - 1;
    check("discard_after_move", s->at_s(W, NEG).trim == k1, "k0=%d: first window did not move one code", k0);
    const Sample &b = s->at_s(W2 - 1, NPH - 1);
    check("discard_after_move", b.trim == k1 && !b.done, "k0=%d v=%d: changed before N_{W+1+WIN}", k0, variant);
    const Sample &a = s->at_s(W2, NEG);
    check("discard_after_move", a.trim == k1 && a.done, "k0=%d v=%d: at N_{W+1+WIN} TRIM %d CAL_DONE %d, expected %d 1", k0, variant,
          a.trim, a.done, k1);
    s->finish();
  }
}

// Scripted sequence of window counts from code k0; returns the case for further checks.
// Windows follow one another with one discarded sample between them after a move.
static std::unique_ptr<Sim> run_plan(const std::string &g, const std::string &n, int k0, const std::vector<int> &counts,
                                     std::vector<long> &ends, long c_en = 8) {
  auto s = start_case(g, n, k0, c_en);
  long S = c_en + LAT_START;
  ends.clear();
  long e = S + SETTLE + WIN;
  for (size_t i = 0; i < counts.size(); i++) { ends.push_back(e); e += 1 + WIN; }
  std::vector<long> ends_c = ends;
  std::vector<int> cnt = counts;
  s->script = [=](long x) {
    for (size_t i = 0; i < ends_c.size(); i++) {
      long first = ends_c[i] - WIN + 1;
      if (x >= first && x <= ends_c[i]) return window_bit(cnt[i], (int)(x - first));
    }
    return 0;
  };
  return s;
}

static void g_reversals() {
  struct C { const char *name; int k0; std::vector<int> counts; int want; long windows; };
  // counts: window counts in order; want: accepted code after the last window
  std::vector<C> cases = {
      // up, down (first reversal: a move, no acceptance), up again: second reversal
      {"tie keeps smaller |k| (stay)", 5, {14, 7, 15}, 5, 3},           // |7-11| = |15-11|: 5 < 6
      {"tie keeps smaller |k| (back)", -5, {14, 7, 15}, -4, 3},        // -5 -> -4 -> -5, tie: |-4| < |-5|
      {"nearer is the current code", 5, {14, 7, 14}, 5, 3},            // 3 < 4: stay at 5
      {"nearer is the previous code", 5, {14, 7, 16}, 6, 3},           // 4 < 5: back to 6
      {"tie around zero", 0, {8, 14, 8}, 0, 3},                         // 0 -> -1 -> 0, tie: 0
      {"tie around zero, other side", 0, {14, 8, 14}, 0, 3},           // 0 -> 1 -> 0, tie: 0
      {"reversal after a run", 3, {20, 20, 20, 2, 22}, 6, 5},          // 3,4,5,6 -> 5; second at 5: 6 had dev 9 < 11
      {"one reversal only moves", 3, {15, 15, 3, 3, 11}, 3, 5},        // 3,4,5 -> 4 (first) -> 3 (same way), accept 3
  };
  for (auto &c : cases) {
    std::vector<long> ends;
    std::vector<int> counts = c.counts;
    auto s = run_plan("reversals", c.name, c.k0, counts, ends);
    int k = c.k0;
    bool ok = true;
    std::string why;
    // follow the expected path window by window
    int last = 0, revs = 0, prev = -1;
    bool accepted = false;
    long acc_at = -1;
    int acc_code = 0;
    for (size_t i = 0; i < counts.size() && !accepted; i++) {
      int n = counts[i];
      int dir = n > CENTER ? 1 : -1;
      if (n >= LO && n <= HI) { accepted = true; acc_at = ends[i]; acc_code = k; break; }
      bool rev = last != 0 && dir != last;
      if (rev && revs == 1) {
        int pk = k + dir;
        int dn = std::abs(n - CENTER), dp = std::abs(prev - CENTER);
        acc_code = (dp < dn || (dp == dn && std::abs(pk) < std::abs(k))) ? pk : k;
        accepted = true; acc_at = ends[i];
        break;
      }
      if (rev) revs++;
      k += dir; last = dir; prev = n;
    }
    // the rules followed above agree with the hand-written table
    if (!accepted || c.want != acc_code || acc_at != ends[c.windows - 1]) ok = false, why = "table and rules disagree";
    acc_at = ends[c.windows - 1];
    const Sample &a = s->at_s(acc_at, NEG);
    const Sample &b = s->at_s(acc_at, NEG - 1);
    ok = ok && a.trim == c.want && a.done && !b.done;
    check("reversals", ok, "%s: at N_%ld TRIM %d CAL_DONE %d, expected %d 1 (%s)", c.name, acc_at, a.trim, a.done, c.want,
          why.c_str());
    // the first reversal only moves: CAL_DONE is 0 until the accepting edge
    bool early = false;
    for (long e = 8; e < acc_at; e++) if (s->at_s(e, 7).done) early = true;
    check("reversals", !early, "%s: CAL_DONE rose before the second reversal", c.name);
    s->finish();
  }
}

static void g_range_ends() {
  struct C { int k0; std::vector<int> counts; int want; };
  std::vector<C> cases = {
      {K, {22}, K},           // at +K, majority outward: accept +K
      {K, {14}, K},
      {-K, {0}, -K},          // at -K, majority outward: accept -K
      {-K, {8}, -K},
      {K - 1, {22, 22}, K},   // climbs to +K, then accepts it
      {-K + 1, {0, 0}, -K},
      {K, {0, 11}, K - 1},    // at +K, majority inward: a move, not an acceptance
      {-K, {22, 11}, -K + 1},
  };
  for (auto &c : cases) {
    std::vector<long> ends;
    auto s = run_plan("range_ends", "k0=" + std::to_string(c.k0), c.k0, c.counts, ends);
    long last = ends.back();
    const Sample &a = s->at_s(last, NEG);
    check("range_ends", a.trim == c.want && a.done, "k0=%d: at N_%ld TRIM %d CAL_DONE %d, expected %d 1", c.k0, last, a.trim,
          a.done, c.want);
    bool early = false;
    for (long e = 8; e < last; e++) if (s->at_s(e, 7).done) early = true;
    check("range_ends", !early, "k0=%d: CAL_DONE rose before the last window", c.k0);
    // it holds at the end
    bool held = true;
    for (long e = last + 1; e < last + 60; e++) if (s->at_s(e, 3).trim != c.want) held = false;
    check("range_ends", held, "k0=%d: the end code did not hold", c.k0);
    s->finish();
  }
}

// Every move of the code, both ways across the whole range: from -K, windows of 22 ones
// climb one code per window to +K (accepted there); a restart with windows of no ones walks
// back to -K. The enables are checked against TRIM at every phase (the decode check), so
// each of the 2 x 2K one-code steps of the enables, coarse boundaries included, is checked.
static void g_decode_walk() {
  auto s = start_case("decode_walk", "walk -K to +K and back", -K);
  long S = 8 + LAT_START;
  long W_last = S + SETTLE + WIN + (long)(2 * K) * (1 + WIN);  // accepted at +K
  long off = W_last + 5, on = off + 6;
  long S2 = on + LAT_START;
  long W2_last = S2 + SETTLE + WIN + (long)(2 * K) * (1 + WIN);
  s->set_cal(off, 3, false);
  s->set_cal(on, 3, true);
  s->script = [=](long e) { return e <= off ? 1 : 0; };
  check("decode_walk", s->at_s(W_last, NEG).trim == K && s->at_s(W_last, NEG).done, "the climb did not end accepted at +K");
  check("decode_walk", s->at_s(W2_last, NEG).trim == -K && s->at_s(W2_last, NEG).done, "the descent did not end accepted at -K");
  s->finish();
}

// CAL_EN synchroniser: a rise at every phase of a cycle starts the search at P_{c+3};
// CAL_HOLD rises at N_{c+2}; BLANK at once. A pulse that no rising edge sees starts nothing.
static void g_synchroniser() {
  for (int p = 0; p < NPH; p++) {
    auto s = start_case("cal_en_sync", "rise at phase " + std::to_string(p), 0, 8, p);
    long S = 8 + LAT_START, W = S + SETTLE + WIN;
    s->script = [=](long e) { return (e > S + SETTLE && e <= W) ? window_bit(11, (int)(e - S - SETTLE - 1)) : 1; };
    check("cal_en_sync", s->at_s(8, p).blank, "phase %d: BLANK not high with CAL_EN", p);
    check("cal_en_sync", !s->at_s(10, NEG - 1).hold && s->at_s(10, NEG).hold, "phase %d: CAL_HOLD did not rise at N_{c+2}", p);
    // the window of 22 after the start at P_{c+3}: accepted at exactly N_W (a start one
    // edge early or late shifts the window onto ones: a move instead)
    check("cal_en_sync", !s->at_s(W, NEG - 1).done && s->at_s(W, NEG).done && s->at_s(W, NEG).trim == 0,
          "phase %d: not accepted at N_W of a start at P_{c+3}", p);
    s->finish();
  }
  // short pulses: high between two rising edges (no start), and a low glitch between two
  // rising edges after an acceptance (neither a stop nor a restart)
  for (int p0 = 1; p0 < NPH - 1; p0++) {
    auto s = start_case("cal_en_sync", "pulse from phase " + std::to_string(p0), 3, 8, p0);
    s->set_cal(8, NPH - 1, false);
    s->script = [](long) { return 1; };
    bool moved = false, hold = false;
    for (long e = 9; e < 80; e++) for (int p = 0; p < NPH; p++) {
      const Sample &a = s->at_s(e, p);
      if (a.trim != 3 || a.done) moved = true;
      if (a.hold) hold = true;
    }
    check("cal_en_sync", !moved && !hold, "pulse from phase %d: a pulse no rising edge saw moved the search", p0);
    s->finish();
  }
  {
    auto s = start_case("cal_en_sync", "low glitch after acceptance", 2, 8, 2);
    long S = 8 + LAT_START, W = S + SETTLE + WIN;
    s->script = [=](long e) { return (e > S + SETTLE && e <= W) ? window_bit(10, (int)(e - S - SETTLE - 1)) : 0; };
    s->set_cal(W + 5, 2, false);
    s->set_cal(W + 5, 8, true);
    bool ok = true;
    for (long e = W + 1; e < W + 80; e++) { const Sample &a = s->at_s(e, 3); if (!a.done || a.trim != 2) ok = false; }
    check("cal_en_sync", ok, "a low glitch no rising edge saw restarted or stopped the search");
    s->finish();
  }
}

// Armed start: CAL_EN already high when RESET is released starts a search at P_{c+5};
// after an acceptance with CAL_EN still high nothing restarts.
static void g_armed_start() {
  for (int p = 0; p < NPH; p++) {
    std::unique_ptr<Sim> s(new Sim("armed_start", "release at phase " + std::to_string(p), 1));
    s->TRIM_INIT = 9; s->CAL_EN = true; s->apply();
    s->set_reset(6, p, false);
    long S = 6 + LAT_RESET_START, W = S + SETTLE + WIN;
    s->script = [=](long e) { return (e > S + SETTLE && e <= W) ? window_bit(12, (int)(e - S - SETTLE - 1)) : 1; };
    const Sample &a = s->at_s(W, NEG);
    check("armed_start", a.done && a.trim == 9 && !s->at_s(W, NEG - 1).done, "release at phase %d: no acceptance at N_W of a start at P_{c+5}", p);
    bool stay = true;
    for (long e = W + 1; e < W + 200; e++) { const Sample &b = s->at_s(e, 2); if (!b.done || b.trim != 9) stay = false; }
    check("armed_start", stay, "release at phase %d: a second search ran with CAL_EN held high", p);
    s->finish();
  }
}

// Restart clears every piece of state and starts from the current code.
static void g_restart() {
  // (a) window counters: 15 ones counted, then a drop, then a restart with a window of
  // 13 ones: accepted (15 left in the counter would have overflowed the window).
  {
    auto s = start_case("restart", "window counters", 0);
    long S = 8 + LAT_START;
    long drop = S + SETTLE + 15;  // after 15 counted ones
    s->set_cal(drop, 3, false);
    long S2 = drop + 6 + LAT_START;
    s->set_cal(drop + 6, 3, true);
    long W2 = S2 + SETTLE + WIN;
    s->script = [=](long e) {
      if (e <= drop + LAT_STOP) return 1;
      if (e > S2 + SETTLE && e <= W2) return (e - S2 - SETTLE) <= 13 ? 1 : 0;
      return 1;
    };
    check("restart", !s->at_s(W2, NEG - 1).done, "window counters: CAL_DONE early");
    check("restart", s->at_s(W2, NEG).done && s->at_s(W2, NEG).trim == 0, "window counters: restart did not count a fresh window");
    s->finish();
  }
  // (b) reversal count and last direction: before the drop the search went up and down
  // (one reversal, last direction down). After the restart: up (no reversal if cleared),
  // down (first reversal), up (second: acceptance). Stale state would accept one window early.
  {
    std::vector<long> ends;
    auto s = run_plan("restart", "reversals and direction", 4, {14, 7}, ends);
    long drop = ends[1] + 3;
    s->set_cal(drop, 4, false);
    s->set_cal(drop + 5, 4, true);
    long S2 = drop + 5 + LAT_START;
    std::vector<long> e2;
    long e = S2 + SETTLE + WIN;
    std::vector<int> c2 = {14, 7, 15};
    for (size_t i = 0; i < c2.size(); i++) { e2.push_back(e); e += 1 + WIN; }
    std::vector<long> ends1 = ends;
    s->script = [=](long x) {
      for (size_t i = 0; i < 2; i++) {
        long first = ends1[i] - WIN + 1;
        if (x >= first && x <= ends1[i]) return window_bit(i == 0 ? 14 : 7, (int)(x - first));
      }
      for (size_t i = 0; i < e2.size(); i++) {
        long first = e2[i] - WIN + 1;
        if (x >= first && x <= e2[i]) return window_bit(c2[i], (int)(x - first));
      }
      return 0;
    };
    // from code 4: up to 5, down to 4 (drop). Restart from 4: 14 -> 5, 7 -> 4, 15: second
    // reversal, tie |7-11| = |15-11|: the smaller |k| is 4.
    check("restart", s->at_s(ends[1], NEG).trim == 4, "reversals: did not reach code 4 before the drop");
    check("restart", !s->at_s(e2[1], NEG).done && s->at_s(e2[1], NEG).trim == 4, "reversals: stale reversal count or direction accepted early");
    check("restart", s->at_s(e2[2], NEG).done && s->at_s(e2[2], NEG).trim == 4, "reversals: no acceptance at the second reversal after restart");
    s->finish();
  }
  // (c) CAL_DONE cleared at the start edge, and the search starts from the current code
  {
    auto s = start_case("restart", "CAL_DONE and current code", 0);
    long S = 8 + LAT_START, W = S + SETTLE + WIN;
    // first search: 22 -> code 1, then 11 -> accept at 1
    long W2 = W + 1 + WIN;
    long off = W2 + 10;
    s->set_cal(off, 2, false);
    long on = off + 6;
    s->set_cal(on, 2, true);
    long S3 = on + LAT_START, W3 = S3 + SETTLE + WIN;
    s->script = [=](long e) {
      if (e > S + SETTLE && e <= W) return 1;
      if (e > W + 1 && e <= W2) return window_bit(11, (int)(e - W - 2));
      if (e > S3 + SETTLE && e <= W3) return 0;
      return 1;
    };
    check("restart", s->at_s(W2, NEG).done && s->at_s(W2, NEG).trim == 1, "first search did not end at code 1");
    check("restart", s->at_s(S3, NEG - 1).done && !s->at_s(S3, NEG).done, "CAL_DONE not cleared at N_S of the restart");
    check("restart", s->at_s(W3, NEG).trim == 0 && !s->at_s(W3, NEG).done, "restart did not start from the current code 1 (expected a move to 0)");
    s->finish();
  }
}

// Leaving CAL mode and R5: CAL_EN dropped at every phase of every cycle from before the
// start to after the first window's end. Expected: the search acts for the last time at
// P_{c+2}: an acceptance (or move) due at P_W happens only when W <= c + 2; afterwards the
// code and CAL_DONE hold. CAL_HOLD falls at N_{c+2}, BLANK at N_{c+3}. No sample taken
// after the short opened is ever counted (the fail-safe and reference checks run too).
static void g_cal_en_drop() {
  for (int mode = 0; mode < 2; mode++) {  // 0: an accepting window (11), 1: a moving one (3)
    long S = 8 + LAT_START, W = S + SETTLE + WIN;
    for (long c = 8; c <= W + 1; c++)
      for (int p = 0; p < NPH; p++) {
        if (c == 8 && p <= 2) continue;  // CAL_EN rises at P_8 + 2
        auto s = start_case("cal_en_drop", "", 0, 8, 2, 100 + c * NPH + p);
        s->name = std::string(mode ? "move" : "accept") + " drop at P" + std::to_string(c) + "+" + std::to_string(p);
        s->set_cal(c, p, false);
        int n = mode ? 3 : 11;
        s->script = [=](long e) { return (e > S + SETTLE && e <= W) ? window_bit(n, (int)(e - S - SETTLE - 1)) : 1; };
        bool act = W <= c + LAT_STOP;  // the window's end is seen
        int want_code = act && mode ? -1 : 0;
        bool want_done = act && !mode;
        bool hold_ok = true, blank_ok = true, end_ok = true;
        for (long e = c; e < W + 60; e++)
          for (int q = 0; q < NPH; q++) {
            if (e == c && q <= p) continue;
            const Sample &a = s->at_s(e, q);
            bool before_hold = e < c + 2 || (e == c + 2 && q < NEG);
            bool started = c >= 8 + 1;  // the synchroniser saw CAL_EN high
            if (started && before_hold && (e >= 11 || (e == 10 && q >= NEG)) && !a.hold) hold_ok = false;
            if ((!before_hold || !started) && a.hold) hold_ok = false;
            // BLANK falls at N_{c+3} after a synchronised CAL_EN; after a pulse that no rising
            // edge saw, at the second falling edge after CAL_EN fell
            long nb = started ? c + 3 : (p < NEG ? c + 1 : c + 2);
            bool before_blank = e < nb || (e == nb && q < NEG);
            if (before_blank != a.blank) blank_ok = false;
            if (e > c + 3) {
              if (a.trim != want_code || a.done != want_done) end_ok = false;
            }
          }
        check("cal_en_drop", hold_ok, "%s: CAL_HOLD not high until N_{c+2} and low after", s->name.c_str());
        check("cal_en_drop", blank_ok, "%s: BLANK not high until N_{c+3} and low after", s->name.c_str());
        check("cal_en_drop", end_ok, "%s: after the stop TRIM/CAL_DONE are not %d/%d", s->name.c_str(), want_code, want_done);
        s->finish();
      }
  }
}

// Leaving CAL mode after an acceptance: CAL_DONE stays 1, the code holds, CAL_HOLD and
// BLANK fall at N_{c+2} and N_{c+3} for a drop at every phase.
static void g_exit_after_accept() {
  for (int p = 0; p < NPH; p++) {
    auto s = start_case("exit_timing", "drop after acceptance, phase " + std::to_string(p), -6);
    long S = 8 + LAT_START, W = S + SETTLE + WIN;
    s->script = [=](long e) { return (e > S + SETTLE && e <= W) ? window_bit(9, (int)(e - S - SETTLE - 1)) : 1; };
    long c = W + 7;
    s->set_cal(c, p, false);
    check("exit_timing", s->at_s(c + 2, NEG - 1).hold && !s->at_s(c + 2, NEG).hold, "phase %d: CAL_HOLD did not fall at N_{c+2}", p);
    check("exit_timing", s->at_s(c + 3, NEG - 1).blank && !s->at_s(c + 3, NEG).blank, "phase %d: BLANK did not fall at N_{c+3}", p);
    bool ok = true;
    for (long e = c; e < c + 100; e++) { const Sample &a = s->at_s(e, 4); if (!a.done || a.trim != -6) ok = false; }
    check("exit_timing", ok, "phase %d: CAL_DONE or the code changed after leaving CAL mode", p);
    s->finish();
  }
}

// RESET: asynchronous assert clears the state at once (CAL_DONE, CAL_HOLD low, BLANK high),
// the code takes TRIM_INIT at the next falling edge; release is synchronous.
static void g_reset() {
  for (int p = 0; p < NPH; p++) {
    auto s = start_case("reset", "assert at phase " + std::to_string(p), 4);
    long S = 8 + LAT_START, W = S + SETTLE + WIN;
    s->script = [=](long e) { return (e > S + SETTLE && e <= W) ? window_bit(11, (int)(e - S - SETTLE - 1)) : 1; };
    long c = W + 4;
    s->set_init(c - 1, 1, (-17) & CMASK);
    s->set_reset(c, p, true);
    const Sample &before = s->at_s(c, p == 0 ? 0 : p - 1);
    (void)before;
    const Sample &a = s->at_s(c, p);  // sampled after the assert, before any edge
    bool edge_first = false;
    check("reset", !a.done && !a.hold && a.blank, "assert at phase %d: state not cleared at once (CAL_DONE %d CAL_HOLD %d BLANK %d)", p,
          a.done, a.hold, a.blank);
    long n_edge = c + 1;  // TRIM_INIT taken at the next rising edge, P_{c+1}, on TRIM at N_{c+1}
    (void)edge_first;
    check("reset", s->at_s(n_edge, NEG).trim == -17, "assert at phase %d: TRIM_INIT not on TRIM at N_{c+1}", p);
    // release with CAL_EN high: a new search starts at P_{r+5}, from TRIM_INIT
    long r = c + 4;
    s->set_reset(r, 7, false);
    long S2 = r + LAT_RESET_START, W2 = S2 + SETTLE + WIN;
    s->script = [=](long e) {
      if (e <= W) return (e > S + SETTLE) ? window_bit(11, (int)(e - S - SETTLE - 1)) : 1;
      if (e > S2 + SETTLE && e <= W2) return 1;
      return window_bit(11, (int)(e % WIN));
    };
    check("reset", s->at_s(W2, NEG - 1).trim == -17 && s->at_s(W2, NEG).trim == -16, "assert at phase %d: no search from TRIM_INIT after release", p);
    s->finish();
  }
  // release with CAL_EN low: no search, BLANK falls at the first falling edge after the
  // synchronous release (P_{r+2})
  for (int p = 0; p < NPH; p++) {
    std::unique_ptr<Sim> s(new Sim("reset", "release with CAL_EN low at phase " + std::to_string(p), 1));
    s->TRIM_INIT = 30; s->apply();
    s->set_reset(5, p, false);
    s->script = [](long) { return 1; };
    check("reset", s->at_s(7, NEG - 1).blank && !s->at_s(7, NEG).blank, "release at phase %d: BLANK not released at N_{c+2}", p);
    bool ok = true;
    for (long e = 8; e < 100; e++) { const Sample &a = s->at_s(e, 1); if (a.trim != 30 || a.done || a.hold) ok = false; }
    check("reset", ok, "release at phase %d: the logic moved without CAL_EN", p);
    s->finish();
  }
}

// ------------------------------------------------------------------ random groups
// Whole calibrations against the reference model with a comparator of random offset, a
// trim law with a fold at the coarse boundary, seeded noise, random CAL_EN timing, drops,
// restarts and resets. Every output is compared at every phase.
static void g_random(int ncases) {
  long done_count = 0, ends = 0;
  for (int i = 0; i < ncases; i++) {
    Rng rr(1000 + i);
    std::unique_ptr<Sim> s(new Sim("random_ref", "seed " + std::to_string(1000 + i), 5000 + i));
    s->scripted = false;
    double step = 0.6;                                   // mV per fine unit
    double off0 = (rr.uni() * 2 - 1) * step * (K + 6);    // sometimes beyond the range
    int fold = rr.range(0, 6);                           // fold back at the coarse boundary
    for (int k = -K; k <= K; k++) {
      int m = std::abs(k);
      double t = m <= F ? m * step : (F + 1 - fold + (m - F - 1)) * step;
      s->trip[k + K] = off0 + (k < 0 ? -t : t);
    }
    s->sigma = std::vector<double>{0.05, 0.3, 0.6, 1.2, 3.0}[rr.range(0, 4)];
    s->vin = (rr.uni() * 2 - 1) * 40;
    int k0 = rr.range(CMIN, CMAX);
    s->TRIM_INIT = k0 & CMASK; s->apply();
    long rel = rr.range(2, 6);
    s->set_reset(rel, rr.range(0, NPH - 1), false);
    long on = rel + rr.range(-3, 8);
    if (on < 1) on = 1;
    s->set_cal(on, rr.range(0, NPH - 1), true);
    long t = on;
    int events = rr.range(0, 3);
    for (int j = 0; j < events; j++) {
      t += rr.range(5, 700);
      int kind = rr.range(0, 9);
      if (kind < 6) {  // drop and maybe restart
        s->set_cal(t, rr.range(0, NPH - 1), false);
        t += rr.range(1, 8);
        s->set_cal(t, rr.range(0, NPH - 1), true);
      } else if (kind < 8) {  // reset pulse
        s->set_reset(t, rr.range(0, NPH - 1), true);
        if (rr.range(0, 1)) s->set_init(t, NPH - 1, rr.range(CMIN, CMAX) & CMASK);
        t += rr.range(1, 5);
        s->set_reset(t, rr.range(0, NPH - 1), false);
      } else {  // a short pulse of CAL_EN low
        s->set_cal(t, 1, false);
        s->set_cal(t, 1 + rr.range(1, 7), true);
      }
    }
    long stop = t + (2 * K + 40) * (WIN + 1);  // room for a walk across the whole range
    if (rr.range(0, 3) == 0) s->set_cal(t + rr.range(30, 1500), rr.range(0, NPH - 1), false);
    s->run_to(stop);
    if (s->tr.back().done) done_count++;
    int k = s->tr.back().trim;
    if (std::abs(k) == K) ends++;
    s->finish();
  }
  printf("note [F=%d random_ref]: %d cases, %ld ended with CAL_DONE = 1, %ld at an end code\n", F, ncases, done_count, ends);
}

// One line per failed check; the last line is "failures = N". The exit code is 0 when the
// bench ran to its end, whatever N.
int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  printf("logic_bench: kt_cal with F = %d, K = %d, WINDOW = %d, accept %d..%d, SETTLE = %d\n", F, K, WIN, LO, HI, SETTLE);
  g_decode_and_clamp();
  g_window_bounds();
  g_discard_after_move();
  g_reversals();
  g_range_ends();
  g_decode_walk();
  g_synchroniser();
  g_armed_start();
  g_restart();
  g_cal_en_drop();
  g_exit_after_accept();
  g_reset();
  g_random(F == 63 ? 300 : 100);
  for (auto &n : g_order)
    printf("group %-20s F=%d: %6ld checks, %ld failed\n", n.c_str(), F, g_groups[n].checks, g_groups[n].fails);
  printf("failures = %ld\n", g_failures);
  return 0;
}
