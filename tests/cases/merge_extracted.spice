* merge_top, hand-written in the form of signoff extract
.subckt merge_top out in bias vdd vss
X0 out xa_gi mid vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X1 mid xa_gi out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X2 in xa_gi vss rhigh l=1.2u w=0.5u
X3 out xa_gi mid vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X4 out in vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 mid xa_gi out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X6 mid xb_gi vss vss sg13_lv_nmos ad=0.17p pd=2.34u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0 rfmode=1
X7 vss xb_gi mid vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.12p ps=1.3u w=1u l=0.13u pre_layout=0 rfmode=1
X8 mid xb_gi vss vss sg13_lv_nmos ad=0.12p pd=1.3u as=0.15p ps=2.1u w=1u l=0.13u pre_layout=0 rfmode=1
X9 vss xb_gi mid vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.17p ps=2.34u w=1u l=0.13u pre_layout=0 rfmode=1
X10 mid xb_gi vss vss sg13_lv_nmos ad=0.12p pd=1.3u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0 rfmode=1
X11 vss xb_gi mid vss sg13_lv_nmos ad=0.15p pd=2.1u as=0.12p ps=1.3u w=1u l=0.13u pre_layout=0 rfmode=1
X12 bias xb_gi vss rhigh l=1.2u w=0.5u
X13 mid vss cap_cmim l=10u w=10u
Cw0 out in 1.5e-15
Cw1 xa_gi vss 2.2e-15
Cw2 mid vss 4e-16
Rfloat0 net_1_5_2 0 1e15
.ends merge_top
