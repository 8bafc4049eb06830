.subckt doolatch_halfcell Q QB WL BL VDDC VSSC VSS
XP Q QB VDDC VDDC sg13_lv_pmos w=0.6u l=0.22u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ driver: beta_P/beta_A 5.45 from the joint sweep, read snm above 200 mV at fs_hot; source and n-well on the column supply for the write assist
XN Q QB VSSC VSS sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ load: beta_N/beta_A 0.47, weak for the write but light enough to flip within the write window; source on the sleep rail, bulk on VSS (no isolated p-well)
XA BL WL Q VSS sg13_lv_nmos w=0.2u l=1.3u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ access: 21 uA read current at tt, 0.26 um2 of gate for matching
.ends
