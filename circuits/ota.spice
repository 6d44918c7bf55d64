* G1: fully differential folded cascode with PMOS inputs
.subckt ota vdd vss vgp vgn o1p o1n ib fl fr vcmc o1r o1rb bias_en bias_enb vbn ibdac

* bias mirror, 0.5 uA a PMOS finger, l=2u for matching
xpib ib ib vdd vdd sg13_lv_pmos w=40u l=2u ng=10
xptail tail ib vdd vdd sg13_lv_pmos w=192u l=2u ng=48
xpbn vbn ib vdd vdd sg13_lv_pmos w=12u l=2u ng=3
xpcn vcn ib vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xpdac ibdac ib vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* sink and cascode gate bias (long replicas that track the sinks)
* The sinks, this diode, xncp and the CMFB tails all sit at one current density, five times wider
* than the first cut, so the sinks need 0.2 V rather than 0.32 V at ss, 110 C.
xnbn1 vbn vbn vbm vss sg13_lv_nmos w=6u l=5u ng=2
xnbn2 vbm vbn vss vss sg13_lv_nmos w=6u l=5u ng=2
xncn1 vcn vcn vcm1 vss sg13_lv_nmos w=1.2u l=6u
xncn2 vcm1 vcn vss vss sg13_lv_nmos w=1.2u l=6u
xncp vcp vbn vss vss sg13_lv_nmos w=3u l=5u
xpcp vcp vcp vdd vdd sg13_lv_pmos w=1.1u l=2u

* standby
xpoff1 ib bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpoff2 vcmc bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnoff1 vbn bias_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnoff2 vcn bias_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* input pair, weak inversion, 60 um2 each for offset; bulk on the tail for headroom
xpin1 fl vgp tail tail sg13_lv_pmos w=120u l=0.5u ng=12
xpin2 fr vgn tail tail sg13_lv_pmos w=120u l=0.5u ng=12

* folding sinks, 15 uA, l=5u to keep their noise and offset low, wide for a low Vdsat
xnsk1 fl vbn vss vss sg13_lv_nmos w=29.5u l=5u ng=10
xnsk2 fr vbn vss vss sg13_lv_nmos w=29.5u l=5u ng=10

* NMOS cascodes, weak inversion for headroom at ss, 110 C; l=3u for 60 dB there
xncs1 o1n vcn fl vss sg13_lv_nmos w=32u l=3u ng=4
xncs2 o1p vcn fr vss sg13_lv_nmos w=32u l=3u ng=4

* PMOS cascodes, weak inversion for headroom at ff, 110 C
xpcs1 o1n vcp sl vdd sg13_lv_pmos w=20u l=0.5u ng=4
xpcs2 o1p vcp sr vdd sg13_lv_pmos w=20u l=0.5u ng=4

* PMOS sources: 2.4 uA fixed, about 1.1 uA from the CMFB
xpsf1 sl ib vdd vdd sg13_lv_pmos w=20u l=2u ng=5
xpsf2 sr ib vdd vdd sg13_lv_pmos w=20u l=2u ng=5
xpsc1 sl vcmc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4
xpsc2 sr vcmc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4

* o1 reset, small to keep o1 capacitance low
xnrst o1p o1r o1n vss sg13_lv_nmos w=1u l=0.13u
xprst o1p o1rb o1n vdd sg13_lv_pmos w=1u l=0.13u

.ends ota
