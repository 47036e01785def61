# index axes shared by every cell: input transition (20-80 time) in ns, load in pF
set char::transitions {0.02 0.08 0.25 0.6 1.3 2.8 6.0}
set char::loads {0.0005 0.002 0.006 0.015 0.035 0.08 0.18}

# optional keys: legal, the inputs allowed (Liberty syntax); noarc, inputs
# that get capacitance and energy but no arc, such as CTRL; quiet, the state
# of the other inputs while a noarc pin toggles

char::cell zh33_inv_1 {
    area 5.8608
    inputs {A}
    outputs {Y "!A"}
}
