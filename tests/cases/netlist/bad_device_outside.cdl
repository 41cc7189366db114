* device before any subckt
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
