* Phase drivers, steering decode and decision registers

* Delay stage: a weak inverter slews a MIM capacitor, a plain inverter squares the ramp
.subckt glue_delay in out vdd vss size=20
xslow in vss vss vdd vdd ramp sky130_fd_sc_hd__clkinvlp_2
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={size} l={size}
xsquare ramp vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends glue_delay

.subckt glue vdd vss smp_n1 smp_n2 smp_p1 smp_p2 out_n out_p pre_n pre_p first odd cmp pd
+ rf1 rf2 rf3 word cal q_hi q_lo
+ dp dq n_g1 n_g1b n_s1 n_s1b n_o1 n_o1b n_d1 n_d1b n_g2 n_g2b n_s2 n_s2b n_o2 n_o2b n_d2 n_d2b
+ n_in n_inb n_id n_idb p_g1 p_g1b p_s1 p_s1b p_o1 p_o1b p_d1 p_d1b p_g2 p_g2b p_s2 p_s2b p_o2
+ p_o2b p_d2 p_d2b iso_n iso_nb iso_p iso_pb iso_d iso_db iso_r iso_rb isi_n isi_nb isi_p isi_pb
+ isi_d isi_db rso_n rso_nb rso_p rso_pb rso_d rso_db rsi_n rsi_nb rsi_p rsi_pb rsi_d rsi_db
+ c_rf1 c_rf1b c_rf2 c_rf2b c_rf3 c_rf3b c_word c_wordb sink_ga sink_gab sink_gb sink_gbb
+ src_ga src_gab src_gb src_gbb ib_ga ib_gab ib_gb ib_gbb hold holdb side sideb trk
+ trkb pdq pdqb

* input buffers
xsmp_n1_buf smp_n1 vss vss vdd vdd smp_n1_e sky130_fd_sc_hd__buf_1
xsmp_n2_buf smp_n2 vss vss vdd vdd smp_n2_e sky130_fd_sc_hd__buf_1
xsmp_p1_buf smp_p1 vss vss vdd vdd smp_p1_e sky130_fd_sc_hd__buf_1
xsmp_p2_buf smp_p2 vss vss vdd vdd smp_p2_e sky130_fd_sc_hd__buf_1
xout_n_buf out_n vss vss vdd vdd out_n_e sky130_fd_sc_hd__buf_1
xout_p_buf out_p vss vss vdd vdd out_p_e sky130_fd_sc_hd__buf_1
xpre_n_buf pre_n vss vss vdd vdd pre_n_e sky130_fd_sc_hd__buf_1
xpre_p_buf pre_p vss vss vdd vdd pre_p_e sky130_fd_sc_hd__buf_1
xfirst_buf first vss vss vdd vdd first_e sky130_fd_sc_hd__buf_1
xodd_buf odd vss vss vdd vdd odd_e sky130_fd_sc_hd__buf_1
xcmp_buf cmp vss vss vdd vdd cmp_e sky130_fd_sc_hd__buf_1
xpd_buf pd vss vss vdd vdd pd_e sky130_fd_sc_hd__buf_1
xrf1_buf rf1 vss vss vdd vdd rf1_e sky130_fd_sc_hd__buf_1
xrf2_buf rf2 vss vss vdd vdd rf2_e sky130_fd_sc_hd__buf_1
xrf3_buf rf3 vss vss vdd vdd rf3_e sky130_fd_sc_hd__buf_1
xrf1_inv rf1 vss vss vdd vdd rf1b_e sky130_fd_sc_hd__inv_1
xword_buf word vss vss vdd vdd word_e sky130_fd_sc_hd__buf_1
xword_inv word_e vss vss vdd vdd wordb_e sky130_fd_sc_hd__inv_1
xcal_buf cal vss vss vdd vdd cal_e sky130_fd_sc_hd__buf_1
xq_hi_buf q_hi vss vss vdd vdd q_hi_e sky130_fd_sc_hd__buf_1
xq_lo_inv q_lo vss vss vdd vdd q_lo_eb sky130_fd_sc_hd__inv_1

