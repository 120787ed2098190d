* tyrian-twopath input 1 dB compression at 4.0 GHz, high-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc {vdd}
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* ONE TONE THROUGH 50 OHM, AMPLITUDE SET PER LEVEL BELOW
Vtone emf 0 sin(0 1m 4g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads two windows of 21 periods after 6 ns, which end at 16.5 ns.
* Against a 2.5 ps cap the gains read 0.04 to 0.065 dB higher and the 1 dB point 0.05 dB lower at tt.
.options trtol=20

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* LEVELS IN DBM, EACH FROM THE OPERATING POINT
* The EMF of a tone is sqrt(8 R P) for an available power P from 50 ohm.
foreach level -40 -29 -27 -25 -23 -21
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vtone[sin] = [ 0 $&amplitude 4g ]
  tran 5p 16.6n 0 5p
  wrdata p1db_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
