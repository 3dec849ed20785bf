// kt_cal_cosim: kt_cal (F = 63) for ngspice's d_cosim, with one input and one output vector.
//
//   din[0] CLK   din[1] RESET   din[2] CAL_EN   din[3] DEC   din[11:4] TRIM_INIT[7:0]
//   dout[0] CAL_DONE   dout[1] CAL_HOLD   dout[2] BLANK   dout[10:3] TRIM[7:0]
//   dout[11] ENP_C   dout[74:12] ENP_F[62:0]   dout[75] ENN_C   dout[138:76] ENN_F[62:0]
//
// In the instance line the first node of each vector is its most significant bit:
//   adut [TRIM_INIT7 ... TRIM_INIT0 DEC CAL_EN RESET CLK]
//        [ENN_F62 ... ENN_F0 ENN_C ENP_F62 ... ENP_F0 ENP_C
//         TRIM7 ... TRIM0 BLANK CAL_HOLD CAL_DONE] dut
//   .model dut d_cosim simulation="/work/main/build/cosim/kt_cal_cosim.so" delay=100p
// Bridges: adc_bridge rise_delay = fall_delay = 100p, dac_bridge t_rise = t_fall = 100p
// (the XSPICE defaults are 1 ns), thresholds at half the supply.
module kt_cal_cosim (
  input  logic [11:0]  din,
  output logic [138:0] dout
);
  kt_cal #(.F(63)) u_cal (
    .CLK      (din[0]),
    .RESET    (din[1]),
    .CAL_EN   (din[2]),
    .DEC      (din[3]),
    .TRIM_INIT(din[11:4]),
    .CAL_DONE (dout[0]),
    .CAL_HOLD (dout[1]),
    .BLANK    (dout[2]),
    .TRIM     (dout[10:3]),
    .ENP_C    (dout[11]),
    .ENP_F    (dout[74:12]),
    .ENN_C    (dout[75]),
    .ENN_F    (dout[138:76])
  );
endmodule
