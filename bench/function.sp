* tyrian-twopath enable and band change with tones at 2.4 and 4.0 GHz

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
Ren en_drive en 100
Vband band_drive 0 pwl(0 0 330n 0 330.1n {vdd})
Rband band_drive band 100

* TONES THROUGH 50 OHM, -40 DBM EACH
Vt1 tone 0 sin(0 6.3m 2.4g)
Vt2 emf tone sin(0 6.3m 4g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en iref vdd 0 tyrian_twopath

.control
save v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
tran 5p 640n 0 10p
linearize v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
set wr_vecnames
set wr_singlescale
wrdata function.txt v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch
.endc
.end
