"""Keatrip command benches: one transient per run, driven from ngspice's control language.

signoff runs a command bench once for each corner and sample, in the project's root, with
SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (models, corner, seed, vdd, vcm) and SIGNOFF_NETLIST
(the leaf cells) set. A bench builds one deck from the fixture below, runs ngspice once in
SIGNOFF_DIR (one thread), reads the lines it echoed, and prints its figures as 'name = number'.

The trip point (specification, Definitions) is found by successive approximation inside one
transient (architecture, Benches and methods): the differential input is the DC value of the source
vdiff (VINP = VINN + vdiff), altered while CLK is low; one settling and one judged cycle per step;
14 steps over +/-160 mV resolve 0.0195 mV. No fresh operating point per step. A search whose bracket
ends at its limits did not find a trip point: the run fails.

Anything that goes wrong (an ngspice error, a result not echoed, a railed search) raises, and the
bench exits non-zero: a run that can't be judged never passes.
"""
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
WARMUP = 8               # cycles before the first trial
MAXSTEP = 100e-12        # largest transient step (see Run.start): 25 ps gave the same trip points to 0.01 mV

# ngspice's constants plot owns short names (c, e, i, k, pi, ...): control vectors here never use them.

INCLUDES = ["spice/kt_core_wireload.spice", "spice/kt_core.spice", "spice/kt_comparator.spice",
            "benches/lib/code_drive.spice", "benches/lib/kt_comparator_inj.spice"]


class BenchError(RuntimeError):
    pass


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise BenchError("%s is not set: run this bench through signoff" % name)
    return value


def enable_nodes():
    return (["enp_c"] + ["enp_f%d" % j for j in range(F)] + ["enn_c"] + ["enn_f%d" % j for j in range(F)])


class Run:
    """One ngspice deck and its results."""

    def __init__(self, bench):
        self.bench = bench
        self.dir = Path(env("SIGNOFF_DIR"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.vdd = float(env("SIGNOFF_VDD"))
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
        self.hsa = True          # ngspice's HSPICE compatibility; off where d_cosim runs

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
    def start(self, first_stop=3.5e-9, tmax=40e-6, maxstep=None):
        """Starts the transient and pauses it at the first stop (CLK low, after DEC has moved).
        The largest time step (KEATRIP_MAXSTEP, default MAXSTEP) bounds the cost per cycle; the
        truncation-error control refines the edges and the regeneration below it."""
        if maxstep is None:
            maxstep = float(os.environ.get("KEATRIP_MAXSTEP", MAXSTEP))
        self.control += [
            "save %s" % " ".join(self.saves),
            "let tstop = %g" % first_stop,
            "stop when time = %g" % first_stop,
            "tran %g %g 0 %g" % (maxstep, tmax, maxstep),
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

    def read_decision(self, vector, node="trip"):
        self.control.append("let %s = v(%s)[length(v(%s)) - 1] gt %.4g" % (vector, node, node, self.vth))

    def search(self, name, source="vdiff", node="trip", settle=1, pre=None, center=0.0, span=SAR_SPAN,
               bits=SAR_BITS, sense=1):
        """Successive approximation of the input of `source` at which the decision on `node`
        changes; the result (mV) is echoed as `name`. pre: (value, cycles) applied before each trial
        (the hysteresis bench). sense = -1 where a higher input gives decision 0."""
        self.control += ["let lo = %g" % (center - span), "let hi = %g" % (center + span),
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
                         "if abs(%s - %g) gt %g" % (name, center * 1000, span * 1000 - 0.5),
                         "echo \"SEARCH_RAILED %s\"" % name, "quit", "end"]
        self.result(name)

    def result(self, vector):
        """Echoes the vector at the end of the run: an echo in the middle can interleave with
        ngspice's own messages on the same line."""
        self.result_names.append(vector)

    # --- run ---------------------------------------------------------------------------------
    def deck(self, title):
        out = ["* %s (%s)" % (title, self.bench), ".include %s" % self.header, ".include %s" % self.netlist]
        if "SIGNOFF_VCM" not in os.environ:
            out.append(".param vcm=%g" % self.vcm)
        out += [".include %s" % (ROOT / p) for p in INCLUDES]
        out += self.lines
        out += [".control", "set num_threads=1"] + self.control
        out += ["echo \"RESULT %s = $&%s ;\"" % (v, v) for v in self.result_names]
        if self.transient:
            out += ["let tend = time[length(time) - 1]", "echo \"RESULT tend = $&tend ;\""]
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
                  if re.match(r"\s*(Error|ERROR)\b", l) or "SEARCH_RAILED" in l
                  or "simulation(s) aborted" in l or "Timestep too small" in l]
        if proc.returncode != 0 or errors:
            raise BenchError("ngspice run %s failed (exit %d): %s; see %s"
                             % (tag, proc.returncode, "; ".join(errors[:3]), log))
        for l in proc.stdout.splitlines():
            m = re.match(r"RESULT (\w+) = (\S+) ;$", l)
            if m:
                self.results[m.group(1)] = float(m.group(2))
        if self.transient:
            if "tend" not in self.results:
                raise BenchError("ngspice run %s printed no end time; see %s" % (tag, log))
            self.cycles = self.results["tend"] / PERIOD
        return self.results

    def get(self, name):
        if name not in self.results:
            raise BenchError("result %s was not printed by the deck" % name)
        return self.results[name]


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
