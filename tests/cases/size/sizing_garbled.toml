# truncated sizing with an unclosed table header, for the optimiser tests
# chopamp sizing

# chopamp_ota: per-instance W and L in um, count = parallel instances.
# doc/chopamp_ota.md gives how each value was chosen.

[chopamp_ota.device]
# bias units, 5 uA each; every mirror repeats them
bias_n = { w_um = 10.0, l_um = 4.0, count = 1 }
bias_p = { w_um = 20.0, l_um = 4.0, count = 1 }
# stage 1, 20 uA per side
pair = { w_um = 40.0, l_um = 2.0, count = 4 }
ncascode = { w_um = 10.0, l_um = 1.0, count = 4 }
pcascode = { w_um = 10.0, l_um = 1.0, count = 4 }
load = { w_um = 20.0, l_um = 4.0, count = 4 }
# stage-1 CMFB, one load unit as each diode
cm1_pair = { w_um = 10.0, l_um = 2.0, count = 1 }
# stage 2, 10 uA per side in the pair and in the output branch
pair2 = { w_um = 20.0, l_um = 1.0, count = 2 }
sink_cascode = { w_um = 10.0, l_um = 1.0, count = 2 }
float_n = { w_um = 4.0, l_um = 1.0, count = 1 }
float_p = { w_um = 10.0, l_um = 1.0, count = 1 }
# stage 3, 40 uA per side at rest
out_n = { w_um = 5.0, l_um = 0.5, count = 8 }
out_p = { w_um = 12.5, l_um = 0.5, count = 8 }
# output CMFB, 10 uA tail
cmfb_pair = { w_um = 10.0, l_um = 1.0, count = 1 }
cmfb_load = { w_um = 20.0, l_um = 4.0, count = 1 }

[chopamp_ota.current]
# bias units of 5 uA
reference = 2
ta
[chopamp_ota.current
tail = 8
