#!/usr/bin/env python3
"""Writes the core's xschem leaf cells (kt_fia, kt_latch, kt_trim_array) as schematics of kit
symbols and labels; the sizes and their reasons are in sizes_core.py beside this file.
usage: python3 xschem/gen/gen_core.py [OUTDIR]   (default: xschem/)
The .sch files it writes say so in their first text line; change the sizes here, then rerun it."""
import sys, os

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SYM = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}


def diff(W, nf):
    """Kit formulas for drain/source area and perimeter (0.29 um diffusion ends)."""
    wf = W / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    as_ = int((nf + 2) / 2) * wf * 0.29
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    r = lambda v: float("%.4g" % v)
    return r(ad), r(as_), r(pd), r(ps)


class Sch:
    def __init__(self, name):
        self.name = name
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {Written by xschem/gen/gen_core.py (sizes in xschem/gen/sizes_core.py): change those, then rerun it.} -400 -200 0 0 0.2 0.2 {}"]
        self.nl = 0
        self.x = 0
        self.y = 0

    def lab(self, x, y, net):
        self.nl += 1
        self.lines.append("C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, self.nl, net))

    def pins(self, plist):
        # pin instances first after the header, in port order
        for i, (kind, net) in enumerate(plist):
            sym = {"i": "ipin", "o": "opin", "io": "iopin"}[kind]
            self.lines.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (sym, -400, 40 * i, i + 1, net))

    def next_pos(self, step=200):
        x, y = self.x, self.y
        self.x += step
        if self.x >= 4000:
            self.x = 0
            self.y += 300
        return x, y

    def mos(self, name, kind, W, L, d, g, s, b, nf=1, note=None):
        x, y = self.next_pos()
        ad, as_, pd, ps = diff(W, nf)
        model = SYM[kind]
        self.lines.append(
            "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 ad=%s as=%s pd=%s ps=%s "
            "nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=X}" % (model, x, y, name, L, W, nf, ad, as_, pd, ps, model))
        if kind in ("n", "nl"):
            self.lab(x + 20, y - 30, d); self.lab(x + 20, y + 30, s)
        else:
            self.lab(x + 20, y + 30, d); self.lab(x + 20, y - 30, s)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y, b)
        if note:
            self.text(note, x - 60, y + 50)

    def mim(self, name, W, L, c0, c1, note=None):
        x, y = self.next_pos()
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
                          % (x, y, name, W, L))
        self.lab(x, y - 30, c0)
        self.lab(x, y + 30, c1)
        if note:
            self.text(note, x - 60, y + 50)

    def text(self, s, x, y):
        s = s.replace("{", "(").replace("}", ")")
        self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (s, x, y))

    def write(self):
        with open(os.path.join(OUT, self.name + ".sch"), "w") as f:
            f.write("\n".join(self.lines) + "\n")


P = {}  # sizes, filled below; edit here while sizing
exec(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "sizes_core.py")).read())

# ---------------------------------------------------------------- kt_fia
s = Sch("kt_fia")
s.pins([("i", "INP"), ("i", "INN"), ("i", "CK"), ("i", "CKB"), ("o", "DP"), ("o", "DN"), ("io", "VDDA"), ("io", "VSSA")])
s.text("kt_fia: floating inverter amplifier. CK low: reservoir CRT/CRB charged to VDDA/VSSA, pairs cut off, DP/DN reset to VSSA. "
       "CK high: reservoir floats and feeds both pairs; DP/DN integrate. INP's inverter drives DN, INN's drives DP. "
       "CKICKP/N and CLIFT raise the output common mode, which the floating CRES alone would hold at VSSA.", -400, -120)
W, L = P["fia_n"]
for i in (1, 2):
    s.mos("MN_INP%d" % i, "nl", W, L, "DN", "INP", "NS", "VSSA",
          note=P["fia_n_note"] if i == 1 else None)
for i in (1, 2):
    s.mos("MN_INN%d" % i, "nl", W, L, "DP", "INN", "NS", "VSSA")
W, L = P["fia_p"]
for i in (1, 2):
    s.mos("MP_INP%d" % i, "pl", W, L, "DN", "INP", "PS", "VDDA",
          note=P["fia_p_note"] if i == 1 else None)
for i in (1, 2):
    s.mos("MP_INN%d" % i, "pl", W, L, "DP", "INN", "PS", "VDDA")
W, L = P["fia_swp"]
s.mos("MP_TAIL", "p", W, L, "PS", "CKB", "CRT", "VDDA", note=P["fia_swp_note"])
W, L = P["fia_swn"]
s.mos("MN_TAIL", "n", W, L, "NS", "CK", "CRB", "VSSA", note=P["fia_swn_note"])
W, L = P["fia_chp"]
s.mos("MP_CHG", "p", W, L, "CRT", "CK", "VDDA", "VDDA", note=P["fia_chg_note"])
W, L = P["fia_chn"]
s.mos("MN_CHG", "n", W, L, "CRB", "CKB", "VSSA", "VSSA")
W, L = P["fia_rst"]
s.mos("MN_RSTP", "n", W, L, "DP", "CKB", "VSSA", "VSSA", note=P["fia_rst_note"])
s.mos("MN_RSTN", "n", W, L, "DN", "CKB", "VSSA", "VSSA")
W, L = P["fia_cres"]
s.mim("CRES", W, L, "CRT", "CRB", note=P["fia_cres_note"])
if P.get("fia_clift"):
    W, L = P["fia_clift"]
    s.mim("CLIFT", W, L, "CRT", "VSSA", note=P["fia_clift_note"])
