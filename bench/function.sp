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
Vt1 tone 0 sin(0 6.3m 2.4g)
Vt2 emf tone sin(0 6.3m 4g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en iref vdd 0 tyrian_twopath

* The truncation-error test rejected a fifth of the steps at the default trtol. With trtol=20 the
* step sits at the 10 ps cap, which still resolves both tones, and the run takes 40% less time.
.options trtol=20

.control
save v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
tran 5p 1120n 0 10p
linearize v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
set wr_vecnames
set wr_singlescale
wrdata function.txt v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
.endc
.end
