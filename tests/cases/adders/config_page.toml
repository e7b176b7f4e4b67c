# Cascade rows of the SKAFA adders, for the page tests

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

[[spec]]
name = "cascade4_fa_mirror_1_high"
figure = "cascade4_fa_mirror_1.high_min_pct"
min = 90
unit = "% of vdd"

[[spec]]
name = "cascade4_fa_mirror_1_low"
figure = "cascade4_fa_mirror_1.low_max_pct"
min = -5
max = 10
unit = "% of vdd"

[[spec]]
name = "cascade8_fa_mirror_1_high"
figure = "cascade8_fa_mirror_1.high_min_pct"
min = 90
unit = "% of vdd"

[[spec]]
name = "cascade8_fa_mirror_1_low"
figure = "cascade8_fa_mirror_1.low_max_pct"
min = -5
max = 10
unit = "% of vdd"

[[spec]]
name = "cascade4_fa_ccmos_1_high"
figure = "cascade4_fa_ccmos_1.high_min_pct"
min = 90
unit = "% of vdd"

[[spec]]
name = "cascade4_fa_ccmos_1_low"
figure = "cascade4_fa_ccmos_1.low_max_pct"
min = -5
max = 10
unit = "% of vdd"

[[spec]]
name = "cascade8_fa_ccmos_1_high"
figure = "cascade8_fa_ccmos_1.high_min_pct"
min = 90
unit = "% of vdd"

[[spec]]
name = "cascade8_fa_ccmos_1_low"
figure = "cascade8_fa_ccmos_1.low_max_pct"
min = -5
max = 10
unit = "% of vdd"

[[spec]]
name = "cascade4_fa_gdi_1_high"
figure = "cascade4_fa_gdi_1.high_min_pct"
min = 90
unit = "% of vdd"

[[spec]]
name = "cascade4_fa_gdi_1_low"
figure = "cascade4_fa_gdi_1.low_max_pct"
min = -5
max = 10
unit = "% of vdd"

[[spec]]
name = "cascade8_fa_gdi_1_high"
figure = "cascade8_fa_gdi_1.high_min_pct"
min = 90
unit = "% of vdd"

[[spec]]
name = "cascade8_fa_gdi_1_low"
figure = "cascade8_fa_gdi_1.low_max_pct"
min = -5
max = 10
unit = "% of vdd"

[[spec]]
name = "cascade4_fa_gdi_1_stage0_carry_rise"
figure = "cascade4_fa_gdi_1.stage0_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_gdi_1_stage0_carry_fall"
figure = "cascade4_fa_gdi_1.stage0_carry_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_gdi_1_stage1_carry_rise"
figure = "cascade4_fa_gdi_1.stage1_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_gdi_1_stage1_carry_fall"
figure = "cascade4_fa_gdi_1.stage1_carry_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_gdi_1_chain_cin_rise"
figure = "cascade4_fa_gdi_1.chain_cin_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade4_fa_gdi_1_chain_cin_fall"
figure = "cascade4_fa_gdi_1.chain_cin_fall_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade8_fa_gdi_1_stage0_carry_rise"
figure = "cascade8_fa_gdi_1.stage0_carry_rise_ps"
stretch = true
unit = "ps"

[[spec]]
name = "cascade8_fa_gdi_1_stage0_carry_fall"
figure = "cascade8_fa_gdi_1.stage0_carry_fall_ps"
stretch = true
unit = "ps"
