* zh33 input thresholds, triangular ramp 0 V to VPWR and back
.param vdd=3.3
.param ramp=20u

vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 {ramp} {vdd} {2*ramp} 0)

xinv in 0 0 vpwr vpwr inv_y zh33_inv_1
xschmitt in 0 0 vpwr vpwr schmitt_y zh33_schmitt_inv_1
xnand2_a in vpwr 0 0 vpwr vpwr nand2_a_y zh33_schmitt_nand2_1
xnand2_b vpwr in 0 0 vpwr vpwr nand2_b_y zh33_schmitt_nand2_1

* a 1 ns step is 0.17 mV of input at the 20 us ramp
.tran 1n {2*ramp} 0 1n

.control
set wr_vecnames
set wr_singlescale
run
wrdata thresholds.txt v(in) v(inv_y) v(schmitt_y) v(nand2_a_y) v(nand2_b_y)
.endc
.end
