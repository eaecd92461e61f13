# sg13g2_sdfbbp_1, a scan flip-flop with clear and preset, for the state list of a cell whose
# clear and preset can both be asserted

[cell.sg13g2_sdfbbp_1]
kind = "flipflop"
inputs = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]
outputs = ["Q", "Q_N"]
function = { Q = "IQ", Q_N = "IQN" }
clock = "CLK"
ff = { state = ["IQ", "IQN"], clocked_on = "CLK", next_state = "(D&!SCE)|(SCD&SCE)", clear = "!RESET_B", preset = "!SET_B" }

[[cell.sg13g2_sdfbbp_1.async]]
pin = "RESET_B"
active = 0
sets = { Q = 0, Q_N = 1 }

[[cell.sg13g2_sdfbbp_1.async]]
pin = "SET_B"
active = 0
sets = { Q = 1, Q_N = 0 }

[cell.sg13g2_sdfbbp_1.preset]
Q0 = [{ CLK = 0, D = 0, RESET_B = 1, SCD = 0, SCE = 0, SET_B = 1 }, { CLK = 1 }, { CLK = 0 }]
Q1 = [{ CLK = 0, D = 1, RESET_B = 1, SCD = 0, SCE = 0, SET_B = 1 }, { CLK = 1 }, { CLK = 0 }]
