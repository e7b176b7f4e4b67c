# Spec rows for the reader: a cascade row in seconds
[[spec]]
name = "cascade4_fa_x_stage0_carry_rise"
figure = "cascade4_fa_x.stage0_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_x_stage0_carry_fall"
figure = "cascade4_fa_x.stage0_carry_fall_s"
stretch = true
unit = "s"
