* Phase driver edge order, a 10-bit word then a 6-bit word
.include ../circuits/glue.sp

vdd vdd 0 {vdd}

* Coarse phases, period 250 ns, 1 ns edges through 100 Ohm
* The run starts in period 11 of the calibration word, with its second refresh set and
* both word toggles, then a 10-bit word from 2550 ns and a 6-bit word, and ends in
* period 1 of the next word.
.include phases/edges.inc

* Comparator outputs, 5 ns after each strobe of the 10-bit and the 6-bit word
vq_hi q_hi_src 0 pwl(
+ 0n 0 180n 0 181n {vdd} 680n {vdd} 681n 0 1180n 0
+ 1181n {vdd} 2180n {vdd} 2181n 0 3180n 0 3181n {vdd} 3680n {vdd}
+ 3681n 0 4180n 0 4181n {vdd} 4680n {vdd} 4681n 0 5680n 0
+ 5681n {vdd} 6680n {vdd} 6681n 0 7180n 0 7181n {vdd} 7680n {vdd}
+ 7681n 0 8680n 0 8681n {vdd} 9680n {vdd} 9681n 0 10180n 0
+ 10181n {vdd}
+ ) td=2500n
rq_hi q_hi_src q_hi 100
vq_lo q_lo_src 0 pwl(
+ 0n {vdd} 1180n {vdd} 1181n 0 2180n 0 2181n {vdd} 2680n {vdd}
+ 2681n 0 3180n 0 3181n {vdd} 4180n {vdd} 4181n 0 4680n 0
+ 4681n {vdd} 5680n {vdd} 5681n 0 6680n 0 6681n {vdd} 8180n {vdd}
+ 8181n 0 9180n 0 9181n {vdd} 9680n {vdd} 9681n 0 10180n 0
+ 10181n {vdd}
+ ) td=2500n
rq_lo q_lo_src q_lo 100

xglue vdd 0 smp_n1 smp_n2 smp_p1 smp_p2 out_n out_p pre_n pre_p first odd cmp pd
+ rf1 rf2 rf3 word cal q_hi q_lo
+ dp dq n_g1 n_g1b n_s1 n_s1b n_o1 n_o1b n_d1 n_d1b n_g2 n_g2b n_s2 n_s2b
+ n_o2 n_o2b n_d2 n_d2b n_in n_inb n_id n_idb p_g1 p_g1b p_s1 p_s1b p_o1 p_o1b
+ p_d1 p_d1b p_g2 p_g2b p_s2 p_s2b p_o2 p_o2b p_d2 p_d2b iso_n iso_nb iso_p iso_pb
+ iso_d iso_db iso_r iso_rb isi_n isi_nb isi_p isi_pb isi_d isi_db
+ rso_n rso_nb rso_p rso_pb rso_d rso_db rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db
+ c_rf1 c_rf1b c_rf2 c_rf2b c_rf3 c_rf3b c_word c_wordb sink_ga sink_gab sink_gb sink_gbb
+ src_ga src_gab src_gb src_gbb ib_ga ib_gab ib_gb ib_gbb hold holdb
+ side sideb trk trkb pdq pdqb glue

