# Parameter sets of the XOR study of the device PCells against SG13_dev

sets = [
    # documented example
    { device = "nmos", w = 1.0, l = 0.13, ng = 4 },
    # nmos: one finger over w
    { device = "nmos", w = 0.15, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.155, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.2, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.215, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.25, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.29, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.295, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.3, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.305, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.35, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.5, l = 0.13, ng = 1 },
    { device = "nmos", w = 0.74, l = 0.13, ng = 1 },
    { device = "nmos", w = 1.12, l = 0.13, ng = 1 },
    { device = "nmos", w = 2.0, l = 0.13, ng = 1 },
    { device = "nmos", w = 5.0, l = 0.13, ng = 1 },
    # nmos: gate length
    { device = "nmos", w = 1.0, l = 0.15, ng = 1 },
    { device = "nmos", w = 1.0, l = 0.18, ng = 1 },
    { device = "nmos", w = 1.0, l = 0.5, ng = 1 },
    { device = "nmos", w = 1.0, l = 1.0, ng = 1 },
    { device = "nmos", w = 0.5, l = 0.2, ng = 2 },
    { device = "nmos", w = 2.0, l = 0.35, ng = 4 },
    # nmos: fingers on and off the 10 nm multiples, under and over 0.30 um
    { device = "nmos", w = 0.45, l = 0.13, ng = 2 },
    { device = "nmos", w = 0.5, l = 0.13, ng = 2 },
    { device = "nmos", w = 0.62, l = 0.13, ng = 2 },
    { device = "nmos", w = 0.63, l = 0.13, ng = 2 },
    { device = "nmos", w = 0.9, l = 0.13, ng = 3 },
    { device = "nmos", w = 0.66, l = 0.13, ng = 3 },
    { device = "nmos", w = 0.645, l = 0.13, ng = 3 },
    { device = "nmos", w = 1.2, l = 0.13, ng = 4 },
    { device = "nmos", w = 0.84, l = 0.13, ng = 4 },
    { device = "nmos", w = 2.0, l = 0.13, ng = 5 },
    { device = "nmos", w = 0.775, l = 0.13, ng = 5 },
    { device = "nmos", w = 1.5, l = 0.13, ng = 6 },
    { device = "nmos", w = 0.93, l = 0.13, ng = 6 },
    { device = "nmos", w = 2.24, l = 0.13, ng = 7 },
    { device = "nmos", w = 1.225, l = 0.13, ng = 7 },
    { device = "nmos", w = 2.4, l = 0.13, ng = 8 },
    { device = "nmos", w = 1.28, l = 0.13, ng = 8 },
    { device = "nmos", w = 4.0, l = 0.13, ng = 8 },
    # pmos: one finger over w
    { device = "pmos", w = 0.15, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.155, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.2, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.215, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.25, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.29, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.295, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.3, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.305, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.35, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.5, l = 0.13, ng = 1 },
    { device = "pmos", w = 0.74, l = 0.13, ng = 1 },
    { device = "pmos", w = 1.12, l = 0.13, ng = 1 },
    { device = "pmos", w = 2.0, l = 0.13, ng = 1 },
    { device = "pmos", w = 5.0, l = 0.13, ng = 1 },
    # pmos: gate length
    { device = "pmos", w = 1.0, l = 0.15, ng = 1 },
    { device = "pmos", w = 1.0, l = 0.18, ng = 1 },
    { device = "pmos", w = 1.0, l = 0.5, ng = 1 },
    { device = "pmos", w = 1.0, l = 1.0, ng = 1 },
    { device = "pmos", w = 0.5, l = 0.2, ng = 2 },
    { device = "pmos", w = 2.0, l = 0.35, ng = 4 },
    # pmos: fingers on and off the 10 nm multiples, under and over 0.30 um
    { device = "pmos", w = 0.45, l = 0.13, ng = 2 },
    { device = "pmos", w = 0.5, l = 0.13, ng = 2 },
    { device = "pmos", w = 0.62, l = 0.13, ng = 2 },
    { device = "pmos", w = 0.63, l = 0.13, ng = 2 },
    { device = "pmos", w = 0.9, l = 0.13, ng = 3 },
    { device = "pmos", w = 0.66, l = 0.13, ng = 3 },
    { device = "pmos", w = 0.645, l = 0.13, ng = 3 },
    { device = "pmos", w = 1.2, l = 0.13, ng = 4 },
    { device = "pmos", w = 0.84, l = 0.13, ng = 4 },
    { device = "pmos", w = 2.0, l = 0.13, ng = 5 },
    { device = "pmos", w = 0.775, l = 0.13, ng = 5 },
    { device = "pmos", w = 1.5, l = 0.13, ng = 6 },
    { device = "pmos", w = 0.93, l = 0.13, ng = 6 },
    { device = "pmos", w = 2.24, l = 0.13, ng = 7 },
    { device = "pmos", w = 1.225, l = 0.13, ng = 7 },
    { device = "pmos", w = 2.4, l = 0.13, ng = 8 },
    { device = "pmos", w = 1.28, l = 0.13, ng = 8 },
    { device = "pmos", w = 4.0, l = 0.13, ng = 8 },
    # ntap1
    { device = "ntap1", w = 0.78, l = 0.78 },
    { device = "ntap1", w = 1.0, l = 0.78 },
    { device = "ntap1", w = 0.78, l = 2.0 },
    { device = "ntap1", w = 1.5, l = 1.5 },
    { device = "ntap1", w = 2.0, l = 3.0 },
    { device = "ntap1", w = 0.96, l = 1.22 },
    # ptap1
    { device = "ptap1", w = 0.78, l = 0.78 },
    { device = "ptap1", w = 1.0, l = 0.78 },
    { device = "ptap1", w = 0.78, l = 2.0 },
    { device = "ptap1", w = 1.5, l = 1.5 },
    { device = "ptap1", w = 2.0, l = 3.0 },
    { device = "ptap1", w = 0.96, l = 1.22 },
]

