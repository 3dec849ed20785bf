#!/usr/bin/env python3
"""Writes the periphery leaf cells (kt_inswitch, kt_clkbuf, kt_srlatch, kt_retime_ff, kt_or2) as xschem
schematics made of kit symbols and labels only; sizes come from sizes.py beside this file.
usage: python3 xschem/gen/gen_periph.py [OUTDIR]   (default: xschem/)"""
import sys, os

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(HERE)

SYM = {"n": "sky130_fd_pr/nfet_01v8.sym", "p": "sky130_fd_pr/pfet_01v8.sym",
       "nl": "sky130_fd_pr/nfet_01v8_lvt.sym", "pl": "sky130_fd_pr/pfet_01v8_lvt.sym"}
MODEL = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}
# pin offsets of the kit symbols at rotation 0
PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
PINS["nl"] = PINS["n"]; PINS["pl"] = PINS["p"]


def fmt(v):
    s = "%.4f" % v
    return s.rstrip("0").rstrip(".")


class Sch:
    def __init__(self, name):
        self.name = name
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {Written by xschem/gen/gen_periph.py (sizes in xschem/gen/sizes.py): change those, then rerun it.}"
                      " -600 -240 0 0 0.2 0.2 {}"]
        self.nl = 0
        self.np = 0
        self.ndev = 0

    def pin(self, kind, lab):
        self.np += 1
        y = 40 * (self.np - 1)
        self.lines.append("C {devices/%s.sym} -600 %d 0 0 {name=p%d lab=%s}" % (kind, y, self.np, lab))

    def text(self, s, x, y):
        self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (s, x, y))

    def label(self, x, y, lab):
        self.nl += 1
        self.lines.append("C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, self.nl, lab))

    def mos(self, kind, name, W, L, nf, D, G, S, B, note=None):
        """Places one MOS at the next grid slot; W is the total width, nf fingers of W/nf.
        Junctions by the kit's rule: drain int((nf+1)/2), source int((nf+2)/2) diffusions of W/nf x 0.29."""
        col, row = self.ndev % 6, self.ndev // 6
        self.ndev += 1
        x, y = 250 * col, 200 * row + 100
        wf = W / nf
        ad = int((nf + 1) / 2) * wf * 0.29
        as_ = int((nf + 2) / 2) * wf * 0.29
        pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
        ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
        self.lines.append(
            "C {%s} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 ad=%s as=%s pd=%s ps=%s nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=X}"
            % (SYM[kind], x, y, name, fmt(L), fmt(W), nf, fmt(ad), fmt(as_), fmt(pd), fmt(ps), MODEL[kind]))
        for p, net in (("D", D), ("G", G), ("S", S), ("B", B)):
            dx, dy = PINS[kind][p]
            self.label(x + dx, y + dy, net)
        if note:
            self.text(note, x - 60, y + 50)

    def write(self):
        with open(os.path.join(OUT, self.name + ".sch"), "w") as f:
            f.write("\n".join(self.lines) + "\n")


def inv(s, name, a, y, wn, wp, note=None, kn="n", kp="p", vdd="VDDA", vss="VSSA", L=0.15):
    s.mos(kn, "MN_" + name, wn, L, 1 if wn <= 5 else int(round(wn / 5)), y, a, vss, vss, note)
    s.mos(kp, "MP_" + name, wp, L, 1 if wp <= 5 else int(round(wp / 5)), y, a, vdd, vdd)


def tg(s, name, a, b, gn, gp, wn, wp, nfn, nfp, note=None):
    """lvt transmission gate; drain (fewer diffusions) on side a."""
    s.mos("nl", "MN_" + name, wn, P["SW_LN"], nfn, a, gn, b, "VSSA", note)
    s.mos("pl", "MP_" + name, wp, 0.35, nfp, a, gp, b, "VDDA")


P = {}
exec(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "sizes.py")).read(), P)


