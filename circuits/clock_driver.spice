* Switch gate drivers: two-phase chopper clocks, calibration steering and buffered controls

* One switch gate pair from its active-low node n: x for the NMOS side, xb for the PMOS side
.subckt clock_driver_pair vdd vss n x xb
xinv x n vdd vss sg13g2_inv_2
xmid m n vdd vss sg13g2_inv_1
xinvb xb m vdd vss sg13g2_inv_2
.ends clock_driver_pair

* Seven delay cells, about 2.5 ns at tt
.subckt clock_driver_delay vdd vss a y
xd1 d1 a vdd vss sg13g2_dlygate4sd3_1
xd2 d2 d1 vdd vss sg13g2_dlygate4sd3_1
xd3 d3 d2 vdd vss sg13g2_dlygate4sd3_1
xd4 d4 d3 vdd vss sg13g2_dlygate4sd3_1
xd5 d5 d4 vdd vss sg13g2_dlygate4sd3_1
xd6 d6 d5 vdd vss sg13g2_dlygate4sd3_1
xd7 y d6 vdd vss sg13g2_dlygate4sd3_1
.ends clock_driver_delay

.subckt clock_driver vdd vss chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk t0 t1 t2 t3 t4 t5
+ ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b cfa cfab cfb cfbb coa coab cob cobb vgr vgrb o1r o1rb outr outrb
+ ben benb cclk dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b

* input buffers
xbchop chop_i chop vdd vss sg13g2_buf_1
xbblank blank_i blank vdd vss sg13g2_buf_1
xbcal cal_i cal vdd vss sg13g2_buf_1
xbvgr vgr_i vg_rst vdd vss sg13g2_buf_1
xbo1r o1r_i o1_rst vdd vss sg13g2_buf_1
xbout outr_i out_rst vdd vss sg13g2_buf_1
xbben ben_i bias_en vdd vss sg13g2_buf_1
xbcclk cclk_i cmp_clk vdd vss sg13g2_buf_1
xbt0 t0_i t0 vdd vss sg13g2_buf_1
xbt1 t1_i t1 vdd vss sg13g2_buf_1
xbt2 t2_i t2 vdd vss sg13g2_buf_1
xbt3 t3_i t3 vdd vss sg13g2_buf_1
xbt4 t4_i t4 vdd vss sg13g2_buf_1
xbt5 t5_i t5 vdd vss sg13g2_buf_1

* non-overlapping phases, phase A while chop is low
* Each phase closes one chain delay after its chop edge and opens at once. We keep the NORs
* open-loop because a cross-coupled pair is a latch that ngspice's operating point can miss.
xdlchop vdd vss chop_i chop_d clock_driver_delay
xchopb chopb_i chop_i vdd vss sg13g2_inv_1
xchopdb chopb_d chop_d vdd vss sg13g2_inv_1
xnora pa chop_i chop_d vdd vss sg13g2_nor2_1
xnorb pb chopb_i chopb_d vdd vss sg13g2_nor2_1
xbpa pha pa vdd vss sg13g2_buf_2
xbpb phb pb vdd vss sg13g2_buf_2

* calibration steering, break before make
* cal_on and cal_offb both rise one chain delay late and fall at once, so the inp-side and
* inn-side gates of a plate are never closed together when cal changes.
xdlcal vdd vss cal_i cal_d clock_driver_delay
xcalon cal_on cal_i cal_d vdd vss sg13g2_and2_1
xcaloff cal_offb cal_i cal_d vdd vss sg13g2_nor2_1
xblankb blankb_i blank_i vdd vss sg13g2_inv_1

* input chopper
xg1 n1 pha cal_offb vdd vss sg13g2_nand2_1
xg2 n2 pha cal_on vdd vss sg13g2_nor2_1
xg3 n3 phb cal_offb vdd vss sg13g2_nand2_1
xg4 n4 phb cal_on vdd vss sg13g2_nor2_1
xd1 vdd vss n1 ci1 ci1b clock_driver_pair
xd2 vdd vss n2 ci2 ci2b clock_driver_pair
xd3 vdd vss n3 ci3 ci3b clock_driver_pair
xd4 vdd vss n4 ci4 ci4b clock_driver_pair

* feedback chopper
xgfa nfa pha vdd vss sg13g2_inv_1
xgfb nfb phb vdd vss sg13g2_inv_1
xdfa vdd vss nfa cfa cfab clock_driver_pair
xdfb vdd vss nfb cfb cfbb clock_driver_pair

* output chopper, open while blanked
xgoa noa pha blankb_i vdd vss sg13g2_nand2_1
xgob nob phb blankb_i vdd vss sg13g2_nand2_1
xdoa vdd vss noa coa coab clock_driver_pair
xdob vdd vss nob cob cobb clock_driver_pair

* resets and bias enable
xgvgr nvgr vgr_i vdd vss sg13g2_inv_1
xgo1r no1r o1r_i vdd vss sg13g2_inv_1
xgout nout outr_i vdd vss sg13g2_inv_1
xgben nben ben_i vdd vss sg13g2_inv_1
xdvgr vdd vss nvgr vgr vgrb clock_driver_pair
xdo1r vdd vss no1r o1r o1rb clock_driver_pair
xdout vdd vss nout outr outrb clock_driver_pair
xdben vdd vss nben ben benb clock_driver_pair

* comparator clock
xdcclk cclk cclk_i vdd vss sg13g2_buf_4

* trim DAC steering
xgt0 nt0 t0_i vdd vss sg13g2_inv_1
xgt1 nt1 t1_i vdd vss sg13g2_inv_1
xgt2 nt2 t2_i vdd vss sg13g2_inv_1
xgt3 nt3 t3_i vdd vss sg13g2_inv_1
xgt4 nt4 t4_i vdd vss sg13g2_inv_1
xgt5 nt5 t5_i vdd vss sg13g2_inv_1
xdt0 vdd vss nt0 dt0 dt0b clock_driver_pair
xdt1 vdd vss nt1 dt1 dt1b clock_driver_pair
xdt2 vdd vss nt2 dt2 dt2b clock_driver_pair
xdt3 vdd vss nt3 dt3 dt3b clock_driver_pair
xdt4 vdd vss nt4 dt4 dt4b clock_driver_pair
xdt5 vdd vss nt5 dt5 dt5b clock_driver_pair

* wire loads, longer runs to the input chopper
xw1 ci1 vss cparasitic c=6f
xw2 ci1b vss cparasitic c=6f
xw3 ci2 vss cparasitic c=6f
xw4 ci2b vss cparasitic c=6f
xw5 ci3 vss cparasitic c=6f
xw6 ci3b vss cparasitic c=6f
xw7 ci4 vss cparasitic c=6f
xw8 ci4b vss cparasitic c=6f
xw9 cfa vss cparasitic c=3f
xw10 cfab vss cparasitic c=3f
xw11 cfb vss cparasitic c=3f
xw12 cfbb vss cparasitic c=3f
xw13 coa vss cparasitic c=3f
xw14 coab vss cparasitic c=3f
xw15 cob vss cparasitic c=3f
xw16 cobb vss cparasitic c=3f
xw17 cclk vss cparasitic c=4f
xw18 pa vss cparasitic c=2f
xw19 pb vss cparasitic c=2f
.ends clock_driver
