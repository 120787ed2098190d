* tyrian-twopath supply current in each mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band_drive 0 dc 0
Rband band_drive band 100
Ven en_drive 0 dc {vdd}
Ren en_drive en 100
Vbyp byp 0 dc 0

* PORTS, NO RF
Rs1 rfin 0 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

.control
* LOW-BAND MODE
* Both modes are operating points, since the extracted core is too slow for long transients
op
let supply_volts = v(vdd)
let v_cascode_source = v(xdut.xcore.casc)
let v_drain = v(xdut.drain)
let power_lb = -1000 * i(vdd) * v(vdd)
let i_path_lb_ma = 1000 * l.xdut.xls_lb.l1#branch
let i_idle_hb_ua = 1e6 * l.xdut.xls_hb.l1#branch
let i_buffer_bias_lb_ma = 1000 * (-i(vdd) + l.xdut.xl_load.l1#branch)
print supply_volts v_cascode_source v_drain power_lb i_path_lb_ma i_idle_hb_ua i_buffer_bias_lb_ma

* HIGH-BAND MODE
* The controls change by alter, since a reset would read the extracted netlist again
alter vband dc = $&supply_volts
op
let power_hb = -1000 * i(vdd) * v(vdd)
let i_path_hb_ma = 1000 * l.xdut.xls_hb.l1#branch
let i_idle_lb_ua = 1e6 * l.xdut.xls_lb.l1#branch
let i_buffer_bias_hb_ma = 1000 * (-i(vdd) + l.xdut.xl_load.l1#branch)
print power_hb i_path_hb_ma i_idle_lb_ua i_buffer_bias_hb_ma
let power_mw = op1.power_lb
if power_hb > power_mw
  let power_mw = power_hb
end
print power_mw

.endc
.end
