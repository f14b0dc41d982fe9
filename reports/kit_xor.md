# Kit XOR

Written by `make kit-xor` (scripts/kit_xor.py): every occam cell's
diffusion, poly and met1 (65/20, 66/20, 68/20) XORed with every cell of
sky130_fd_sc_hd (446 cells with those layers), both at their origin. No
cell may be equal (all three XORs empty); the nearest kit cell is listed.

| cell | nearest kit cell | XOR area (um2) |
|---|---|---|
| occam_row__inv_1 | sky130_fd_sc_hd__inv_1 | 0.655 |
| occam_row__buf_1 | sky130_fd_sc_hd__fill_4 | 1.764 |
| occam_row__tie_1 | sky130_fd_sc_hd__fill_4 | 2.489 |
| occam_row__ssaspl_1 | sky130_fd_sc_hd__fill_8 | 5.957 |
| occam_row__dly_1 | sky130_fd_sc_hd__lpflow_bleeder_1 | 3.009 |
| occam_row__pgen_1 | sky130_fd_sc_hd__nand4b_1 | 4.753 |
| occam_row__and2_1 | sky130_fd_sc_hd__or3b_2 | 4.774 |
| occam_row__or2_1 | sky130_fd_sc_hd__or3b_2 | 4.774 |
| occam_row__mux2_1 | sky130_fd_sc_hd__fill_8 | 6.980 |
| occam_row__xor2_1 | sky130_fd_sc_hd__fill_8 | 6.979 |
| occam_row__xor3_1 | sky130_fd_sc_hd__fill_8 | 13.241 |
| occam_row__ssaspl_2 | sky130_ef_sc_hd__fill_12 | 8.931 |
| occam_row__ssaspl9t_1 | sky130_fd_sc_hd__or4b_1 | 8.788 |
| occam_row__d2s_1 | sky130_fd_sc_hd__fill_4 | 2.571 |
| occam_row__split_1 | sky130_fd_sc_hd__or3b_1 | 4.167 |
| occam_slice__inv_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.004 |
| occam_slice__buf_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.902 |
| occam_slice__tie_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 4.106 |
| occam_slice__ssaspl_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 8.826 |
| occam_slice__dly_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 6.847 |
| occam_slice__pgen_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 8.018 |
| occam_slice__and2_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 7.956 |
| occam_slice__or2_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 7.956 |
| occam_slice__mux2_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 10.675 |
| occam_slice__xor2_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 9.951 |
| occam_slice__xor3_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 14.836 |
| occam_slice__ssaspl_2 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 12.936 |
| occam_slice__ssaspl9t_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 13.143 |
| occam_slice__d2s_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 4.811 |
| occam_slice__split_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 9.741 |

Equal cells: none.
