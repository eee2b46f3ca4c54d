* phasegen: non-overlapping track and hold phases from clk, of sg13g2 standard cells

.subckt phasegen clk en p1e p1 p2 p1eb p1b p2b vdd vss

* clock input
xclk_inv clk_n clk vdd vss sg13g2_inv_1
xclk_buf clk_p clk_n vdd vss sg13g2_inv_1

* enable synchroniser
* en clears both flops at once. Hold then drops at once and track follows after the usual gap, so
* with en low the circuit rests in track, with S3 open and every other switch of the core closed.
* The flops are set on a clk fall and the next rise, so the first hold after en returns is whole.
xtie_hi enable_d vdd vss sg13g2_tiehi
xen_track en_track en_track_n clk_n enable_d en vdd vss sg13g2_dfrbp_1
xen_hold en_hold en_hold_n clk_p en_track en vdd vss sg13g2_dfrbp_1

* track phases, requested while clk is high or until the hold flop is set
xtrack_req track_req_n clk_p en_hold_n vdd vss sg13g2_nor2_1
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

* complement alignment
* Each complement is one inverter after its source and each phase two, so the complements led by
* up to 30 ps at fast and 70 ps at slow, and the bootstrapped switches are over-stressed when phib
* leads by much more than 50 ps. A cross-coupled pair on each phase pulls the edges together.
xalign_p1b p1b p1 vdd vss sg13g2_inv_2
xalign_p1 p1 p1b vdd vss sg13g2_inv_2
xalign_p2b p2b p2 vdd vss sg13g2_inv_2
xalign_p2 p2 p2b vdd vss sg13g2_inv_2

.ends phasegen
