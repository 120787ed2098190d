.subckt merge_row d g s vss
+ w_row=20u ng_row=8

XRg g gi vss rhigh w=0.5u l=1.2u
XM0 d gi s vss sg13_lv_nmos w={w_row/2} l=0.13u ng={ng_row/2} rfmode=1
XM1 d gi s vss sg13_lv_nmos w={w_row/2} l=0.13u ng={ng_row/2} rfmode=1
.ends merge_row

.subckt merge_top out in bias vdd vss
Xa out in mid vss merge_row w_row=8u ng_row=4  ; two cells of 2 x 2 um
Xb mid bias vss vss merge_row w_row=6u ng_row=6  ; two cells of 3 x 1 um
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XC1 mid vss cap_cmim w=10u l=10u
.ends merge_top
