* two-port with correlated short-circuit noise currents, for the model's four-output read
V1 p1 0 dc 0 ac 0
V2 p2 0 dc 0 ac 0
C1 p1 x 1p
R1 x 0 100
R2 x p2 50 noisy=0
H1 o1 0 V1 1
R3 o1 0 1 noisy=0
H2 o2 0 V2 1
R4 o2 0 1 noisy=0
F2 0 q V2 1
Cq q 0 {1 / (2 * 3.141592653589793 * 1e9)}
Rq q 0 1e12 noisy=0
.control
noise v(o1) v1 lin 3 0.999g 1.001g
setplot previous
let a = onoise_spectrum[1]
print a
setplot const
noise v(o2) v1 lin 3 0.999g 1.001g
setplot previous
let b = onoise_spectrum[1]
print b
setplot const
noise v(o1,o2) v1 lin 3 0.999g 1.001g
setplot previous
let d = onoise_spectrum[1]
print d
setplot const
noise v(o1,q) v1 lin 3 0.999g 1.001g
setplot previous
let q = onoise_spectrum[1]
print q
.endc
.end
