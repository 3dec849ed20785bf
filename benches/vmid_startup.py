#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import F, PERIOD, BenchError, Run, main

# supply ramp time and run length of each copy: each run ends 0.6 and 0.49 us after its ramp,
# far beyond the settling it measures (under 0.11 us) plus the STEADY cycles that judge it
RAMPS = {"slow": (1e-6, 1.6e-6), "fast": (10e-9, 0.5e-6)}
TOL = 0.01            # within 1% of the final value
STEADY = 20           # the last 20 samples must agree within a tenth of TOL
SAMPLE_BEFORE = 0.1e-9    # each cycle's sample: just before CLK rises, at the end of the reset phase


def settling(times, values, tol=TOL, steady=STEADY):
    """(time after which every sample lies within tol of the last, final value). Fails when the run
    ends before the samples settle, or when there are too few to tell."""
    if len(values) < steady + 1 or len(times) != len(values):
        raise BenchError("vmid_startup: %d samples, %d times" % (len(values), len(times)))
    final = values[-1]
    if final <= 0:
        raise BenchError("vmid_startup: VMID ends at %g V" % final)
    tail = values[-steady:]
    if (max(tail) - min(tail)) > tol / 10 * final:
        raise BenchError("vmid_startup: VMID still moves %.3g V over the last %d cycles"
                         % (max(tail) - min(tail), steady))
    settled = times[0]
    for t, v in zip(times, values):
        if abs(v - final) > tol * final:
            settled = None
        elif settled is None:
            settled = t
    if settled is None:
        raise BenchError("vmid_startup: VMID never settles")
    return settled, final


def copy(name, ramp):
    """kt_vmid with its load: the core (the FIA's reset switches tie DP/DN to VMID every cycle) at
    code 0 and the clock buffer, from a supply that ramps from 0 over `ramp`. The clock and the
    input levels follow the supply, so that no pin is driven above an unpowered rail."""
    lines = [
        "vdda_S vdda_S 0 pwl(0 0 %g {vdd})" % ramp,
        "vpulse_S pulse_S 0 pulse(0 1 0 100p 100p 2.4n 5n)",
        "bclk_S clk_S 0 v = v(vdda_S) * v(pulse_S)",
        "bin_S in_S 0 v = v(vdda_S) * {vcm} / {vdd}",
        "rinp_S in_S inp_S 1k",
        "rinn_S in_S inn_S 1k",
        "xclk_S clk_S ck_S ckb_S ckl_S ckr_S ckp_S ckpb_S cke_S ckeb_S vdda_S 0 kt_clkbuf",
        "xvmid_S vmid_S vdda_S 0 kt_vmid",
        "xcore_S inp_S inn_S ck_S ckb_S cke_S ckeb_S ckp_S ckpb_S ckl_S vmid_S lp_S ln_S %s vdda_S 0 kt_core"
        % " ".join(["0"] * (2 * F + 2)),
    ]
    return [line.replace("_S", "_" + name) for line in lines]


def body():
    figures, runs = {}, []
    for name, (ramp, run_time) in RAMPS.items():
        # each ramp in a run of its own length: the fast ramp's copy needs a third of the slow one's
        run = Run("vmid_startup")
        run.lines += copy(name, ramp)
        nodes = ["vmid_" + name, "vdda_" + name]
        run.control += ["save time " + " ".join(nodes),
                        "tran 100p %g 0 100p" % run_time,
                        "wrdata vmid_%s.txt %s" % (name, " ".join("v(%s)" % n for n in nodes))]
        run.run("VMID from a supply ramp of %g s, the clock running" % ramp, tag="run_" + name)
        runs.append(run)

        rows = []
        for line in (run.dir / ("vmid_%s.txt" % name)).read_text().splitlines():
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                continue
        if not rows or len(rows[0]) != 2 * len(nodes):
            raise BenchError("vmid_startup: vmid_%s.txt holds no waveform" % name)
        times, values, i = [], [], 0
        n = 1
        while n * PERIOD - SAMPLE_BEFORE <= run_time:
            t = n * PERIOD - SAMPLE_BEFORE
            while i + 1 < len(rows) and rows[i + 1][0] <= t:
                i += 1
            times.append(t)
            values.append(rows[i][1])
            n += 1
        settled, final = settling(times, values)
        figures["settle_ns_" + name] = settled * 1e9
        figures["after_ramp_ns_" + name] = max(0.0, settled - ramp) * 1e9
        figures["vmid_v_" + name] = final
    figures = dict([("after_ramp_ns", max(figures["after_ramp_ns_" + n] for n in RAMPS))] + list(figures.items()))
    return figures, runs


if __name__ == "__main__":
    main(body)
