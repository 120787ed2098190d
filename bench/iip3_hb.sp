* tyrian-twopath two-tone intermodulation at 4.00 and 4.02 GHz, high-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc {vdd}
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* TWO TONES THROUGH 50 OHM, AMPLITUDES SET PER LEVEL BELOW
Vt1 tone 0 sin(0 1m 4.00g)
Vt2 emf tone sin(0 1m 4.02g)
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
foreach level -50 -45 -40 -35 -30 -25
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vt1[sin] = [ 0 $&amplitude 4.00g ]
  alter @vt2[sin] = [ 0 $&amplitude 4.02g ]
  tran 5p 67n 0 5p
  wrdata iip3_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
