# Every case is one search from reset against the model's comparator. Each
# threshold ratio of codes 1 to 31 adds three more: exactly at it and one
# relative step to either side.

[thresholds]
relative_step = 1e-4

# ENDS OF THE CODE RANGE
[[case]]
label = "code_31_far"
rc_ratio = 0.4
offset_v = 0.0

[[case]]
label = "code_31_beyond"
rc_ratio = 0.6
offset_v = 0.0

[[case]]
label = "code_31"
rc_ratio = 0.67
offset_v = 0.0

[[case]]
label = "code_0"
rc_ratio = 1.9
offset_v = 0.0

[[case]]
label = "code_0_beyond"
rc_ratio = 2.5
offset_v = 0.0

[[case]]
label = "code_0_far"
rc_ratio = 3.0
offset_v = 0.0

[[case]]
label = "nominal"
rc_ratio = 1.0
offset_v = 0.0

# COMPARATOR OFFSET
[[case]]
label = "rc_0p7_offset_minus_5mv"
rc_ratio = 0.7
offset_v = -0.005

[[case]]
label = "rc_0p7_offset_minus_2mv"
rc_ratio = 0.7
offset_v = -0.002

[[case]]
label = "rc_0p7_offset_plus_2mv"
rc_ratio = 0.7
offset_v = 0.002

[[case]]
label = "rc_0p7_offset_plus_5mv"
rc_ratio = 0.7
offset_v = 0.005

[[case]]
label = "rc_0p8_offset_minus_5mv"
rc_ratio = 0.8
offset_v = -0.005

[[case]]
label = "rc_0p8_offset_minus_2mv"
rc_ratio = 0.8
offset_v = -0.002

[[case]]
label = "rc_0p8_offset_plus_2mv"
rc_ratio = 0.8
offset_v = 0.002

[[case]]
label = "rc_0p8_offset_plus_5mv"
rc_ratio = 0.8
offset_v = 0.005

[[case]]
label = "rc_1p0_offset_minus_5mv"
rc_ratio = 1.0
offset_v = -0.005

[[case]]
label = "rc_1p0_offset_minus_2mv"
rc_ratio = 1.0
offset_v = -0.002

[[case]]
label = "rc_1p0_offset_plus_2mv"
rc_ratio = 1.0
offset_v = 0.002

[[case]]
label = "rc_1p0_offset_plus_5mv"
rc_ratio = 1.0
offset_v = 0.005

[[case]]
label = "rc_1p9_offset_minus_5mv"
rc_ratio = 1.9
offset_v = -0.005

[[case]]
label = "rc_1p9_offset_minus_2mv"
rc_ratio = 1.9
offset_v = -0.002

[[case]]
label = "rc_1p9_offset_plus_2mv"
rc_ratio = 1.9
offset_v = 0.002

[[case]]
label = "rc_1p9_offset_plus_5mv"
rc_ratio = 1.9
offset_v = 0.005

# RESETS
# An interrupted search is cut by rst_n at a seeded edge and phase, held low
# for a seeded number of clocks, and followed by a whole search of another
# seeded case. A recalibration pulses rst_n after done.
[interrupted]
count = 8
seed = 41

[[recalibration]]
first = "code_31"
second = "code_0"

[[recalibration]]
first = "nominal"
second = "rc_0p8_offset_plus_5mv"

[[recalibration]]
first = "code_0_far"
second = "nominal"