def inswitch():
    s = Sch("kt_inswitch")
    for k, l in (("ipin", "VINP"), ("ipin", "VINN"), ("ipin", "SHORT"), ("opin", "INP"), ("opin", "INN"),
                 ("iopin", "VDDA"), ("iopin", "VSSA")):
        s.pin(k, l)
    s.text("kt_inswitch: input switches. SHORT low: INP=VINP (TG A), INN=VINN (TG N). SHORT high: INP=VINN (TG B),"
           " INN=VINN (TG N). One on-gate in series with each input in both modes (R12). Dummy TG D (VINP-INN, always off)"
           " mirrors the off TG on INP, so INP and INN carry the same junctions and leakage in both modes.", -600, -160)
    wn, wp = P["SW_WN"], P["SW_WP"]
    inv(s, "SHB", "SHORT", "SHORTB", P["SW_INV_N"], P["SW_INV_P"],
        "inverter 3/6 for SHORT's complement: ~230 fF of TG gates in ~0.2 ns (mode signal, not in the decision path)")
    note = ("lvt TG, nfet %g/%g (%d fingers), pfet %g/0.35 (%d fingers; L 0.35: the lvt nfet conducts better at 0.35 than at 0.15 at -40 C):"
            " worst R_on 431 Ohm at ss 1.62 V -40 C near 0.86 V, where the nfet runs out of overdrive and the pfet carries the current;"
            " bulks on the rails. Smaller fails 500 Ohm; larger adds input capacitance (~300 fF per pin now)"
            % (wn, P["SW_LN"], P["SW_NFN"], wp, P["SW_NFP"]))
    tg(s, "A", "INP", "VINP", "SHORTB", "SHORT", wn, wp, P["SW_NFN"], P["SW_NFP"], note)
    tg(s, "B", "INP", "VINN", "SHORT", "SHORTB", wn, wp, P["SW_NFN"], P["SW_NFP"], "TG B: same size as A, so R_on and kickback match between modes")
    tg(s, "N", "INN", "VINN", "VDDA", "VSSA", wn, wp, P["SW_NFN"], P["SW_NFP"], "TG N: always on, same size as A and B")
    tg(s, "D", "INN", "VINP", "VSSA", "VDDA", wn, wp, P["SW_NFN"], P["SW_NFP"], "TG D: dummy, always off; balances the off TG on INP")
    s.write()


def clkbuf():
    s = Sch("kt_clkbuf")
    for k, l in (("ipin", "CLK"), ("opin", "CK"), ("opin", "CKB"), ("opin", "CKR"), ("iopin", "VDDA"), ("iopin", "VSSA")):
        s.pin(k, l)
    s.text("kt_clkbuf: CK = I2(I1(CLK)), two inversions; CKB = I3(TG(CLK)), an always-on transmission gate and one"
           " inversion; CKR = IR(I1(CLK)). Both phases go through two stages, so CK/CKB skew tracks over the corners"
           " (-16..-7 ps at tt, ss 1.62 V -40/125 C, ff 1.98 V 125 C, with the core of 24 Dec 21:39). Loads, from the"
           " core's netlists: CK 7.5 um of gate plus two 3x3 um MIM kickback caps to DP/DN (~35 fF with ~5 fF wiring),"
           " CKB 5 um of gate (~15 fF), CKR the flop's clock inverter (~6 fF). CLK to CK 71 ps rising at tt;"
           " 26.5 uA at 200 MHz, loads included.", -600, -160)
    inv(s, "I1", "CLK", "N1", P["I1N"], P["I1P"],
        "I1 %g/%g: drives I2 and IR (~30 fF, fanout ~3); nfet strong enough for CK to rise ~70 ps after CLK, pfet so that CK falls with CKB rising" % (P["I1N"], P["I1P"]))
    inv(s, "I2", "N1", "CK", P["I2N"], P["I2P"],
        "I2 %g/%g: CK (~35 fF: FIA tail and charge gates, latch reset pfets, the kickback MIMs), fanout ~2.5" % (P["I2N"], P["I2P"]))
    s.mos("n", "MN_TG", P["TGN"], 0.15, 1, "M1", "VDDA", "CLK", "VSSA",
          "TG %g/%g, always on: stands in for I1 in the CKB path (its R_on times I3's gate ~ I1's delay), so both phases see two stages" % (P["TGN"], P["TGP"]))
    s.mos("p", "MP_TG", P["TGP"], 0.15, 1, "M1", "VSSA", "CLK", "VDDA")
    inv(s, "I3", "M1", "CKB", P["I3N"], P["I3P"],
        "I3 %g/%g: CKB (~15 fF: FIA tail, charge and reset gates); pfet weak so that CKB rises with CK's slower falling edge" % (P["I3N"], P["I3P"]))
    inv(s, "IR", "N1", "CKR", P["IRN"], P["IRP"], "IR %g/%g: CKR, in phase with CK, for the retiming flop's clock inverter (~6 fF)" % (P["IRN"], P["IRP"]))
    s.write()


