* Switch gate drivers: two-phase chopper clocks, calibration steering, output hold and resets

* sized gates
.subckt drv_inv vdd vss a y wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends drv_inv

.subckt drv_nand2 vdd vss a b y wn=0.5u wp=0.5u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends drv_nand2

.subckt drv_nor2 vdd vss a b y wn=0.5u wp=1u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a mid vdd sg13_lv_pmos w={wp} l=0.13u
xpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends drv_nor2

* Dead-time delay, non-inverting: 2.9 to 4.9 ns over the corners
* Long channels and gate capacitors slow the first stage, so one stage pair stands in for a
* chain of delay cells. Its two widths give equal delays on both edges, which keeps the dead
* time after either chop edge inside 2 to 5 ns at the crossings too.
.subckt drv_delay vdd vss a y
xn1 m a vss vss sg13_lv_nmos w=0.28u l=2u
xp1 m a vdd vdd sg13_lv_pmos w=1.45u l=2u
xcn vss m vss vss sg13_lv_nmos w=1.5u l=2u
xcp vdd m vdd vdd sg13_lv_pmos w=1.5u l=2u
xn2 y m vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends drv_delay

* NMOS gate line from active-low n: switched-rail inverter, held low while disabled
.subckt drv_line vdd vss vdd_sw en_lateb n x wn=0.5u wp=1u
xinv vdd_sw vss n x drv_inv wn={wn} wp={wp}
xoff x en_lateb vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends drv_line

* Complementary pair from active-low n
* The PMOS line's last stage is an always-on NAND of en_late, so it sits at vdd while the
* switched rail is off and never clamps a node that a vdd_sw gate drives.
.subckt drv_pair vdd vss vdd_sw en_late en_lateb n x xb wn=0.5u wp=1u
xline vdd vss vdd_sw en_lateb n x drv_line wn={wn} wp={wp}
xlast vdd vss en_late x xb drv_nand2 wn={2*wn} wp={wn}
.ends drv_pair

.subckt clock_driver vdd vss vdd_sw en_late en_lateb chop blank cal vg_rst o1_rst out_rst bias_en
+ cmp_clk t0 t1 t2 t3 t4 t5
+ ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b cfa cfab cfb cfbb coa coab cob cobb hd hdb
+ vgr o1r o1rb outr outrb ben benb cclk dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b

* non-overlapping phases, phase A while chop is low
* chop is delayed once before the phases, so the hold has opened on the blank before the
* feedback chopper's old phase lets go of o2. Each phase then closes one more delay after its
* chop edge and opens at once. The NORs stay open-loop because a cross-coupled pair is a latch
* that ngspice's operating point can miss.
xdlchop0 vdd_sw vss chop chop_l drv_delay
xdlchop vdd_sw vss chop_l chop_d drv_delay
xchopb vdd_sw vss chop_l chopb drv_inv
xchopdb vdd_sw vss chop_d chopb_d drv_inv
xnora vdd_sw vss chop_l chop_d pha drv_nor2 wn=0.5u wp=2u
xnorb vdd_sw vss chopb chopb_d phb drv_nor2 wn=0.5u wp=2u

* calibration steering, break before make
* cal_on and cal_offb both rise one delay late and fall at once, so the inp-side and inn-side
* gates of a plate are never closed together when cal changes.
xdlcal vdd_sw vss cal cal_d drv_delay
xcalonb vdd_sw vss cal cal_d cal_onb drv_nand2
xcalon vdd_sw vss cal_onb cal_on drv_inv
xcaloff vdd_sw vss cal cal_d cal_offb drv_nor2
xcalb vdd_sw vss cal calb drv_inv
xblankb vdd_sw vss blank blankb drv_inv

* input chopper, 20 um switches
xg1 vdd_sw vss pha cal_offb n1 drv_nand2
xg2 vdd_sw vss pha cal_on n2 drv_nor2
xg3 vdd_sw vss phb cal_offb n3 drv_nand2
xg4 vdd_sw vss phb cal_on n4 drv_nor2
xd1 vdd vss vdd_sw en_late en_lateb n1 ci1 ci1b drv_pair wn=1u wp=2u
xd2 vdd vss vdd_sw en_late en_lateb n2 ci2 ci2b drv_pair wn=1u wp=2u
xd3 vdd vss vdd_sw en_late en_lateb n3 ci3 ci3b drv_pair wn=1u wp=2u
xd4 vdd vss vdd_sw en_late en_lateb n4 ci4 ci4b drv_pair wn=1u wp=2u

