# a small grid that is not square, so that a transposed table shows
set char::transitions {0.08 0.25}
set char::loads {0.002 0.006 0.015}

char::cell zh33_inv_1 {
    area 5.8608
    inputs {A}
    outputs {Y "!A"}
    charge whole
}
