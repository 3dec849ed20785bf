import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 5e-9            # 200 MHz
F = 63                   # fine units a side
K = 2 * F + 1            # largest code magnitude
SAR_SPAN = 250e-3        # search bracket, volts either side of zero (full trim reaches ~110 mV at ff_hot, VINN 0.7 V)
SAR_BITS = 15            # 500 mV / 2^15 = 0.0153 mV
# Where a trip point is known to lie near another, a search takes a narrower bracket of
# SAR_SPAN / 2^n and n steps fewer, so that every search resolves the same 0.0153 mV; a trip
# point outside its bracket ends the run (SEARCH_RAILED), it is never clipped.
WARMUP = 4               # cycles before the first trial: 4 and 8 gave the same trim_range at ff_hot to 0.001 mV
MAXSTEP = 100e-12        # largest transient step (see Run.start): 25 ps gave the same trip points to 0.01 mV
# One cycle per trial: the decision is read from the SR latch (node q) 2.8 ns after CLK rises,
# once the retiming flop has taken it, and the next trial's input moves at that point; through
# 1 kOhm it has 2.2 ns (six time constants) to settle before the next edge, against 1.5 ns when
# TRIP is read at 3.5 ns, which needs a settling cycle per trial.
QUICK_PHASE = 2.8e-9
PROOF_MV = 1.0           # proof of decision: trials this far either side of a found trip point
PROOF_TRIALS = 4

# ngspice's constants plot owns short names (c, e, i, k, pi, ...): control vectors here never use them.

INCLUDES = ["spice/kt_comparator.spice",
            "benches/lib/code_drive.spice", "benches/lib/kt_comparator_inj.spice"]


class BenchError(RuntimeError):
    pass


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise BenchError("%s is not set: run this bench through signoff" % name)
    return value


def narrow(n):
    """The bracket (volts either side of its centre) that takes n steps fewer than the widest."""
    return SAR_SPAN / 2 ** n


def bits_for(span):
    """Successive-approximation steps that resolve +/-span to 2 SAR_SPAN / 2^SAR_BITS or finer."""
    bits = SAR_BITS
    while bits > 1 and span <= SAR_SPAN / 2 ** (SAR_BITS - bits + 1) * (1 + 1e-9):
        bits -= 1
    return bits


def enable_nodes():
    return (["enp_c"] + ["enp_f%d" % j for j in range(F)] + ["enn_c"] + ["enn_f%d" % j for j in range(F)])


