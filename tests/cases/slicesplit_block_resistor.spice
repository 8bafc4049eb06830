* a small column periphery for the split's tests
.subckt doolatch_colmux IN OUT VDDC0 VDD VSS
XEN0a mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ buffer
XEP0a mid IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCL0 OUT mid VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XH0 VDDC0 mid VDD VDD sg13_lv_pmos w=3u l=0.13u
XAS0 VDDC0 IN share VDD sg13_lv_pmos w=1u l=0.13u
XAC share VSS cap_cmim w=14u l=14u
R1 OUT IN 1k
.ends doolatch_colmux
