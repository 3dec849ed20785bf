# Device sizes (um) of the periphery cells, read by gen_periph.py.
SW_WN = 24; SW_WP = 48; SW_NFN = 6; SW_NFP = 12; SW_INV_N = 3; SW_INV_P = 6
# kt_clkbuf: CK ~35 fF (7.5 um of gate, ~5 fF wiring, two 3x3 um MIM kickback caps in series with DP/DN), CKB ~15 fF
I1N = 3; I1P = 5
I2N = 5; I2P = 9.5
TGN = 1; TGP = 1
I3N = 1.5; I3P = 1.6


SR_INV_N = 0.84; SR_INV_P = 0.42     # kt_srlatch input inverters (the load on LP/LN)
SR_NOR_N = 0.42; SR_NOR_P = 0.84     # kt_srlatch NORs
FF_CKN = 0.42; FF_CKP = 0.84
FF_TGN = 0.42; FF_TGP = 0.42
FF_IN = 0.42; FF_IP = 0.84
FF_FBN = 0.42; FF_FBP = 0.42
FF_ON = 0.84; FF_OP = 1.68
OR_NORN = 0.84; OR_NORP = 3.36
OR_ON = 3; OR_OP = 6
IRN = 0.42; IRP = 0.84
SW_LN = 0.35
