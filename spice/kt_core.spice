.subckt kt_core INP INN CK CKB CKE CKEB CKP CKPB CKL VMID LP LN ENP_C ENP_F0 ENP_F1 ENP_F2 ENP_F3 ENP_F4
+ ENP_F5 ENP_F6 ENP_F7 ENP_F8 ENP_F9 ENP_F10 ENP_F11 ENP_F12 ENP_F13 ENP_F14 ENP_F15 ENP_F16
+ ENP_F17 ENP_F18 ENP_F19 ENP_F20 ENP_F21 ENP_F22 ENP_F23 ENP_F24 ENP_F25 ENP_F26 ENP_F27
+ ENP_F28 ENP_F29 ENP_F30 ENP_F31 ENP_F32 ENP_F33 ENP_F34 ENP_F35 ENP_F36 ENP_F37 ENP_F38
+ ENP_F39 ENP_F40 ENP_F41 ENP_F42 ENP_F43 ENP_F44 ENP_F45 ENP_F46 ENP_F47 ENP_F48 ENP_F49
+ ENP_F50 ENP_F51 ENP_F52 ENP_F53 ENP_F54 ENP_F55 ENP_F56 ENP_F57 ENP_F58 ENP_F59 ENP_F60
+ ENP_F61 ENP_F62 ENN_C ENN_F0 ENN_F1 ENN_F2 ENN_F3 ENN_F4 ENN_F5 ENN_F6 ENN_F7 ENN_F8 ENN_F9
+ ENN_F10 ENN_F11 ENN_F12 ENN_F13 ENN_F14 ENN_F15 ENN_F16 ENN_F17 ENN_F18 ENN_F19 ENN_F20
+ ENN_F21 ENN_F22 ENN_F23 ENN_F24 ENN_F25 ENN_F26 ENN_F27 ENN_F28 ENN_F29 ENN_F30 ENN_F31
+ ENN_F32 ENN_F33 ENN_F34 ENN_F35 ENN_F36 ENN_F37 ENN_F38 ENN_F39 ENN_F40 ENN_F41 ENN_F42
+ ENN_F43 ENN_F44 ENN_F45 ENN_F46 ENN_F47 ENN_F48 ENN_F49 ENN_F50 ENN_F51 ENN_F52 ENN_F53
+ ENN_F54 ENN_F55 ENN_F56 ENN_F57 ENN_F58 ENN_F59 ENN_F60 ENN_F61 ENN_F62 VDDA VSSA

* preamplifier: INP's inverters drive DN, INN's drive DP (DP > DN while INP > INN)
XFIA INP INN CK CKB CKE CKEB CKP CKPB VMID DP DN VDDA VSSA kt_fia

* latch: DP's input discharges LP, and LP falling first means TRIP = 1
XLATCH DP DN CKL LP LN VDDA VSSA kt_latch

* trim: k > 0 loads LP and raises the trip point, k < 0 loads LN
XTRIMP LP ENP_C ENP_F0 ENP_F1 ENP_F2 ENP_F3 ENP_F4 ENP_F5 ENP_F6 ENP_F7 ENP_F8 ENP_F9 ENP_F10
+ ENP_F11 ENP_F12 ENP_F13 ENP_F14 ENP_F15 ENP_F16 ENP_F17 ENP_F18 ENP_F19 ENP_F20 ENP_F21
+ ENP_F22 ENP_F23 ENP_F24 ENP_F25 ENP_F26 ENP_F27 ENP_F28 ENP_F29 ENP_F30 ENP_F31 ENP_F32
+ ENP_F33 ENP_F34 ENP_F35 ENP_F36 ENP_F37 ENP_F38 ENP_F39 ENP_F40 ENP_F41 ENP_F42 ENP_F43
+ ENP_F44 ENP_F45 ENP_F46 ENP_F47 ENP_F48 ENP_F49 ENP_F50 ENP_F51 ENP_F52 ENP_F53 ENP_F54
+ ENP_F55 ENP_F56 ENP_F57 ENP_F58 ENP_F59 ENP_F60 ENP_F61 ENP_F62 VDDA VSSA kt_trim_array
XTRIMN LN ENN_C ENN_F0 ENN_F1 ENN_F2 ENN_F3 ENN_F4 ENN_F5 ENN_F6 ENN_F7 ENN_F8 ENN_F9 ENN_F10
+ ENN_F11 ENN_F12 ENN_F13 ENN_F14 ENN_F15 ENN_F16 ENN_F17 ENN_F18 ENN_F19 ENN_F20 ENN_F21
+ ENN_F22 ENN_F23 ENN_F24 ENN_F25 ENN_F26 ENN_F27 ENN_F28 ENN_F29 ENN_F30 ENN_F31 ENN_F32
+ ENN_F33 ENN_F34 ENN_F35 ENN_F36 ENN_F37 ENN_F38 ENN_F39 ENN_F40 ENN_F41 ENN_F42 ENN_F43
+ ENN_F44 ENN_F45 ENN_F46 ENN_F47 ENN_F48 ENN_F49 ENN_F50 ENN_F51 ENN_F52 ENN_F53 ENN_F54
+ ENN_F55 ENN_F56 ENN_F57 ENN_F58 ENN_F59 ENN_F60 ENN_F61 ENN_F62 VDDA VSSA kt_trim_array

.ends kt_core
