import math
from pathlib import Path

from keabench import F, PERIOD, BenchError, Run, env, narrow

HOLD_DROP = 0.3        # V below VDDA: latch trigger
F_LOW = 1e5            # Hz: lower end of the integration


def fia_net(name):
    """The FIA's inner net inside kt_core: x1/n of the schematic is x1_n in the extracted core,
    which signoff supplies as one flat subcircuit."""
    flat = ".subckt kt_core " in Path(env("SIGNOFF_NETLIST")).read_text().lower()
    return ("xfia_%s" if flat else "xfia.%s") % name


def core_instance(name, enables="en0"):
    """kt_core with every trim enable on one node (code 0)."""
    return ("%s inp inn ck ckb cke ckeb ckp ckpb ckl vmid lp ln %s vdda 0 kt_core"
            % (name, " ".join([enables] * (2 * F + 2))))


def transient(bench):
    run = Run(bench)
    core = "xdut.xcore"
    run.saves += ["xdut.ck", "xdut.ckl", core + ".dp", core + ".dn",
                  core + "." + fia_net("crt"), core + "." + fia_net("crb")]
    run.fixture()
    run.start()
    run.set_code(0)
    run.search("trip0", span=narrow(3))      # code 0: within 31 mV of zero
    for sign, tag in ((1, "hi"), (-1, "lo")):
        run.control.append("let vin = trip0 / 1000 + %g" % (sign * 0.5e-3))
        run.alter("vdiff", "vin")
        run.advance(2)
        run.control += [
            "let t_rise = tstop - %g" % (PERIOD - 1.5e-9),
            "let ddiff = v(%s.dp) - v(%s.dn)" % (core, core),
            "meas tran tck_%s when v(xdut.ck)=%.4g rise=1 from=$&t_rise" % (tag, run.vth),
            "meas tran ttrig_%s when v(xdut.ckl)=%.4g rise=1 from=$&t_rise" % (tag, run.vth),
            "meas tran dd_%s find ddiff at=$&ttrig_%s" % (tag, tag),
            "let tmid_%s = (tck_%s + ttrig_%s) / 2" % (tag, tag, tag),
        ]
        for node, name in ((fia_net("crt"), "crt"), (fia_net("crb"), "crb"), ("dp", "dpm"), ("dn", "dnm")):
            run.control.append("meas tran %s_%s find v(%s.%s) at=$&tmid_%s" % (name, tag, core, node, tag))
        for node, name in (("dp", "dpt"), ("dn", "dnt")):
            run.control.append("meas tran %s_%s find v(%s.%s) at=$&ttrig_%s" % (name, tag, core, node, tag))
        for name in ("tck", "ttrig", "dd", "crt", "crb", "dpm", "dnm", "dpt", "dnt"):
            run.result("%s_%s" % (name, tag))
    run.result("trip0")
    run.run("noise estimate: trigger time, gain at trigger and operating points", tag="noise_tran")
    r = run.results
    op = {}
    for name in ("tck", "ttrig", "crt", "crb", "dpm", "dnm", "dpt", "dnt"):
        op[name] = (run.get(name + "_hi") + run.get(name + "_lo")) / 2
    op["t_int"] = op["ttrig"] - op["tck"]
    op["gain"] = (run.get("dd_hi") - run.get("dd_lo")) / 1e-3
    if op["t_int"] <= 0 or op["gain"] <= 0:
        raise BenchError("noise: no latch trigger or no FIA gain (t_int %g s, gain %g)" % (op["t_int"], op["gain"]))
    return op, run


def _noise_run(bench, tag, lines, out, src):
    run = Run(bench)
    run.transient = False
    run.lines += [".option sparse"] + lines
    run.control += ["noise %s %s dec 20 %g 1e11" % (out, src, F_LOW),
                    "setplot noise1",
                    "wrdata %s inoise_spectrum" % (tag + ".psd")]
    run.run("noise: " + tag, tag=tag)
    return run


