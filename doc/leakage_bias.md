# Leakage below the kit's

Our leakage states lie below the kit's because the kit's figures contain a conductance of 1 pS across the drain-bulk, source-bulk and drain-source of every MOS finger, the usual default minimum conductance of a circuit simulator, whereas ngspice's `gmin` option does not reach the kit's PSP devices, so our figures leave it out. `make leakage-split` (`python -m umsel.leakage_split`, into `reports/leakage_split_tt.json`) runs each of five states in one deck twice, once as characterised and once with these shunts placed as 1 TΩ resistors per finger, and splits the power among the sources. For sg13g2_inv_1 the gap to the kit is 2.88 pW in state !A (40.66 pW against 43.54 pW) and 2.94 pW in state A (79.53 pW against 82.47 pW), which is VDD squared times the 2 pS from the off device's drain to its bulk and source, and the shunted figures are 43.54 pW and 82.41 pW. The split rules out a kit that counts the supply alone, because with A high the input source delivers 25.43 pW of our 79.53 pW as gate current of the on NMOS, and without it the kit's figure would lie far below ours. With the shunts sg13g2_nand2_1 A&!B goes from 38.31 pW to 43.37 pW (kit 43.35 pW), sg13g2_dfrbpq_1 !CLK&D&RESET_B&Q from 506.58 pW to 548.13 pW (kit 548.11 pW) and sg13g2_dfrbp_2 CLK&D&RESET_B&Q&!Q_N from 716.06 pW to 766.17 pW (kit 766.07 pW), with a shunt set for each finger of its two-finger output devices. Run on every written state of the nine cells (`python -m umsel.leakage_split --out build/tt/leakage_split_all.json` followed by the nine cell names, 142 states in 65 s with `UMSEL_JOBS=2`), the median error of the 78 states that the kit covers falls from 6.61 % to 0.0045 %, and 71 of them meet the kit within 0.074 %. For each of the other seven the kit's figure is, within 0.01 %, our shunted figure of another state, with Q and Q_N swapped in four states of sg13g2_sdfbbp_1, and with CLK high for the two sg13g2_slgcp_1 kit states that name no CLK (one of them also with GCLK high), so these point to the kit's `when` strings and not to the devices.