* feedback chopper
xgfa vdd_sw vss pha nfa drv_inv
xgfb vdd_sw vss phb nfb drv_inv
xdfa vdd vss vdd_sw en_late en_lateb nfa cfa cfab drv_pair
xdfb vdd vss vdd_sw en_late en_lateb nfb cfb cfbb drv_pair

* output chopper, open while blanked
xgoa vdd_sw vss pha blankb noa drv_nand2
xgob vdd_sw vss phb blankb nob drv_nand2
xdoa vdd vss vdd_sw en_late en_lateb noa coa coab drv_pair
xdob vdd vss vdd_sw en_late en_lateb nob cob cobb drv_pair

* Output hold, open on the edge blanks only
* blank without cal is an edge blank. The hold recloses two delays after the blank ends, once
* o2 has recovered from the output chopper's closing. hd and hdb come from matched always-on
* last stages with a weak cross-coupled pair between them, because the hold's own injection
* cancels only while its NMOS and PMOS switch within about 20 ps of each other. The closing
* stages are weak, so the hold closes over 1 to 2 ns and its glitch on the pins stays small.
xdlb1 vdd_sw vss blank blank_d1 drv_delay
xdlb2 vdd_sw vss blank_d1 blank_d2 drv_delay
xgbx vdd_sw vss blank blank_d2 nblank_ext drv_nor2
xgbxi vdd_sw vss nblank_ext blank_ext drv_inv
xgh vdd_sw vss blank_ext calb hclosed drv_nand2 wn=1u wp=1u
xghb vdd_sw vss hclosed hclosedb drv_inv wn=1u wp=2u
xdhn vdd vss en_lateb hclosedb hd drv_nor2 wn=2u wp=1.2u
xghd vdd_sw vss hclosedb hclosedd drv_inv wn=1u wp=2u
xdhp vdd vss en_late hclosedd hdb drv_nand2 wn=0.5u wp=6u
xkhn vdd vss hd hdb drv_inv
xkhp vdd vss hdb hd drv_inv

* resets and bias enable
xgvgr vdd_sw vss vg_rst nvgr drv_inv
xgo1r vdd_sw vss o1_rst no1r drv_inv
xgout vdd_sw vss out_rst nout drv_inv
xgben vdd_sw vss bias_en nben drv_inv
xdvgr vdd vss vdd_sw en_lateb nvgr vgr drv_line
xdo1r vdd vss vdd_sw en_late en_lateb no1r o1r o1rb drv_pair
xdout vdd vss vdd_sw en_late en_lateb nout outr outrb drv_pair
xdben vdd vss vdd_sw en_late en_lateb nben ben benb drv_pair

* comparator clock
xgcclk vdd_sw vss cmp_clk ncclk drv_inv
xdcclk vdd vss vdd_sw en_lateb ncclk cclk drv_line wn=1u wp=2u

* trim DAC steering, dtNb = not tN
xdt0b vdd vss vdd_sw en_lateb t0 dt0b drv_line
xdt1b vdd vss vdd_sw en_lateb t1 dt1b drv_line
xdt2b vdd vss vdd_sw en_lateb t2 dt2b drv_line
xdt3b vdd vss vdd_sw en_lateb t3 dt3b drv_line
xdt4b vdd vss vdd_sw en_lateb t4 dt4b drv_line
xdt5b vdd vss vdd_sw en_lateb t5 dt5b drv_line
xdt0 vdd vss vdd_sw en_lateb dt0b dt0 drv_line
xdt1 vdd vss vdd_sw en_lateb dt1b dt1 drv_line
xdt2 vdd vss vdd_sw en_lateb dt2b dt2 drv_line
xdt3 vdd vss vdd_sw en_lateb dt3b dt3 drv_line
xdt4 vdd vss vdd_sw en_lateb dt4b dt4 drv_line
xdt5 vdd vss vdd_sw en_lateb dt5b dt5 drv_line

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
xw18 pha vss cparasitic c=2f
xw19 phb vss cparasitic c=2f
xw20 hd vss cparasitic c=4f
xw21 hdb vss cparasitic c=4f
.ends clock_driver
