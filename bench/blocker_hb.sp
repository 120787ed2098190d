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

* bench/largesignal.py reads two windows of 2 common periods after 6 ns, which end at 17.43 ns.
* Against a 2.5 ps cap the loss moved by 0.03 dB at tt.
.options trtol=20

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
tran 5p 17.5n 0 5p
wrdata blocker_alone.txt v(emf) v(rfout)
destroy all

* WANTED TONE BESIDE THE BLOCKER
alter @vblocker[sin] = [ 0 $&blocker 2.45g ]
tran 5p 17.5n 0 5p
wrdata blocker_both.txt v(emf) v(rfout)
destroy all

* The blocker curve: the wanted tone's loss at four weaker blocker levels. At -15 dBm in the high band
* the wanted gain still moved by 0.08 dB between the two windows at tt.
foreach level -40 -35 -30 -25
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vblocker[sin] = [ 0 $&amplitude 2.45g ]
  tran 5p 17.5n 0 5p
  wrdata blocker_sweep_{$level}.txt v(emf) v(rfout)
  destroy all
end
alter @vblocker[sin] = [ 0 $&blocker 2.45g ]

* BLOCKER ALONE, FOR ITS LEAKAGE INTO THE WANTED TONE'S BIN
alter @vwanted[sin] = [ 0 0 3.5g ]
tran 5p 17.5n 0 5p
wrdata blocker_only.txt v(emf) v(rfout)
.endc
.end
