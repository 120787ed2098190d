.subckt bias iref en band band_b vb_lb vb_hb nbias vdd vss

* COMPLEMENTS
XMbi_n band_b band vss vss sg13_lv_nmos w=1u l=0.13u  ; drives only gates and rhigh feeds
XMbi_p band_b band vdd vdd sg13_lv_pmos w=2u l=0.13u
XMei_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u
XMei_p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u

* REFERENCE DIODE
XMref iref iref vss vss sg13_lv_nmos w=16u l=2u ng=4  ; 32 um2, so the master leg copies it within 1%
XMoff iref en_b vss vss sg13_lv_nmos w=2u l=0.13u  ; EN low takes the reference diode down

* MASTER LEG
XMm pgate iref vss vss sg13_lv_nmos w=8u l=2u ng=2  ; 50 uA, half the reference, saves power
XMpd pgate pgate pm vdd sg13_lv_pmos w=16.8u l=2u ng=4  ; long, so the copies hold their ratio at low Vsd
XMpsw_m pm vss vdd vdd sg13_lv_pmos w=4u l=0.13u  ; always-on copy of the rail switch at the copy legs' density, so its drop cancels
XMoff_pgate pgate en vdd vdd sg13_lv_pmos w=4u l=0.13u  ; EN low lifts pgate to vdd and stops every copy leg at once

* BUFFER REFERENCE LEG
XMpsw_b pb vss vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; always on, as in the master leg
XMpc_b bref pgate pb vdd sg13_lv_pmos w=33.04u l=2u ng=8  ; 100 uA, in the 4.13 um fingers that the generator draws
XMbd bref bref vss vss sg13_lv_nmos w=4u l=0.5u  ; unit of the buffer current source

* LOW-BAND COPY LEG
XMpsw_lb pl band vdd vdd sg13_lv_pmos w=22u l=0.13u ng=4  ; rail switch, on for BAND low, same density as the master copy
XMpc_lb vb_lb pgate pl vdd sg13_lv_pmos w=92u l=2u ng=23  ; 5.5 times the master leg, centres the path current over the corners
XMrc_lb vb_lb vdd dl vss sg13_lv_nmos w=6u l=0.13u  ; replica cascode, holds the diode at the input device's Vds
XMd_lb dl vb_lb vss vss sg13_lv_nmos w=8u l=0.13u  ; 1:20 of the low-band input device, two of its fingers
XMd_lb2 dl vb_lb vss vss sg13_lv_nmos w=8u l=0.13u  ; repeated, each finger draws its own length
XCd_lb vb_lb vss cap_cmim w=20u l=20u  ; 0.6 pF, slewed by the copy leg in a few ns
XMoff_lb vb_lb en_b vss vss sg13_lv_nmos w=2u l=0.13u  ; EN low drains the input device's gate through its feed, which the diode alone leaves on for 10 us

* HIGH-BAND COPY LEG
XMpsw_hb ph band_b vdd vdd sg13_lv_pmos w=22u l=0.13u ng=4
XMpc_hb vb_hb pgate ph vdd sg13_lv_pmos w=96u l=2u ng=24
XMrc_hb vb_hb vdd dh vss sg13_lv_nmos w=6u l=0.13u
XMd_hb dh vb_hb vss vss sg13_lv_nmos w=9u l=0.13u  ; 1:20 of the high-band input device, two of its fingers
XMd_hb2 dh vb_hb vss vss sg13_lv_nmos w=9u l=0.13u
XCd_hb vb_hb vss cap_cmim w=20u l=20u
XMoff_hb vb_hb en_b vss vss sg13_lv_nmos w=2u l=0.13u  ; as in the low-band leg

* BUFFER SOURCE BIAS
XRnb bref nbias vss rhigh w=0.5u l=8u  ; 26k with 1.35 pF keeps the reference noise out of the band
XCnb nbias vss cap_cmim w=30u l=30u
XMoff_nbias nbias en_b vss vss sg13_lv_nmos w=2u l=0.13u  ; EN low drains the filter capacitor, which the diode alone empties through 26k over microseconds
.ends bias
