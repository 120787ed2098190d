* tyrian-twopath two-tone intermodulation at 2.40 and 2.42 GHz, low-band mode, at the row's two levels

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc 0
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* TWO TONES THROUGH 50 OHM, AMPLITUDES SET PER LEVEL BELOW
Vt1 tone 0 sin(0 1m 2.40g)
Vt2 emf tone sin(0 1m 2.42g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* Steps are held at 5 ps. Against a run at 2 ps the intercept moved by 0.1 dB at 10 ps and by 0.01 dB at 5 ps.
.options trtol=20

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* LEVELS IN DBM A TONE, EACH FROM THE OPERATING POINT
* The EMF of a tone is sqrt(8 R P) for an available power P from 50 ohm.
foreach level -40 -30
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vt1[sin] = [ 0 $&amplitude 2.40g ]
  alter @vt2[sin] = [ 0 $&amplitude 2.42g ]
  tran 5p 67n 0 5p
  wrdata iip3_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
