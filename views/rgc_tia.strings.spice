* written by python -m mazlay build from the sizing record

.param r1_fraction=0.8699 r1_current=1e-05
.subckt rgc_tia_r1 T0 T10 B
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

.param r2_fraction=0.9727 r2_current=2.95e-05
.subckt rgc_tia_r2 T0 T3 B
XR1 T0 T1 B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
XR2 T1 T2 B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
XR3 T2 T3 B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
XD0 B B B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
XD1 B B B sky130_fd_pr__res_xhigh_po_1p41 L=3.34
.ends
