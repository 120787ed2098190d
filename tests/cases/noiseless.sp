Series resistor between 50 ohm ports, every resistor noisy=0
.temp 16.85

vsrc1 src1 0 dc 0 ac 1
rsrc1 src1 p1 50 noisy=0
rseries p1 p2 100 noisy=0
rload p2 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(p2) vsrc1 lin 5 1g 3g
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
