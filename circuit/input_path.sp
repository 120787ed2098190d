.subckt input_path rfin sw coil_gate src casc bias sel clamp vss
+ w_in=200u ng_in=40 c_ex_w=20u c_ex_l=20u c_blk_w=58u c_blk_l=58u w_sw=150u ng_sw=20

* SERIES SWITCH
XMsw rfin swg sw vss sg13_lv_nmos w={w_sw} l=0.13u ng={ng_sw}  ; Ron 4.1 ohm at tt and 5.6 ohm at ss_hot, wider costs the 3 GHz match
XRsw sel swg vss rhigh w=0.5u l=8u  ; 26k, floats the switch gate at RF

* DC BLOCK
XCblk coil_gate g cap_cmim w={c_blk_w} l={c_blk_l}  ; 5 pF, five times Cgs + Cex so little of the gate swing is lost

* INPUT DEVICE
* Ten RF cells in parallel, each with its own gate feed. The RF model carries a fixed 40 ohm gate
* resistance per instance, so one large instance would put 40 ohm in series with the source.
* Fingers of 8 to 9 um, since the model's bulk and well resistances grow with the finger count.
XMin0 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin1 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin2 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin3 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin4 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin5 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin6 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin7 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin8 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XMin9 casc g src vss sg13_lv_nmos w={w_in/10} l=0.13u ng={ng_in/10} rfmode=1
XCex g src cap_cmim w={c_ex_w} l={c_ex_l}  ; sets Cgs + Cex for noise and input match together

* BIAS FEED
XRfeed bias g vss rhigh w=0.5u l=1.2u  ; 4.3k, settles the 5.5 pF gate node in 0.25 us at ss_cold

* GATE CLAMP
XMclamp g clamp vss vss sg13_lv_nmos w=2u l=0.13u  ; holds the idle gate at vss, small to keep its drain off the gate node
.ends input_path
