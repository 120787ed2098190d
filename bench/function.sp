* tyrian-twopath power-up, enable and band changes with tones at 2.4 and 4.0 GHz

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND REFERENCE, RAMPED FROM 0 V
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 20n 100u)

* CONTROLS
* EN rises at 30 ns, BAND rises at 380 ns and falls at 750 ns, and EN falls at 1130 ns.
* bench/function.py holds the same times.
Ven en_drive 0 pwl(0 0 30n 0 30.1n {vdd} 1130n {vdd} 1130.1n 0)
Ren en_drive en 100
Vbyp byp 0 dc 0
Vband band_drive 0 pwl(0 0 380n 0 380.1n {vdd} 750n {vdd} 750.1n 0)
Rband band_drive band 100

* TONES THROUGH 50 OHM, -40 DBM EACH
* The tones run in bursts from 3 ns before each gain window until it closes, so that the bias
* settles at long steps in between and rfout shows the bare step of each BAND edge. The windows
* open at 330, 640 and 1010 ns and last 6.25 ns, as in bench/function.py.
Vburst burst 0 pwl(0 0 327n 0 328n 1 336.25n 1 337.25n 0 637n 0 638n 1 646.25n 1 647.25n 0 1007n 0 1008n 1 1016.25n 1 1017.25n 0)
Btones emf 0 v = v(burst) * 6.3m * (sin(2 * pi * 2.4g * time) + sin(2 * pi * 4g * time))
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* The truncation-error test sets the step. Against a 5 ps cap the gains read 0.06 dB low at
* 2.4 GHz and 0.28 dB low at 4.0 GHz, in a fifth of the time. Between the bursts the step may grow
* to 5 ns, which moved the gains by at most 0.005 dB and the currents by under 1% against 1 ns.
.options trtol=20

.control
save v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch i(vdd)
tran 5p 2140n 0 5n
linearize v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch i(vdd)
set wr_vecnames
set wr_singlescale
wrdata function.txt v(emf) v(rfout) l.xdut.xls_lb.l1#branch l.xdut.xls_hb.l1#branch i(vdd)
.endc
.end