* 30 fF on each output, the estimated load of the transmission-gate gates and wire
cdp dp 0 30f
cdq dq 0 30f
cn_g1 n_g1 0 30f
cn_g1b n_g1b 0 30f
cn_s1 n_s1 0 30f
cn_s1b n_s1b 0 30f
cn_o1 n_o1 0 30f
cn_o1b n_o1b 0 30f
cn_d1 n_d1 0 30f
cn_d1b n_d1b 0 30f
cn_g2 n_g2 0 30f
cn_g2b n_g2b 0 30f
cn_s2 n_s2 0 30f
cn_s2b n_s2b 0 30f
cn_o2 n_o2 0 30f
cn_o2b n_o2b 0 30f
cn_d2 n_d2 0 30f
cn_d2b n_d2b 0 30f
cn_in n_in 0 30f
cn_inb n_inb 0 30f
cn_id n_id 0 30f
cn_idb n_idb 0 30f
cp_g1 p_g1 0 30f
cp_g1b p_g1b 0 30f
cp_s1 p_s1 0 30f
cp_s1b p_s1b 0 30f
cp_o1 p_o1 0 30f
cp_o1b p_o1b 0 30f
cp_d1 p_d1 0 30f
cp_d1b p_d1b 0 30f
cp_g2 p_g2 0 30f
cp_g2b p_g2b 0 30f
cp_s2 p_s2 0 30f
cp_s2b p_s2b 0 30f
cp_o2 p_o2 0 30f
cp_o2b p_o2b 0 30f
cp_d2 p_d2 0 30f
cp_d2b p_d2b 0 30f
ciso_n iso_n 0 30f
ciso_nb iso_nb 0 30f
ciso_p iso_p 0 30f
ciso_pb iso_pb 0 30f
ciso_d iso_d 0 30f
ciso_db iso_db 0 30f
ciso_r iso_r 0 30f
ciso_rb iso_rb 0 30f
cisi_n isi_n 0 30f
cisi_nb isi_nb 0 30f
cisi_p isi_p 0 30f
cisi_pb isi_pb 0 30f
cisi_d isi_d 0 30f
cisi_db isi_db 0 30f
crso_n rso_n 0 30f
crso_nb rso_nb 0 30f
crso_p rso_p 0 30f
crso_pb rso_pb 0 30f
crso_d rso_d 0 30f
crso_db rso_db 0 30f
crsi_n rsi_n 0 30f
crsi_nb rsi_nb 0 30f
crsi_p rsi_p 0 30f
crsi_pb rsi_pb 0 30f
crsi_d rsi_d 0 30f
crsi_db rsi_db 0 30f
cc_rf1 c_rf1 0 70f $ master pin and stand-in switches on the same control
cc_rf1b c_rf1b 0 70f
cc_rf2 c_rf2 0 60f
cc_rf2b c_rf2b 0 60f
cc_rf3 c_rf3 0 30f
cc_rf3b c_rf3b 0 30f
csink_ga sink_ga 0 30f
csink_gab sink_gab 0 30f
csink_gb sink_gb 0 30f
csink_gbb sink_gbb 0 30f
csrc_ga src_ga 0 30f
csrc_gab src_gab 0 30f
csrc_gb src_gb 0 30f
csrc_gbb src_gbb 0 30f
cib_ga ib_ga 0 30f
cib_gab ib_gab 0 30f
cib_gb ib_gb 0 30f
cib_gbb ib_gbb 0 30f
chold hold 0 30f
choldb holdb 0 30f
cc_word c_word 0 250f $ the twelve cell select gates of calsrc
cc_wordb c_wordb 0 250f
cside side 0 30f
csideb sideb 0 30f
ctrk trk 0 30f
ctrkb trkb 0 30f
cpdq pdq 0 30f
cpdqb pdqb 0 30f

* Tighten the step control. With the default trtol of 7 a register in the glue can take
* its clock edge inside one long step and keep its old state, and with 5 ns steps a
* register's master latch can flip while its clock is still high (edge_logic at ss_cold).
* Device bypass skips the idle logic. It moved no edge by more than 5 ps at tt, for a third
* of the CPU time.
.option trtol=1 method=gear bypass=1

