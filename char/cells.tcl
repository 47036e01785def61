# index axes shared by every cell: input transition (20-80 time) in ns, load in pF.
# the transitions reach 10 ns because zh33_schmitt_nand2_1 gives 7.8 ns at 0.18 pF
# at ss_125C_3v30, and the inner points sit where the Schmitt cells' delays bend.
# between points zh33_inv_1 interpolates up to 6 ps off at 6 fF and below, near the
# 0.04 ns knee of its output slew.
set char::transitions {0.02 0.09 0.24 0.5 1.0 2.4 5.4 10.0}
set char::loads {0.0005 0.002 0.006 0.015 0.035 0.08 0.18}

# optional keys: legal, the inputs allowed (Liberty syntax); noarc, inputs
# that get capacitance and energy but no arc, such as CTRL; quiet, the state
# of the other inputs while a noarc pin toggles; charge, half (the default) or
# whole, the part of the input's swing over which its capacitance is taken

# the Schmitt cells take their capacitance over the whole swing. Their feedback
# devices draw much of the input's charge past half swing, as the cell switches, and
# the driver must still deliver it. Over half the swing the Schmitt inverter's input
# gave 7.5 fF rising and 6.4 fF falling at tt_025C_3v30, against 9.4 fF of charge
# over the whole swing, and the falling figure lies outside the factor of 1.35 to
# which sign-off's arcs check holds a capacitance.

char::cell zh33_inv_1 {
    area 5.8608
    inputs {A}
    outputs {Y "!A"}
}

char::cell zh33_schmitt_inv_1 {
    area 15.6288
    inputs {A}
    outputs {Y "!A"}
    charge whole
}

char::cell zh33_schmitt_nand2_1 {
    area 23.4432
    inputs {A B}
    outputs {Y "!(A & B)"}
    charge whole
}

char::cell zh33_rnand2_c0y1_1 {
    area 17.5824
    inputs {A B CTRL}
    outputs {Y "!(A & B)"}
    legal "CTRL | !(A & B)"
    noarc {CTRL}
}

char::cell zh33_nand2_1 {
    area 9.768
    inputs {A B}
    outputs {Y "!(A & B)"}
}

char::cell zh33_nor2_1 {
    area 9.768
    inputs {A B}
    outputs {Y "!(A | B)"}
}

char::cell zh33_buf_2 {
    area 13.6752
    inputs {A}
    outputs {X "A"}
}

char::cell zh33_rnand2_c1y0_1 {
    area 17.5824
    inputs {A B CTRL}
    outputs {Y "!(A & B)"}
    legal "!CTRL | (A & B)"
    noarc {CTRL}
}

char::cell zh33_tiehi_1 {
    area 5.8608
    inputs {}
    outputs {HI "1"}
}

char::cell zh33_tielo_1 {
    area 5.8608
    inputs {}
    outputs {LO "0"}
}
