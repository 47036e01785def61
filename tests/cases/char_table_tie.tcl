# the tie cells alone, which give leakage and levels but no grid
set char::transitions {0.08 0.25}
set char::loads {0.002 0.006 0.015}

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
