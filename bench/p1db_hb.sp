* tyrian-twopath input 1 dB compression at 3.3, 4.0 and 5.0 GHz, high-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc {vdd}
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* ONE TONE THROUGH 50 OHM, AMPLITUDE AND FREQUENCY SET PER RUN BELOW
Vtone emf 0 sin(0 1m 4g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads two windows of 4, 5 and 6 periods after 5 ns, which end by 7.5 ns.
* Keep the 5 ps cap: at 10 ps the 1 dB point at 3.3 GHz moved by 0.09 dB at tt.
* KLU runs these transients a fifth faster than the default solver and reads the same gains to 1e-7 dB.
.options trtol=20 klu

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* LEVELS IN DBM AT EACH TONE, EACH RUN FROM THE OPERATING POINT
* The EMF of a tone is sqrt(8 R P) for an available power P from 50 ohm. The 1 dB point lies
* between -27 and -19 dBm at every corner today, and -14 dBm brackets an output stage with 5 dB more.

* 3.3 GHZ
foreach level -40 -27 -23 -19 -14
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vtone[sin] = [ 0 $&amplitude 3.3g ]
  tran 5p 7.55n 0 5p
  wrdata p1db_3g3_{$level}.txt v(emf) v(rfout)
  destroy all
end

* 4.0 GHZ
foreach level -40 -27 -23 -19 -14
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vtone[sin] = [ 0 $&amplitude 4g ]
  tran 5p 7.55n 0 5p
  wrdata p1db_4g0_{$level}.txt v(emf) v(rfout)
  destroy all
end

* 5.0 GHZ
foreach level -40 -27 -23 -19 -14
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vtone[sin] = [ 0 $&amplitude 5g ]
  tran 5p 7.55n 0 5p
  wrdata p1db_5g0_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
