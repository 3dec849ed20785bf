#!/usr/bin/env python3
import bisect
import math
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import F, K, PERIOD, ROOT, BenchError, Run, kt_cal_lines, main, narrow
from noise_est import estimate

COSIM = ROOT / "build/cosim/kt_cal_cosim.so"
LIMIT = 1100          # cycles
WINDOW = 22
CHUNK = 23            # cycles between checks of CAL_DONE
NB = K.bit_length() + 1   # bits of TRIM and TRIM_INIT


def start_code(best):
    """Eight codes from best, on a side whose path to best crosses no coarse boundary (m = F to F+1
    on either side); best - 8 where that holds, else best + 8."""
    def crosses(a, b):
        lo, hi = sorted((a, b))
        return (lo <= F and hi >= F + 1) or (lo <= -(F + 1) and hi >= -F)
    for cand in (best - 8, best + 8):
        if -K <= cand <= K and not crosses(cand, best):
            return cand
    raise BenchError("no start code eight codes from %d without crossing a coarse boundary" % best)


def cosim_lines(vdd):
    """kt_cal in d_cosim with its controls held, and the seeded input noise."""
    return (["vreset reset 0 dc {vdd}", "vcal cal_en 0 dc 0"]
            + ["vti%d ti%d 0 dc 0" % (b, b) for b in range(NB)]
            + kt_cal_lines(vdd)
            + ["* seeded input noise between the switches and the core, stepping at 3 ns (CLK low)",
               "vnz nz 0 dc 0 trrandom(2 5n 3n {noise_sigma} 0)",
               "vnzon nzon 0 dc 0",
               "bvinj vinj 0 v = v(nz) * v(nzon)"])


def set_code_bits(run, vector):
    """TRIM_INIT = the signed code in `vector`, in two's complement."""
    run.control.append("let ucode = %s + %d * (%s lt 0)" % (vector, 2 ** NB, vector))
    for b in range(NB):
        run.control.append("let bit = floor(ucode / %d) - 2 * floor(ucode / %d)" % (2 ** b, 2 ** (b + 1)))
        run.control.append("let vbit = bit * %.4g" % run.vdd)
        run.alter("vti%d" % b, "vbit")


