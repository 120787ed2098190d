.include lna_core.sp
.include coil.sp

.subckt tyrian_twopath rfin rfout band en byp iref vdd vss
Xcore rfin rfout band en byp iref sw_lb gate_lb src_lb sw_hb gate_hb src_hb drain load buf_in vdd vss lna_core
Xlg_lb sw_lb gate_lb coil l=4.5n f_q=2.4g
Xls_lb src_lb vss coil l=0.48n f_q=2.4g
Xlg_hb sw_hb gate_hb coil l=3.6n f_q=4g
Xls_hb src_hb vss coil l=0.25n f_q=4g
Xl_load load vdd coil l=4.0n f_q=2.4g
Xl_peak drain buf_in coil l=1n f_q=2.4g
.ends tyrian_twopath
