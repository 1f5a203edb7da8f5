* bacorda startup bench: the whole circuit on a 1 us ramp of both supplies, then the bias with its load on a 1 ms ramp and from a stopped state on a steady supply
.include ../bacorda.spice
.param vdd=1.2 vddh=3.3
* 0 the whole circuit on a 1 us ramp, 1 the bias block on a 1 ms ramp, 2 the bias block stopped on a steady supply
.param startcase=0
* start of both ramps; each case writes the moment that it is counted from beside its record
.param start=0
.csparam start={start}

.if (startcase == 0)
vvdd vdd_s 0 pwl({start} 0 {start+1u} {vdd})
vvddh vddh_s 0 pwl({start} 0 {start+1u} {vddh})
.elseif (startcase == 1)
vvdd vdd_s 0 pwl({start} 0 {start+1m} {vdd})
vvddh vddh_s 0 pwl({start} 0 {start+1m} {vddh})
.else
vvdd vdd_s 0 {vdd}
vvddh vddh_s 0 {vddh}
* the four bias lines held at their zero-current levels for the operating point, released when the transient starts
.ic v(vbp)={vddh} v(vbn)=0 v(vcp)={vddh} v(vcn)=0
.endif
* each rail has 100 pF of the chip's decoupling at the macro, as in the other benches
rvdd vdd_s vdd 0.5
cvdd vdd 0 100p
rvddh vddh_s vddh 0.5
cvddh vddh 0 100p
vrefh vrefh_s 0 0.85
rrefh vrefh_s vrefh 10
vrefl vrefl_s 0 0.25
rrefl vrefl_s vrefl 10

.if (startcase == 0)
* clock starts once the core rail is up; reset releases 1.5 us after the ramp starts
vclk clk_s 0 pulse(0 {vdd} {start+1.03025u} 2n 2n 29.25n 62.5n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {start+1.5u} 0 {start+1.501u} {vdd})
rrst rst_s rst_n 1k
vcode9 code9_s 0 pwl(0 0 {start+1u} 0 {start+1.001u} {vdd})
rcode9 code9_s code9 1k
vcode code0 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
xdut vdd vddh 0 vrefh vrefl clk rst_n code0 code0 code0 code0 code0 code0 code0 code0 code0 code9
+ trim0 trim1 trim2 trim3 trim4 sync vout bacorda
cload vout 0 2p
csync sync 0 20f
.else
* the bias and all it feeds: the buffer in unity feedback, the trim units and their shifters at code 0;
* 1 ms of the whole circuit would cost about 6000 CPU s
vin vin_s 0 0.55
rin vin_s vin 1k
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
.endif

.control
set num_threads=1
* whole circuit, 1 us ramp; 7 us keeps 6 us of record after the supply is up, and a bias that is not
* running by then reads as the whole record
save v(vddh) v(xdut.xcore.xbias.nbias)
tran 10n 7u uic
let drop = v(vddh) - v(xdut.xcore.xbias.nbias)
let supply = v(vddh)
linearize supply drop
wrdata bias_ramp_1us.txt supply drop
print start > bias_ramp_1us_start.txt

* bias block, 1 ms ramp
* every case keeps the sparse solver: with KLU the time step collapsed on the decoupled VDD at
* ss_cold, in the block runs and, with the start-up fault planted, in the whole circuit. The block
* runs take trtol 1, as the whole circuit does: at the default 7 the 1 ms ramp stopped on a time
* step too small at VDD 1.08 V, VDDH 3.6 V, -40 C
alterparam startcase=1
reset
option sparse
option trtol=1
save v(vddh) v(xbias.nbias)
tran 1u 1.01m uic
let drop = v(vddh) - v(xbias.nbias)
let supply = v(vddh)
linearize supply drop
wrdata bias_ramp_1ms.txt supply drop
print start > bias_ramp_1ms_start.txt

* bias block, stopped and released
* KLU and the default 100 Newton iterations miss the held operating point at some corners
alterparam startcase=2
reset
option sparse
option trtol=1
option itl1=1000
save v(vddh) v(xbias.nbias)
tran 10n 10u
let drop = v(vddh) - v(xbias.nbias)
let supply = v(vddh)
linearize supply drop
wrdata bias_stopped.txt supply drop
* released when the transient starts
let start = time[0]
print start > bias_stopped_start.txt
.endc
.end
