* tyrian-twopath power-up, enable and band changes with tones at 2.4 and 4.0 GHz

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND REFERENCE, RAMPED FROM 0 V
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 20n 100u)

* CONTROLS
* EN rises at 30 ns, BAND rises at 380 ns and falls at 750 ns. bench/function.py holds the same times.
Ven en_drive 0 pwl(0 0 30n 0 30.1n {vdd})
Ren en_drive en 100
Vband band_drive 0 pwl(0 0 380n 0 380.1n {vdd} 750n {vdd} 750.1n 0)
Rband band_drive band 100

* TONES THROUGH 50 OHM, -40 DBM EACH
* The tones run in bursts from 6 ns before each gain window until it closes, so that the bias
* settles at long steps in between. The windows open at 330, 640 and 1010 ns, as in bench/function.py.
Vburst burst 0 pwl(0 0 324n 0 325n 1 355n 1 356n 0 634n 0 635n 1 665n 1 666n 0 1004n 0 1005n 1 1035n 1 1036n 0)
Btones emf 0 v = v(burst) * 6.3m * (sin(2 * pi * 2.4g * time) + sin(2 * pi * 4g * time))
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en iref vdd 0 tyrian_twopath

* The truncation-error test sets the step, up to 1 ns between the bursts. Against a 5 ps cap the
* gains read 0.06 dB low at 2.4 GHz and 0.28 dB low at 4.0 GHz, in a fifth of the time.
.options trtol=20

.control
save v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
tran 5p 1120n 0 1n
linearize v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
set wr_vecnames
set wr_singlescale
wrdata function.txt v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
.endc
.end
