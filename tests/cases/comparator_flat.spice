* comparator in the form of signoff's flat extraction by Magic: devices X0, X1, ..., inner nets
* INSTANCE_NET, the schematic's port order. xsignal's M4 and M6 are written drain first, xreference's
* and the flip-flop's xmaster_inn source first. The wires Cw0 to Cw5 are made up.
.subckt comparator vinp vinn compare decision vdd vss
X0 cap_n vss sky130_fd_pr__cap_mim_m3_1 w=22.78 l=22.78
X1 cap_n vss sky130_fd_pr__cap_mim_m3_1 w=22.78 l=22.78
X2 cap_p vss sky130_fd_pr__cap_mim_m3_1 w=22.78 l=22.78
X3 cap_p vss sky130_fd_pr__cap_mim_m3_1 w=22.78 l=22.78
X4 cmp_n vss sky130_fd_pr__cap_mim_m3_1 w=7.16 l=7.16
X5 cmp_p vss sky130_fd_pr__cap_mim_m3_1 w=7.16 l=7.16
X6 cap_n xreference_run xreference_drain vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X7 cap_n xreference_run_b cap_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X8 cap_p xsignal_run xsignal_drain vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X9 cap_p xsignal_run_b cap_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X10 cmp_n compare_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X11 cmp_p compare_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 compare_b compare vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X13 decision xflop_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X14 edge_n xreference_fired_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X15 edge_p xsignal_fired_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X16 xflop_clk_b edge_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X17 xflop_clk_on xflop_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X18 xflop_master xflop_clk_b xflop_d_on vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X19 xflop_master_b xflop_clk_on xflop_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X20 xflop_master_b xflop_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X21 xflop_master_fb xflop_clk_on xflop_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X22 xflop_master_fb xflop_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X23 xflop_slave_fb decision vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X24 xflop_slave_fb xflop_clk_b xflop_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X25 xreference_fired_b cmp_n vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
X26 xreference_run compare_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X27 xreference_run edge_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X28 xreference_run_b xreference_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X29 xreference_source compare_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X30 xreference_source vinn xreference_drain vss sky130_fd_pr__nfet_01v8 w=10.1 l=5.05 ad=2.929 as=2.929 pd=20.78 ps=20.78
X31 xsignal_drain vinp xsignal_source vss sky130_fd_pr__nfet_01v8 w=10.1 l=5.05 ad=2.929 as=2.929 pd=20.78 ps=20.78
X32 xsignal_fired_b cmp_p vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
X33 xsignal_run compare_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X34 xsignal_run edge_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X35 xsignal_run_b xsignal_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X36 xsignal_source compare_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X37 cmp_p cap_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=1.0 ad=2.146 as=2.146 pd=15.38 ps=15.38
X38 vdd cap_n cmp_n vdd sky130_fd_pr__pfet_01v8 w=7.4 l=1.0 ad=2.146 as=2.146 pd=15.38 ps=15.38
X39 cap_n compare vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X40 cap_p compare vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X41 compare_b compare vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X42 decision xflop_slave vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X43 edge_n xreference_fired_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X44 xflop_d_on xflop_clk_on xflop_master vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X45 edge_p xsignal_fired_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X46 xflop_clk_b edge_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X47 xflop_clk_on xflop_clk_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X48 xflop_master_b xflop_clk_b xflop_slave vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X49 xflop_master_b xflop_master vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X50 xflop_master_fb xflop_clk_b xflop_master vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X51 xflop_master_fb xflop_master_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X52 xflop_slave_fb decision vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X53 xflop_slave_fb xflop_clk_on xflop_slave vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X54 xreference_fired_b cmp_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X55 xreference_run compare_b xreference_run_nor_1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X56 xreference_run_b xreference_run vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X57 xreference_run_nor_1 edge_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X58 xsignal_fired_b cmp_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X59 xsignal_run compare_b xsignal_run_nor_1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X60 xsignal_run_b xsignal_run vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X61 xsignal_run_nor_1 edge_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X62 xreference_source vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=91.68
X63 xsignal_source vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=91.68
X64 xflop_d_b edge_p vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X65 xflop_d_b edge_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X66 xflop_d_on xflop_d_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X67 xflop_d_on xflop_d_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw0 cap_p vss 1.21e-15
Cw1 cap_n vss 1.19e-15
Cw2 decision vss 2.05e-15
Cw3 xflop_master xsignal_fired_b 3.1e-16
Cw4 xflop_slave vss 4.2e-16
Cw5 edge_p edge_n 1.5e-16
.ends comparator

