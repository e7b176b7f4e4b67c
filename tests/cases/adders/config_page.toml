# Stage delay rows of both SKAFA adders, for the page tests

[[spec]]
name = "cascade4_fa_mirror_1_stage0_carry_rise"
figure = "cascade4_fa_mirror_1.stage0_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_mirror_1_stage0_carry_fall"
figure = "cascade4_fa_mirror_1.stage0_carry_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_mirror_1_stage1_carry_rise"
figure = "cascade4_fa_mirror_1.stage1_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_mirror_1_stage1_carry_fall"
figure = "cascade4_fa_mirror_1.stage1_carry_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_mirror_1_chain_cin_rise"
figure = "cascade4_fa_mirror_1.chain_cin_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_mirror_1_chain_cin_fall"
figure = "cascade4_fa_mirror_1.chain_cin_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade8_fa_mirror_1_stage0_carry_rise"
figure = "cascade8_fa_mirror_1.stage0_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade8_fa_mirror_1_stage0_carry_fall"
figure = "cascade8_fa_mirror_1.stage0_carry_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_ccmos_1_stage0_carry_rise"
figure = "cascade4_fa_ccmos_1.stage0_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_ccmos_1_stage0_carry_fall"
figure = "cascade4_fa_ccmos_1.stage0_carry_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_ccmos_1_stage1_carry_rise"
figure = "cascade4_fa_ccmos_1.stage1_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_ccmos_1_stage1_carry_fall"
figure = "cascade4_fa_ccmos_1.stage1_carry_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_ccmos_1_chain_cin_rise"
figure = "cascade4_fa_ccmos_1.chain_cin_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_ccmos_1_chain_cin_fall"
figure = "cascade4_fa_ccmos_1.chain_cin_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade8_fa_ccmos_1_stage0_carry_rise"
figure = "cascade8_fa_ccmos_1.stage0_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade8_fa_ccmos_1_stage0_carry_fall"
figure = "cascade8_fa_ccmos_1.stage0_carry_fall_ps"
stretch = true
unit = "ps"
