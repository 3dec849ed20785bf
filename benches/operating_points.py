#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import PERIOD, BenchError, Run, env, main

VCMS = (0.7, 0.9, 1.1)
FIA = "xdut.xcore.xfia"
# each pair's devices: (instance, model, drain net, source net); the halves on INP drive DN
PAIRS = {
    "n": [("xmn_%s%d" % (side, half), "nfet_01v8_lvt", "dn" if side == "inp" else "dp", "ns")
          for side in ("inp", "inn") for half in (1, 2)],
    "p": [("xmp_%s%d" % (side, half), "pfet_01v8_lvt", "dn" if side == "inp" else "dp", "ps")
          for side in ("inp", "inn") for half in (1, 2)],
}


def flat():
    """True when signoff supplies kt_core extracted: one flat subcircuit, x1/n named x1_n and its
    devices renumbered."""
    return ".subckt kt_core " in Path(env("SIGNOFF_NETLIST")).read_text().lower()


def fia(net):
    return "xdut.xcore.xfia_%s" % net if flat() else "%s.%s" % (FIA, net)


def extracted_pairs():
    """The input pairs' devices in the extracted core, found by their nets: gate on INP or INN,
    one side on DP or DN, the other on the pair's source net."""
    text = Path(env("SIGNOFF_NETLIST")).read_text().lower()
    core = text[text.index(".subckt kt_core "):]
    core = core[:core.index(".ends")]
    pairs = {"n": [], "p": []}
    for line in core.splitlines():
        t = line.split()
        if len(t) < 6 or not t[0].startswith("x"):
            continue
        d, g, s_, model = t[1], t[2], t[3], t[5]
        for pair, src, lvt in (("n", "xfia_ns", "nfet_01v8_lvt"), ("p", "xfia_ps", "pfet_01v8_lvt")):
            if model.endswith(lvt) and g in ("inp", "inn") and src in (d, s_):
                drain = s_ if d == src else d
                if drain in ("dp", "dn"):
                    pairs[pair].append((t[0], lvt, drain, "ns" if pair == "n" else "ps"))
    if any(len(v) != 4 for v in pairs.values()):
        raise BenchError("operating_points: found %d n and %d p input devices in the extracted core"
                           % (len(pairs["n"]), len(pairs["p"])))
    return pairs


def tag(value):
    return ("%g" % value).replace(".", "p")


def vdsat(instance, model):
    parent = "xdut.xcore" if flat() else FIA
    return "@m.%s.%s.msky130_fd_pr__%s[vdsat]" % (parent, instance, model)


def body():
    run = Run("operating_points")
    pairs = extracted_pairs() if flat() else PAIRS
    nets = ["xdut.ckl", "xdut.vmid", "xdut.xcore.dp", "xdut.xcore.dn", fia("ns"), fia("ps")]
    run.saves += nets + [vdsat(i, m) for pair in pairs.values() for i, m, _, _ in pair]
    run.fixture()
    run.start()
    run.set_code(0)
    run.alter("vdiff", 0.0)
    for vcm in VCMS:
        v = tag(vcm)
        run.alter("vvinn", vcm)
        run.advance(3)
        # the judged cycle's CKL edge at 10% of VDDA, where trim_law reads the gain at CKL
        run.control += ["let t_rise = tstop - %g" % (PERIOD - 1.5e-9),
                        "meas tran t_ckl_%s when v(xdut.ckl)=%.4g rise=1 from=$&t_rise" % (v, 0.1 * run.vdd)]
        run.control.append("let t_at = t_ckl_%s" % v)
        probes = {"dp": "v(xdut.xcore.dp)", "dn": "v(xdut.xcore.dn)", "vmid": "v(xdut.vmid)",
                  "ns": "v(%s)" % fia("ns"), "ps": "v(%s)" % fia("ps")}
        for pair in pairs.values():
            for instance, model, _, _ in pair:
                probes["sat_" + instance] = vdsat(instance, model)
        for name, probe in probes.items():
            run.control += ["let pv = %s" % probe, "meas tran %s_%s find pv at=$&t_at" % (name, v)]
        run.control.append("let cm_%s = ((dp_%s + dn_%s) / 2 - vmid_%s) * 1000" % (v, v, v, v))
        run.result("cm_%s" % v)
        run.result("vmid_%s" % v)
        for pair, devices in pairs.items():
            for instance, _, drain, source in devices:
                if pair == "n":
                    vds = "%s_%s - %s_%s" % (drain, v, source, v)
                else:
                    vds = "%s_%s - %s_%s" % (source, v, drain, v)
                name = "margin_%s_%s" % (instance, v)
                run.control.append("let %s = (%s - abs(sat_%s_%s)) * 1000" % (name, vds, instance, v))
                run.result(name)
    run.run("operating points of the FIA at CKL's rise, three VINN levels")

    figures = {}
    cms = []
    for vcm in VCMS:
        v = tag(vcm)
        cms.append(abs(run.get("cm_" + v)))
        figures["cm_mv_" + v] = run.get("cm_" + v)
        figures["vmid_v_" + v] = run.get("vmid_" + v)
        for pair, devices in pairs.items():
            figures["%s_pair_margin_mv_%s" % (pair, v)] = min(run.get("margin_%s_%s" % (d[0], v)) for d in devices)
    figures = dict([("cm_max_mv", max(cms))] + list(figures.items()))
    return figures, [run]


main(body)
