# A spec row with a line that is not key = value
[[spec]]
name = "cascade4_fa_x_stage0_carry_rise"
figure = "cascade4_fa_x.stage0_carry_rise_ps"
unit "ps"
