.subckt buffer in out nbias on vdd vss
+ w_buf=200u ng_buf=20 w_cs=132u ng_cs=33

* GATE
XRdamp in in_d vss rppd w=12u l=0.5u  ; 17 ohm keeps the 16 GHz gate loop lossy, 33 ohm cost 0.06 of F - 1
XCc in_d bg cap_cmim w=30u l=30u  ; 1.35 pF, ten times the follower's gate load
XRbg on bg vss rhigh w=0.5u l=8u  ; gate biased at vdd, leaves headroom to the current source, and at vss when the LNA is off

* FOLLOWER
XMbuf vdd bg bs vss sg13_lv_nmos w={w_buf} l=0.13u ng={ng_buf}  ; wide for gm, so the follower's own IM3 stays low, and low Vgs leaves headroom to the current source. Fingers of 10 um keep the gate's wiring short
XMcs bs nbias vss vss sg13_lv_nmos w={w_cs} l=0.5u ng={ng_cs}  ; 3.3 mA, 33 times its diode, long for output resistance

* OUTPUT
XCout1 bs out_lna cap_cmim w=57u l=57u  ; two 4.9 pF halves, each under the 5625 um2 a MIM may cover
XCout2 bs out_lna cap_cmim w=57u l=57u

* OUTPUT SWITCH
* Opens in bypass, so that the follower's source node no longer loads the pad's output
XMosw out_lna og out vss sg13_lv_nmos w=240u l=0.13u ng=24  ; 2.6 ohm at tt against the follower's 26 ohm, and about 0.1 pF on out when open
XRog on og vss rhigh w=0.5u l=8u  ; 26k, floats the gate at RF
XRodc out_lna vss vss rhigh w=0.5u l=8u  ; holds the switch channel at 0 V DC
.ends buffer
