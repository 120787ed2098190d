Matched 3 dB T pad between 50 ohm ports
.temp 16.85

* PORT 1
vsrc1 src1 0 dc 0 ac 2
rsrc1 src1 p1 50 noisy=0

* PAD
rseries1 p1 mid 8.578643762690485
rshunt mid 0 141.4213562373095
rseries2 mid p2 8.578643762690485

* PORT 2
vsrc2 src2 0 dc 0 ac 0
rsrc2 src2 p2 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* FORWARD AND REVERSE RUNS
ac lin 5 1g 3g
wrdata fwd.txt v(p1) v(p2)
alter vsrc1 ac = 0
alter vsrc2 ac = 2
ac lin 5 1g 3g
wrdata rev.txt v(p1) v(p2)

* NOISE AT 290 K AND 85 C
* The plot names of noise runs shift with the analyses run before them. Each noise run
* leaves its integrated-noise plot current, so the densities are in the previous plot.
noise v(p2) vsrc1 lin 5 1g 3g
setplot previous
wrdata noise_290k.txt inoise_spectrum onoise_spectrum
option temp=85
noise v(p2) vsrc1 lin 5 1g 3g
setplot previous
wrdata noise_85c.txt inoise_spectrum onoise_spectrum
.endc
.end
