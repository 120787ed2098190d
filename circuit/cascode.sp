.subckt cascode src drain load on vss
+ w_cas=120u ng_cas=48 r_deq_w=9u r_deq_l=1.34u

XMcas drain cg src vss sg13_lv_nmos w={w_cas} l=0.13u ng={ng_cas}  ; leaves 0.30 V on the input device at ss_cold, a third of the input width on the shared node
XRcg on cg vss rhigh w=0.5u l=4u  ; gate at vdd in the LNA modes and at vss otherwise, no DC current
XCcg cg vss cap_cmim w=25u l=60u  ; 2.2 pF, the gate's impedance at 5 GHz costs gain through the cascode
XRdeq drain load vss rppd w={r_deq_w} l={r_deq_l}  ; 46 ohm de-Q of L_load, flattens 3 to 5 GHz. 9 um wide for the cascode current in its body and contacts
.ends cascode
