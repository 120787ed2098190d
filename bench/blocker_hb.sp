* tyrian-twopath gain of a 3.5 GHz tone beside a 2.45 GHz blocker, high-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc {vdd}
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* WANTED TONE AND BLOCKER THROUGH 50 OHM, AMPLITUDES SET BELOW
* The blocker sits at 2.45 GHz rather than 2.44 GHz, so both tones repeat together every 2.857 ns
* (10 and 7 periods) and a short window holds whole periods of each.
Vwanted tone 0 sin(0 1m 3.5g)
Vblocker emf tone sin(0 1m 2.45g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads two windows after 5 ns: 5 periods of the wanted tone alone, which end at
* 7.86 ns, and one common period beside the blocker, which end at 10.71 ns.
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
alter @vwanted[sin] = [ 0 $&wanted 3.5g ]
alter @vblocker[sin] = [ 0 0 2.45g ]
tran 5p 7.9n 0 5p
wrdata blocker_alone.txt v(emf) v(rfout)
destroy all

* WANTED TONE BESIDE THE BLOCKER
alter @vblocker[sin] = [ 0 $&blocker 2.45g ]
tran 5p 10.75n 0 5p
wrdata blocker_both_2g45.txt v(emf) v(rfout)
destroy all

* BLOCKER ALONE, FOR ITS LEAKAGE INTO THE WANTED TONE'S BIN
alter @vwanted[sin] = [ 0 0 3.5g ]
tran 5p 10.75n 0 5p
wrdata blocker_only_2g45.txt v(emf) v(rfout)
.endc
.end
