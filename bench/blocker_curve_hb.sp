* tyrian-twopath loss of a 3.5 GHz tone against the level of a 2.45 GHz blocker, high-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc {vdd}
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* WANTED TONE AND BLOCKER THROUGH 50 OHM, AMPLITUDES SET BELOW
* The blocker sits at 2.45 GHz as in blocker_hb.sp, so that it repeats with the wanted tone every 2.857 ns.
Vwanted tone 0 sin(0 1m 3.5g)
Vblocker emf tone sin(0 1m 2.45g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads the windows of blocker_hb.sp.
.options trtol=20 klu

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* -60 DBM WANTED
let wanted = sqrt(8 * 50 * 1e-3 * 10^(-60 / 10))

* WANTED TONE ALONE
alter @vwanted[sin] = [ 0 $&wanted 3.5g ]
alter @vblocker[sin] = [ 0 0 2.45g ]
tran 5p 7.9n 0 5p
wrdata blocker_alone.txt v(emf) v(rfout)
destroy all

* BLOCKER LEVELS IN DBM
* At -15 dBm the wanted gain still moved by 0.08 dB between two windows of 5.7 ns at tt.
foreach level -35 -30 -25 -20
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vblocker[sin] = [ 0 $&amplitude 2.45g ]
  tran 5p 10.75n 0 5p
  wrdata blocker_sweep_2g45_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
