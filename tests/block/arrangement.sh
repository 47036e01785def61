#!/bin/sh
# the hvntm test arrangement streamed from its DEF, with no hvntm in its top cell
. tests/lib.sh

rm -f build/block/block_hvntm.gds
expect_pass "make arrangement" make -s arrangement
expect_pass "no hvntm in its top cell, and its p-taps clear" \
    klayout -b -r block/hvntm.py -rd gds=build/block/block_hvntm.gds
summary
