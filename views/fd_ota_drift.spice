* fd_ota_drift, fd_ota with the card's drift of its strings, written by python -m mazlay
* from the sizing record for the drift study and never signed off

.model fd_ota_drift_body r tc1={-0.00147-5e-07*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-06 tnom=25
.model fd_ota_drift_head r tc1=-0.00043 tc2=-1.3e-05 tnom=25

.subckt diffpair_nfet_w13p6_l1_u6_f2_d1 D1 D2 G1 G2 S B
XD1_0 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=1.938 PD=7.08 PS=14.17
XD1_1 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_2 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_3 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_4 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_5 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=1.938 PD=7.08 PS=14.17
XD1_6 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_7 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_8 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_9 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_10 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD1_11 D1 G1 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_0 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_1 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_2 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_3 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_4 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_5 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_6 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=1.938 PD=7.08 PS=14.17
XD2_7 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_8 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_9 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_10 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=0.952 PD=7.08 PS=7.08
XD2_11 D2 G2 S B sky130_fd_pr__nfet_01v8 W=6.8 L=1 AD=0.952 AS=1.938 PD=7.08 PS=14.17
.ends

.subckt diffpair_nfet_w2_l1_u2_f2_d1 D1 D2 G1 G2 S B
XD1_0 D1 G1 S B sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.285 PD=1.28 PS=2.57
XD1_1 D1 G1 S B sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.14 PD=1.28 PS=1.28
XD1_2 D1 G1 S B sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.14 PD=1.28 PS=1.28
XD1_3 D1 G1 S B sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.285 PD=1.28 PS=2.57
XD2_0 D2 G2 S B sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.14 PD=1.28 PS=1.28
XD2_1 D2 G2 S B sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.285 PD=1.28 PS=2.57
XD2_2 D2 G2 S B sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.285 PD=1.28 PS=2.57
XD2_3 D2 G2 S B sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.14 PD=1.28 PS=1.28
.ends

.subckt diffpair_pfet_w13p4_l1_u2_f2_d1 D1 D2 G1 G2 S B
XD1_0 D1 G1 S B sky130_fd_pr__pfet_01v8 W=6.7 L=1 AD=0.938 AS=1.9095 PD=6.98 PS=13.97
XD1_1 D1 G1 S B sky130_fd_pr__pfet_01v8 W=6.7 L=1 AD=0.938 AS=0.938 PD=6.98 PS=6.98
XD1_2 D1 G1 S B sky130_fd_pr__pfet_01v8 W=6.7 L=1 AD=0.938 AS=0.938 PD=6.98 PS=6.98
XD1_3 D1 G1 S B sky130_fd_pr__pfet_01v8 W=6.7 L=1 AD=0.938 AS=1.9095 PD=6.98 PS=13.97
XD2_0 D2 G2 S B sky130_fd_pr__pfet_01v8 W=6.7 L=1 AD=0.938 AS=0.938 PD=6.98 PS=6.98
XD2_1 D2 G2 S B sky130_fd_pr__pfet_01v8 W=6.7 L=1 AD=0.938 AS=1.9095 PD=6.98 PS=13.97
XD2_2 D2 G2 S B sky130_fd_pr__pfet_01v8 W=6.7 L=1 AD=0.938 AS=1.9095 PD=6.98 PS=13.97
XD2_3 D2 G2 S B sky130_fd_pr__pfet_01v8 W=6.7 L=1 AD=0.938 AS=0.938 PD=6.98 PS=6.98
.ends

.subckt mirror_nfet_w15p2_l1_u2x6x6_f4_d1 REF OUT1 OUT2 S B
XREF_0 REF REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XREF_1 REF REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XREF_2 REF REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XREF_3 REF REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XREF_4 REF REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XREF_5 REF REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XREF_6 REF REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XREF_7 REF REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_0 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_1 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_2 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_3 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_4 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_5 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_6 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_7 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_8 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_9 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_10 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_11 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_12 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_13 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_14 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_15 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_16 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_17 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_18 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_19 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_20 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_21 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_22 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT1_23 OUT1 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_0 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_1 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_2 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_3 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_4 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_5 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_6 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_7 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_8 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_9 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_10 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_11 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_12 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_13 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_14 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_15 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_16 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_17 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_18 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_19 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_20 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_21 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_22 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
XOUT2_23 OUT2 REF S B sky130_fd_pr__nfet_01v8 W=3.8 L=1 AD=0.532 AS=0.532 PD=4.08 PS=4.08
.ends

.subckt diffpair_pfet_w18p2_l0p25_u8_f4_d1 D1 D2 G1 G2 S B
XD1_0 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=1.29675 PD=4.83 PS=9.67
XD1_1 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_2 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_3 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_4 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_5 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_6 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_7 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_8 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_9 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_10 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_11 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_12 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_13 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_14 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_15 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=1.29675 PD=4.83 PS=9.67
XD1_16 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_17 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_18 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_19 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_20 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_21 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_22 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_23 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_24 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_25 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_26 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_27 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_28 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_29 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_30 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD1_31 D1 G1 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_0 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_1 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_2 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_3 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_4 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_5 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_6 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_7 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_8 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_9 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_10 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_11 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_12 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_13 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_14 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_15 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_16 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=1.29675 PD=4.83 PS=9.67
XD2_17 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_18 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_19 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_20 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_21 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_22 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_23 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_24 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_25 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_26 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_27 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_28 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_29 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_30 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=0.637 PD=4.83 PS=4.83
XD2_31 D2 G2 S B sky130_fd_pr__pfet_01v8 W=4.55 L=0.25 AD=0.637 AS=1.29675 PD=4.83 PS=9.67
.ends

.subckt diffpair_nfet_w40_l0p5_u12_f4_d1 D1 D2 G1 G2 S B
XD1_0 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=2.85 PD=10.28 PS=20.57
XD1_1 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_2 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_3 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_4 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_5 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_6 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_7 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_8 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_9 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_10 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_11 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_12 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_13 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_14 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_15 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_16 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_17 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_18 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_19 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_20 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_21 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_22 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_23 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=2.85 PD=10.28 PS=20.57
XD1_24 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_25 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_26 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_27 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_28 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_29 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_30 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_31 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_32 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_33 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_34 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_35 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_36 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_37 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_38 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_39 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_40 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_41 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_42 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_43 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_44 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_45 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_46 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD1_47 D1 G1 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_0 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_1 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_2 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_3 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_4 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_5 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_6 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_7 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_8 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_9 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_10 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_11 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_12 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_13 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_14 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_15 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_16 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_17 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_18 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_19 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_20 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_21 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_22 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_23 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_24 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=2.85 PD=10.28 PS=20.57
XD2_25 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_26 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_27 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_28 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_29 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_30 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_31 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_32 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_33 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_34 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_35 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_36 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_37 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_38 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_39 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_40 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_41 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_42 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_43 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_44 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_45 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_46 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=1.4 PD=10.28 PS=10.28
XD2_47 D2 G2 S B sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=1.4 AS=2.85 PD=10.28 PS=20.57
.ends

.subckt rstring_w0p35_l15_s2_drift T0 T2 B
RBODY1 T0 H1 fd_ota_drift_body r={sw_sky130_fd_pr__res_xhigh_po_rs*55.1012}
RHEADS1 H1 T1 fd_ota_drift_head r={sw_poly_head_res*223.894}
RBODY2 T1 H2 fd_ota_drift_body r={sw_sky130_fd_pr__res_xhigh_po_rs*55.1012}
RHEADS2 H2 T2 fd_ota_drift_head r={sw_poly_head_res*223.894}
.ends

.subckt rstring_w1p41_l1p2_s1_drift T0 T1 B
RBODY1 T0 H1 fd_ota_drift_body r={sw_sky130_fd_pr__res_xhigh_po_rs*0.842541}
RHEADS1 H1 T1 fd_ota_drift_head r={sw_poly_head_res*136.179}
.ends

.subckt mim_w12_l12_r2_c4_u4x4_d1 TOP1 BOT1 TOP2 BOT2 DUMMY
XC1_1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC1_2 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC1_3 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC1_4 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC2_1 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC2_2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC2_3 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC2_4 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD1 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD2 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD3 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD4 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD5 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD6 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD7 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD8 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD9 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD10 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD11 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD12 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD13 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD14 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD15 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XD16 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends

.subckt mim_w10_l10_r2_c2_u2x2_d1 TOP1 BOT1 TOP2 BOT2 DUMMY
XC1_1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_2 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2_1 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2_2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD1 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD2 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD3 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD4 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD5 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD6 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD7 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD8 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD9 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD10 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD11 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD12 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends

.subckt fd_ota_drift VDD VSS INP INN OUTP OUTN VCM IBIAS CMO CMI
XBIAS IBIAS TAIL ETAIL VSS VSS mirror_nfet_w15p2_l1_u2x6x6_f4_d1
XPAIR X1 X2 INP INN TAIL VSS diffpair_nfet_w13p6_l1_u6_f2_d1
XSTART X1 X2 IBIAS IBIAS TAIL VSS diffpair_nfet_w2_l1_u2_f2_d1
XLOAD X1 X2 CMI CMI VDD VDD diffpair_pfet_w13p4_l1_u2_f2_d1
XDRIVE OUTP OUTN X1 X2 VDD VDD diffpair_pfet_w18p2_l0p25_u8_f4_d1
XSINK OUTP OUTN IBIAS IBIAS VSS VSS diffpair_nfet_w40_l0p5_u12_f4_d1
XNULLP X1 ZP VSS rstring_w1p41_l1p2_s1_drift
XNULLN X2 ZN VSS rstring_w1p41_l1p2_s1_drift
XMILLER ZP OUTP ZN OUTN VSS mim_w12_l12_r2_c4_u4x4_d1
XSENSEP OUTP SENSE VSS rstring_w0p35_l15_s2_drift
XSENSEN OUTN SENSE VSS rstring_w0p35_l15_s2_drift
XBYPASS SENSE OUTP SENSE OUTN VSS mim_w10_l10_r2_c2_u2x2_d1
XERROR CMO CMR SENSE VCM ETAIL VSS diffpair_nfet_w13p6_l1_u6_f2_d1
XERRORLOAD CMO CMR CMO CMR VDD VDD diffpair_pfet_w13p4_l1_u2_f2_d1
.ends
