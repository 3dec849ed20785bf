kt_inswitch on-resistance: every gate over input 0.7 to 1.1 V
* R_on = (gate input - gate output) / itest; the other input sits voff away, so a path wired to
* the wrong input reads about 5 kOhm more
.param itest=10u voff=0.05
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vin vin 0 0.9
Vof vofs vin {voff}
Vlo slo 0 0
Vhi shi 0 {vdd}
* normal mode (SHORT low): VINP -> INP through TG A
XA vin vofs slo inpa inna vdda vssa kt_inswitch
IA inpa 0 {itest}
* normal mode (SHORT low): VINN -> INN through TG N
XN vofs vin slo inpn innn vdda vssa kt_inswitch
IN innn 0 {itest}
* calibration mode (SHORT high): VINN -> TG M -> M, then M -> R_P -> TG B -> INP and M -> R_N -> TG C -> INN
XB vofs vin shi inpb innb vdda vssa kt_inswitch
IBP inpb 0 {itest}
IBN innb 0 {itest}
.dc Vin 0.7 1.1 0.005

* the rule holds for the gates alone: in calibration mode TG B and TG C are measured from their
* node behind R_CAL, which sits itest R_CAL (about 10 mV) below the input; TG M carries both
* paths' current
.meas dc ron_vinp_inp_normal_ohm max par('(v(vin)-v(inpa))/itest')
.meas dc ron_vinn_inn_normal_ohm max par('(v(vin)-v(innn))/itest')
.meas dc ron_tg_b_short_ohm max par('(v(xb.rp)-v(inpb))/itest')
.meas dc ron_tg_c_short_ohm max par('(v(xb.rn)-v(innb))/itest')
.meas dc ron_tg_m_short_ohm max par('(v(vin)-v(xb.m))/(2*itest)')
.meas dc ron_max_ohm param='max(max(max(ron_vinp_inp_normal_ohm, ron_vinn_inn_normal_ohm), max(ron_tg_b_short_ohm, ron_tg_c_short_ohm)), ron_tg_m_short_ohm)'

* calibration-mode paths from VINN, R_CAL and the shared TG M included
.meas dc r_cal_path_inp_ohm max par('(v(vin)-v(inpb))/itest')
.meas dc r_cal_path_inn_ohm max par('(v(vin)-v(innb))/itest')
.meas dc r_cal_path_mismatch_ohm max par('abs(v(inpb)-v(innb))/itest')

* R12: the gate on INP in calibration mode against normal mode, worst over the range
.meas dc ron_mode_mismatch_max_ohm max par('abs((v(vin)-v(inpa))-(v(xb.rp)-v(inpb)))/itest')
.end
