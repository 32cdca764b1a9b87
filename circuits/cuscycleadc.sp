* Current-input RSD cyclic converter
.include copier_n.sp
.include copier_p.sp
.include refsrc.sp
.include offsrc.sp
.include calsrc.sp
.include comparator.sp
.include glue.sp

.subckt cuscycleadc vdd vss iin iref smp_n1 smp_n2 smp_p1 smp_p2 out_n out_p
+ pre_n pre_p first odd cmp pd rf1 rf2 rf3 word cal dp dq

* copier pairs
xcopier_n vdd vss iin bus_n bus_p sns_n vbpc idump
+ n_g1 n_g1b n_s1 n_s1b n_o1 n_o1b n_d1 n_d1b n_g2 n_g2b n_s2 n_s2b n_o2 n_o2b n_d2 n_d2b
+ n_in n_inb n_id n_idb pdq copier_n
xcopier_p vdd vss bus_n bus_p sns_p vbnc
+ p_g1 p_g1b p_s1 p_s1b p_o1 p_o1b p_d1 p_d1b p_g2 p_g2b p_s2 p_s2b p_o2 p_o2b p_d2 p_d2b
+ pdqb copier_p

* reference, bias and offset sources
xrefsrc vdd vss iref pdq pdqb vbn vbp vbpa vbna vbpc vbnc vpin idump vth_n25 vth_n35 vth_p25 vth_p35
+ hold holdb c_rf1 c_rf1b refsrc
xoffsrc vdd vss vbn vbp pdq pdqb bus_n bus_p ibr
+ iso_n iso_nb iso_p iso_pb iso_d iso_db iso_r iso_rb offsrc

* calibrated Iref and Ib cells
xcalsrc vdd vss vbpa vbna vpin iref ibr bus_n bus_p c_word c_wordb
+ c_rf1 c_rf1b c_rf2 c_rf2b c_rf3 c_rf3b sink_ga sink_gab sink_gb sink_gbb
+ src_ga src_gab src_gb src_gbb ib_ga ib_gab ib_gb ib_gbb
+ rso_n rso_nb rso_p rso_pb rso_d rso_db rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db
+ isi_n isi_nb isi_p isi_pb isi_d isi_db calsrc

* comparators at 35 uA and 25 uA
xcomparator_hi vdd vss sns_n sns_p vth_n35 vth_p35 side sideb trk trkb q_hi q_hib comparator
xcomparator_lo vdd vss sns_n sns_p vth_n25 vth_p25 side sideb trk trkb q_lo q_lob comparator

* phase drivers, steering and decision registers
xglue vdd vss smp_n1 smp_n2 smp_p1 smp_p2 out_n out_p pre_n pre_p first odd cmp pd
+ rf1 rf2 rf3 word cal q_hi q_lo
+ dp dq n_g1 n_g1b n_s1 n_s1b n_o1 n_o1b n_d1 n_d1b n_g2 n_g2b n_s2 n_s2b n_o2 n_o2b n_d2 n_d2b
+ n_in n_inb n_id n_idb p_g1 p_g1b p_s1 p_s1b p_o1 p_o1b p_d1 p_d1b p_g2 p_g2b p_s2 p_s2b
+ p_o2 p_o2b p_d2 p_d2b iso_n iso_nb iso_p iso_pb iso_d iso_db iso_r iso_rb
+ isi_n isi_nb isi_p isi_pb isi_d isi_db
+ rso_n rso_nb rso_p rso_pb rso_d rso_db rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db
+ c_rf1 c_rf1b c_rf2 c_rf2b c_rf3 c_rf3b c_word c_wordb sink_ga sink_gab sink_gb sink_gbb
+ src_ga src_gab src_gb src_gbb ib_ga ib_gab ib_gb ib_gbb hold holdb
+ side sideb trk trkb pdq pdqb glue

* wire load estimate, bus runs between the blocks
cbus_n bus_n vss 40f
cbus_p bus_p vss 40f
cthreshold_n25 vth_n25 vss 20f
cthreshold_n35 vth_n35 vss 20f
cthreshold_p25 vth_p25 vss 20f
cthreshold_p35 vth_p35 vss 20f
.ends cuscycleadc
