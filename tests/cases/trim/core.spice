* A split array with its hold load, written out line by line: MIM units of 4 um a side,
* C_S of 4.1 um, 2 fF of wiring beside C_S, 50 fF from vx and 5 fF from vout
* to vss, and hold's 32 units with a trim unit of 5 by 4 um and 1 fF of wiring.
.subckt adc_core vdd vss vin vrefp vrefn vcm reset sample bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 compare decision
X0 vx bottom0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
X1 vx bottom1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
X2 vx bottom2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
X3 vx bottom3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
X4 vx bottom4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=16
X5 vx term_lsb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
X6 vout bottom5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
X7 vout bottom6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
X8 vout bottom7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
X9 vout bottom8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
X10 vout bottom9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=16
X11 vout term_msb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
X12 vx vout sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
X13 hold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=32
X14 hold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4
X15 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X16 vx vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 vx vout 2f
Cw1 vx vss 50f
Cw2 vout vss 5f
Cw3 hold vss 1f
.ends
