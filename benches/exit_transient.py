#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import PERIOD, BenchError, Run, code_bits, kt_cal_lines, main

# CAL_EN's falling edge against the cycle (CLK's rising edge at 50% is 0.05 ns, falling 2.55 ns)
OFFSETS = (0.05e-9, 0.8e-9, 1.6e-9, 2.55e-9, 3.3e-9, 4.2e-9, 4.95e-9)
CODE = -4             # TRIM_INIT: trip point about 1-3 mV below zero, so shorted inputs decide 1
VDIFF = -5e-3         # normal-mode input: reads 0 at that code
RESET_CYCLES = 8
CAL_CYCLES = 8        # per exit: in CAL mode, fewer than kt_cal's 4 discards and 22-sample window
OUT_CYCLES = 8        # then normal mode
BLANK_CYCLES = 5      # BLANK must fall within this many cycles of CAL_EN (architecture, Timing)
EDGE = 100e-12


def schedule():
    """(CAL_EN rise, CAL_EN fall) of each exit, at the 50% points."""
    exits = []
    for i, offset in enumerate(OFFSETS):
        base = (RESET_CYCLES + 1 + i * (CAL_CYCLES + OUT_CYCLES)) * PERIOD
        exits.append((base + 1e-9, base + CAL_CYCLES * PERIOD + offset))
    return exits


def pwl(edges, vdd, start):
    """A PWL source from 50% edge times, alternating from level `start`."""
    points, level = ["0 %g" % (start * vdd)], start
    for t in edges:
        points += ["%.12g %g" % (t - EDGE / 2, level * vdd), "%.12g %g" % (t + EDGE / 2, (1 - level) * vdd)]
        level = 1 - level
    return "pwl(%s)" % " ".join(points)


def false_trips(wave, exits, vth, blank_within, period=PERIOD, rise=0.05e-9):
    """Exits that leave a false trip. wave: rows (time, cal_en, blank, trip, dec). Each exit must have
    read DEC = 1 when CAL_EN fell (a decision on the shorted inputs was held), or the run cannot show
    anything and fails. TRIP is retimed on the falling edge and read on the rising one. An exit
    counts when BLANK has not fallen within blank_within of CAL_EN's fall, or, between BLANK's fall
    and CAL_EN's next rise, TRIP rises through vth (a pulse) or stands above vth at a rising CLK edge
    (n period + rise)."""
    if len(wave) < 2 or any(len(row) != 5 for row in wave):
        raise BenchError("exit_transient: the waveform is empty or garbled")
    if any(b[0] <= a[0] for a, b in zip(wave, wave[1:])):
        raise BenchError("exit_transient: the waveform's times do not rise")
    failed = []
    for i, (_, fall) in enumerate(exits):
        end = exits[i + 1][0] if i + 1 < len(exits) else wave[-1][0]
        if fall >= wave[-1][0] or end <= fall:
            raise BenchError("exit_transient: exit %d lies outside the run" % (i + 1))
        before = [row for row in wave if row[0] <= fall]
        if not before or before[-1][4] <= vth:
            raise BenchError("exit_transient: exit %d: DEC read 0 when CAL_EN fell, so no decision on the "
                             "shorted inputs was held" % (i + 1))
        after = [row for row in wave if fall < row[0] < end]
        low = [row[0] for row in after if row[2] < vth]
        if not low or low[0] > fall + blank_within:
            failed.append(i + 1)
            continue
        open_ = [row for row in after if row[0] >= low[0]]
        pulse = any(a[3] <= vth < b[3] for a, b in zip(open_, open_[1:]))
        edges = [n * period + rise for n in range(int(low[0] / period), int(end / period) + 1)]
        read = [[row for row in open_ if row[0] <= t] for t in edges if low[0] < t < end]
        held = any(rows and rows[-1][3] > vth for rows in read)
        if pulse or held:
            failed.append(i + 1)
    return failed


def body():
    run = Run("exit_transient")
    run.hsa = False
    run.fixture(code_drive=False)
    exits = schedule()
    reset_fall = RESET_CYCLES * PERIOD + 1e-9
    run.lines += [
        "vreset reset 0 %s" % pwl([reset_fall], run.vdd, 1),
        "vcal cal_en 0 %s" % pwl([t for pair in exits for t in pair], run.vdd, 0),
    ] + ["vti%d ti%d 0 dc %g" % (b, b, bit * run.vdd) for b, bit in enumerate(code_bits(CODE))]
    run.lines += kt_cal_lines(run.vdd)
    t_end = exits[-1][1] + OUT_CYCLES * PERIOD
    run.control += ["alter vdiff dc = %g" % VDIFF,
                    "save time cal_en blank trip dec",
                    "tran 100p %.12g 0 100p" % t_end,
                    "wrdata exit.wave v(cal_en) v(blank) v(trip) v(dec)"]
    run.run("leaving CAL mode at %d points of the cycle, kt_cal in d_cosim" % len(exits))

    wave = []
    for line in (run.dir / "exit.wave").read_text().splitlines():
        try:
            cols = [float(x) for x in line.split()]
        except ValueError:
            continue
        if len(cols) == 8:
            wave.append([cols[0], cols[1], cols[3], cols[5], cols[7]])
    failed = false_trips(wave, exits, run.vth, BLANK_CYCLES * PERIOD)
    figures = {"failures": len(failed), "exits": len(exits)}
    figures.update({"exit_%d_offset_ns" % (i + 1): o * 1e9 for i, o in enumerate(OFFSETS)})
    figures.update({"exit_%d_failed" % (i + 1): int(i + 1 in failed) for i in range(len(exits))})
    return figures, [run]


if __name__ == "__main__":
    main(body)
