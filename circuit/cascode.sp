.subckt cascode src drain load on tune vss
+ w_cas=120u ng_cas=48 r_deq_w=9u r_deq_l=1.34u

XMcas drain cg src vss sg13_lv_nmos w={w_cas} l=0.13u ng={ng_cas}  ; leaves 0.30 V on the input device at ss_cold, a third of the input width on the shared node
XRcg on cg vss rhigh w=0.5u l=4u  ; from the bias block's vcas: below vdd in the low band at tt and ff, vdd in the high band, vss with the LNA off
XCcg cg vss cap_cmim w=25u l=60u  ; 2.2 pF, the gate's impedance at 5 GHz costs gain through the cascode
XRdeq drain load vss rppd w={r_deq_w} l={r_deq_l}  ; 46 ohm de-Q of L_load, flattens 3 to 5 GHz. 9 um wide for the cascode current in its body and contacts

* BAND TUNING
* In the low band the switch puts the MIM across the load coil, which then resonates near 2.2 GHz.
* The rppd keeps the tank's Q low, since the follower sets IIP3 and more gain at 2.4 GHz costs it dB for dB.
XCtune load tr cap_cmim w=22u l=31u  ; 1.0 pF, with the drain node tunes the 4.0 nH coil below the band, where 3.3 GHz is rejected most
XRtune tr tn vss rppd w=7u l=0.6u  ; about 30 ohm, so the branch has 52 ohm at tt with the switch, the most loss that leaves IIP3 0.6 dB above its limit
XMtune tn tg vss vss sg13_lv_nmos w=32u l=0.13u ng=8  ; 19 ohm at tt, and the open branch puts 16 fF on the load in the high band
XRtg tune tg vss rhigh w=0.5u l=8u  ; 26k, floats the switch gate at RF
XRhold tn vss vss rhigh w=0.5u l=8u  ; holds the open switch's channel at 0 V, so a band change moves no charge on the MIM
.ends cascode
