* tyrian-twopath input 1 dB compression at 2.44 GHz, bypass

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc 0
Ven en 0 dc {vdd}
Vbyp byp 0 dc {vdd}

* ONE TONE THROUGH 50 OHM, AMPLITUDE SET PER LEVEL BELOW
Vtone emf 0 sin(0 1m 2.44g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads two windows of 3 periods after 5 ns, which end at 7.46 ns.
* KLU runs these transients a fifth faster than the default solver and reads the same gains to 1e-7 dB.
.options trtol=20 klu

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* LEVELS IN DBM, EACH FROM THE OPERATING POINT
* The EMF of a tone is sqrt(8 R P) for an available power P from 50 ohm.
foreach level -20 -5 0 4
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vtone[sin] = [ 0 $&amplitude 2.44g ]
  tran 5p 7.5n 0 5p
  wrdata p1db_2g44_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
