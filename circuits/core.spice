* cupchop analog core: every analog block, driven by the switch drivers
.include core_wires.spice

.subckt core vdd vss vdd_sw en_late en_lateb inp inn outp outn iref chop blank cal vg_rst o1_rst
+ out_rst bias_en cmp_clk t0 t1 t2 t3 t4 t5 cmp

* switch drivers
xdrv vdd vss vdd_sw en_late en_lateb chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk
+ t0 t1 t2 t3 t4 t5
+ ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b cfa cfab cfb cfbb coa coab cob cobb hd hdb
+ vgr o1r o1rb outr outrb ben benb cclk dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b
+ clock_driver

* bias
xbias vdd vss iref ben benb vcmi vsg_ref vocm ib_g1 ib_g2 bias

* input network
xchin vdd vss inp inn plp pln ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b chopper_in
xcaps vss plp_array pln_array vgp_array vgn_array fbp_array fbn_array cap_array
xvg vss vgp vgn vcmi vgr vg_bias
xchfb vdd vss o2p o2n fbp fbn cfa cfab cfb cfbb chopper_fb

* first stage with its trim
* The comparator runs from the switched rail, since it only works during calibration.
xota vdd vss vgp vgn o1p o1n ib_g1 fl fr vcmc o1r o1rb ben benb vbn ibdac ota
xcmfb vdd vss o1p_cmfb o1n_cmfb vsg_ref vcmc vbn cmfb
xdac vdd vss fl fr dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b ibdac benb trim_dac
xcmp vdd_sw vss o1p o1n cclk cmp comparator

* wires between the drawn blocks, estimated from the floorplan in circuits/gen_core_wires.py
xwire_vgp vss vgp_array vgp wire_vgp
xwire_vgn vss vgn_array vgn wire_vgn
xwire_plp vss plp_array plp wire_plp
xwire_pln vss pln_array pln wire_pln
xwire_fbp vss fbp_array fbp wire_fbp
xwire_fbn vss fbn_array fbn wire_fbn
xwire_o1p vss o1p o1p_cmfb wire_o1p
xwire_o1n vss o1n o1n_cmfb wire_o1n

* output chopper, second stage and output hold
xchout vdd vss o1p o1n g2p g2n coa coab cob cobb chopper_out
xg2 vdd vss g2p g2n o2p o2n vsg_ref vocm ib_g2 outr outrb vcms vcms en_late stage2
xhold vdd vss o2p o2n outp outn hd hdb out_hold
.ends core
