v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {adc_core.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -180 0 0 {name=p3 lab=vin}
C {ipin.sym} -160 -160 0 0 {name=p4 lab=vrefp}
C {ipin.sym} -160 -140 0 0 {name=p5 lab=vrefn}
C {ipin.sym} -160 -120 0 0 {name=p6 lab=vcm}
C {ipin.sym} -160 -100 0 0 {name=p7 lab=reset}
C {ipin.sym} -160 -80 0 0 {name=p8 lab=sample}
C {ipin.sym} -160 -20 0 0 {name=p9 lab=bit9}
C {ipin.sym} -160 0 0 0 {name=p10 lab=bit8}
C {ipin.sym} -160 20 0 0 {name=p11 lab=bit7}
C {ipin.sym} -160 40 0 0 {name=p12 lab=bit6}
C {ipin.sym} -160 60 0 0 {name=p13 lab=bit5}
C {ipin.sym} -160 80 0 0 {name=p14 lab=bit4}
C {ipin.sym} -160 100 0 0 {name=p15 lab=bit3}
C {ipin.sym} -160 120 0 0 {name=p16 lab=bit2}
C {ipin.sym} -160 140 0 0 {name=p17 lab=bit1}
C {ipin.sym} -160 160 0 0 {name=p18 lab=bit0}
C {ipin.sym} -160 -60 0 0 {name=p19 lab=compare}
C {opin.sym} 160 -60 0 0 {name=p20 lab=decision}
