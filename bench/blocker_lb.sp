* tyrian-twopath gain of a 2.44 GHz tone beside a 3.5 or a 5.5 GHz blocker, low-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc 0
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* WANTED TONE AND BLOCKER THROUGH 50 OHM, AMPLITUDES AND BLOCKER SET BELOW
* Each blocker stands a little off its named frequency so that it repeats with the wanted tone within
* a short window that holds whole periods of both: 3.4857 GHz is 10/7 of 2.44 GHz (2.869 ns) and
* 5.49 GHz is 9/4 of it (1.639 ns). At 3.51 and 5.5 GHz the pairs would repeat only every 100 and 50 ns.
Vwanted tone 0 sin(0 1m 2.44g)
Vblocker emf tone sin(0 1m 5.49g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads two windows after 5 ns: 3 periods of the wanted tone alone, which end at
* 7.46 ns, and one common period beside each blocker, which end at 10.74 and 8.28 ns.
* KLU runs these transients a fifth faster than the default solver and reads the same gains to 1e-7 dB.
.options trtol=20 klu

.control
save v(emf) v(rfout)
set wr_vecnames
set wr_singlescale

* -60 DBM WANTED, -20 DBM BLOCKER
let wanted = sqrt(8 * 50 * 1e-3 * 10^(-60 / 10))
let blocker = sqrt(8 * 50 * 1e-3 * 10^(-20 / 10))

* WANTED TONE ALONE
alter @vwanted[sin] = [ 0 $&wanted 2.44g ]
alter @vblocker[sin] = [ 0 0 5.49g ]
tran 5p 7.5n 0 5p
wrdata blocker_alone.txt v(emf) v(rfout)
destroy all

* 3.5 GHZ BLOCKER, BESIDE THE WANTED TONE AND ALONE
alter @vblocker[sin] = [ 0 $&blocker 3.4857142857g ]
tran 5p 10.8n 0 5p
wrdata blocker_both_3g486.txt v(emf) v(rfout)
destroy all
alter @vwanted[sin] = [ 0 0 2.44g ]
tran 5p 10.8n 0 5p
wrdata blocker_only_3g486.txt v(emf) v(rfout)
destroy all

* 5.5 GHZ BLOCKER, BESIDE THE WANTED TONE AND ALONE
alter @vwanted[sin] = [ 0 $&wanted 2.44g ]
alter @vblocker[sin] = [ 0 $&blocker 5.49g ]
tran 5p 8.3n 0 5p
wrdata blocker_both_5g49.txt v(emf) v(rfout)
destroy all
alter @vwanted[sin] = [ 0 0 2.44g ]
tran 5p 8.3n 0 5p
wrdata blocker_only_5g49.txt v(emf) v(rfout)
.endc
.end
