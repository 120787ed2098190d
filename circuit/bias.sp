.subckt bias iref en band byp lna sel_lb sel_hb clamp_lb clamp_hb byp_on vb_lb vb_hb nbias vcas vdd vss

* COMPLEMENTS
XMbi_n band_b band vss vss sg13_lv_nmos w=1u l=0.13u  ; every control drives only gates and rhigh feeds
XMbi_p band_b band vdd vdd sg13_lv_pmos w=2u l=0.13u
XMei_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u
XMei_p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMyi_n byp_b byp vss vss sg13_lv_nmos w=1u l=0.13u
XMyi_p byp_b byp vdd vdd sg13_lv_pmos w=2u l=0.13u

* MODE DECODE
* Static CMOS gates of single devices. lna is high in the two LNA modes and byp_on in bypass.
XMlna_n1 lna en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMlna_n2 lna byp vss vss sg13_lv_nmos w=1u l=0.13u
XMlna_p1 lna_p en_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMlna_p2 lna byp lna_p vdd sg13_lv_pmos w=2u l=0.13u  ; feeds the cascode and follower gates through rhigh, so it carries no DC current
XMlnai_n lna_b lna vss vss sg13_lv_nmos w=1u l=0.13u
XMlnai_p lna_b lna vdd vdd sg13_lv_pmos w=2u l=0.13u
XMslb_n1 sel_lb lna_b vss vss sg13_lv_nmos w=1u l=0.13u
XMslb_n2 sel_lb band vss vss sg13_lv_nmos w=1u l=0.13u
XMslb_p1 sel_lb_p lna_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMslb_p2 sel_lb band sel_lb_p vdd sg13_lv_pmos w=2u l=0.13u
XMclb_n clamp_lb sel_lb vss vss sg13_lv_nmos w=1u l=0.13u
XMclb_p clamp_lb sel_lb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMshb_n1 sel_hb lna_b vss vss sg13_lv_nmos w=1u l=0.13u
XMshb_n2 sel_hb band_b vss vss sg13_lv_nmos w=1u l=0.13u
XMshb_p1 sel_hb_p lna_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMshb_p2 sel_hb band_b sel_hb_p vdd sg13_lv_pmos w=2u l=0.13u
XMchb_n clamp_hb sel_hb vss vss sg13_lv_nmos w=1u l=0.13u
XMchb_p clamp_hb sel_hb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMbyp_n1 byp_on en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMbyp_n2 byp_on byp_b vss vss sg13_lv_nmos w=1u l=0.13u
XMbyp_p1 byp_on_p en_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMbyp_p2 byp_on byp_b byp_on_p vdd sg13_lv_pmos w=2u l=0.13u

* REFERENCE DIODE
* The reference diode and the master are drawn as one-finger units interleaved about a common
* centroid (ref, m, ref, ref, m, ref), so each unit is its own instance here. The dummies at the
* ends of this array and of the PMOS array have every terminal on one rail, and LVS drops them.
XMref iref iref vss vss sg13_lv_nmos w=4u l=2u  ; 32 um2 in four units, so the master leg copies it within 1%
XMref2 iref iref vss vss sg13_lv_nmos w=4u l=2u
XMref3 iref iref vss vss sg13_lv_nmos w=4u l=2u
XMref4 iref iref vss vss sg13_lv_nmos w=4u l=2u
XMoff iref lna_b vss vss sg13_lv_nmos w=2u l=0.13u  ; the reference diode goes down with the LNA, so the master does not pull against the pgate pull-up

* MASTER LEG
XMm pgate iref vss vss sg13_lv_nmos w=4u l=2u  ; 50 uA, half the reference, saves power
XMm2 pgate iref vss vss sg13_lv_nmos w=4u l=2u
* The master diode and the copy legs are one-finger units of one PMOS array, each its own instance.
XMpd pgate pgate pm vdd sg13_lv_pmos w=4u l=1u  ; 4 um fingers as in every copy leg, so each ratio is a unit count, and 1 um long so the doubled legs fit the array
XMpd2 pgate pgate pm vdd sg13_lv_pmos w=4u l=1u
XMpsw_m pm vss vdd vdd sg13_lv_pmos w=4u l=0.13u  ; always-on copy of the rail switch at the copy legs' density, so its drop cancels
XMoff_pgate pgate lna vdd vdd sg13_lv_pmos w=4u l=0.13u  ; lna low lifts pgate to vdd and stops every copy leg at once

* BUFFER REFERENCE LEG
XMpsw_b pb vss vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; always on, as in the master leg
XMpc_b bref pgate pb vdd sg13_lv_pmos w=4u l=1u  ; 100 uA, twice the master
XMpc_b2 bref pgate pb vdd sg13_lv_pmos w=4u l=1u
XMpc_b3 bref pgate pb vdd sg13_lv_pmos w=4u l=1u
XMpc_b4 bref pgate pb vdd sg13_lv_pmos w=4u l=1u
XMbd bref bref vss vss sg13_lv_nmos w=4u l=0.5u  ; unit of the buffer current source

