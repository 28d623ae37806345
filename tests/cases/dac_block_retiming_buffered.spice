* fourteen retiming flops of one kind, each behind a buffer of its own
.subckt retime vdd vss clk d unit_p0 unit_p1 unit_p2 unit_p3 unit_p4 unit_p5 unit_n0 unit_n1 unit_n2 unit_n3 unit_n4 unit_n5 bal0 bal1
Xtie vss vss vdd vdd high tie_low sky130_fd_sc_hd__conb_1
Xflop_p0 clk d high vdd vss vss vdd vdd q_p0 q_n_p0 sky130_fd_sc_hd__dfbbp_1
Xdrive_p0 q_p0 vss vss vdd vdd unit_p0 sky130_fd_sc_hd__buf_2
Xflop_p1 clk d high vdd vss vss vdd vdd q_p1 q_n_p1 sky130_fd_sc_hd__dfbbp_1
Xdrive_p1 q_p1 vss vss vdd vdd unit_p1 sky130_fd_sc_hd__buf_2
Xflop_p2 clk d high vdd vss vss vdd vdd q_p2 q_n_p2 sky130_fd_sc_hd__dfbbp_1
Xdrive_p2 q_p2 vss vss vdd vdd unit_p2 sky130_fd_sc_hd__buf_2
Xflop_p3 clk d high vdd vss vss vdd vdd q_p3 q_n_p3 sky130_fd_sc_hd__dfbbp_1
Xdrive_p3 q_p3 vss vss vdd vdd unit_p3 sky130_fd_sc_hd__buf_2
Xflop_p4 clk d high vdd vss vss vdd vdd q_p4 q_n_p4 sky130_fd_sc_hd__dfbbp_1
Xdrive_p4 q_p4 vss vss vdd vdd unit_p4 sky130_fd_sc_hd__buf_2
Xflop_p5 clk d high vdd vss vss vdd vdd q_p5 q_n_p5 sky130_fd_sc_hd__dfbbp_1
Xdrive_p5 q_p5 vss vss vdd vdd unit_p5 sky130_fd_sc_hd__buf_2
Xflop_n0 clk d high vdd vss vss vdd vdd q_n0 q_n_n0 sky130_fd_sc_hd__dfbbp_1
Xdrive_n0 q_n0 vss vss vdd vdd unit_n0 sky130_fd_sc_hd__buf_2
Xflop_n1 clk d high vdd vss vss vdd vdd q_n1 q_n_n1 sky130_fd_sc_hd__dfbbp_1
Xdrive_n1 q_n1 vss vss vdd vdd unit_n1 sky130_fd_sc_hd__buf_2
Xflop_n2 clk d high vdd vss vss vdd vdd q_n2 q_n_n2 sky130_fd_sc_hd__dfbbp_1
Xdrive_n2 q_n2 vss vss vdd vdd unit_n2 sky130_fd_sc_hd__buf_2
Xflop_n3 clk d high vdd vss vss vdd vdd q_n3 q_n_n3 sky130_fd_sc_hd__dfbbp_1
Xdrive_n3 q_n3 vss vss vdd vdd unit_n3 sky130_fd_sc_hd__buf_2
Xflop_n4 clk d high vdd vss vss vdd vdd q_n4 q_n_n4 sky130_fd_sc_hd__dfbbp_1
Xdrive_n4 q_n4 vss vss vdd vdd unit_n4 sky130_fd_sc_hd__buf_2
Xflop_n5 clk d high vdd vss vss vdd vdd q_n5 q_n_n5 sky130_fd_sc_hd__dfbbp_1
Xdrive_n5 q_n5 vss vss vdd vdd unit_n5 sky130_fd_sc_hd__buf_2
Xflop_bal0 clk d high vdd vss vss vdd vdd q_bal0 q_n_bal0 sky130_fd_sc_hd__dfbbp_1
Xdrive_bal0 q_bal0 vss vss vdd vdd bal0 sky130_fd_sc_hd__buf_2
Xflop_bal1 clk d high vdd vss vss vdd vdd q_bal1 q_n_bal1 sky130_fd_sc_hd__dfbbp_1
Xdrive_bal1 q_bal1 vss vss vdd vdd bal1 sky130_fd_sc_hd__buf_2
.ends retime
