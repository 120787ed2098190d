* tyrian-twopath loss of a 2.44 GHz tone against the level of a 3.5 or a 5.5 GHz blocker, low-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc 0
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* WANTED TONE AND BLOCKER THROUGH 50 OHM, AMPLITUDES AND BLOCKER SET BELOW
* The blockers stand off 3.5 and 5.5 GHz as in blocker_lb.sp, so that each repeats with the wanted tone
* within a short window.
Vwanted tone 0 sin(0 1m 2.44g)
Vblocker emf tone sin(0 1m 5.49g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads the windows of blocker_lb.sp.
.options trtol=20 klu

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* -60 DBM WANTED
let wanted = sqrt(8 * 50 * 1e-3 * 10^(-60 / 10))

* WANTED TONE ALONE
alter @vwanted[sin] = [ 0 $&wanted 2.44g ]
alter @vblocker[sin] = [ 0 0 5.49g ]
tran 5p 7.5n 0 5p
wrdata blocker_alone.txt v(emf) v(rfout)
destroy all

* BLOCKER LEVELS IN DBM, 3.5 GHZ
foreach level -35 -30 -25 -20
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vblocker[sin] = [ 0 $&amplitude 3.4857142857g ]
  tran 5p 10.8n 0 5p
  wrdata blocker_sweep_3g486_{$level}.txt v(emf) v(rfout)
  destroy all
end

* BLOCKER LEVELS IN DBM, 5.5 GHZ
foreach level -35 -30 -25 -20
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vblocker[sin] = [ 0 $&amplitude 5.49g ]
  tran 5p 8.3n 0 5p
  wrdata blocker_sweep_5g49_{$level}.txt v(emf) v(rfout)
  destroy all
end
.endc
.end