def windows(path, t_start, t_done, vth):
    """Counts of ones in the last 22 samples of each code's dwell, from the saved waveforms."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 4:
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                continue
    if not rows:
        raise BenchError("calibrate: no waveform written")
    # wrdata writes time/value pairs for every vector: t dec t trim0 ... t trim7
    times = [r[0] for r in rows]
    def value(col, t):
        i = min(bisect.bisect_left(times, t), len(rows) - 1)
        return rows[i][col]
    samples = []
    n = int(t_start / PERIOD) + 1
    while n * PERIOD < t_done:
        t = n * PERIOD + 0.5e-9
        dec = value(1, t) > vth
        code = sum((1 << b) for b in range(NB) if value(3 + 2 * b, t) > vth)
        code = code - 2 ** NB if code >= 2 ** (NB - 1) else code
        samples.append((code, dec))
        n += 1
    dwells, cur = [], []
    for code, dec in samples:
        if cur and code != cur[-1][0]:
            dwells.append(cur)
            cur = []
        cur.append((code, dec))
    if cur:
        dwells.append(cur)
    counts = [sum(d for _, d in dw[-WINDOW:]) for dw in dwells if len(dw) >= WINDOW]
    return counts, len(dwells) - 1


def body():
    vn_mv, details, noise_runs = estimate("calibrate")
    if not COSIM.exists():
        raise BenchError("%s is missing: run make cosim" % COSIM)
    run = Run("calibrate")
    run.quick()                  # the trip-point searches take one cycle a trial (keabench.QUICK_PHASE)
    run.hsa = False
    run.saves += ["dec", "cal_done", "blank"] + ["trim%d" % b for b in range(NB)]
    run.fixture(top="kt_comparator_inj", code_drive=False)
    run.lines = [".param noise_sigma=%.6g" % (vn_mv * 1e-3)] + run.lines + cosim_lines(run.vdd)
    run.start()
    # 2. best code: binary search on the sign of the trip point, RESET high, no noise
    run.control += ["let clo = %d" % -K, "let chi = %d" % K, "let bs = 0", "while bs lt %d" % NB,
                    "let cmid = floor((clo + chi) / 2)"]
    set_code_bits(run, "cmid")
    run.advance(3)               # loaded at the next falling edge, then one settling, one judged
    run.read_decision("dd", "dec")       # TRIP is held high by BLANK while RESET is high
    run.control += ["if dd", "let clo = cmid", "else", "let chi = cmid", "end",
                    "let bs = bs + 1", "end"]
    run.result("clo")
    run.result("chi")
    for tag in ("clo", "chi"):
        set_code_bits(run, tag)
        run.advance(1)
        run.search("trip_" + tag, span=narrow(3))   # a step from zero; 31 mV beyond the range ends the run
    run.control += ["let best = clo", "if abs(trip_chi) lt abs(trip_clo)", "let best = chi", "end",
                    "let tbest = trip_clo", "if abs(trip_chi) lt abs(trip_clo)", "let tbest = trip_chi", "end"]
    run.result("best")
    run.result("tbest")
    # 3. the start code is computed in control by the same rule as start_code(); checked after the run
    run.control += [
        "let scode = best - 8",
        "if (scode lt %d) | ((scode le %d) & (best ge %d)) | ((scode le %d) & (best ge %d))"
        % (-K, F, F + 1, -(F + 1), -F),
        "let scode = best + 8", "end"]
    run.result("scode")
    set_code_bits(run, "scode")
    run.advance(2)
    run.control += ["let t_start = tstop"]
    run.result("t_start")
    run.alter("vreset", 0.0)
    run.alter("vcal", run.vdd)
    run.alter("vnzon", 1.0)
    run.control += ["let done = 0", "let ncheck = 0", "while (done eq 0) & (ncheck lt %d)" % (LIMIT // CHUNK + 1)]
    run.advance(CHUNK)
    run.read_decision("done", "cal_done")
    run.control += ["let ncheck = ncheck + 1", "end"]
    run.control += ["let t_end = tstop"]
    run.result("t_end")
    run.result("done")
    run.control += ["let t_done = t_start + %g" % (LIMIT * PERIOD), "if done",
                    "meas tran t_done when v(cal_done)=%.4g rise=1 from=$&t_start" % run.vth, "end"]
    run.result("t_done")
    run.control += ["wrdata calib.wave v(dec) " + " ".join("v(trim%d)" % b for b in range(NB))]
    # 4. residual: noise off, CAL_EN low, noise-free trip point at the final code
    run.alter("vnzon", 0.0)
    run.alter("vcal", 0.0)
    run.advance(3)
    run.search("residual_trip", span=narrow(3))
    run.run("calibration with kt_cal in d_cosim, seeded noise between the switches and the core")
    r = run.results
    best = int(round(run.get("best")))
    scode = int(round(run.get("scode")))
    if scode != start_code(best):
        raise BenchError("start code %d in the deck differs from the rule's %d" % (scode, start_code(best)))
    t_start, t_done = run.get("t_start"), run.get("t_done")
    done = run.get("done") > 0
    done_cycles = math.ceil((t_done - t_start) / PERIOD - 1e-6) if done else LIMIT
    counts, moves = windows(run.dir / "calib.wave", t_start, t_done, run.vth)
    share = sum(1 for c in counts if 1 <= c <= WINDOW - 1) / len(counts) if counts else 0.0
    last = counts[-1] if counts else -1
    final_code = _final_code(run)
    ended_window = 1 if done and 9 <= last <= 13 else 0
    ended_end = 1 if done and not ended_window and abs(final_code) == K else 0
    ended_rev = 1 if done and not ended_window and not ended_end else 0
    figures = {
        "residual_mv": abs(run.get("residual_trip")),
        "done_cycles": done_cycles,
        "noise_mv": vn_mv,
        "start_code": scode, "best_code": best, "best_trip_mv": run.get("tbest"),
        "final_code": final_code, "moves": moves, "windows": len(counts),
        "window_share": share, "last_count": last,
        "ended_window": ended_window, "ended_reversal": ended_rev, "ended_range_end": ended_end,
    }
    return figures, noise_runs + [run]


def _final_code(run):
    rows = [l.split() for l in (run.dir / "calib.wave").read_text().split("\n") if l.split()]
    last = [float(x) for x in rows[-1]]
    code = sum((1 << b) for b in range(NB) if last[3 + 2 * b] > run.vth)
    return code - 2 ** NB if code >= 2 ** (NB - 1) else code


main(body)
