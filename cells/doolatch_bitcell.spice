.include doolatch_halfcell.spice

.subckt doolatch_bitcell WL BL BLB VDD VSS
XL Q QB WL BL VDD VSS doolatch_halfcell
XR QB Q WL BLB VDD VSS doolatch_halfcell
.ends
