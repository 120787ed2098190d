* largesignal test deck: two MOS devices, one inside a subcircuit of a subcircuit
.lib /nokit/models/cornerMOSlv.lib mos_tt
.include largesignal_cells.spice
.subckt top a y vdd
Xc a mid vdd 0 cell
XP1 y mid src vdd sg13_lv_pmos w=2u  ; source apart from the bulk
+ l=0.13u ng=1
XRs vdd src 0 rppd w=1u l=1u
.ends top
Vdd vdd 0 dc 1.2
Vs emf 0 sin(0 0.6325 2.44g)
Rs emf a 50
XDUT a y vdd top
.control
save v(emf) v(a) v(y) v(vdd) v(xdut.mid) v(xdut.src)
tran 5p 4n
.endc
.end
