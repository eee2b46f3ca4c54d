* phasegen: non-overlapping track and hold phases from clk, of sg13g2 standard cells

.subckt phasegen clk en p1e p1 p2 p1eb p1b p2b vdd vss

* clock input
xclk_inv clk_n clk vdd vss sg13g2_inv_1
xclk_buf clk_p clk_n vdd vss sg13g2_inv_1

* enable synchroniser
* en clears both flops at once, so every phase drops as soon as en falls. The track flop is set on
* the clk fall and the hold flop on the next rise, so each starts while its own phase is low.
xtie_hi enable_d vdd vss sg13g2_tiehi
xen_track en_track en_track_n clk_n enable_d en vdd vss sg13g2_dfrbp_1
xen_hold en_hold en_hold_n clk_p en_track en vdd vss sg13g2_dfrbp_1

* track phases
xtrack_req track_req_n clk_p en_track vdd vss sg13g2_nand2_1
xtrack_nor track p2_late track_req_n vdd vss sg13g2_nor2_1
xp1e_buf p1e track vdd vss sg13g2_buf_4
xp1eb_inv p1eb track vdd vss sg13g2_inv_4
xp1_dly track_late p1e vdd vss sg13g2_dlygate4sd3_1
xp1_buf p1 track_late vdd vss sg13g2_buf_4
xp1b_inv p1b track_late vdd vss sg13g2_inv_4

* hold phase
xhold_req hold_req_n clk_n en_hold vdd vss sg13g2_nand2_1
xhold_nor hold p1_late hold_req_n vdd vss sg13g2_nor2_1
xp2_buf p2 hold vdd vss sg13g2_buf_4
xp2b_inv p2b hold vdd vss sg13g2_inv_4

* non-overlap feedback
* Each phase is taken back from its loaded output net, so its own edge rate is inside the gap.
xp1_fb p1_late p1 vdd vss sg13g2_dlygate4sd3_1
xp2_fb p2_late p2 vdd vss sg13g2_dlygate4sd3_1

.ends phasegen
