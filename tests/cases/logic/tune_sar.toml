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

# A pulse on rst_n starts at a given edge and phase and lasts low_ns, so it
# can fall and rise between two clock edges.
[[pulse]]
label = "reset_pulse_in_ramp_of_step_2"
first = "nominal"
reset_edge = 104
phase_ns = 10.0
low_ns = 200.0
second = "rc_0p8_offset_plus_5mv"

[[pulse]]
label = "reset_glitch_at_strobe_of_step_3"
first = "code_31"
reset_edge = 125
phase_ns = 5.0
low_ns = 20.0
second = "code_0"

[[pulse]]
label = "reset_pulse_in_wait"
first = "rc_1p9_offset_plus_2mv"
reset_edge = 30
phase_ns = 40.0
low_ns = 50.0
second = "nominal"

# SEQUENCE EDGES
# Levels after the edge before and after the edge itself, at a cycle of every
# step (or of the listed steps), or at one edge counted from reset release.
[[edge]]
label = "wait_starts"
case = "nominal"
edge = 0
before = { code = 0, strobe = 0, ramp_rst = 0, plate_rst = 0, hold = 0, tune_en = 0, done = 0 }
after = { code = 0, strobe = 0, ramp_rst = 1, plate_rst = 1, hold = 1, tune_en = 1, done = 0 }

[[edge]]
label = "first_trial"
case = "nominal"
edge = 64
before = { code = 0, strobe = 0, ramp_rst = 1, plate_rst = 1, hold = 1 }
after = { code = 16, strobe = 0, ramp_rst = 1, plate_rst = 1, hold = 1 }

[[edge]]
label = "plate_rst_before_ramp_rst"
case = "nominal"
cycle = 2
before = { plate_rst = 1, ramp_rst = 1 }
after = { plate_rst = 0, ramp_rst = 1 }

[[edge]]
label = "ramp_rst_before_hold"
case = "nominal"
cycle = 3
before = { plate_rst = 0, ramp_rst = 1, hold = 1 }
after = { plate_rst = 0, ramp_rst = 0, hold = 1 }

[[edge]]
label = "hold_falls"
case = "nominal"
cycle = 4
before = { ramp_rst = 0, hold = 1, strobe = 0 }
after = { ramp_rst = 0, hold = 0, strobe = 0 }

[[edge]]
label = "hold_rises"
case = "nominal"
cycle = 12
before = { hold = 0, strobe = 0 }
after = { hold = 1, strobe = 0 }

[[edge]]
label = "strobe_after_hold"
case = "nominal"
cycle = 13
before = { hold = 1, strobe = 0 }
after = { hold = 1, strobe = 1 }

[[edge]]
label = "strobe_falls_at_next_step"
case = "nominal"
cycle = 0
steps = [1, 2, 3, 4]
before = { strobe = 1, hold = 1, ramp_rst = 0, plate_rst = 0 }
after = { strobe = 0, hold = 1, ramp_rst = 1, plate_rst = 1 }

# Every trial of code_0_far is dropped, and every trial of code_31_far kept.
[[edge]]
label = "no_read_at_edge_14"
case = "code_0_far"
edge = 78
before = { code = 16, strobe = 1 }
after = { code = 16, strobe = 1 }

[[edge]]
label = "read_at_edge_15_drops"
case = "code_0_far"
edge = 79
before = { code = 16, strobe = 1 }
after = { code = 0, strobe = 1 }

[[edge]]
label = "trial_after_a_kept_bit"
case = "code_31_far"
edge = 96
before = { code = 24, strobe = 1 }
after = { code = 28, strobe = 0 }

[[edge]]
label = "last_read"
case = "code_0_far"
edge = 143
before = { code = 1, strobe = 1, done = 0 }
after = { code = 0, strobe = 1, done = 0 }

[[edge]]
label = "done_rises"
case = "code_31_far"
edge = 144
before = { code = 31, strobe = 1, ramp_rst = 0, plate_rst = 0, hold = 1, tune_en = 1, done = 0 }
after = { code = 31, strobe = 0, ramp_rst = 0, plate_rst = 0, hold = 0, tune_en = 0, done = 1 }

# COMPARATOR TIMING
# The read edge lies two clocks (125 ns) after the rising strobe. A decision
# that comes after it is read one step late.
[[read]]
label = "decision_5ns_before_edge_15"
case = "rc_0p8_offset_plus_5mv"
decision_ns = 120.0

[[read]]
label = "decision_5ns_after_edge_15"
case = "rc_0p8_offset_plus_5mv"
decision_ns = 130.0
