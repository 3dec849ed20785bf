import os

# sizes, um
F = 63                          # fine units
UNIT_CAP = (0.42, 0.42)         # nfet_01v8 varactor W, L
UNIT_DRIVE_N = (0.42, 0.22)     # plate pull-down W, L
UNIT_DRIVE_P = (0.42, 0.15)     # plate pull-up W, L
COARSE_MIM = (3.1, 3.1)         # cap_mim_m3_1 W, L
COARSE_MOS = (2.52, 1.26, 6)    # each of two nfet_01v8 varactors W, L, nf
COARSE_SWITCH = (8.0, 0.15, 4)  # plate pull-down W, L, nf
SHORT_N = (0.42, 0.15)          # nfet_01v8_lvt
SHORT_P = (1.0, 0.15)           # pfet_01v8
INVERTER = (0.42, 0.15)

# reasons printed beside the devices
NOTES = {
    "array": "No gate sits in series with X. A minimum lvt transmission gate switches 2.1 fF of its own "
             "channel and junctions, so a unit behind one cannot go below 3 fF. Each capacitor has its gate "
             "(or top plate) on X and its other plate switched between VSSA (on) and an off level.",
    "unit": "unit varactor 0.42 x 0.42: plate low, the channel inverts under X; u = 1.07 fF at tt (0.75 VDDA). "
            "Off it still adds about 0.4 fF (overlap and depletion), 25 fF for the 63 units.",
    "drive_n": "plate pull-down 0.42/0.22: 2.9 kOhm, 4.4 kOhm with the varactor's channel, x 1.07 fF = 5 ps "
               "at ss_cold (8 ps at ss_hot), as the coarse element. Its drain stays at VSSA, so R_on does not depend on X.",
    "drive_p": "off: plate tied to VDDA, where X resets, so no channel forms while X <= VDDA",
    "mim": "coarse MIM 3.1 x 3.1 (22 fF). With MC_C0/1 the coarse element is at most 61.0 units at ss_cold "
           "(X = VDDA/2), below F, so m = F to F+1 never gaps, and at least 49.2 at ff_hot, a fold of 14.",
    "mos": "MOS share of the coarse element, about 30 units: it follows the units' C-V over X and corners. "
           "A MIM alone moves 1.76 times against the units (MIM corner, and the units' loss at ss mid-rail), "
           "a fold of 27.",
    "switch": "plate pull-down 8/0.15: 97 Ohm x 60 fF = 5.8 ps at ss_cold (9 ps at ss_hot), as a fine unit",
    "short": "off: plate BC shorted to X by a gate (the lvt nMOS conducts at mid-rail and below), so the MIM "
             "and MC_C0/1 hold no charge and load X only through BC's junctions. BC is never left floating. "
             "The pMOS 1/0.15 brings BC back up with X within the reset at ss_cold: a 0.42/0.35 lvt one left BC "
             "of the side that fell 0.2 V low at the next CLK edge, drawing on X while the latch decided.",
}


def diffusion(W, nf):
    wf = W / nf
    r = lambda v: float("%.4g" % v)
    return (r(int((nf + 1) / 2) * wf * 0.29), r(int((nf + 2) / 2) * wf * 0.29),
            r(2 * int((nf + 1) / 2) * (wf + 0.29)), r(2 * int((nf + 2) / 2) * (wf + 0.29)))


class Schematic:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, s, x, y):
        self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (s, x, y))

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append("C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, self.labels, net))

    def pins(self, ports):
        for i, (kind, net) in enumerate(ports):
            self.lines.append("C {devices/%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, 40 * i, i + 1, net))

    def mos(self, x, y, name, model, W, L, d, g, s, b, nf=1):
        ad, as_, pd, ps = diffusion(W, nf)
        self.lines.append(
            "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 ad=%s as=%s pd=%s ps=%s "
            "nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=X}" % (model, x, y, name, L, W, nf, ad, as_, pd, ps, model))
        top, bottom = (d, s) if model.startswith("nfet") else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bottom)
        self.label(x - 20, y, g)
        self.label(x + 20, y, b)

    def mim(self, x, y, name, W, L, c0, c1):
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 "
                          "spiceprefix=X}" % (x, y, name, W, L))
        self.label(x, y - 30, c0)
        self.label(x, y + 30, c1)


sch = Schematic()
sch.text("Written by xschem/kt_trim_array.py: change the sizes there and rerun it.", -400, -260)
sch.text(NOTES["array"], -400, -220)
sch.pins([("iopin", "X"), ("ipin", "EN_C")] + [("ipin", "EN_F%d" % i) for i in range(F)]
         + [("iopin", "VDDA"), ("iopin", "VSSA")])

# coarse element
sch.mim(0, 0, "CCOARSE", *COARSE_MIM, "X", "BC")
sch.text(NOTES["mim"], -60, 50)
W, L, nf = COARSE_MOS
sch.mos(0, 200, "MC_C0", "nfet_01v8", W, L, "BC", "X", "BC", "VSSA", nf)
sch.mos(200, 200, "MC_C1", "nfet_01v8", W, L, "BC", "X", "BC", "VSSA", nf)
sch.text(NOTES["mos"], -60, 250)
W, L, nf = COARSE_SWITCH
sch.mos(0, 400, "MN_GND", "nfet_01v8", W, L, "BC", "EN_C", "VSSA", "VSSA", nf)
sch.text(NOTES["switch"], -60, 450)
sch.mos(0, 600, "MN_SH", "nfet_01v8_lvt", *SHORT_N, "X", "ENB_C", "BC", "VSSA")
sch.mos(200, 600, "MP_SH", "pfet_01v8", *SHORT_P, "BC", "EN_C", "X", "VDDA")
sch.text(NOTES["short"], -60, 650)
sch.mos(0, 800, "MN_INVC", "nfet_01v8", *INVERTER, "ENB_C", "EN_C", "VSSA", "VSSA")
sch.mos(200, 800, "MP_INVC", "pfet_01v8", *INVERTER, "ENB_C", "EN_C", "VDDA", "VDDA")

# fine units, one column each
for i in range(F):
    x = 1400 + 200 * i
    sch.mos(x, 0, "MC_U%d" % i, "nfet_01v8", *UNIT_CAP, "P%d" % i, "X", "P%d" % i, "VSSA")
    sch.mos(x, 200, "MP_DRV%d" % i, "pfet_01v8", *UNIT_DRIVE_P, "P%d" % i, "EN_F%d" % i, "VDDA", "VDDA")
    sch.mos(x, 400, "MN_DRV%d" % i, "nfet_01v8", *UNIT_DRIVE_N, "P%d" % i, "EN_F%d" % i, "VSSA", "VSSA")
sch.text(NOTES["unit"], 1340, 480)
sch.text(NOTES["drive_p"], 1340, 520)
sch.text(NOTES["drive_n"], 1340, 560)

path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "kt_trim_array.sch")
with open(path, "w") as f:
    f.write("\n".join(sch.lines) + "\n")
