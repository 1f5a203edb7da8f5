* bacorda noise bench: VOUT noise of the buffer, bias and trim while an array holds the input
.param vdd=1.2 vddh=3.3

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 0.5
vrefh vrefh 0 0.85
vrefl vrefl 0 0.25

* the held array as the source of the buffer input: its 4 pF from a quiet node, with the 1 GOhm
* only to set the operating point
vin vin_s 0 dc 0.55 ac 1
rin vin_s vin 1g
cin vin 0 4p

xbias vbp vbn vcp vcn vddh 0 bias_betamult
xbuf vin vout vout fp fn vbp vbn vcp vcn vddh 0 buffer
xlst0 0 tr0 trn0 vdd vddh 0 level_shifter
xlst1 0 tr1 trn1 vdd vddh 0 level_shifter
xlst2 0 tr2 trn2 vdd vddh 0 level_shifter
xlst3 0 tr3 trn3 vdd vddh 0 level_shifter
xlst4 0 tr4 trn4 vdd vddh 0 level_shifter
xtrim tr0 tr1 tr2 tr3 tr4 trn0 trn1 trn2 trn3 trn4 vrefh vrefl fp fn vbp vddh 0 trim_idac
cload vout 0 2p

* the default solver: KLU breaks .noise. The band runs from 1 kHz, about a period's worth of
* held charge, to 100 MHz, well past the buffer's unity gain; the reset's sampled kT/C on the
* top plate is not in a .noise run
.control
set num_threads=1
noise v(vout) vin dec 20 1k 100meg
setplot noise2
let noise_uv = onoise_total * 1e6
let noise_lsb = onoise_total / (0.6 / 1024)
let ktc_uv = sqrt(1.380649e-23 * 300 / 4e-12) * 1e6
print noise_uv
print noise_lsb
print ktc_uv
.endc
.end
