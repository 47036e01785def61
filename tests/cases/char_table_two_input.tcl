# cell table of made-up two- and three-input cells for the characteriser's plan tests
set char::transitions {0.1 1.0}
set char::loads {0.005 0.05}

char::cell test_nand2 {
    area 7.3
    inputs {A B}
    outputs {Y "!(A & B)"}
}

char::cell test_rnand2 {
    area 9.7
    inputs {A B CTRL}
    outputs {Y "!(A & B)"}
    legal "CTRL | !(A & B)"
    noarc {CTRL}
}

char::cell test_xor2 {
    area 9.7
    inputs {A B}
    outputs {Y "A ^ B"}
}
