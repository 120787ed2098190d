* cells of the largesignal test deck
.subckt cell in out vdd vss
XM1 out in vss vss sg13_lv_nmos w = 1u l = 0.13u
XR1 vdd out vss rhigh w=0.5u l=8u
.ends cell
