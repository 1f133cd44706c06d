* Stand-ins for the cells and kit gates around the comparator under test

.subckt ladder vdd vss vrefp vrefn en t1 t2 t3 t4 t5 t6 t7
R8 vrefp t7 3k
R7 t7 t6 3k
R6 t6 t5 3k
R5 t5 t4 3k
R4 t4 t3 3k
R3 t3 t2 3k
R2 t2 t1 3k
R1 t1 vrefn 3k
.ends ladder

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
Cin A VGND 5f
Rout Y VGND 1meg
.ends sky130_fd_sc_hd__inv_2