KN = "RMP" if P.get("fia_rmp") else "CK"
if P.get("fia_kick_mos"):
    W, L = P["fia_kick_mos"]
    s.mos("MC_KICKP", "n", W, L, "DP", KN, "DP", "VSSA", note=P["fia_kick_note"])
    s.mos("MC_KICKN", "n", W, L, "DN", KN, "DN", "VSSA")
else:
    W, L = P["fia_kick"]
    s.mim("CKICKP", W, L, KN, "DP", note=P["fia_kick_note"])
    s.mim("CKICKN", W, L, KN, "DN")
if P.get("fia_rmp"):
    W, L = P["fia_rmp"]
    s.mos("MP_RMP", "p", W, L, "RMP", "CKB", "VDDA", "VDDA", note=P["fia_rmp_note"])
    W, L = P["fia_rmpn"]
    s.mos("MN_RMP", "n", W, L, "RMP", "CKB", "VSSA", "VSSA")
s.write()

# ---------------------------------------------------------------- kt_latch
s = Sch("kt_latch")
s.pins([("i", "DP"), ("i", "DN"), ("i", "CK"), ("i", "CKB"), ("o", "LP"), ("o", "LN"), ("io", "VDDA"), ("io", "VSSA")])
s.text("kt_latch: StrongARM-like latch without tail. DP/DN start at 0 V, so the input pair is off until the FIA outputs rise; "
       "DP's input discharges SP under LP, so LP falls first when INP > INN. CK low: LP, LN reset to VDDA; SP, SN precharge to VDDA - Vtn "
       "through the cross nMOS (no inner reset devices: faster, and LP's load acts sooner).", -400, -120)
W, L = P["la_in"]
s.mos("MN_INP", "nl" if P["la_in_lvt"] else "n", W, L, "SP", "DP", "VSSA", "VSSA", note=P["la_in_note"])
s.mos("MN_INN", "nl" if P["la_in_lvt"] else "n", W, L, "SN", "DN", "VSSA", "VSSA")
W, L = P["la_xn"]
s.mos("MN_XP", "n", W, L, "LP", "LN", "SP", "VSSA", note=P["la_xn_note"])
s.mos("MN_XN", "n", W, L, "LN", "LP", "SN", "VSSA")
W, L = P["la_xp"]
s.mos("MP_XP", "p", W, L, "LP", "LN", "VDDA", "VDDA", note=P["la_xp_note"])
s.mos("MP_XN", "p", W, L, "LN", "LP", "VDDA", "VDDA")
W, L = P["la_rst"]
s.mos("MP_RLP", "p", W, L, "LP", "CK", "VDDA", "VDDA", note=P["la_rst_note"])
s.mos("MP_RLN", "p", W, L, "LN", "CK", "VDDA", "VDDA")
if P.get("la_rsti"):
    W, L = P["la_rsti"]
    s.mos("MP_RSP", "p", W, L, "SP", "CK", "VDDA", "VDDA")
    s.mos("MP_RSN", "p", W, L, "SN", "CK", "VDDA", "VDDA")
s.write()

# ---------------------------------------------------------------- kt_trim_array
F = P["F"]
s = Sch("kt_trim_array")
s.pins([("io", "X"), ("i", "EN_C")] + [("i", "EN_F%d" % i) for i in range(F)] + [("io", "VDDA"), ("io", "VSSA")])
s.text("kt_trim_array: one coarse MIM and %d unit nfet MOS capacitors on X, each through its own CMOS transmission gate "
       "with a local inverter for the complement; an off plate is tied to VDDA (the level X resets to), so switching on "
       "shares no charge and no plate floats." % F, -400, -120)
# coarse
Wn, Wp, nf = P["tc_tg"]
s.mos("MN_TGC", "nl", Wn, 0.15, "X", "EN_C", "PC", "VSSA", nf=nf, note=P["tc_note"])
s.mos("MP_TGC", "pl", Wp, 0.35, "X", "ENB_C", "PC", "VDDA", nf=nf)
s.mos("MP_TIEC", "p", 0.42, 0.15, "PC", "EN_C", "VDDA", "VDDA")
s.mos("MN_INVC", "n", 0.42, 0.15, "ENB_C", "EN_C", "VSSA", "VSSA")
s.mos("MP_INVC", "p", 0.42, 0.15, "ENB_C", "EN_C", "VDDA", "VDDA")
W, L = P["tc_mim"]
s.mim("CCOARSE", W, L, "PC", "VSSA", note=P["tc_mim_note"])
s.x = 0; s.y += 400
Wn, Wp = P["tf_tg"]
Wc, Lc = P["tf_cap"]
for i in range(F):
    note = P["tf_note"] if i == 0 else None
    s.mos("MN_TG%d" % i, "nl", Wn, 0.15, "X", "EN_F%d" % i, "PF%d" % i, "VSSA", note=note)
    s.mos("MP_TG%d" % i, "pl", Wp, 0.35, "X", "ENB_F%d" % i, "PF%d" % i, "VDDA")
    s.mos("MP_TIE%d" % i, "p", 0.42, 0.15, "PF%d" % i, "EN_F%d" % i, "VDDA", "VDDA")
    s.mos("MN_INV%d" % i, "n", 0.42, 0.15, "ENB_F%d" % i, "EN_F%d" % i, "VSSA", "VSSA")
    s.mos("MP_INV%d" % i, "p", 0.42, 0.15, "ENB_F%d" % i, "EN_F%d" % i, "VDDA", "VDDA")
    s.mos("MC_U%d" % i, "n", Wc, Lc, "VSSA", "PF%d" % i, "VSSA", "VSSA", note=P["tf_cap_note"] if i == 0 else None)
    s.x = 0; s.y += 300
s.write()
