* A split array written out in units of 1 fF: binary groups on each side,
* C_S of 32/31 units so that the LSB side weighs 1/32 of the MSB side's unit,
* and a parasitic on each top net that moves no ratio of weights.
.subckt dac_array vout vx bottom9 bottom8 bottom7 bottom6 bottom5 bottom4 bottom3 bottom2 bottom1 bottom0 term_msb term_lsb vss
C0 vx bottom0 1f
C1 vx bottom1 2f
C2 vx bottom2 4f
C3 vx bottom3 8f
C4 vx bottom4 16f
C5 vx term_lsb 1f
C6 vout bottom5 1f
C7 vout bottom6 2f
C8 vout bottom7 4f
C9 vout bottom8 8f
C10 vout bottom9 16f
C11 vout term_msb 1f
C12 vx vout 1.032258065f
C13 vout vss 3f
.ends
