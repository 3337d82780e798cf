* written by python3 tests/sample_case.py --netlist from the sizing record
* rgc_tia, written by python -m mazlay build from the sizing record

.subckt row_nfet_w26p32_l1_f14_d1 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X1 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X2 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X3 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X4 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X5 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X6 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X7 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X8 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X9 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X10 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X11 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X12 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
X13 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=1 AD=0.2632 AS=0.2632 PD=2.16 PS=2.16
.ends

.subckt row_nfet_w44p33_l1_f22_d1 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X1 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X2 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X3 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X4 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X5 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X6 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X7 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X8 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X9 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X10 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X11 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X12 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X13 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X14 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X15 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X16 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X17 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X18 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X19 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X20 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
X21 D G S B sky130_fd_pr__nfet_01v8 W=2.015 L=1 AD=0.2821 AS=0.2821 PD=2.295 PS=2.295
.ends

.subckt mirror_nfet_w5p82_l4_u1x1_f4_d1 REF OUT S B
XREF_0 REF REF S B sky130_fd_pr__nfet_01v8 W=1.455 L=4 AD=0.2037 AS=0.2037 PD=1.735 PS=1.735
XREF_1 REF REF S B sky130_fd_pr__nfet_01v8 W=1.455 L=4 AD=0.2037 AS=0.2037 PD=1.735 PS=1.735
XREF_2 REF REF S B sky130_fd_pr__nfet_01v8 W=1.455 L=4 AD=0.2037 AS=0.2037 PD=1.735 PS=1.735
XREF_3 REF REF S B sky130_fd_pr__nfet_01v8 W=1.455 L=4 AD=0.2037 AS=0.2037 PD=1.735 PS=1.735
XOUT_0 OUT REF S B sky130_fd_pr__nfet_01v8 W=1.455 L=4 AD=0.2037 AS=0.2037 PD=1.735 PS=1.735
XOUT_1 OUT REF S B sky130_fd_pr__nfet_01v8 W=1.455 L=4 AD=0.2037 AS=0.2037 PD=1.735 PS=1.735
XOUT_2 OUT REF S B sky130_fd_pr__nfet_01v8 W=1.455 L=4 AD=0.2037 AS=0.2037 PD=1.735 PS=1.735
XOUT_3 OUT REF S B sky130_fd_pr__nfet_01v8 W=1.455 L=4 AD=0.2037 AS=0.2037 PD=1.735 PS=1.735
.ends

.subckt rstring_w1p41_l0p675_s10 T0 T10 B
XR1 T0 T1 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR2 T1 T2 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR3 T2 T3 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR4 T3 T4 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR5 T4 T5 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR6 T5 T6 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR7 T6 T7 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR8 T7 T8 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR9 T8 T9 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XR10 T9 T10 B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XD0 B B B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
XD1 B B B sky130_fd_pr__res_xhigh_po_1p41 L=0.675
.ends

.subckt rstring_w1p41_l3p34_s3 T0 T3 B
XR1 T0 T1 B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
XR2 T1 T2 B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
XR3 T2 T3 B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
XD0 B B B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
XD1 B B B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
.ends

.subckt rgc_tia VDD VSS IN OUT IBIAS
XM1 OUT G1 IN VSS row_nfet_w26p32_l1_f14_d1
XM2 G1 IN VSS VSS row_nfet_w44p33_l1_f22_d1
XM34 IBIAS IN VSS VSS mirror_nfet_w5p82_l4_u1x1_f4_d1
XR1 VDD OUT VSS rstring_w1p41_l0p675_s10
XR2 VDD G1 VSS rstring_w1p41_l3p34_s3
.ends
