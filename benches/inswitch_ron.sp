kt_inswitch on-resistance: every on-path over input 0.7 to 1.1 V
* R_on = (input - output) / itest; the other input sits voff away, so a path wired to the
* wrong input reads about 5 kOhm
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
* calibration mode (SHORT high): VINN -> INP through TG B, VINN -> INN through TG N
XB vofs vin shi inpb innb vdda vssa kt_inswitch
IBP inpb 0 {itest}
IBN innb 0 {itest}
.dc Vin 0.7 1.1 0.005
.meas dc ron_vinp_inp_normal_ohm max par('(v(vin)-v(inpa))/itest')
.meas dc ron_vinn_inn_normal_ohm max par('(v(vin)-v(innn))/itest')
.meas dc ron_vinn_inp_short_ohm max par('(v(vin)-v(inpb))/itest')
.meas dc ron_vinn_inn_short_ohm max par('(v(vin)-v(innb))/itest')
.meas dc ron_max_ohm param='max(max(ron_vinp_inp_normal_ohm, ron_vinn_inn_normal_ohm), max(ron_vinn_inp_short_ohm, ron_vinn_inn_short_ohm))'
* R12: the INP path in calibration mode against normal mode, worst over the range
.meas dc ron_mode_mismatch_max_ohm max par('abs(v(inpa)-v(inpb))/itest')
.end
