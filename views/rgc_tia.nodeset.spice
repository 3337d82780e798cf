* written by python -m mazlay size from the gm/ID tables, the operating point that the
* sizing model predicts at the typical corner, for the TIA's benches to start from
.nodeset v(in)=0.631 v(ibias)=0.789
.nodeset v(xdut.g1)={vdd-0.441} v(out)={vdd-0.104}
.nodeset v(xdut.xr1.t1)={vdd-0.0104} v(xdut.xr1.t2)={vdd-0.0208} v(xdut.xr1.t3)={vdd-0.0312} v(xdut.xr1.t4)={vdd-0.0416} v(xdut.xr1.t5)={vdd-0.0520} v(xdut.xr1.t6)={vdd-0.0624} v(xdut.xr1.t7)={vdd-0.0728} v(xdut.xr1.t8)={vdd-0.0832} v(xdut.xr1.t9)={vdd-0.0936}
.nodeset v(xdut.xr2.t1)={vdd-0.1471} v(xdut.xr2.t2)={vdd-0.2943}