* Delay every coarse phase twice. The first delay (late) sets when switches open and
* registers clock, at least 2 ns after the gate switches; the second (later) sets when
* switches close, at least 3 ns after the first.
xsmp_n1_l smp_n1_e smp_n1_l vdd vss glue_delay size=20
xsmp_n1_ll smp_n1_l smp_n1_ll vdd vss glue_delay size=20
xsmp_n2_l smp_n2_e smp_n2_l vdd vss glue_delay size=20
xsmp_n2_ll smp_n2_l smp_n2_ll vdd vss glue_delay size=20
xsmp_p1_l smp_p1_e smp_p1_l vdd vss glue_delay size=20
xsmp_p1_ll smp_p1_l smp_p1_ll vdd vss glue_delay size=20
xsmp_p2_l smp_p2_e smp_p2_l vdd vss glue_delay size=20
xsmp_p2_ll smp_p2_l smp_p2_ll vdd vss glue_delay size=20
xout_n_l out_n_e out_n_l vdd vss glue_delay size=20
xout_n_ll out_n_l out_n_ll vdd vss glue_delay size=20
xout_p_l out_p_e out_p_l vdd vss glue_delay size=20
xout_p_ll out_p_l out_p_ll vdd vss glue_delay size=20
xfirst_l first_e first_l vdd vss glue_delay size=20
xfirst_ll first_l first_ll vdd vss glue_delay size=20
xodd_l odd_e odd_l vdd vss glue_delay size=20
xodd_ll odd_l odd_ll vdd vss glue_delay size=20
xcmp_l cmp_e cmp_l vdd vss glue_delay size=20
xcmp_ll cmp_l cmp_ll vdd vss glue_delay size=20
xpd_l pd_e pd_l vdd vss glue_delay size=20
xrf1_l rf1_e rf1_l vdd vss glue_delay size=20
xrf1_ll rf1_l rf1_ll vdd vss glue_delay size=20
xrf1b_l rf1b_e rf1b_l vdd vss glue_delay size=20
xrf1b_ll rf1b_l rf1b_ll vdd vss glue_delay size=20
xrf2_l rf2_e rf2_l vdd vss glue_delay size=20
xrf2_ll rf2_l rf2_ll vdd vss glue_delay size=20
xrf3_l rf3_e rf3_l vdd vss glue_delay size=20
xrf3_ll rf3_l rf3_ll vdd vss glue_delay size=20
xword_l word_e word_l vdd vss glue_delay size=20

* decision registers, clocked late on the cycle edge
* The clock is a short pulse on the rising edge of cmp_l, so it falls with the decision
* still held and a few ns before the comparators reset at the start of track (cmp_ll).
* Clocked by cmp_l alone, the clock fell a few ns after the strobe, while the new decision
* reached the registers. The pulse is buffered to a sharp edge, because a register whose
* clock falls over 5 ns (the squared ramp at ss_cold) passes its input.
xclk_reg_delay cmp_l cmp_lp vdd vss glue_delay size=10
xclk_reg_inv cmp_lp vss vss vdd vdd cmp_lpb sky130_fd_sc_hd__inv_1
xclk_reg_and cmp_l cmp_lpb vss vss vdd vdd clk_pulse sky130_fd_sc_hd__and2_1
xclk_reg_buf clk_pulse vss vss vdd vdd clk_reg sky130_fd_sc_hd__clkbuf_2
xreg_dp clk_reg q_hi_e vss vss vdd vdd dp sky130_fd_sc_hd__dfxtp_1
xreg_dq clk_reg q_lo_eb vss vss vdd vdd dq sky130_fd_sc_hd__dfxtp_1
xdp_ll dp dp_ll vdd vss glue_delay size=20
xdq_ll dq dq_ll vdd vss glue_delay size=20

* memory gate switches: open on the edge, close late
xn_g1_n smp_n1_e smp_n1_ll vss vss vdd vdd n_g1b sky130_fd_sc_hd__nand2_1
xn_g1_drv n_g1b vss vss vdd vdd n_g1 sky130_fd_sc_hd__inv_2
xn_g2_n smp_n2_e smp_n2_ll vss vss vdd vdd n_g2b sky130_fd_sc_hd__nand2_1
xn_g2_drv n_g2b vss vss vdd vdd n_g2 sky130_fd_sc_hd__inv_2
xp_g1_n smp_p1_e smp_p1_ll vss vss vdd vdd p_g1b sky130_fd_sc_hd__nand2_1
xp_g1_drv p_g1b vss vss vdd vdd p_g1 sky130_fd_sc_hd__inv_2
xp_g2_n smp_p2_e smp_p2_ll vss vss vdd vdd p_g2b sky130_fd_sc_hd__nand2_1
xp_g2_drv p_g2b vss vss vdd vdd p_g2 sky130_fd_sc_hd__inv_2

