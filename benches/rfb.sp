* chopamp_rfb closed around an ideal bench amplifier
* Each half of the bench amplifier drives its output about VCM with half of
* the open-loop gain, so the differential gain is 1e7 and the output common
* mode is held at VCM.

.param vcm={vdd/2}
.param vid=1m
.param gain_ol=1e7

Xdut VINP VINM SUMP SUMM OUTP OUTM 0 chopamp_rfb

* input, 1 mV differential about VCM
VCM CM 0 {vcm}
VIP VINP CM {vid/2}
VIM VINM CM {-vid/2}

* ideal bench amplifier
EOUTP OUTP CM SUMP SUMM {gain_ol/2}
EOUTM OUTM CM SUMM SUMP {gain_ol/2}

.control
* closed-loop gain from the operating point
op
let vout = v(OUTP) - v(OUTM)
let gain = vout / (v(VINP) - v(VINM))
* a gain of the wrong sign is printed as -200 dB so that it fails the row
let gain_pos = gain * (gain gt 0) + 1e-10 * (gain le 0)
let gain_db_vec = 20 * log10(gain_pos)
echo "gain_lin = $&gain"
echo "gain_db = $&gain_db_vec"

* run time
rusage time
.endc
.end
