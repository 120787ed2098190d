.include input_path.sp
.include cascode.sp
.include buffer.sp
.include bias.sp
.include bypass.sp

.subckt lna_core rfin rfout band en byp iref sw_lb gate_lb src_lb sw_hb gate_hb src_hb drain load buf_in vdd vss

* BIAS
Xbias iref en band byp lna sel_lb sel_hb clamp_lb clamp_hb byp_on vb_lb vb_hb nbias vcas vdd vss bias

* INPUT
* The high-band switch is the wider, since its Ron sets the noise at 5 GHz, and the low-band match has room for the junctions
XRin rfin vss vss rhigh w=0.5u l=8u  ; 26k holds rfin and both switch channels at 0 V DC
Xlb rfin sw_lb gate_lb src_lb casc vb_lb sel_lb clamp_lb vss input_path
+ w_in=320u ng_in=40 c_ex_w=20u c_ex_l=20u c_blk_w=58u c_blk_l=58u w_sw=150u ng_sw=20
Xhb rfin sw_hb gate_hb src_hb casc vb_hb sel_hb clamp_hb vss input_path
+ w_in=360u ng_in=40 c_ex_w=6u c_ex_l=6u c_blk_w=58u c_blk_l=58u w_sw=200u ng_sw=20

* GAIN
Xcas casc drain load vcas sel_lb vss cascode

* OUTPUT
Xbuf buf_in rfout nbias lna vdd vss buffer

* BYPASS
Xbyp rfin rfout byp_on vss bypass
.ends lna_core