* sample and output switches, break before make
xn_s1_n smp_n1_l smp_n1_ll vss vss vdd vdd n_s1b sky130_fd_sc_hd__nand2_1
xn_s1_drv n_s1b vss vss vdd vdd n_s1 sky130_fd_sc_hd__inv_2
xn_o1_n out_n_l out_n_ll vss vss vdd vdd n_o1b sky130_fd_sc_hd__nand2_1
xn_o1_drv n_o1b vss vss vdd vdd n_o1 sky130_fd_sc_hd__inv_2
xn_s2_n smp_n2_l smp_n2_ll vss vss vdd vdd n_s2b sky130_fd_sc_hd__nand2_1
xn_s2_drv n_s2b vss vss vdd vdd n_s2 sky130_fd_sc_hd__inv_2
xn_o2_n out_n_l out_n_ll vss vss vdd vdd n_o2b sky130_fd_sc_hd__nand2_1
xn_o2_drv n_o2b vss vss vdd vdd n_o2 sky130_fd_sc_hd__inv_2
xp_s1_n smp_p1_l smp_p1_ll vss vss vdd vdd p_s1b sky130_fd_sc_hd__nand2_1
xp_s1_drv p_s1b vss vss vdd vdd p_s1 sky130_fd_sc_hd__inv_2
xp_o1_n out_p_l out_p_ll vss vss vdd vdd p_o1b sky130_fd_sc_hd__nand2_1
xp_o1_drv p_o1b vss vss vdd vdd p_o1 sky130_fd_sc_hd__inv_2
xp_s2_n smp_p2_l smp_p2_ll vss vss vdd vdd p_s2b sky130_fd_sc_hd__nand2_1
xp_s2_drv p_s2b vss vss vdd vdd p_s2 sky130_fd_sc_hd__inv_2
xp_o2_n out_p_l out_p_ll vss vss vdd vdd p_o2b sky130_fd_sc_hd__nand2_1
xp_o2_drv p_o2b vss vss vdd vdd p_o2 sky130_fd_sc_hd__inv_2

* parking switches close while the sample and output switches are open
xn_d1_nor n_s1 n_o1 pd_l vss vss vdd vdd n_d1 sky130_fd_sc_hd__nor3_1
xn_d1_inv n_d1 vss vss vdd vdd n_d1b sky130_fd_sc_hd__inv_1
xn_d2_nor n_s2 n_o2 pd_l vss vss vdd vdd n_d2 sky130_fd_sc_hd__nor3_1
xn_d2_inv n_d2 vss vss vdd vdd n_d2b sky130_fd_sc_hd__inv_1
xp_d1_nor p_s1 p_o1 pd_l vss vss vdd vdd p_d1 sky130_fd_sc_hd__nor3_1
xp_d1_inv p_d1 vss vss vdd vdd p_d1b sky130_fd_sc_hd__inv_1
xp_d2_nor p_s2 p_o2 pd_l vss vss vdd vdd p_d2 sky130_fd_sc_hd__nor3_1
xp_d2_inv p_d2 vss vss vdd vdd p_d2b sky130_fd_sc_hd__inv_1

* input switch and its dump
xn_in_n first_l first_ll vss vss vdd vdd n_inb sky130_fd_sc_hd__nand2_1
xn_in_drv n_inb vss vss vdd vdd n_in sky130_fd_sc_hd__inv_2
xn_id_inv n_in vss vss vdd vdd n_id sky130_fd_sc_hd__inv_1
xn_idb_buf n_in vss vss vdd vdd n_idb sky130_fd_sc_hd__buf_1

* steering decode on the late and the later phase sets
xrsi_n_l even_l dp first_l vss vss vdd vdd rsi_n_l sky130_fd_sc_hd__a21o_1
xrsi_p_l oddp_l dq vss vss vdd vdd rsi_p_l sky130_fd_sc_hd__and2_1
xrso_n_l even_l dq vss vss vdd vdd rso_n_l sky130_fd_sc_hd__and2_1
xrso_p_l oddp_l dp vss vss vdd vdd rso_p_l sky130_fd_sc_hd__and2_1
xrsi_n_ll even_ll dp_ll first_ll vss vss vdd vdd rsi_n_ll sky130_fd_sc_hd__a21o_1
xrsi_p_ll oddp_ll dq_ll vss vss vdd vdd rsi_p_ll sky130_fd_sc_hd__and2_1
xrso_n_ll even_ll dq_ll vss vss vdd vdd rso_n_ll sky130_fd_sc_hd__and2_1
xrso_p_ll oddp_ll dp_ll vss vss vdd vdd rso_p_ll sky130_fd_sc_hd__and2_1

