P["fia_n"] = (3.0, 0.5)
P["fia_n_note"] = "nMOS input pair, lvt: conducts at VINN 0.7 V at ss_cold; each device two instances (common centroid); 3 um2 per device for offset, L=0.5 for matching"
P["fia_p"] = (3.0, 0.5)
P["fia_p_note"] = "pMOS input pair, lvt: sources DP/DN's rise (see CLIFT); only ~2 uA at VINN 1.1 V and ss_cold (0.52 V source-gate); two instances per device"
P["fia_swp"] = (4.0, 0.15)
P["fia_swp_note"] = "tail switch CRT-PS, on while CK high (gate CKB at 0 V): drops a few mV of the pMOS headroom"
P["fia_swn"] = (2.0, 0.15)
P["fia_swn_note"] = "tail switch NS-CRB, on while CK high"
P["fia_chp"] = (2.0, 0.15)
P["fia_chn"] = (1.0, 0.15)
P["fia_chg_note"] = "reservoir chargers, on while CK low: recharge CRT/CRB to the rails within the 2.4 ns low phase"
P["fia_rst"] = (0.5, 0.15)
P["fia_rst_note"] = "DP/DN reset to VSSA while CK low (also clamp the kick's negative step at the falling CK edge)"
P["fia_cres"] = (5.0, 5.0)
P["fia_cres_note"] = "reservoir, ~50 fF: floats while CK high and feeds both pairs; its droop quenches the FIA (charge per cycle bounded)"
P["la_in"] = (4.0, 0.15)
P["la_in_lvt"] = True
P["la_in_note"] = "latch inputs, lvt: trigger once DP/DN pass ~0.45 V at tt, which sets the FIA gain at latch trigger (~6) and with it the trim law"
P["la_xn"] = (6.0, 0.15)
P["la_xn_note"] = "cross-coupled nMOS: regeneration; wide, so LP's own capacitance (~49 fF) keeps a 3 fF trim unit at x = 0.06"
P["la_xp"] = (4.0, 0.15)
P["la_xp_note"] = "cross-coupled pMOS: restore the winner to VDDA"
P["la_rst"] = (2.0, 0.15)
P["la_rst_note"] = "reset pMOS, CK low: LP/LN to VDDA with full trim within the low phase; SP/SN precharge through the cross nMOS"
P["la_rsti"] = None
P["F"] = 31
P["tc_tg"] = (13.0, 13.0, 2)
P["tc_note"] = "coarse gate, lvt, 31x a unit gate (W=13): R_on 340 Ohm x 24 fF = 8 ps at ss_cold, equal to a unit's R C"
P["tc_mim"] = (3.1, 3.1)
P["tc_mim_note"] = "coarse MIM ~20 fF; with its gate's channel the coarse element is ~25 units at tt, below F = 31 at ss_cold cap-high too (folds back, never gaps)"
P["tf_tg"] = (0.42, 0.42)
P["tf_note"] = "unit gate, lvt, minimum: R_on 12 kOhm x 0.64 fF = 8 ps at ss_cold with X at VDDA (46 ps at mid-rail); its on-channel is most of the 3 fF unit"
P["tf_cap"] = (0.42, 0.15)
P["tf_cap_note"] = "unit MOS capacitor, minimum nfet_01v8: 0.64 fF in inversion"
P["fia_clift"] = (6.0, 6.0)
P["fia_clift_note"] = "lift capacitor CRT-VSSA, ~72 fF: the floating CRES alone conserves the output common mode, so DP/DN reset to VSSA could not rise; the pMOS pair's charge drawn from CLIFT is what raises them"
P["fia_kick"] = (3.0, 3.0)
P["fia_kick_note"] = "kick capacitors CK-DP/DN, ~18 fF: the rising CK edge lifts DP/DN by ~0.6 V toward the latch trigger; MIM mismatch (2.8 %/sqrt(um2)) adds offset"
