# sizing without a unit length, for the loader tests
[chopamp_rfb]
unit = "sky130_fd_pr__res_xhigh_po_5p73"
unit_width_um = 5.73
r2_units = 100
rows = 5
