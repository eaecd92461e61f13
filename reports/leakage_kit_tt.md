# Leakage against the kit

Our states in `liberty/umsel_tt.lib` against the states of the same meaning in the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. The error is |ours - kit| / kit. A kit state matches one of ours when it gives the same level to every pin that both name, and the most specific match is taken.

The median error over 78 states is 6.6 % (limit 50 %).

## Worst states

| cell | our state | kit state | ours (pW) | kit (pW) | error |
|---|---|---|---|---|---|
| sg13g2_slgcp_1 | !CLK&!GATE&SCE&!GCLK | !GATE&SCE&!GCLK | 340.24 | 439.84 | 22.6 % |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 788.11 | 928.20 | 15.1 % |
| sg13g2_nand2_1 | A&!B | A*!B | 38.31 | 43.35 | 11.6 % |
| sg13g2_slgcp_1 | !CLK&!GATE&!SCE&!GCLK | !GATE&!SCE&!GCLK | 379.06 | 422.38 | 10.3 % |
| sg13g2_sdfbbp_1 | !CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | !CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 584.74 | 637.86 | 8.3 % |
| sg13g2_dfrbpq_1 | !CLK&D&!RESET_B&!Q | !CLK&D&!RESET_B&!Q | 412.66 | 446.69 | 7.6 % |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&Q | !CLK&D&RESET_B&Q | 506.58 | 548.11 | 7.6 % |
| sg13g2_dfrbp_1 | !CLK&D&!RESET_B&!Q&Q_N | !CLK&D&!RESET_B&!Q&Q_N | 453.32 | 490.23 | 7.5 % |
| sg13g2_dfrbpq_1 | CLK&D&!RESET_B&!Q | CLK&D&!RESET_B&!Q | 411.90 | 445.34 | 7.5 % |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&Q | CLK&!D&RESET_B&Q | 514.72 | 556.17 | 7.5 % |

## States the kit does not cover

These states have no kit state of the same meaning, so they are left out of the median.

| cell | our state | ours (pW) |
|---|---|---|
| sg13g2_slgcp_1 | CLK&!GATE&!SCE&GCLK | 469.25 |
| sg13g2_slgcp_1 | CLK&!GATE&SCE&GCLK | 409.71 |
| sg13g2_slgcp_1 | CLK&GATE&!SCE&!GCLK | 468.27 |
| sg13g2_slgcp_1 | CLK&GATE&SCE&!GCLK | 437.54 |
| sg13g2_sdfbbp_1 | !CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 670.71 |
| sg13g2_sdfbbp_1 | !CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N | 598.11 |
| sg13g2_sdfbbp_1 | !CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 684.07 |
| sg13g2_sdfbbp_1 | !CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N | 591.37 |
| sg13g2_sdfbbp_1 | !CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 677.34 |
| sg13g2_sdfbbp_1 | !CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N | 648.15 |
| sg13g2_sdfbbp_1 | !CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N | 749.88 |
| sg13g2_sdfbbp_1 | !CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N | 646.34 |
| sg13g2_sdfbbp_1 | !CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N | 639.61 |
| sg13g2_sdfbbp_1 | !CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 764.55 |
| sg13g2_sdfbbp_1 | !CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N | 789.64 |
| sg13g2_sdfbbp_1 | !CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N | 687.18 |
| sg13g2_sdfbbp_1 | !CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 656.49 |
| sg13g2_sdfbbp_1 | !CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 758.23 |
| sg13g2_sdfbbp_1 | !CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N | 592.57 |
| sg13g2_sdfbbp_1 | !CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 678.54 |
| sg13g2_sdfbbp_1 | !CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N | 630.98 |
| sg13g2_sdfbbp_1 | !CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 732.72 |
| sg13g2_sdfbbp_1 | !CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N | 639.58 |
| sg13g2_sdfbbp_1 | !CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N | 741.31 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 695.52 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N | 640.81 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 765.75 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N | 790.85 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N | 670.01 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N | 731.29 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N | 678.61 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N | 756.34 |
| sg13g2_sdfbbp_1 | !CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N | 739.88 |
| sg13g2_sdfbbp_1 | CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 672.74 |
| sg13g2_sdfbbp_1 | CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 684.23 |
| sg13g2_sdfbbp_1 | CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N | 686.11 |
| sg13g2_sdfbbp_1 | CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 697.59 |
| sg13g2_sdfbbp_1 | CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N | 679.37 |
| sg13g2_sdfbbp_1 | CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 690.86 |
| sg13g2_sdfbbp_1 | CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N | 679.46 |
| sg13g2_sdfbbp_1 | CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N | 777.46 |
| sg13g2_sdfbbp_1 | CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 711.77 |
| sg13g2_sdfbbp_1 | CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N | 725.14 |
| sg13g2_sdfbbp_1 | CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N | 718.40 |
| sg13g2_sdfbbp_1 | CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 778.06 |
| sg13g2_sdfbbp_1 | CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N | 779.68 |
| sg13g2_sdfbbp_1 | CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N | 718.49 |
| sg13g2_sdfbbp_1 | CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 687.80 |
| sg13g2_sdfbbp_1 | CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 785.80 |
| sg13g2_sdfbbp_1 | CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N | 680.57 |
| sg13g2_sdfbbp_1 | CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 692.05 |
| sg13g2_sdfbbp_1 | CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N | 662.29 |
| sg13g2_sdfbbp_1 | CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 760.29 |
| sg13g2_sdfbbp_1 | CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N | 670.89 |
| sg13g2_sdfbbp_1 | CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N | 768.88 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 726.83 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N | 719.60 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 779.26 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N | 780.88 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N | 701.32 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N | 762.60 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N | 709.92 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N | 856.10 |
| sg13g2_sdfbbp_1 | CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N | 771.20 |
