* chopamp_rfb with linear resistors
* Each leg holds one linear R1 and one linear R2, wired as in the chopamp_rfb
* netlist, with the values that the noise bench measured. The test sets r1_ohm
* and r2_ohm and runs the network with and without resistor noise.
.subckt chopamp_rfb VINP VINM SUMP SUMM OUTP OUTM VSS
R1P VINP SUMP {r1_ohm} noisy=1
R2P SUMP OUTM {r2_ohm} noisy=1
R1M VINM SUMM {r1_ohm} noisy=1
R2M SUMM OUTP {r2_ohm} noisy=1
.ends chopamp_rfb