* LOW-BAND COPY LEG
XMpsw_lb pl band vdd vdd sg13_lv_pmos w=44u l=0.13u ng=8  ; rail switch, on for BAND low, at the density of the master leg's own so both drops cancel
XMpc_lb vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u  ; 11 times the master leg, even so the array pairs every unit
XMpc_lb2 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb3 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb4 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb5 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb6 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb7 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb8 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb9 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb10 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb11 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb12 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb13 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb14 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb15 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb16 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb17 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb18 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb19 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb20 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb21 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMpc_lb22 vb_lb pgate pl vdd sg13_lv_pmos w=4u l=1u
XMrc_lb vb_lb vcas dl vss sg13_lv_nmos w=7.2u l=0.13u  ; replica cascode on the cascode's own gate, denser than the cascode so the diode's Vds falls at ss_cold, which offsets the mirror's drift from ss_cold to ff_cold
XMd_lb dl vb_lb vss vss sg13_lv_nmos w=8u l=0.13u  ; 1:10 of the low-band input device, drawn as one more cell of its row, since its own mismatch sets most of the path current's spread
XMd_lb2 dl vb_lb vss vss sg13_lv_nmos w=8u l=0.13u  ; repeated, each finger draws its own length
XMd_lb3 dl vb_lb vss vss sg13_lv_nmos w=8u l=0.13u
XMd_lb4 dl vb_lb vss vss sg13_lv_nmos w=8u l=0.13u
XCd_lb vb_lb vss cap_cmim w=20u l=20u  ; 0.6 pF, slewed by the copy leg in a few ns
XMoff_lb vb_lb lna_b vss vss sg13_lv_nmos w=2u l=0.13u  ; lna low drains the input device's gate through its feed, which the diode alone leaves on for 10 us

* HIGH-BAND COPY LEG
XMpsw_hb ph band_b vdd vdd sg13_lv_pmos w=44u l=0.13u ng=8
XMpc_hb vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u  ; 11 times the master leg
XMpc_hb2 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb3 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb4 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb5 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb6 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb7 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb8 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb9 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb10 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb11 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb12 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb13 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb14 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb15 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb16 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb17 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb18 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb19 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb20 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb21 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMpc_hb22 vb_hb pgate ph vdd sg13_lv_pmos w=4u l=1u
XMrc_hb vb_hb vdd dh vss sg13_lv_nmos w=6.5u l=0.13u  ; narrower than the low band's, since its input device draws less for the same copy current
XMd_hb dh vb_hb vss vss sg13_lv_nmos w=9u l=0.13u  ; 1:10 of the high-band input device
XMd_hb2 dh vb_hb vss vss sg13_lv_nmos w=9u l=0.13u
XMd_hb3 dh vb_hb vss vss sg13_lv_nmos w=9u l=0.13u
XMd_hb4 dh vb_hb vss vss sg13_lv_nmos w=9u l=0.13u
XCd_hb vb_hb vss cap_cmim w=20u l=20u
XMoff_hb vb_hb lna_b vss vss sg13_lv_nmos w=2u l=0.13u  ; as in the low-band leg

* CASCODE GATE
* In the low band the gate sits a replica Vgs above a wide diode near threshold, which holds casc near
* 0.35 V at tt and 0.40 V at ff_cold and gives the cascode the rest of the drain's headroom. The unit
* runs in triode, so the stack's current follows vdd, and at ss the gate sits 60 mV below vdd, which
* costs 0.07 dB of NF at ss_hot. In the high band the stack is open and the gate rests at vdd, so that
* band keeps its bias.
XMpc_cas vcas pgate vdd vdd sg13_lv_pmos w=4u l=1u  ; a copy-leg unit, up to 25 uA, drawn beside the array since no ratio rests on it
XMrcas vcas vcas rcas vss sg13_lv_nmos w=0.6u l=0.13u  ; near the cascode's current density, with its source at casc's level for the same body effect
XMwcas rcas rcas ws vss sg13_lv_nmos w=12u l=0.13u  ; weakly inverted, so casc follows the input device's threshold over process and temperature
XMscas ws sel_lb vss vss sg13_lv_nmos w=2u l=0.13u  ; opens the stack in the high band
XMoff_cas vcas lna_b vss vss sg13_lv_nmos w=2u l=0.13u  ; drains the gate with the LNA off, as the cascode's gate followed lna before

* BUFFER SOURCE BIAS
XRnb bref nbias vss rhigh w=0.5u l=8u  ; 26k with 1.35 pF keeps the reference noise out of the band
XCnb nbias vss cap_cmim w=30u l=30u
XMoff_nbias nbias lna_b vss vss sg13_lv_nmos w=2u l=0.13u  ; lna low drains the filter capacitor, which the diode alone empties through 26k over microseconds
.ends bias
