* The hd and hdll nand2_1 in one file, for replacements by the cells that a run measures
.include ../../netlists/extracted/sky130_fd_sc_hd__nand2_1.spice
.include ../../netlists/extracted/sky130_fd_sc_hdll__nand2_1.spice
