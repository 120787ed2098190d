* tyrian-twopath high-band S-parameters, noise and stability

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc {vdd}
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* PORTS
Vs1 p1 0 dc 0 ac 2
Rs1 p1 rfin 50 noisy=0
Vs2 p2 0 dc 0 ac 0
Rs2 p2 rfout 50 noisy=0

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

.control
set wr_vecnames
set wr_singlescale

* FORWARD
ac dec 50 0.1g 30g
wrdata fwd_wide.txt v(rfin) v(rfout)
ac lin 41 3g 5g
wrdata fwd_band.txt v(rfin) v(rfout)
ac lin 281 1g 8g
wrdata fwd_full.txt v(rfin) v(rfout)

* REVERSE
alter vs1 acmag=0
alter vs2 acmag=2
ac dec 50 0.1g 30g
wrdata rev_wide.txt v(rfin) v(rfout)
ac lin 41 3g 5g
wrdata rev_band.txt v(rfin) v(rfout)
ac lin 281 1g 8g
wrdata rev_full.txt v(rfin) v(rfout)

* NOISE
alter vs2 acmag=0
alter vs1 acmag=2
noise v(rfout) vs1 lin 41 3g 5g
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
