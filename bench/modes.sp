* tyrian-twopath mode changes into and out of bypass, with tones at 2.4 and 4.0 GHz

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND REFERENCE
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u

* CONTROLS
* From the low-band mode: BYP rises at 50 ns and falls at 1500 ns, BAND rises at 2950 ns, BYP rises
* at 3500 ns and falls at 4950 ns, rises again at 6400 ns, then EN falls at 7000 ns and rises at
* 8450 ns. bench/modes.py holds the same times.
Ven en_drive 0 pwl(0 {vdd} 7000n {vdd} 7000.1n 0 8450n 0 8450.1n {vdd})
Ren en_drive en 100
Vband band_drive 0 pwl(0 0 2950n 0 2950.1n {vdd})
Rband band_drive band 100
Vbyp byp_drive 0 pwl(0 0 50n 0 50.1n {vdd} 1500n {vdd} 1500.1n 0 3500n 0 3500.1n {vdd} 4950n {vdd} 4950.1n 0 6400n 0 6400.1n {vdd})
Rbyp byp_drive byp 100

* TONES THROUGH 50 OHM, -40 DBM EACH
* Each judged edge gets two gain windows of 25 ns, 1000 ns and 1400 ns after it, and the tones
* run in bursts from 3 ns before each window. In the off mode the tones are 40 dB louder, so that
* the output stays well above the simulator's tolerances.
Vburst burst 0 pwl(0 0 1046n 0 1047n 1 1075n 1 1076n 0 1446n 0 1447n 1 1475n 1 1476n 0 2496n 0 2497n 1 2525n 1
+ 2526n 0 2896n 0 2897n 1 2925n 1 2926n 0 4496n 0 4497n 1 4525n 1 4526n 0 4896n 0 4897n 1 4925n 1
+ 4926n 0 5946n 0 5947n 1 5975n 1 5976n 0 6346n 0 6347n 1 6375n 1 6376n 0 7996n 0 7997n 100
+ 8025n 100 8026n 0 8396n 0 8397n 100 8425n 100 8426n 0 9446n 0 9447n 1 9475n 1 9476n 0 9846n 0
+ 9847n 1 9875n 1 9876n 0)
Btones emf 0 v = v(burst) * 6.3m * (sin(2 * pi * 2.4g * time) + sin(2 * pi * 4g * time))
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* The truncation-error test sets the step, as in the function bench, and the step may grow to 5 ns
* between the bursts.
.options trtol=20

.control
save v(emf) v(rfout) i(vdd)
tran 5p 9880n 0 5n
set wr_vecnames
set wr_singlescale
wrdata modes.txt v(emf) v(rfout) i(vdd)
.endc
.end