.save v(vdd) v(smp_n1) v(smp_n2) v(smp_p1) v(smp_p2) v(out_n) v(out_p) v(pre_n) v(pre_p)
+ v(first) v(odd) v(cmp) v(pd) v(q_hi) v(q_lo) v(dp) v(dq) v(n_g1) v(n_g1b) v(n_s1) v(n_s1b)
+ v(n_o1) v(n_o1b) v(n_d1) v(n_d1b) v(n_g2) v(n_g2b) v(n_s2) v(n_s2b) v(n_o2) v(n_o2b) v(n_d2)
+ v(n_d2b) v(n_in) v(n_inb) v(n_id) v(n_idb) v(p_g1) v(p_g1b) v(p_s1) v(p_s1b) v(p_o1) v(p_o1b)
+ v(p_d1) v(p_d1b) v(p_g2) v(p_g2b) v(p_s2) v(p_s2b) v(p_o2) v(p_o2b) v(p_d2) v(p_d2b) v(iso_n)
+ v(iso_nb) v(iso_p) v(iso_pb) v(iso_d) v(iso_db) v(isi_n) v(isi_nb) v(isi_p) v(isi_pb)
+ v(isi_d) v(isi_db) v(rso_n) v(rso_nb) v(rso_p) v(rso_pb) v(rso_d) v(rso_db) v(rsi_n)
+ v(rsi_nb) v(rsi_p) v(rsi_pb) v(rsi_d) v(rsi_db) v(side) v(sideb) v(trk) v(trkb) v(pdq)
+ v(pdqb) v(xglue.clk_reg) v(rf1) v(rf2) v(rf3) v(word) v(iso_r) v(iso_rb) v(c_rf1) v(c_rf1b)
+ v(c_rf2) v(c_rf2b) v(c_rf3) v(c_rf3b) v(c_word) v(c_wordb) v(sink_ga) v(sink_gab) v(sink_gb)
+ v(sink_gbb) v(src_ga) v(src_gab) v(src_gb) v(src_gbb) v(ib_ga) v(ib_gab) v(ib_gb) v(ib_gbb)
+ v(hold) v(holdb) v(cal)

.control
set num_threads=1
tran 0.1n 12.65u 0 0.5n

* Write the waveforms for scripts/edge_order.py
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata edges.dat v(vdd) v(smp_n1) v(smp_n2) v(smp_p1) v(smp_p2) v(out_n) v(out_p) v(pre_n) v(pre_p) v(first) v(odd) v(cmp) v(pd) v(q_hi) v(q_lo) v(dp) v(dq) v(n_g1) v(n_g1b) v(n_s1) v(n_s1b) v(n_o1) v(n_o1b) v(n_d1) v(n_d1b) v(n_g2) v(n_g2b) v(n_s2) v(n_s2b) v(n_o2) v(n_o2b) v(n_d2) v(n_d2b) v(n_in) v(n_inb) v(n_id) v(n_idb) v(p_g1) v(p_g1b) v(p_s1) v(p_s1b) v(p_o1) v(p_o1b) v(p_d1) v(p_d1b) v(p_g2) v(p_g2b) v(p_s2) v(p_s2b) v(p_o2) v(p_o2b) v(p_d2) v(p_d2b) v(iso_n) v(iso_nb) v(iso_p) v(iso_pb) v(iso_d) v(iso_db) v(isi_n) v(isi_nb) v(isi_p) v(isi_pb) v(isi_d) v(isi_db) v(rso_n) v(rso_nb) v(rso_p) v(rso_pb) v(rso_d) v(rso_db) v(rsi_n) v(rsi_nb) v(rsi_p) v(rsi_pb) v(rsi_d) v(rsi_db) v(side) v(sideb) v(trk) v(trkb) v(pdq) v(pdqb) v(xglue.clk_reg) v(rf1) v(rf2) v(rf3) v(word) v(iso_r) v(iso_rb) v(c_rf1) v(c_rf1b) v(c_rf2) v(c_rf2b) v(c_rf3) v(c_rf3b) v(c_word) v(c_wordb) v(sink_ga) v(sink_gab) v(sink_gb) v(sink_gbb) v(src_ga) v(src_gab) v(src_gb) v(src_gbb) v(ib_ga) v(ib_gab) v(ib_gb) v(ib_gbb) v(hold) v(holdb) v(cal)
.endc
.end