* Terms whose inputs change together at the word edge are formed before the delays,
* whose capacitors swallow the race between the inputs.
xiso_n_e first_e pre_n_e vss vss vdd vdd iso_n_e sky130_fd_sc_hd__or2_1
xeven_e odd_e first_e vss vss vdd vdd even_e sky130_fd_sc_hd__nor2_1
xpre_nb_e pre_n_e vss vss vdd vdd pre_nb_e sky130_fd_sc_hd__inv_1
xoddp_e odd_e pre_nb_e vss vss vdd vdd oddp_e sky130_fd_sc_hd__and2_1
xiso_n_l iso_n_e iso_n_l vdd vss glue_delay size=20
xiso_n_ll iso_n_l iso_n_ll vdd vss glue_delay size=20

xeven_l even_e even_l vdd vss glue_delay size=20
xeven_ll even_l even_ll vdd vss glue_delay size=20
xoddp_l oddp_e oddp_l vdd vss glue_delay size=20
xoddp_ll oddp_l oddp_ll vdd vss glue_delay size=20

* Cell steering enable, low in the calibration word and in power-down
* Every calibrated cell then sits on its dump. On a bus that no copier holds it would be
* driven to a rail, and a cell refreshed from that state does not settle at ss_cold.
xcell_en_e cal_e pd_e vss vss vdd vdd cell_en_e sky130_fd_sc_hd__nor2_1
xcell_en_l cell_en_e cell_en_l vdd vss glue_delay size=20
xcell_en_ll cell_en_l cell_en_ll vdd vss glue_delay size=20

* steering switches, break before make
xiso_n_n iso_n_l iso_n_ll vss vss vdd vdd iso_nb sky130_fd_sc_hd__nand2_1
xiso_n_drv iso_nb vss vss vdd vdd iso_n sky130_fd_sc_hd__inv_2
xiso_p_n oddp_l oddp_ll vss vss vdd vdd iso_pb sky130_fd_sc_hd__nand2_1
xiso_p_drv iso_pb vss vss vdd vdd iso_p sky130_fd_sc_hd__inv_2
xisi_n_n even_l even_ll cell_en_l cell_en_ll vss vss vdd vdd isi_nb sky130_fd_sc_hd__nand4_1
xisi_n_drv isi_nb vss vss vdd vdd isi_n sky130_fd_sc_hd__inv_2
xisi_p_n first_l first_ll cell_en_l cell_en_ll vss vss vdd vdd isi_pb sky130_fd_sc_hd__nand4_1
xisi_p_drv isi_pb vss vss vdd vdd isi_p sky130_fd_sc_hd__inv_2
xrsi_n_n rsi_n_l rsi_n_ll cell_en_l cell_en_ll vss vss vdd vdd rsi_nb sky130_fd_sc_hd__nand4_1
xrsi_n_drv rsi_nb vss vss vdd vdd rsi_n sky130_fd_sc_hd__inv_2
xrsi_p_n rsi_p_l rsi_p_ll cell_en_l cell_en_ll vss vss vdd vdd rsi_pb sky130_fd_sc_hd__nand4_1
xrsi_p_drv rsi_pb vss vss vdd vdd rsi_p sky130_fd_sc_hd__inv_2
xrso_n_n rso_n_l rso_n_ll cell_en_l cell_en_ll vss vss vdd vdd rso_nb sky130_fd_sc_hd__nand4_1
xrso_n_drv rso_nb vss vss vdd vdd rso_n sky130_fd_sc_hd__inv_2
xrso_p_n rso_p_l rso_p_ll cell_en_l cell_en_ll vss vss vdd vdd rso_pb sky130_fd_sc_hd__nand4_1
xrso_p_drv rso_pb vss vss vdd vdd rso_p sky130_fd_sc_hd__inv_2

* Ib source into the refresh route during the Ib sink refresh
xiso_r_n rf3_l rf3_ll vss vss vdd vdd iso_rb sky130_fd_sc_hd__nand2_1
xiso_r_drv iso_rb vss vss vdd vdd iso_r sky130_fd_sc_hd__inv_2

