* tyrian-twopath gain of a 2.44 GHz tone beside a 5.49 GHz blocker, low-band mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc 0
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* WANTED TONE AND BLOCKER THROUGH 50 OHM, AMPLITUDES SET BELOW
* The blocker sits at 5.49 GHz rather than 5.5 GHz, so both tones repeat together every 1.639 ns
* (4 and 9 periods) and a short window holds whole periods of each.
Vwanted tone 0 sin(0 1m 2.44g)
Vblocker emf tone sin(0 1m 5.49g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* bench/largesignal.py reads two windows of 4 common periods after 6 ns, which end at 19.12 ns.
* Against a 2.5 ps cap the loss moved by 0.006 dB at tt.
.options trtol=20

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
tran 5p 19.2n 0 5p
wrdata blocker_alone.txt v(emf) v(rfout)
destroy all

* WANTED TONE BESIDE THE BLOCKER
alter @vblocker[sin] = [ 0 $&blocker 5.49g ]
tran 5p 19.2n 0 5p
wrdata blocker_both.txt v(emf) v(rfout)
destroy all

* The blocker curve: the wanted tone's loss at four weaker blocker levels. At -15 dBm in the high band
* the wanted gain still moved by 0.08 dB between the two windows at tt.
foreach level -40 -35 -30 -25
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vblocker[sin] = [ 0 $&amplitude 5.49g ]
  tran 5p 19.2n 0 5p
  wrdata blocker_sweep_{$level}.txt v(emf) v(rfout)
  destroy all
end
alter @vblocker[sin] = [ 0 $&blocker 5.49g ]

* BLOCKER ALONE, FOR ITS LEAKAGE INTO THE WANTED TONE'S BIN
alter @vwanted[sin] = [ 0 0 2.44g ]
tran 5p 19.2n 0 5p
wrdata blocker_only.txt v(emf) v(rfout)
.endc
.end
