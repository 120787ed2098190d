Unmatched L pad, 100 ohm series at port 1 and 50 ohm shunt at port 2
.temp 16.85

* PORT 1
vsrc1 src1 0 dc 0 ac 2
rsrc1 src1 p1 50 noisy=0

* PAD
rseries p1 p2 100
rshunt p2 0 50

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

* NOISE IN BOTH DIRECTIONS
* Each noise run leaves its integrated-noise plot current, so the densities are in the
* previous plot.
noise v(p2) vsrc1 lin 5 1g 3g
setplot previous
wrdata noise_fwd.txt inoise_spectrum onoise_spectrum
noise v(p1) vsrc2 lin 5 1g 3g
setplot previous
wrdata noise_rev.txt inoise_spectrum onoise_spectrum
.endc
.end
