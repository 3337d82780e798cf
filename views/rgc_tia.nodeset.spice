* written by python -m mazlay size from the gm/ID tables, the operating point that the
* sizing model predicts at the typical corner, for the TIA's benches to start from
.nodeset v(in)=0.631 v(ibias)=0.789
.nodeset v(xdut.g1)={vdd-0.441} v(out)={vdd-0.104}