* source dumps take the current while neither bus nor the refresh route does
xiso_d_nor iso_n iso_p iso_r vss vss vdd vdd iso_d sky130_fd_sc_hd__nor3_1
xiso_d_inv iso_d vss vss vdd vdd iso_db sky130_fd_sc_hd__inv_1
xisi_d_nor isi_n isi_p vss vss vdd vdd isi_d sky130_fd_sc_hd__nor2_1
xisi_d_inv isi_d vss vss vdd vdd isi_db sky130_fd_sc_hd__inv_1
xrso_d_nor rso_n rso_p vss vss vdd vdd rso_d sky130_fd_sc_hd__nor2_1
xrso_d_inv rso_d vss vss vdd vdd rso_db sky130_fd_sc_hd__inv_1
xrsi_d_nor rsi_n rsi_p vss vss vdd vdd rsi_d sky130_fd_sc_hd__nor2_1
xrsi_d_inv rsi_d vss vss vdd vdd rsi_db sky130_fd_sc_hd__inv_1

* refresh paths, break before make
xc_rf1_n rf1_l rf1_ll vss vss vdd vdd c_rf1b sky130_fd_sc_hd__nand2_1
xc_rf1_drv c_rf1b vss vss vdd vdd c_rf1 sky130_fd_sc_hd__inv_2
xc_rf2_n rf2_l rf2_ll vss vss vdd vdd c_rf2b sky130_fd_sc_hd__nand2_1
xc_rf2_drv c_rf2b vss vss vdd vdd c_rf2 sky130_fd_sc_hd__inv_2
xc_rf3_n rf3_l rf3_ll vss vss vdd vdd c_rf3b sky130_fd_sc_hd__nand2_1
xc_rf3_drv c_rf3b vss vss vdd vdd c_rf3 sky130_fd_sc_hd__inv_2

* calibrated cell gate switches: the idle cell of each pair, open on the edge, close late
xsink_ga_n rf1_e rf1_ll wordb_e vss vss vdd vdd sink_gab sky130_fd_sc_hd__nand3_1
xsink_ga_drv sink_gab vss vss vdd vdd sink_ga sky130_fd_sc_hd__inv_2
xsink_gb_n rf1_e rf1_ll word_e vss vss vdd vdd sink_gbb sky130_fd_sc_hd__nand3_1
xsink_gb_drv sink_gbb vss vss vdd vdd sink_gb sky130_fd_sc_hd__inv_2
xsrc_ga_n rf2_e rf2_ll wordb_e vss vss vdd vdd src_gab sky130_fd_sc_hd__nand3_1
xsrc_ga_drv src_gab vss vss vdd vdd src_ga sky130_fd_sc_hd__inv_2
xsrc_gb_n rf2_e rf2_ll word_e vss vss vdd vdd src_gbb sky130_fd_sc_hd__nand3_1
xsrc_gb_drv src_gbb vss vss vdd vdd src_gb sky130_fd_sc_hd__inv_2
xib_ga_n rf3_e rf3_ll wordb_e vss vss vdd vdd ib_gab sky130_fd_sc_hd__nand3_1
xib_ga_drv ib_gab vss vss vdd vdd ib_ga sky130_fd_sc_hd__inv_2
xib_gb_n rf3_e rf3_ll word_e vss vss vdd vdd ib_gbb sky130_fd_sc_hd__nand3_1
xib_gb_drv ib_gbb vss vss vdd vdd ib_gb sky130_fd_sc_hd__inv_2

* Master hold, high while its gate switch is open
* The switch is a gate switch on the complement of rf1: it opens on the edge that gives
* the pin to a cell and closes late on the edge that returns it. The complement has
* delays of its own, because a falling delay output is some 3 ns early for a closing.
xhold_n rf1b_e rf1b_ll vss vss vdd vdd hold sky130_fd_sc_hd__nand2_1
xhold_drv hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_2

* word toggle: each pair's serving and idle cells swap with the openings
xc_word_drv word_l vss vss vdd vdd c_word sky130_fd_sc_hd__buf_4
xc_wordb_drv word_l vss vss vdd vdd c_wordb sky130_fd_sc_hd__inv_4

* comparator strobe: falls on cmp's falling edge, rises after the registers clock
xtrk_n cmp_e cmp_ll vss vss vdd vdd trkb sky130_fd_sc_hd__nand2_1
xtrk_drv trkb vss vss vdd vdd trk sky130_fd_sc_hd__inv_2
xside_drv odd_l vss vss vdd vdd side sky130_fd_sc_hd__buf_2
xsideb_drv odd_l vss vss vdd vdd sideb sky130_fd_sc_hd__inv_2

* power-down to the analog blocks
xpdq_drv pd_l vss vss vdd vdd pdq sky130_fd_sc_hd__buf_2
xpdqb_drv pd_l vss vss vdd vdd pdqb sky130_fd_sc_hd__inv_2
.ends glue
