* cdac, extracted by Magic
.subckt cdac vdd vss vref bp0 bp1 vtop vcmh
X0 vtop bp1 cap_cmim l=2u w=2u
X1 vcmh vss cap_cmim l=2u w=2u
X2 bp1 vtop cap_cmim l=2u w=2u
X3 vtop bp0 cap_cmim l=2u w=3u
X4 bp0 ngate0 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
C0 vtop vss 1.5e-15
C1 vtop bp1 0.5e-15
C2 vcmh vss 2e-15
.ends
.subckt comparator vdd vss vtop vcmh
C0 vtop vss 1e-12
.ends