class Run:
    """One ngspice deck and its results."""

    def __init__(self, bench, folder=None, header=None, vdd=None):
        """folder, header, vdd: another corner's, for a bench that runs several corners itself."""
        self.bench = bench
        self.dir = Path(folder or env("SIGNOFF_DIR"))
        self.header = Path(header or env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.vdd = float(vdd or env("SIGNOFF_VDD"))
        self.vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
        self.vth = self.vdd / 2
        self.lines = []          # netlist lines of the bench
        self.control = []        # control lines
        self.saves = ["time", "clk", "trip"]
        self.results = {}
        self.cycles = 0.0
        self.seconds = 0.0
        self.transient = True    # False for a deck with no transient (.noise)
        self.result_names = []
        self.searches = []       # every search proves its decisions (see search)
        self.transients = 0
        self.hsa = True          # ngspice's HSPICE compatibility; off where d_cosim runs
        self.phase, self.node, self.settle = 3.5e-9, "trip", 1    # pause, decision node, settling cycles

    # --- netlist -----------------------------------------------------------------------------
    def fixture(self, top="kt_comparator", code_drive=True):
        """kt_comparator (or the bench top with the injection source) with VINP and VINN through
        1 kOhm and the 200 MHz clock with 100 ps edges. With code_drive: CAL_EN, CAL_HOLD and BLANK
        low, and the benches' code driver on the enables (node code holds the signed code);
        without it the bench drives them (kt_cal in d_cosim)."""
        enables = " ".join(enable_nodes())
        self.lines += [
            "vdda vdda 0 {vdd}",
            "* CLK: 50% duty at the 50% points, 100 ps edges",
            "vclk clk 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)",
            "vvinn vinn_s 0 {vcm}",
            "vdiff vinp_s vinn_s dc 0",
            "rinp vinp_s vinp 1k",
            "rinn vinn_s vinn 1k",
        ]
        if code_drive:
            self.lines += ["vcal cal_en 0 dc 0", "vhold cal_hold 0 dc 0", "vblank blank 0 dc 0"]
            self.lines += ["vcode code 0 dc 0", "xcode code %s kt_tb_code vdd={vdd}" % enables]
        inj = ""
        if top == "kt_comparator_inj":
            if code_drive:
                self.lines += ["vinj vinj 0 dc 0"]
            inj = " vinj"
        self.lines.append("xdut vinp vinn clk cal_en cal_hold blank %s dec trip vdda 0%s %s"
                          % (enables, inj, top))

    # --- control -----------------------------------------------------------------------------
    def quick(self):
        """One cycle per trial (QUICK_PHASE): searches read q and need no settling cycle."""
        self.phase, self.node, self.settle = QUICK_PHASE, "xdut.q", 0
        self.saves.append("xdut.q")

    def start(self, first_stop=None, tmax=40e-6, maxstep=None):
        """Starts the transient and pauses it at the first stop (CLK low, after DEC has moved).
        The largest time step (KEATRIP_MAXSTEP, default MAXSTEP) bounds the cost per cycle; the
        truncation-error control refines the edges and the regeneration below it."""
        if first_stop is None:
            first_stop = self.phase
        if maxstep is None:
            maxstep = float(os.environ.get("KEATRIP_MAXSTEP", MAXSTEP))
        # A later transient (a new temperature or supply) starts from a fresh operating point in
        # a new plot: control vectors do not carry over, results and end times are kept as
        # variables. 'delete all' also drops the save list, so it is given again.
        if self.transients:
            self.control += ["let tprev = time[length(time) - 1]",
                             "set rv_tend%d = \"$&tprev\"" % (self.transients - 1), "delete all"]
        self.transients += 1
        self.control += [
            "save %s" % " ".join(self.saves),
            "stop when time = %g" % first_stop,
            "tran %g %g 0 %g" % (maxstep, tmax, maxstep),
            "let tstop = %g" % first_stop,
        ]
        # warm-up: the reservoir, the latch and the switches reach their periodic state before
        # the first trial (the first search otherwise starts from the operating point)
        self.advance(WARMUP)

    def advance(self, cycles):
        """Runs on for a whole number of cycles, to the next pause at the same phase."""
        self.control += [
            "let tstop = tstop + %g" % (cycles * PERIOD),
            "delete all",
            "stop when time = $&tstop",
            "resume",
        ]

    def alter(self, source, value):
        """value: a number or the name of a control vector."""
        if isinstance(value, str):
            self.control.append("alter %s dc = $&%s" % (source, value))
        else:
            self.control.append("alter %s dc = %.9g" % (source, value))

    def set_code(self, code):
        self.alter("vcode", int(code))

    def read_decision(self, vector, node=None):
        node = self.node if node is None else node
        self.control.append("let %s = v(%s)[length(v(%s)) - 1] gt %.4g" % (vector, node, node, self.vth))

    def search(self, name, source="vdiff", node=None, settle=None, pre=None, center=0.0, span=SAR_SPAN,
               bits=None, sense=1):
        """Successive approximation of the input of `source` at which the decision on `node`
        changes; the result (mV) is echoed as `name`. pre: (value, cycles) applied before each trial
        (the hysteresis bench). sense = -1 where a higher input gives decision 0. center: volts, or a
        control expression in volts. bits: by default the fewest that resolve the bracket to
        2 SAR_SPAN / 2^SAR_BITS (narrow(n) gives a bracket that needs n fewer)."""
        if bits is None:
            bits = bits_for(span)
        node = self.node if node is None else node
        settle = self.settle if settle is None else settle
        if isinstance(center, str):
            self.control.append("let mid0 = %s" % center)
            center = "mid0"
        else:
            center = "(%g)" % center
        self.control += ["let lo = %s - %g" % (center, span), "let hi = %s + %g" % (center, span),
                         "let step = 0", "while step lt %d" % bits, "let mid = (lo + hi) / 2"]
        if pre:
            value, cycles = pre
            self.alter(source, value)
            self.advance(cycles)
        self.alter(source, "mid")
        self.advance(settle + 1)
        self.read_decision("dd", node)
        up = "dd" if sense > 0 else "dd eq 0"
        self.control += ["if %s" % up, "let hi = mid", "else", "let lo = mid", "end",
                         "let step = step + 1", "end",
                         "let %s = (lo + hi) / 2 * 1000" % name,
                         "if abs(%s - %s * 1000) gt %g" % (name, center, span * 1000 - 0.5),
                         "echo \"SEARCH_RAILED %s\"" % name, "quit", "end"]
        self.result(name)
        self.prove(name, source, node, settle, sense)

    def prove(self, name, source, node, settle, sense):
        """Trials PROOF_MV either side of the found point in consecutive cycles, alternating, the
        first opposite to the search's last decision; each must read its own way. A latch that
        stops deciding leaves the SR latch and DEC holding, and a successive approximation on
        held values still converges: this catches it. A search with a history (pre) is proved
        the same way, without the history: each trial must overturn the decision before it, and
        the trials lie PROOF_MV either side of the point that the history moved. proof_<name>
        counts the trials that read right."""
        proof = "proof_" + name
        self.control += ["let want = 1 - dd", "let %s = 0" % proof]
        for trial in range(PROOF_TRIALS):
            self.control.append("let vin = %s / 1000 + %d * (2 * want - 1) * %g"
                                % (name, 1 if sense > 0 else -1, PROOF_MV * 1e-3))
            self.alter(source, "vin")
            self.advance(settle + 1)
            self.read_decision("dd", node)
            self.control += ["if dd eq want", "let %s = %s + 1" % (proof, proof), "else",
                             "echo \"DECISION_UNPROVEN %s trial %d\"" % (name, trial + 1), "quit", "end",
                             "let want = 1 - want"]
        self.result(proof)
        self.searches.append(name)

    def result(self, vector):
        """Keeps the vector's present value in a variable and echoes it at the end of the run: an
        echo in the middle can interleave with ngspice's own messages on the same line, and a
        vector does not outlive its transient's plot."""
        self.control.append("set rv_%s = \"$&%s\"" % (vector, vector))
        self.result_names.append(vector)

    # --- run ---------------------------------------------------------------------------------
    def deck(self, title):
        out = ["* %s (%s)" % (title, self.bench), ".include %s" % self.header, ".include %s" % self.netlist]
        if "SIGNOFF_VCM" not in os.environ:
            out.append(".param vcm=%g" % self.vcm)
        out += [".include %s" % (ROOT / p) for p in INCLUDES]
        out += self.lines
        out += [".control", "set num_threads=1"] + self.control
        out += ["echo \"RESULT %s = $rv_%s ;\"" % (v, v) for v in self.result_names]
        if self.transient:
            out += ["let tend = time[length(time) - 1]", "echo \"RESULT tend = $&tend ;\""]
            out += ["echo \"RESULT tend%d = $rv_tend%d ;\"" % (n, n) for n in range(self.transients - 1)]
        out += [".endc", ".end", ""]
        return "\n".join(out)

    def run(self, title, tag="run"):
        deck = self.dir / ("%s.sp" % tag)
        log = self.dir / ("%s.log" % tag)
        deck.write_text(self.deck(title))
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            + ("set ngbehavior=hsa\n" if self.hsa else ""))
        t0 = time.time()
        with open(log, "w") as out:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, stdout=out,
                                  stderr=subprocess.STDOUT, text=True)
        self.seconds = time.time() - t0
        proc.stdout = log.read_text(errors="replace")
        errors = [l for l in proc.stdout.splitlines()
                  if re.match(r"\s*(Error|ERROR)\b", l) or "SEARCH_RAILED" in l or "DECISION_UNPROVEN" in l
                  or "simulation(s) aborted" in l or "Timestep too small" in l]
        if proc.returncode != 0 or errors:
            raise BenchError("ngspice run %s failed (exit %d): %s; see %s"
                             % (tag, proc.returncode, "; ".join(errors[:3]), log))
        for l in proc.stdout.splitlines():
            m = re.match(r"RESULT (\w+) = (\S+) ;$", l)
            if m:
                try:
                    self.results[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise BenchError("ngspice run %s: result %s reads '%s'; see %s"
                                     % (tag, m.group(1), m.group(2), log))
        for name in self.searches:
            if self.get("proof_" + name) != PROOF_TRIALS:
                raise BenchError("search %s: %s of %d proof trials read right; see %s"
                                 % (name, self.results.get("proof_" + name), PROOF_TRIALS, log))
        if self.transient:
            ends = ["tend"] + ["tend%d" % n for n in range(self.transients - 1)]
            missing = [e for e in ends if e not in self.results]
            if missing:
                raise BenchError("ngspice run %s printed no end time %s; see %s" % (tag, missing, log))
            self.cycles = sum(self.results[e] for e in ends) / PERIOD
        return self.results

    def get(self, name):
        if name not in self.results:
            raise BenchError("result %s was not printed by the deck" % name)
        return self.results[name]


# --- kt_cal in d_cosim ------------------------------------------------------------------------
COSIM = ROOT / "build/cosim/kt_cal_cosim.so"
CODE_BITS = K.bit_length() + 1       # TRIM and TRIM_INIT


def kt_cal_lines(vdd):
    """kt_cal in d_cosim (build/cosim, `make cosim`): RESET, CAL_EN, DEC, CLK and TRIM_INIT
    (nodes ti0..ti7) through adc bridges, its outputs through dac bridges, 100 ps bridge delays
    (the XSPICE default is 1 ns). In the instance line the first node of each vector is its most
    significant bit (rtl/kt_cal_cosim.sv). Runs with d_cosim need Run.hsa = False."""
    if not COSIM.exists():
        raise BenchError("%s is missing: run make cosim" % COSIM)
    nb = CODE_BITS
    ins = ["ti%d" % b for b in range(nb)] + ["dec", "cal_en", "reset", "clk"]
    outs = ["cal_done", "cal_hold", "blank"] + ["trim%d" % b for b in range(nb)] + enable_nodes()
    return [
        ".model kt_adc adc_bridge(in_low=%.4g in_high=%.4g rise_delay=100p fall_delay=100p)" % (vdd / 2, vdd / 2),
        ".model kt_dac dac_bridge(out_low=0 out_high=%.4g out_undef=%.4g t_rise=100p t_fall=100p)" % (vdd, vdd / 2),
        "aadc [%s] [%s] kt_adc" % (" ".join(ins), " ".join(n + "_d" for n in ins)),
        "acal [%s] [%s] kt_cal" % (" ".join(n + "_d" for n in reversed(ins[:nb])) + " " +
                                   " ".join(n + "_d" for n in ins[nb:]),
                                   " ".join(n + "_d" for n in reversed(outs))),
        ".model kt_cal d_cosim simulation=\"%s\" delay=100p" % COSIM,
        "adac [%s] [%s] kt_dac" % (" ".join(n + "_d" for n in outs), " ".join(outs)),
    ]


def code_bits(code):
    """The signed code's bits, least significant first, in two's complement."""
    if not -2 ** (CODE_BITS - 1) <= code < 2 ** (CODE_BITS - 1):
        raise BenchError("code %d does not fit %d bits" % (code, CODE_BITS))
    return [(code % 2 ** CODE_BITS) >> b & 1 for b in range(CODE_BITS)]


def report(figures, runs):
    """Prints the figures and the bench's cost (simulated cycles, seconds per cycle)."""
    cycles = sum(r.cycles for r in runs)
    seconds = sum(r.seconds for r in runs)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    print("cycles = %d" % round(cycles))
    print("sec_per_cycle = %.4g" % (seconds / cycles if cycles else float("nan")))


def main(body):
    """Runs body() -> (figures, runs); exits non-zero on any failure."""
    try:
        figures, runs = body()
    except BenchError as err:
        print("bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
    report(figures, runs)

