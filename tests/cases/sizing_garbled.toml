# garbled sizing for the loader tests
[chopamp_rfb
unit = "sky130_fd_pr__res_xhigh_po_5p73"
