Design review
=============

Each finding of the design review of the plan (R1-R15), of its second reading (C1-C2) and of
the two reviews of the core's second version (V1-V5, W1-W5) is listed with its failing case,
its severity, the fix taken into the plan or the reason for none, and the test or run that
covers it. Figures are from the CI run of commit 7d76a20 with the core extracted from its
drawing, unless a row names another run (8bace27 is the last sign-off on the schematic).
Severity is high where the case breaks a row of the specification, medium where it breaks a
project row or a budget, low where it only costs time or margin.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 20 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - State
   * - R1
     - Calibration noise never reaches the comparator while the inputs are shorted, so no window counts 9..13
     - high
     - Seeded noise source between the switches and the core, in the bench top kt_comparator_inj
     - calibrate bench (window_share, how each search ended); tests/test_inj_top.py
     - answered: every one of the 16 transistor calibrations reached CAL_DONE (216-262 cycles) with a residual of 0.008-0.237 mV
   * - R2
     - Input gates off at ss_cold; kickback leaves a memory of the last decision
     - high
     - lvt gates in kt_inswitch; settling discard in kt_cal
     - rows inswitch_ron and input_hysteresis
     - R_on met (438.6 Ohm worst, ss_cold, each gate alone); hysteresis 0.406 mV ss_hot, 0.1875 tt, 0.125 ss_cold at full trim, 0-0.05 mV at code 0 (core-hysteresis.md): pending
   * - R3
     - VINN 0.7 and 1.1 V never simulated
     - high
     - Locked ``at`` on trim_step, decision_time, input_noise and the calibration rows
     - every command bench reads the VINN level
     - answered
   * - R4
     - Offset drifts after calibration with temperature and supply
     - high
     - Hold-and-drift bench (C1)
     - hold_drift (project row, four samples at tt)
     - missed: 1.24-4.99 mV over the four samples, growing with the held code (core-hold-drift.md): pending
   * - R5
     - False trip on leaving CAL mode; an aborted search judges normal comparisons
     - high
     - SHORT = CAL_EN OR CAL_HOLD, TRIP = DEC OR BLANK, dropped windows, no acceptance after CAL_EN falls
     - logic_bench (CAL_EN dropped at every point of a window and of the cycle); transistor run of the exit (not built)
     - answered: logic_bench failures = 0 (F = 63 and F = 61); exit_transient (kt_cal in d_cosim, seven exit points, four corners) 0 failures
   * - R6
     - Search hangs or reuses stale state; TRIM_INIT overflow
     - high
     - Armed start, every start clears the search state, clamped TRIM_INIT
     - logic_bench at F = 63 and F = 61 (TRIM_INIT = -128, -K-1, K+1, 127); Icarus reset test (not built)
     - answered in the Verilator bench; the Icarus test is listed as not built
   * - R7
     - The capacitive trim law compresses, so range and first step cannot both hold
     - high
     - trim_law bench first; K = 127 with a unit near 1 fF (trim budget)
     - trim_law (twelve points), trim_range, trim_step
     - extracted: range 23.35 mV worst where proven, 9 of 80 runs unproven at full trim; step 0.984 mV at ss_hot 0.7 V and ff_hot 1.1 V: pending (core-extracted.md)
   * - R8
     - Coarse boundary gaps at ss_cold extracted
     - high
     - Coarse element no larger than F units at ss_cold; a gap counts in trim_step
     - trim_step (boundary steps and folds)
     - no gap where measured: both boundary steps fold back (5.2-5.6 mV at ff_hot 1.1 V extracted); pending with trim_step
   * - R9
     - Decision budget at ss_cold
     - high
     - Sized at ss_cold first; lvt latch inputs; the FIA frozen once CKL fires
     - decision_time at every corner and VINN
     - extracted: 1.83-1.97 ns at ss_cold after the faster latch, 2.001-2.107 ns at ss_hot, 1.32-1.51 ns elsewhere: pending (core-extracted.md, eight attempts)
   * - R10
     - Trim switch R C rule caps x; regular-Vt gates dead at mid-rail
     - medium
     - No gate in series with the latch node: varactor units with switched plates, lvt short for the coarse element (core-trim-unit.md)
     - trim array characterisation (core-trim-unit.md); trim_law and trim_step at ss_cold
     - answered: switch R C 2.7-9 ps over the corners
   * - R11
     - Cycle budget has no margin
     - medium
     - Model rows with the 1.3 guard
     - model bench (not built); transistor calibration prints its cycles
     - open: listed as not built; transistor runs took 216-262 cycles
   * - R12
     - CAL-mode and normal-mode trip points differ at the same code
     - medium
     - Matched CAL path, measured
     - row cal_vs_normal
     - matched CAL path in kt_inswitch and the input buses' clock coupling made equal (core-cal-vs-normal.md, core-input-clock-kick.md): 0.270 mV ff_hot, 0.234 tt, 0.106 ss_cold, 0.059 ss_hot: pending
   * - R13
     - Simulation cost
     - low
     - Trip points searched inside one transient; cost printed per bench
     - CI time and the bench table in the README
     - answered: `make test` 2,522 s on 8 cores in the CI run of 7d76a20 (bench-one-cycle-trials.md); cost table in the README
   * - R14
     - Latch noise referred through the FIA's static gain
     - medium
     - Latch noise referred through the gain at CKL, measured in a transient
     - noise bench (gain_at_trigger)
     - answered: noise 0.31-0.72 mV rms over the twelve points on the extracted core
   * - R15
     - A start eight codes from a coarse-on best code lands across the fold
     - low
     - Start on the side whose path crosses no coarse boundary
     - calibrate bench (start_code, best_code, moves)
     - answered: every transistor calibration started eight codes from its best code and made 7-10 moves
   * - C1
     - No bench holds an accepted code while temperature, supply or VINN move
     - high
     - hold_drift bench on mismatch samples, limit 1.5 mV
     - hold_drift (project row)
     - missed, see R4: pending
   * - C2
     - A 4.0 mV pre-trim sigma with the 1.3 guard needs 1,199 cycles for the worst of 500 samples
     - high
     - Pre-trim sigma target 3.0 mV, then 2.0 mV in the trim budget
     - pretrim_offset_sigma at every corner; model rows (not built)
     - open: pre-trim sigma 4.11-4.54 mV over the corners on the extracted core (17-18 proven samples each) against the 2.0 mV target (pending sigma_budget)
   * - V1
     - VMID at VDDA/2 moves the latch's own trim law 2.6 times between corners
     - high
     - VMID from a replica of the latch input (kt_vmid)
     - trim_law (latch_law_mv at twelve points)
     - partly: the latch's own law is 38-46 mV at tt and ss_cold, 56-67 mV at ss_hot and ff_hot (1.75 times)
   * - V2
     - An inverter-delay CKL moves 3 times against the FIA's quench
     - high
     - CKL from an FIA replica (kt_fire)
     - trim_law (gain_at_ckl, spread); core-ckl-replica-attempts.md
     - kt_fire not built after five detector attempts (pending kt_fire); trim_spread row met on the extracted core: S = 2.41 (slopes 31.0-74.5 mV per unit load)
   * - V3
     - Re-centring the plates takes charge from DP/DN and drops their common mode below the latch threshold
     - high
     - Bodies on the rails; plates pre-centred on INN; VMID from a low-impedance replica
     - decision_time at every corner; fia_cm_at_ckl (operating_points)
     - common mode at CKL 63.4 mV from VMID at ss_hot 0.7 V since the latch's input pair doubled, 29.6-41.3 mV elsewhere: pending; kick-cancel devices on DP/DN (core-latch-reset-memory.md)
   * - V4
     - A spread of 2.0 does not close the trim budget at K = 63
     - high
     - K = 127, TRIM[7:0], unit near 1 fF
     - trim_range, trim_step, supply_current
     - answered by K = 127; range met where proven (23.35 mV least), supply missed (211.8 uA): pending
   * - V5
     - Sigma 3.0 mV needs five times the input area; the lvt pMOS matches worse
     - medium
     - Smaller pMOS share of gm or regular-Vt pMOS
     - pretrim_offset_sigma
     - open: lvt pMOS pair at 1.5 times the n width; sigma 3.6-3.7 mV
   * - W1
     - A replica on INP/INN sees the signal, and an input below -Vb never fires CKL
     - high
     - Replica halves on INP and INN; late CKL from CK
     - trim_range and trim_step at every corner
     - not applicable while CKL comes from CK (kt_fire not built)
   * - W2
     - The replica's offset moves G per sample
     - medium
     - Replica as large as the main pair, or auto-zeroed
     - trim_law over samples
     - not applicable while kt_fire is not built
   * - W3
     - VMID = Vtn + 0.26 V puts the FIA's n pair in triode at ff_hot 1.1 V
     - medium
     - VMID near Vtn + 0.5 V
     - operating_points prints each pair's Vds - Vdsat at every corner and VINN
     - n pair margin at least 386 mV on the schematic (core-fia-cm-at-ckl.md); VMID bias lowered so the p pair leaves triode at VINN 0.7 V hot
   * - W4
     - Plate re-centring puts 51 fC on DP/DN at ss_cold 1.1 V
     - high
     - Plates precharged to levels that track INN (refill pulse, then replica followers)
     - decision_time and trim_law at ss_cold 1.1 V; core-plate-refill.md
     - the island starts balanced at every VINN: slope moves 1.18-1.69 times over VINN at one corner
   * - W5
     - The K = 127 point did not close its own relations
     - high
     - Relations restated; rows give way in a fixed order
     - trim budget table; rows of the specification
     - open: S = 2.41 (met), sigma 4.1-4.5 mV; step 0.984 mV and supply 211.8 uA miss
   * - D1
     - README gave the 0.24 mV residual as holding at every corner
     - low
     - Narrowed to the sixteen calibrate runs; a code one step from the best can be accepted
     - calibrate
     - answered in the README
