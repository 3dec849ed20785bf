# Device sizes (um) of the periphery cells, read by gen_periph.py.
SW_WN = 24; SW_WP = 48; SW_NFN = 6; SW_NFP = 12; SW_INV_N = 3; SW_INV_P = 6
I1N = 3; I1P = 6
I2N = 4; I2P = 14
I4N = 3; I4P = 8
I3N = 6; I3P = 15


SR_INV_N = 0.84; SR_INV_P = 0.42     # kt_srlatch input inverters (the load on LP/LN)
SR_NOR_N = 0.42; SR_NOR_P = 0.84     # kt_srlatch NORs
FF_CKN = 0.42; FF_CKP = 0.84
FF_TGN = 0.42; FF_TGP = 0.42
FF_IN = 0.42; FF_IP = 0.84
FF_FBN = 0.42; FF_FBP = 0.42
FF_ON = 0.84; FF_OP = 1.68
OR_NORN = 0.84; OR_NORP = 3.36
OR_ON = 3; OR_OP = 6
IRN = 0.84; IRP = 1.68
SW_LN = 0.35