def srlatch():
    s = Sch("kt_srlatch")
    for k, l in (("ipin", "LP"), ("ipin", "LN"), ("opin", "Q"), ("opin", "QB"), ("iopin", "VDDA"), ("iopin", "VSSA")):
        s.pin(k, l)
    s.text("kt_srlatch: an inverter on each of LP and LN (S = not LP, R = not LN), then cross-coupled NORs"
           " (QB = NOR(S, Q), Q = NOR(R, QB)). LP falls: Q = 1 (TRIP); LN falls: Q = 0; both high: hold."
           " LP and LN each see one inverter's gates only, whose output is low while LP/LN are high whatever the"
           " latch holds: the load on LP/LN does not depend on the stored decision (the NAND latch it replaces"
           " loaded them with a state-dependent stack and Miller charge: 2 mV of hysteresis).", -600, -160)
    note = ("input inverters nfet %g / pfet %g: ~2 fF on LP/LN, equal both sides; strong nfet, weak pfet put the"
            " threshold near 0.6 V, so the common dip of LP and LN while the latch regenerates does not set S or R"
            % (P["SR_INV_N"], P["SR_INV_P"]))
    s.mos("n", "MN_IP", P["SR_INV_N"], 0.15, 1, "S", "LP", "VSSA", "VSSA", note)
    s.mos("p", "MP_IP", P["SR_INV_P"], 0.15, 1, "S", "LP", "VDDA", "VDDA")
    s.mos("n", "MN_IN", P["SR_INV_N"], 0.15, 1, "R", "LN", "VSSA", "VSSA", "mirror of the LP inverter, same sizes")
    s.mos("p", "MP_IN", P["SR_INV_P"], 0.15, 1, "R", "LN", "VDDA", "VDDA")
    wn, wp = P["SR_NOR_N"], P["SR_NOR_P"]
    note = ("NOR QB = NOR(S, Q): nfets %g minimum, series pfets %g (stack of two, hole mobility ~1/2); it drives only"
            " the other NOR (and QB), well within the half period left after the decision" % (wn, wp))
    s.mos("n", "MN_BS", wn, 0.15, 1, "QB", "S", "VSSA", "VSSA", note)
    s.mos("n", "MN_BQ", wn, 0.15, 1, "QB", "Q", "VSSA", "VSSA")
    s.mos("p", "MP_BS", wp, 0.15, 1, "XB", "S", "VDDA", "VDDA")
    s.mos("p", "MP_BQ", wp, 0.15, 1, "QB", "Q", "XB", "VDDA")
    s.mos("n", "MN_QR", wn, 0.15, 1, "Q", "R", "VSSA", "VSSA", "NOR Q = NOR(R, QB): mirror of the QB NOR; Q also drives kt_retime_ff's input gate")
    s.mos("n", "MN_QB", wn, 0.15, 1, "Q", "QB", "VSSA", "VSSA")
    s.mos("p", "MP_QR", wp, 0.15, 1, "XQ", "R", "VDDA", "VDDA")
    s.mos("p", "MP_QB", wp, 0.15, 1, "Q", "QB", "XQ", "VDDA")
    s.write()


