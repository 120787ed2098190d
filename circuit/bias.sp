.subckt bias iref en band band_b vb_lb vb_hb nbias vdd vss

* COMPLEMENTS
XMbi_n band_b band vss vss sg13_lv_nmos w=1u l=0.13u  ; drives only gates and rhigh feeds
XMbi_p band_b band vdd vdd sg13_lv_pmos w=2u l=0.13u
XMei_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u
XMei_p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u

* REFERENCE DIODE
XMref iref iref vss vss sg13_lv_nmos w=4u l=0.5u  ; unit of the buffer current source and the master leg
XMoff iref en_b vss vss sg13_lv_nmos w=2u l=0.13u  ; EN low takes every mirror down

* MASTER LEG
XMm pgate iref vss vss sg13_lv_nmos w=4u l=0.5u  ; 100 uA
XMpd pgate pgate pm vdd sg13_lv_pmos w=16u l=1u ng=8  ; long for matching to the copy legs
XMpsw_m pm vss vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; always-on copy of the rail switch, so its drop cancels

* LOW-BAND COPY LEG
XMpsw_lb pl band vdd vdd sg13_lv_pmos w=22u l=0.13u ng=4  ; rail switch, on for BAND low, same density as the master copy
XMpc_lb vb_lb pgate pl vdd sg13_lv_pmos w=46u l=1u ng=23  ; 2.9 times the master leg, about 270 uA at its lower Vsd
XMrc_lb vb_lb vdd dl vss sg13_lv_nmos w=6u l=0.13u  ; replica cascode, holds the diode at the input device's Vds
XMd_lb dl vb_lb vss vss sg13_lv_nmos w=16u l=0.13u ng=2  ; 1:20 of the low-band input device, two of its fingers
XCd_lb vb_lb vss cap_cmim w=20u l=20u  ; 0.6 pF, slewed by the copy leg in a few ns

* HIGH-BAND COPY LEG
XMpsw_hb ph band_b vdd vdd sg13_lv_pmos w=22u l=0.13u ng=4
XMpc_hb vb_hb pgate ph vdd sg13_lv_pmos w=46u l=1u ng=23
XMrc_hb vb_hb vdd dh vss sg13_lv_nmos w=6u l=0.13u
XMd_hb dh vb_hb vss vss sg13_lv_nmos w=18u l=0.13u ng=2  ; 1:20 of the high-band input device, two of its fingers
XCd_hb vb_hb vss cap_cmim w=20u l=20u

* BUFFER SOURCE BIAS
XRnb iref nbias vss rhigh w=0.5u l=8u  ; 26k with 1.35 pF keeps the reference noise out of the band
XCnb nbias vss cap_cmim w=30u l=30u
.ends bias
