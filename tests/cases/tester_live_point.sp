* MEITRA live trim (test template: the live bench's sources around a load that follows the trim pins)
* The sources carry the names and forms of benches/trim_live.sp, which meitra.trim_bench alters.
VDD vdd 0 pwl(0 0 50u {vdd})
VCLK clk0 0 pulse(0 {vdd} 2.5u 5n 5n 45n 5u)
VBRK clkbrk 0 pulse(0 0 2.555u 4.945u 45n 5n 5u)
RCLK clk0 clk 10k
CCLK clk 0 1p
VEN en0 0 pwl(0 0 50u {vdd})
REN en0 en 10k
CEN en 0 1p
VT4 t40 0 pwl(0 0 50u {vdd*(floor(tcode/16) - 2*floor(tcode/32))})
RT4 t40 t4 10k
VT3 t30 0 pwl(0 0 50u {vdd*(floor(tcode/8) - 2*floor(tcode/16))})
RT3 t30 t3 10k
VT2 t20 0 pwl(0 0 50u {vdd*(floor(tcode/4) - 2*floor(tcode/8))})
RT2 t20 t2 10k
VT1 t10 0 pwl(0 0 50u {vdd*(floor(tcode/2) - 2*floor(tcode/4))})
RT1 t10 t1 10k
VT0 t00 0 pwl(0 0 50u {vdd*(tcode - 2*floor(tcode/2))})
RT0 t00 t0 10k
X1 vdd t4 t3 t2 t1 t0 vref livetestload
.control
set num_threads=1
save v(vref) v(vdd) v(t4) v(t3) v(t2) v(t1) v(t0) v(clk)
.endc
.end