def _integrate(path, f_max):
    rows = []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 2:
            try:
                rows.append((float(parts[0]), float(parts[1])))
            except ValueError:
                continue
    if len(rows) < 10:
        raise BenchError("noise: spectrum %s has %d points" % (path, len(rows)))
    total = 0.0
    for (f0, s0), (f1, s1) in zip(rows, rows[1:]):
        if f0 >= f_max:
            break
        f1c = min(f1, f_max)
        total += 0.5 * (s0 * s0 + s1 * s1) * (f1c - f0)
    return math.sqrt(total)


def estimate(bench):
    """Returns (vn_mv, details, runs)."""
    op, tran = transient(bench)
    f_max = 1.0 / (2.0 * op["t_int"])
    # the input path and the whole core at mid-integration, the FIA's plates and DP/DN held at
    # their operating points, the latch in reset; out = the FIA's differential output current
    fia_lines = [
        "vdda vdda 0 {vdd}", "ven0 en0 0 0",
        "vck ck 0 {vdd}", "vckb ckb 0 0", "vcke cke 0 {vdd}", "vckeb ckeb 0 0", "vckp ckp 0 0", "vckpb ckpb 0 {vdd}",
        "vckl ckl 0 0", "vshort short 0 0",
        "vvmid vmid 0 %.6g" % ((op["dpm"] + op["dnm"]) / 2),
        "vvinn vinn_s 0 {vcm}",
        "vdiff vinp_s vinn_s dc 0 ac 1",
        "rinp vinp_s vinp 1k", "rinn vinn_s vinn 1k",
        "xsw vinp vinn short inp inn vdda 0 kt_inswitch",
        core_instance("xc"),
        "vcrt xc.%s 0 %.6g" % (fia_net("crt"), op["crt"]), "vcrb xc.%s 0 %.6g" % (fia_net("crb"), op["crb"]),
        "vdp xc.dp 0 %.6g" % op["dpm"], "vdn xc.dn 0 %.6g" % op["dnm"],
        "hout out 0 poly(2) vdp vdn 0 1 -1",
    ]
    fia = _noise_run(bench, "noise_fia", fia_lines, "v(out)", "vdiff")
    v_fia = _integrate(fia.dir / "noise_fia.psd", f_max)
    hold = "%.6g" % (float(fia.vdd) - HOLD_DROP)
    # the whole core with CKL high and the FIA's tails open, DP/DN held at their values at the
    # trigger, LP/LN held near the top of their fall; out = the latch's differential current
    latch_lines = [
        "vdda vdda 0 {vdd}", "ven0 en0 0 0",
        "vck ck 0 {vdd}", "vckb ckb 0 0", "vcke cke 0 0", "vckeb ckeb 0 {vdd}", "vckp ckp 0 0", "vckpb ckpb 0 {vdd}",
        "vckl ckl 0 {vdd}", "vvmid vmid 0 %.6g" % ((op["dpt"] + op["dnt"]) / 2),
        "vinp inp 0 {vcm}", "vinn inn 0 {vcm}",
        core_instance("xc"),
        "vdpb dpb 0 %.6g" % op["dpt"], "vdnb xc.dn 0 %.6g" % op["dnt"],
        "vdiff xc.dp dpb dc 0 ac 1",
        "vlp lp 0 %s" % hold, "vln ln 0 %s" % hold,
        "hout out 0 poly(2) vlp vln 0 1 -1",
    ]
    latch = _noise_run(bench, "noise_latch", latch_lines, "v(out)", "vdiff")
    v_latch = _integrate(latch.dir / "noise_latch.psd", f_max)
    vn = math.sqrt(v_fia ** 2 + (v_latch / op["gain"]) ** 2)
    details = {"vn_fia_mv": v_fia * 1e3, "vn_latch_in_mv": v_latch * 1e3,
               "gain_at_trigger": op["gain"], "t_int_ns": op["t_int"] * 1e9, "f_max_mhz": f_max / 1e6}
    return vn * 1e3, details, [tran, fia, latch]
