# What each built cell must contain, written from its parameters: closed rings
# by kind, MOS rows, the nets that a dummy's gate may sit on, and the matched
# groups by the nets of their drains, or of their top plates in a MIM array.
# A MIM array also has mim: its capm units with the dummies counted, the nets
# of the active top plates, and the dummy net when it has dummies.

[cell.mirror_nfet_w0p84_l0p15_u1x2_f2_d1]
rings = {}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_nfet_w8_l4_u1x1_f4_d1]
rings = {}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_nfet_w2_l1_u1x4_f2_d1]
rings = {}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_pfet_w0p84_l0p15_u1x2_f2_d1]
rings = {}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_pfet_w8_l4_u1x1_f4_d1]
rings = {}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_pfet_w2_l1_u1x4_f2_d1]
rings = {}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_nfet_w0p84_l0p15_u1x2_f2_d1_ring0p41]
rings = {substrate = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_nfet_w0p84_l0p15_u1x2_f2_d1_ring0p5]
rings = {substrate = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_nfet_w8_l4_u1x1_f4_d1_ring0p5]
rings = {substrate = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_nfet_w2_l1_u1x4_f2_d1_ring0p5]
rings = {substrate = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_pfet_w0p84_l0p15_u1x2_f2_d1_ring0p41]
rings = {nwell = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_pfet_w0p84_l0p15_u1x2_f2_d1_ring0p5]
rings = {nwell = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_pfet_w8_l4_u1x1_f4_d1_ring0p5]
rings = {nwell = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_pfet_w2_l1_u1x4_f2_d1_ring0p5]
rings = {nwell = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_nfet_w1p68_l0p15_u1x2x4_f2_d1]
rings = {}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT1", "OUT2"]]

[cell.mirror_pfet_w6p72_l0p5_u2x3_f16_d4]
rings = {}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.mirror_nfet_w1p01_l0p155_u1x4_f2_d2_ring0p415]
rings = {substrate = 1}
rows = 1
supplies = ["S"]
groups = [["REF", "OUT"]]

[cell.beside_mirror_nfet_w2_l1_u1x4_f2_d1_ring0p5__mirror_pfet_w2_l1_u1x4_f2_d1_ring0p5]
rings = {substrate = 1, nwell = 1}
rows = 2
supplies = ["S_L", "S_R"]
groups = [["REF_L", "OUT_L"], ["REF_R", "OUT_R"]]

[cell.row_nfet_w8_l0p5_f4_d1]
rings = {}
rows = 1
supplies = ["S"]
groups = []

[cell.row_pfet_w4_l1_f4_d2_ring0p5]
rings = {nwell = 1}
rows = 1
supplies = ["S"]
groups = []

[cell.diffpair_nfet_w0p84_l0p15_u2_f2_d1]
rings = {}
rows = 2
supplies = ["B"]
groups = [["D1", "D2"]]

[cell.diffpair_nfet_w2_l0p5_u4_f2_d1]
rings = {}
rows = 2
supplies = ["B"]
groups = [["D1", "D2"]]

[cell.diffpair_nfet_w2_l0p5_u4_f2_d1_ring0p5]
rings = {substrate = 1}
rows = 2
supplies = ["B"]
groups = [["D1", "D2"]]

[cell.diffpair_pfet_w16_l1_u8_f4_d2]
rings = {}
rows = 2
supplies = ["B"]
groups = [["D1", "D2"]]

[cell.diffpair_pfet_w16_l1_u8_f4_d2_ring0p5]
rings = {nwell = 1}
rows = 2
supplies = ["B"]
groups = [["D1", "D2"]]

[cell.rstring_w0p35_l0p51_s1]
rings = {}
rows = 0
supplies = []
groups = []

[cell.rstring_w1p41_l0p68_s10]
rings = {}
rows = 0
supplies = []
groups = []

[cell.rstring_w1p41_l2p505_s4_ring0p5]
rings = {substrate = 1}
rows = 0
supplies = []
groups = []

[cell.rstring_w5p73_l2p005_s3_t1x2]
rings = {}
rows = 0
supplies = []
groups = []

[cell.rstring_w2p85_l0p51_s2_t1]
rings = {}
rows = 0
supplies = []
groups = []

# M1's dummies sit on its source bus, which is IN
[cell.rgc_tia]
rings = {substrate = 1}
rows = 3
supplies = ["VSS", "IN"]
groups = [["IBIAS", "IN"]]

[cell.mim_w1_l1_r1_c1_u1_d0]
rings = {}
rows = 0
supplies = []
groups = []
mim = {units = 1, plates = ["TOP1"]}

[cell.mim_w11_l11_r2_c4_u4x4_d1]
rings = {}
rows = 0
supplies = []
groups = [["TOP1", "TOP2"]]
mim = {units = 24, dummy = "DUMMY", plates = ["TOP1", "TOP2"]}

[cell.mim_w4_l6_r3_c5_u7x8_d1]
rings = {}
rows = 0
supplies = []
groups = [["TOP1", "TOP2"]]
mim = {units = 35, dummy = "DUMMY", plates = ["TOP1", "TOP2"]}
