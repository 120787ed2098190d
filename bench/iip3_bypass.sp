* tyrian-twopath two-tone intermodulation at 2.44 and 2.48 GHz, bypass

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc 0
Ven en 0 dc {vdd}
Vbyp byp 0 dc {vdd}

* TWO TONES THROUGH 50 OHM, AMPLITUDES SET PER LEVEL BELOW
Vt1 tone 0 sin(0 1m 2.44g)
Vt2 emf tone sin(0 1m 2.48g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* Steps are held at 5 ps, as in the low-band deck.
.options trtol=20

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* LEVELS IN DBM A TONE, EACH FROM THE OPERATING POINT
* The EMF of a tone is sqrt(8 R P) for an available power P from 50 ohm.
foreach level -10 -5 0
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vt1[sin] = [ 0 $&amplitude 2.44g ]
  alter @vt2[sin] = [ 0 $&amplitude 2.48g ]
  tran 5p 31n 0 5p
  wrdata iip3_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
