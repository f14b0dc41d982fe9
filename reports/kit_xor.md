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
| occam_row__ssaspl_1 | sky130_fd_sc_hd__fill_8 | 5.707 |
| occam_slice__inv_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.004 |
| occam_slice__buf_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.902 |
| occam_slice__tie_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 4.106 |
| occam_slice__ssaspl_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 9.051 |

Equal cells: none.
