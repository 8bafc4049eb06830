.include doolatch_halfcell.spice

.subckt doolatch_bitcell WL BL BLB VDDC VSSC VSS
XL Q QB WL BL VDDC VSSC VSS doolatch_halfcell
XR QB Q WL BLB VDDC VSSC VSS doolatch_halfcell
.ends
