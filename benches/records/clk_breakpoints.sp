* clk_breakpoints: does ngspice place a time point on every corner of the benches' CLK source? (record, review R14)
* cells:
* What it measures: the benches' CLK source (pulse 0 to VDD, 2.5 us delay, 5 ns edges, 45 ns top, 5 us period) into
* 10 kOhm, alone, so that nothing but the sources' own breakpoints sets the time step (TMAX 0.5 us as in the benches);
* 6 ms, 1200 pulses. Counted: the time points that fall within 1 ps of each pulse's rise end (5 ns after its start)
* and fall end (55 ns); a pulse whose rise end has no point was stepped over. Three runs: without the breakpoint guard
* (VBRK's corners moved past the run's end: _noguard), with the guard as first written, its PW and TF swapped so that
* its corners sat at the rise's start, 45 ns and 50 ns after it (_guard1), and with the guard as in every whole-macro
* bench, its corners on CLK's (_guard). Also printed: points, the run's accepted time points.
* Design notes "ngspice's pulse source skips clock edges".
VCLK clk0 0 pulse(0 {vdd} 2.5u 5n 5n 45n 5u)
RCLK clk0 0 10k
VBRK clkbrk 0 pulse(0 0 2.555u 4.945u 45n 5n 5u)
.control
let pulses = floor((6m - 2.5u - 5n)/5u) + 1
echo "pulses = $&pulses"
alter @vbrk[pulse] = [ 0 0 1 4.945u 45n 5n 5u ]
tran 1u 6m 0 0.5u
let ph = time - 2.5u - 5u*floor((time - 2.5u)/5u)
let hit = abs(ph - 5n) lt 1p
let re_noguard = mean(hit)*length(hit)
let hit = abs(ph - 55n) lt 1p
let fe_noguard = mean(hit)*length(hit)
let points_noguard = length(time)
echo "re_noguard = $&re_noguard"
echo "fe_noguard = $&fe_noguard"
echo "points_noguard = $&points_noguard"
alter @vbrk[pulse] = [ 0 0 2.555u 4.945u 5n 45n 5u ]
tran 1u 6m 0 0.5u
let ph = time - 2.5u - 5u*floor((time - 2.5u)/5u)
let hit = abs(ph - 5n) lt 1p
let re_guard1 = mean(hit)*length(hit)
let hit = abs(ph - 55n) lt 1p
let fe_guard1 = mean(hit)*length(hit)
let points_guard1 = length(time)
echo "re_guard1 = $&re_guard1"
echo "fe_guard1 = $&fe_guard1"
echo "points_guard1 = $&points_guard1"
alter @vbrk[pulse] = [ 0 0 2.555u 4.945u 45n 5n 5u ]
tran 1u 6m 0 0.5u
let ph = time - 2.5u - 5u*floor((time - 2.5u)/5u)
let hit = abs(ph - 5n) lt 1p
let re_guard = mean(hit)*length(hit)
let hit = abs(ph - 55n) lt 1p
let fe_guard = mean(hit)*length(hit)
let points_guard = length(time)
echo "re_guard = $&re_guard"
echo "fe_guard = $&fe_guard"
echo "points_guard = $&points_guard"
.endc
.end
