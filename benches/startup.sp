* bacorda startup bench: both supplies ramp from zero in 1 us through their source impedance
.include ../bacorda.spice
.param vdd=1.2 vddh=3.3

vvdd vdd_s 0 pwl(0 0 1u {vdd})
rvdd vdd_s vdd 0.5
vvddh vddh_s 0 pwl(0 0 1u {vddh})
rvddh vddh_s vddh 0.5
vrefh vrefh_s 0 0.85
rrefh vrefh_s vrefh 10
vrefl vrefl_s 0 0.25
rrefl vrefl_s vrefl 10

* clock starts once the core rail is up; reset releases at 1.5 us
vclk clk_s 0 pulse(0 {vdd} 1.03025u 2n 2n 29.25n 62.5n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_s rst_n 1k
vcode9 code9_s 0 pwl(0 0 1u 0 1.001u {vdd})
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

.control
set num_threads=1
save v(vddh) v(xdut.xbias.nbias) v(vout)
tran 10n 10u uic
let drop = v(vddh) - v(xdut.xbias.nbias)
linearize drop
wrdata bias.txt drop
.endc
.end
