// kt_cal_cosim: kt_cal (F = 31) for ngspice's d_cosim under Verilator, with ONE input vector
// and ONE output vector, so that vlnggen cannot reorder pins.
//
//   din[0] CLK   din[1] RESET   din[2] CAL_EN   din[3] DEC   din[10:4] TRIM_INIT[6:0]
//   dout[0] CAL_DONE   dout[1] CAL_HOLD   dout[2] BLANK   dout[9:3] TRIM[6:0]
//   dout[10] ENP_C   dout[41:11] ENP_F[30:0]   dout[42] ENN_C   dout[73:43] ENN_F[30:0]
//
// Node order in the instance line: the FIRST node of each vector is its MOST significant
// bit (vlnggen's shim maps node index i to bit msb - i, for inputs and outputs alike).
// Measured in build/run_logic/cosim (cosim_smoke.sp, cosim_bits.sp): TRIM_INIT = -3 and
// -64 read back as TRIM = -3 and -63, all 31 ENN_F bits (dout[73:43]) high at k = -63.
// So the instance reads, node by node:
//   adut [TRIM_INIT6 TRIM_INIT5 TRIM_INIT4 TRIM_INIT3 TRIM_INIT2 TRIM_INIT1 TRIM_INIT0
//         DEC CAL_EN RESET CLK]
//        [ENN_F30 ... ENN_F0 ENN_C ENP_F30 ... ENP_F0 ENP_C
//         TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BLANK CAL_HOLD CAL_DONE] dut
//   .model dut d_cosim simulation="/work/main/build/cosim/kt_cal_cosim.so" delay=100p
// Bridges: adc_bridge rise_delay = fall_delay = 100p and dac_bridge t_rise = t_fall = 100p
// (the XSPICE defaults are 1 ns, a fifth of the cycle); threshold at half the supply.
//
// Build: make -f mk/logic.mk cosim (ngspice vlnggen, in build/cosim). Two departures from
// a plain "ngspice vlnggen -- --timing": dout is wider than 64 bits, which the installed
// shim (ngspice's verilator_shim.cpp) cannot address, so the build uses a copy with bit
// access for any width (docs/notes/logic-cosim-wide-vector.md); and --timing is left out, because
// kt_cal has no delays, Verilator then builds no verilated_timing.o and vlnggen's link
// step asks for it (docs/notes/logic-cosim-timing.md). Without --timing the shim evaluates
// the model after every input change, which is all a zero-delay design needs.
module kt_cal_cosim (
  input  logic [10:0] din,
  output logic [73:0] dout
);
  kt_cal #(.F(31)) u_cal (
    .CLK      (din[0]),
    .RESET    (din[1]),
    .CAL_EN   (din[2]),
    .DEC      (din[3]),
    .TRIM_INIT(din[10:4]),
    .CAL_DONE (dout[0]),
    .CAL_HOLD (dout[1]),
    .BLANK    (dout[2]),
    .TRIM     (dout[9:3]),
    .ENP_C    (dout[10]),
    .ENP_F    (dout[41:11]),
    .ENN_C    (dout[42]),
    .ENN_F    (dout[73:43])
  );
endmodule
