* lna_core, extracted by Magic, cut down to one device of each kind
.subckt lna_core rfin rfout band en byp iref sw_lb gate_lb src_lb sw_hb gate_hb src_hb drain load buf_in vdd vss
Rfloat0 net_12_5_40 0 1e15
X0 casc xlb_g src_lb vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0 rfmode=1
X1 src_lb xlb_g casc vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0 rfmode=1
X2 src_hb xhb_g casc vss sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0 rfmode=1
X3 drain xcas_cg casc vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X4 sw_lb xlb_swg rfin vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X5 load drain vss rppd l=0.5u w=4.3u
X6 xlb_g vb_lb vss rhigh l=1.2u w=0.5u
X7 xbuf_bs xbuf_bg vdd vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X8 xlb_g src_lb cap_cmim l=17u w=17u
X9 vb_lb xbias_pgate xbias_pl vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X10 vss clamp_lb xlb_g vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 rfin sw_lb 6.4e-14
Cw1 net_12_5_40 drain 1.2e-16
.ends lna_core
