# Spec rows for the reader: an include, other tables, a multi-line value
include = "limits.toml"

[library]
cells = ["fa_x"]

[[spec]]
name = "cascade4_fa_x_stage0_carry_rise"
figure = "cascade4_fa_x.stage0_carry_rise_ps"   # first stage
stretch = true
unit = "ps"
about = "stage 0 delay [COUT to COUT]"

[[spec]]
name = "cascade4_fa_x_stage0_carry_fall"
figure = "cascade4_fa_x.stage0_carry_fall_ps"
stretch = true
unit = "ps"
out_of_reach = [
    "first attempt [a]",
    "second attempt",
]

[[spec]]
name = "cascade4_fa_x_high"
figure = "cascade4_fa_x.high_min_pct"
min = 90
unit = "% of vdd"

[[spec]]
name = "cascade8_fa_x_chain_cin_rise"
figure = "cascade8_fa_x.chain_cin_rise_ps"
stretch = true
unit = "ps"
