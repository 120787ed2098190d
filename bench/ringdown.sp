* tyrian-twopath ring-down after a kick at both ports, no RF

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

* KICKS, 20 MV FOR 10 PS AT EACH PORT
Vk1 kick1 0 pulse(0 20m 100p 2p 2p 10p 1)
Rs1 kick1 rfin 50
Vk2 kick2 0 pulse(0 20m 100p 2p 2p 10p 1)
Rs2 kick2 rfout 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* A 10 ps step cap reads both ratios within 9% of a 2 ps cap at every corner, in a third of the time.
* KLU solves the extracted core's matrix about 8% faster than the default solver.
.options klu

.control
* LOW-BAND MODE
save v(rfout) v(xdut.buf_in) v(vdd) v(band)
tran 1p 6n 0 10p
meas tran early_out_lb pp v(rfout) from=0.2n to=1n
meas tran late_out_lb pp v(rfout) from=5n to=6n
meas tran early_gate_lb pp v(xdut.buf_in) from=0.2n to=1n
meas tran late_gate_lb pp v(xdut.buf_in) from=5n to=6n
let ring_lb = late_out_lb / early_out_lb
if late_gate_lb / early_gate_lb > ring_lb
  let ring_lb = late_gate_lb / early_gate_lb
end
print ring_lb

* HIGH-BAND MODE
* BAND changes by alter, since a reset would read the extracted netlist again
let supply_volts = v(vdd)[0]
alter vband dc = $&supply_volts
tran 1p 6n 0 10p
meas tran band_level avg v(band) from=0.2n to=6n
meas tran supply_level avg v(vdd) from=0.2n to=6n
if band_level < supply_level / 2
  echo Error: BAND stayed low in the high-band run
end
meas tran early_out_hb pp v(rfout) from=0.2n to=1n
meas tran late_out_hb pp v(rfout) from=5n to=6n
meas tran early_gate_hb pp v(xdut.buf_in) from=0.2n to=1n
meas tran late_gate_hb pp v(xdut.buf_in) from=5n to=6n
let ring_hb = late_out_hb / early_out_hb
if late_gate_hb / early_gate_hb > ring_hb
  let ring_hb = late_gate_hb / early_gate_hb
end
print ring_hb
.endc
.end
