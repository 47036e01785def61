* zh33 reinforced nand2 held against a 10 ns input glitch
.param vdd=3.3
.param width=10n
.param edge=0.1n
.param start=2n

vpwr vpwr 0 {vdd}
vglitch glitch 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+edge+width} {vdd} {start+2*edge+width} 0)
vglitch_low glitch_low 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {start+edge+width} 0 {start+2*edge+width} {vdd})

* ctrl low: the glitch on b with a high, and on a with b high
xc0y1_b vpwr glitch 0 0 0 vpwr vpwr c0y1_b_y zh33_rnand2_c0y1_1
xc0y1_a glitch vpwr 0 0 0 vpwr vpwr c0y1_a_y zh33_rnand2_c0y1_1
cc0y1_b c0y1_b_y 0 10f
cc0y1_a c0y1_a_y 0 10f

* plain nand2 under the same glitch, which it must not survive
xplain_b vpwr glitch 0 0 vpwr vpwr plain_b_y zh33_nand2_1
xplain_a glitch vpwr 0 0 vpwr vpwr plain_a_y zh33_nand2_1
cplain_b plain_b_y 0 10f
cplain_a plain_a_y 0 10f

* twin with ctrl high: the low glitch on b with a high, and on a with b high
xc1y0_b vpwr glitch_low vpwr 0 0 vpwr vpwr c1y0_b_y zh33_rnand2_c1y0_1
xc1y0_a glitch_low vpwr vpwr 0 0 vpwr vpwr c1y0_a_y zh33_rnand2_c1y0_1
cc1y0_b c1y0_b_y 0 10f
cc1y0_a c1y0_a_y 0 10f

.tran 5p {start+2*edge+width+3n} 0 5p

.control
set wr_vecnames
set wr_singlescale
run
wrdata glitch.txt v(glitch) v(c0y1_b_y) v(c0y1_a_y) v(plain_b_y) v(plain_a_y) v(glitch_low) v(c1y0_b_y) v(c1y0_a_y)
.endc
.end
