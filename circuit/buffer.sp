.subckt buffer in out nbias vdd vss
+ w_buf=200u ng_buf=20 w_cs=132u ng_cs=33

* GATE
XRdamp in in_d vss rppd w=12u l=0.5u  ; 17 ohm keeps the 16 GHz gate loop lossy, 33 ohm cost 0.06 of F - 1
XCc in_d bg cap_cmim w=30u l=30u  ; 1.35 pF, ten times the follower's gate load
XRbg vdd bg vss rhigh w=0.5u l=8u  ; gate biased from vdd, leaves headroom to the current source

* FOLLOWER
XMbuf vdd bg bs vss sg13_lv_nmos w={w_buf} l=0.13u ng={ng_buf}  ; wide for gm, so the follower's own IM3 stays low, and low Vgs leaves headroom to the current source. Fingers of 10 um keep the gate's wiring short
XMcs bs nbias vss vss sg13_lv_nmos w={w_cs} l=0.5u ng={ng_cs}  ; 3.3 mA, 33 times its diode, long for output resistance

* OUTPUT
XCout1 bs out cap_cmim w=57u l=57u  ; two 4.9 pF halves, each under the 5625 um2 a MIM may cover
XCout2 bs out cap_cmim w=57u l=57u
.ends buffer
