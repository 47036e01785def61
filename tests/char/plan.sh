#!/bin/sh
# the characteriser's plan of arcs and states, on made-up cells and on the library's table
exec tclsh tests/char/plan.tcl
