* tyrian-twopath supply current in each mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band_drive 0 pwl(0 0 1u 0 1.0001u {vdd})
Rband band_drive band 100
Ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd})
Ren en_drive en 100

* PORTS, NO RF
Rs1 rfin 0 50
Rs2 rfout 0 50

Xdut rfin rfout band en iref vdd 0 tyrian_twopath

.control
save v(vdd) i(vdd) v(xdut.xcore.casc) v(xdut.drain) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch l.xdut.xl_load.l1#branch
tran 1n 2u 0 1n
let supply = -i(vdd)
let lb = l.xdut.xls_lb.l1#branch
let hb = l.xdut.xls_hb.l1#branch
let cascode = -l.xdut.xl_load.l1#branch

* LOW-BAND MODE
meas tran supply_lb avg supply from=0.9u to=1u
meas tran path_lb avg lb from=0.9u to=1u
meas tran idle_hb avg hb from=0.9u to=1u
meas tran cascode_lb avg cascode from=0.9u to=1u
meas tran v_cascode_source avg v(xdut.xcore.casc) from=0.9u to=1u
meas tran v_drain avg v(xdut.drain) from=0.9u to=1u

* HIGH-BAND MODE
meas tran supply_hb avg supply from=1.9u to=2u
meas tran path_hb avg hb from=1.9u to=2u
meas tran idle_lb avg lb from=1.9u to=2u
meas tran cascode_hb avg cascode from=1.9u to=2u

* DISABLED
meas tran supply_volts avg v(vdd) from=0.9u to=1u
meas tran supply_off avg supply from=10n to=19n

let power_lb = 1000 * supply_lb * supply_volts
let power_hb = 1000 * supply_hb * supply_volts
let i_path_lb_ma = 1000 * path_lb
let i_path_hb_ma = 1000 * path_hb
let i_idle_lb_ua = 1e6 * idle_lb
let i_idle_hb_ua = 1e6 * idle_hb
let i_buffer_bias_lb_ma = 1000 * (supply_lb - cascode_lb)
let i_buffer_bias_hb_ma = 1000 * (supply_hb - cascode_hb)
let i_off_ua = 1e6 * supply_off
print power_lb power_hb i_path_lb_ma i_path_hb_ma i_idle_lb_ua i_idle_hb_ua i_buffer_bias_lb_ma i_buffer_bias_hb_ma i_off_ua
let power_mw = power_lb
if power_hb > power_lb
  let power_mw = power_hb
end
print power_mw
.endc
.end
