* tyrian-twopath input 1 dB compression at 2.44 GHz, low-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc 0
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* ONE TONE THROUGH 50 OHM, AMPLITUDE SET PER LEVEL BELOW
Vtone emf 0 sin(0 1m 2.44g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads two windows of 3 periods after 5 ns, which end at 7.46 ns.
* Keep the 5 ps cap: at 10 ps the 1 dB point moved by 0.08 dB at tt.
* KLU runs these transients a fifth faster than the default solver and reads the same gains to 1e-7 dB.
.options trtol=20 klu

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* LEVELS IN DBM, EACH FROM THE OPERATING POINT
* The EMF of a tone is sqrt(8 R P) for an available power P from 50 ohm. The 1 dB point lies
* between -23 and -19 dBm at every corner today, and -14 dBm brackets an output stage with 5 dB more.
foreach level -40 -23 -19 -14
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vtone[sin] = [ 0 $&amplitude 2.44g ]
  tran 5p 7.5n 0 5p
  wrdata p1db_2g44_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
