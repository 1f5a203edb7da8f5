* bacorda stability bench: buffer loop gain in unity feedback with the slicer load
.param vdd=1.2 vddh=3.3
.param vin_dc=0.55

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 0.5
vrefh vrefh 0 0.85
vrefl vrefl 0 0.25

* array top plate as the source of the buffer input
vin vin_s 0 {vin_dc}
rin vin_s vin 1k
cin vin 0 4p

xbias vbp vbn vcp vcn vddh 0 bias_betamult
xbuf vin vout vfb fp fn vbp vbn vcp vcn vddh 0 buffer
* trim code 0 through the shifters on the core rail, as in the macro
xlst0 0 tr0 trn0 vdd vddh 0 level_shifter
xlst1 0 tr1 trn1 vdd vddh 0 level_shifter
xlst2 0 tr2 trn2 vdd vddh 0 level_shifter
xlst3 0 tr3 trn3 vdd vddh 0 level_shifter
xlst4 0 tr4 trn4 vdd vddh 0 level_shifter
xtrim tr0 tr1 tr2 tr3 tr4 trn0 trn1 trn2 trn3 trn4 vrefh vrefl fp fn vbp vddh 0 trim_idac

* loop opened at the feedback gate: closed for the operating point, open above a millihertz
lbreak vout vfb 1k
cbreak vfb vprobe 1
vprobe vprobe 0 dc 0 ac 1
cload vout 0 2p

.control
set num_threads=1
let margins = vector(3)
let crossings = vector(3)
let index = 0
foreach level 0.25 0.55 0.85
  alterparam vin_dc = $level
  reset
  ac dec 40 10 1g
  let loop_db = db(-v(vout)/v(vfb))
  let loop_phase = 180/pi*cph(-v(vout)/v(vfb))
  meas ac unity when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity
  let margins[index] = 180 + phase_at_unity
  wrdata loop_{$level}.txt loop_db loop_phase
  let crossings[index] = unity
  let index = index + 1
end
let pm_deg = vecmin(margins)
let unity_mhz = vecmin(crossings)/1e6
let pm_low_deg = margins[0]
let pm_mid_deg = margins[1]
let pm_high_deg = margins[2]
print pm_deg
print unity_mhz
print pm_low_deg
print pm_mid_deg
print pm_high_deg
.endc
.end
