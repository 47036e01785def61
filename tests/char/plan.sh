#!/bin/sh
# the characteriser's plan of arcs and states on made-up cells
exec tclsh tests/char/plan.tcl
