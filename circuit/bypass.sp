.subckt bypass rfin rfout on vss
+ w_sw=40u ng_sw=8 r_w=2.6u r_l=0.6u

* SERIES ARMS
* The switches are the T pad's series arms, so the pad needs no series resistor
XMin rfin gin mid vss sg13_lv_nmos w={w_sw} l=0.13u ng={ng_sw}  ; 16 ohm at tt, and 18 fF on rfin when open
XRin on gin vss rhigh w=0.5u l=8u  ; 26k, floats the gate at RF so it follows the channel
XMout mid gout rfout vss sg13_lv_nmos w={w_sw} l=0.13u ng={ng_sw}
XRout on gout vss rhigh w=0.5u l=8u

* SHUNT ARM
XRsh mid vss vss rppd w={r_w} l={r_l}  ; sets the loss, and holds the pad at 0 V DC
.ends bypass
