* kt_comparator_inj: the benches' own top, kt_comparator with one source added in series with INP
* between the input switches and the core (design review, finding R1): in CAL mode both inputs sit on
* VINN, so noise or a test offset at the pins never reaches the core differentially. v(VINJ) (a port,
* driven by the bench) is added to INP. Everything else must stay equal to spice/kt_comparator.spice,
* which tests/test_inj_top.py checks.
.subckt kt_comparator_inj
+ VINP VINN CLK CAL_EN CAL_HOLD BLANK ENP_C ENP_F0 ENP_F1 ENP_F2 ENP_F3 ENP_F4 ENP_F5 ENP_F6 ENP_F7
+ ENP_F8 ENP_F9 ENP_F10 ENP_F11 ENP_F12 ENP_F13 ENP_F14 ENP_F15 ENP_F16 ENP_F17 ENP_F18 ENP_F19
+ ENP_F20 ENP_F21 ENP_F22 ENP_F23 ENP_F24 ENP_F25 ENP_F26 ENP_F27 ENP_F28 ENP_F29 ENP_F30 ENN_C
+ ENN_F0 ENN_F1 ENN_F2 ENN_F3 ENN_F4 ENN_F5 ENN_F6 ENN_F7 ENN_F8 ENN_F9 ENN_F10 ENN_F11 ENN_F12
+ ENN_F13 ENN_F14 ENN_F15 ENN_F16 ENN_F17 ENN_F18 ENN_F19 ENN_F20 ENN_F21 ENN_F22 ENN_F23 ENN_F24
+ ENN_F25 ENN_F26 ENN_F27 ENN_F28 ENN_F29 ENN_F30 DEC TRIP VDDA VSSA VINJ
* short the inputs while calibrating or while kt_cal holds the short after CAL_EN fell
xshort CAL_EN CAL_HOLD SHORT VDDA VSSA kt_or2
xsw VINP VINN SHORT INPS INN VDDA VSSA kt_inswitch
* the bench's source between the switches and the core: INP = INPS + v(VINJ)
binj INP INPS v = v(VINJ)
xclk CLK CK CKB CKR VDDA VSSA kt_clkbuf
xcore INP INN CK CKB LP LN
+ ENP_C ENP_F0 ENP_F1 ENP_F2 ENP_F3 ENP_F4 ENP_F5 ENP_F6 ENP_F7 ENP_F8 ENP_F9 ENP_F10 ENP_F11 ENP_F12
+ ENP_F13 ENP_F14 ENP_F15 ENP_F16 ENP_F17 ENP_F18 ENP_F19 ENP_F20 ENP_F21 ENP_F22 ENP_F23 ENP_F24
+ ENP_F25 ENP_F26 ENP_F27 ENP_F28 ENP_F29 ENP_F30 ENN_C ENN_F0 ENN_F1 ENN_F2 ENN_F3 ENN_F4 ENN_F5
+ ENN_F6 ENN_F7 ENN_F8 ENN_F9 ENN_F10 ENN_F11 ENN_F12 ENN_F13 ENN_F14 ENN_F15 ENN_F16 ENN_F17 ENN_F18
+ ENN_F19 ENN_F20 ENN_F21 ENN_F22 ENN_F23 ENN_F24 ENN_F25 ENN_F26 ENN_F27 ENN_F28 ENN_F29 ENN_F30
+ VDDA VSSA kt_core
* hold the decision while the latch resets, then retime it on the falling edge
xsr LP LN Q QB VDDA VSSA kt_srlatch
xff Q CKR DEC VDDA VSSA kt_retime_ff
xtrip DEC BLANK TRIP VDDA VSSA kt_or2
.ends kt_comparator_inj