def retime_ff():
    s = Sch("kt_retime_ff")
    for k, l in (("ipin", "D"), ("ipin", "CKR"), ("opin", "Q"), ("iopin", "VDDA"), ("iopin", "VSSA")):
        s.pin(k, l)
    s.text("kt_retime_ff: falling-edge master-slave flop of transmission gates. CKR high: master transparent (A = D),"
           " slave holds; CKR falls: master holds, slave passes B = not D to C, Q = not C = D. Local clock inverters CB, CI.", -600, -160)
    tgn, tgp = P["FF_TGN"], P["FF_TGP"]
    inv(s, "CB", "CKR", "CB", P["FF_CKN"], P["FF_CKP"], "local clock inverters 0.42/0.84: CB = not CKR, CI = CKR buffered; each drives 4 TG gates")
    inv(s, "CI", "CB", "CI", P["FF_CKN"], P["FF_CKP"])
    s.mos("n", "MN_TM", tgn, 0.15, 1, "A", "CI", "D", "VSSA", "master input TG 0.42/0.42, on while CKR high (drives one minimum inverter)")
    s.mos("p", "MP_TM", tgp, 0.15, 1, "A", "CB", "D", "VDDA")
    inv(s, "M1", "A", "B", P["FF_IN"], P["FF_IP"], "master forward inverter")
    inv(s, "M2", "B", "AF", P["FF_FBN"], P["FF_FBP"], "master feedback inverter, minimum (switched by its TG, no contention)")
    s.mos("n", "MN_TMF", tgn, 0.15, 1, "A", "CB", "AF", "VSSA", "master feedback TG, on while CKR low")
    s.mos("p", "MP_TMF", tgp, 0.15, 1, "A", "CI", "AF", "VDDA")
    s.mos("n", "MN_TS", tgn, 0.15, 1, "C", "CB", "B", "VSSA", "slave input TG, on while CKR low")
    s.mos("p", "MP_TS", tgp, 0.15, 1, "C", "CI", "B", "VDDA")
    inv(s, "S1", "C", "Q", P["FF_ON"], P["FF_OP"], "slave forward inverter 0.84/1.68 drives Q (DEC: the OR gate and kt_cal's input); clock-to-Q 0.10-0.28 ns")
    inv(s, "S2", "Q", "CF", P["FF_FBN"], P["FF_FBP"], "slave feedback inverter, minimum")
    s.mos("n", "MN_TSF", tgn, 0.15, 1, "C", "CI", "CF", "VSSA", "slave feedback TG, on while CKR high")
    s.mos("p", "MP_TSF", tgp, 0.15, 1, "C", "CB", "CF", "VDDA")
    s.write()


def or2():
    s = Sch("kt_or2")
    for k, l in (("ipin", "A"), ("ipin", "B"), ("opin", "Y"), ("iopin", "VDDA"), ("iopin", "VSSA")):
        s.pin(k, l)
    s.text("kt_or2: Y = A OR B, a NOR and an inverter. Drives SHORT (~230 fF of input TG gates) or the TRIP pin.", -600, -160)
    s.mos("p", "MP_A", P["OR_NORP"], 0.15, 1, "X", "A", "VDDA", "VDDA", "NOR: two pfets in series at 4x the nfet width (stack of two, hole mobility ~1/2)")
    s.mos("p", "MP_B", P["OR_NORP"], 0.15, 1, "NY", "B", "X", "VDDA")
    s.mos("n", "MN_A", P["OR_NORN"], 0.15, 1, "NY", "A", "VSSA", "VSSA")
    s.mos("n", "MN_B", P["OR_NORN"], 0.15, 1, "NY", "B", "VSSA", "VSSA")
    inv(s, "O", "NY", "Y", P["OR_ON"], P["OR_OP"], "output inverter 3/6: SHORT (~230 fF of TG gates) rises 0.17-0.25 ns after the input over the corners")
    s.write()


for fn in (inswitch, clkbuf, srlatch, retime_ff, or2):
    fn()