# Sets the kit's PCells draw without contacts. The kit's nmos and pmos leave
# out Cont on a finger under 0.30 um whose width is no multiple of 10 nm, so
# these sets are errors and can't be compared (DR-4).

[[miss]]
set = "nmos_w0.155_l0.13_ng1"
reason = "The kit's nmos draws no Cont on its 0.155 um finger; ours draws a contact row."
error = "the kit's nmos draws no Cont"

[[miss]]
set = "nmos_w0.215_l0.13_ng1"
reason = "The kit's nmos draws no Cont on its 0.215 um finger; ours draws a contact row."
error = "the kit's nmos draws no Cont"

[[miss]]
set = "nmos_w0.295_l0.13_ng1"
reason = "The kit's nmos draws no Cont on its 0.295 um finger; ours draws a contact row."
error = "the kit's nmos draws no Cont"

[[miss]]
set = "nmos_w0.45_l0.13_ng2"
reason = "The kit's nmos draws no Cont on its 0.225 um fingers; ours draws a contact row."
error = "the kit's nmos draws no Cont"

[[miss]]
set = "nmos_w0.645_l0.13_ng3"
reason = "The kit's nmos draws no Cont on its 0.215 um fingers; ours draws a contact row."
error = "the kit's nmos draws no Cont"

[[miss]]
set = "nmos_w0.775_l0.13_ng5"
reason = "The kit's nmos draws no Cont on its 0.155 um fingers; ours draws a contact row."
error = "the kit's nmos draws no Cont"

[[miss]]
set = "nmos_w0.93_l0.13_ng6"
reason = "The kit's nmos draws no Cont on its 0.155 um fingers; ours draws a contact row."
error = "the kit's nmos draws no Cont"

[[miss]]
set = "nmos_w1.225_l0.13_ng7"
reason = "The kit's nmos draws no Cont on its 0.175 um fingers; ours draws a contact row."
error = "the kit's nmos draws no Cont"

[[miss]]
set = "pmos_w0.155_l0.13_ng1"
reason = "The kit's pmos draws no Cont on its 0.155 um finger; ours draws a contact row."
error = "the kit's pmos draws no Cont"

[[miss]]
set = "pmos_w0.215_l0.13_ng1"
reason = "The kit's pmos draws no Cont on its 0.215 um finger; ours draws a contact row."
error = "the kit's pmos draws no Cont"

[[miss]]
set = "pmos_w0.295_l0.13_ng1"
reason = "The kit's pmos draws no Cont on its 0.295 um finger; ours draws a contact row."
error = "the kit's pmos draws no Cont"

[[miss]]
set = "pmos_w0.45_l0.13_ng2"
reason = "The kit's pmos draws no Cont on its 0.225 um fingers; ours draws a contact row."
error = "the kit's pmos draws no Cont"

[[miss]]
set = "pmos_w0.645_l0.13_ng3"
reason = "The kit's pmos draws no Cont on its 0.215 um fingers; ours draws a contact row."
error = "the kit's pmos draws no Cont"

[[miss]]
set = "pmos_w0.775_l0.13_ng5"
reason = "The kit's pmos draws no Cont on its 0.155 um fingers; ours draws a contact row."
error = "the kit's pmos draws no Cont"

[[miss]]
set = "pmos_w0.93_l0.13_ng6"
reason = "The kit's pmos draws no Cont on its 0.155 um fingers; ours draws a contact row."
error = "the kit's pmos draws no Cont"

[[miss]]
set = "pmos_w1.225_l0.13_ng7"
reason = "The kit's pmos draws no Cont on its 0.175 um fingers; ours draws a contact row."
error = "the kit's pmos draws no Cont"
