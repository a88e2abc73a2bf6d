* clkdrv record bench: pulse widths, edges, skew, stuck-clock limit, READY gate, supply current, simulation cost
* cells: clkdrv
*
* What it measures, at the corner given to scripts/run_record.sh, in two transients of the same circuit:
*   VDD from {vdd}; CLK a 0 -> {vdd} pulse, 5 ns edges, 50 ns high (source parameter PW; 55 ns wide at
*   half swing), 5 us period, first rising edge at 1 us; CLK, EN, BOOST and READY each through 10 kOhm. The block
*   drives its loads in the macro, built from kit devices: CKD 12 switch gates (sg13_lv_nmos W 0.15u L 0.3u) + 25 fF
*   wire, CKD_B 12 half-size dummies (W 0.15u L 0.15u) + 20 fF, CKX 3 switch gates + 10 fF, CKX_B 3 dummies
*   + 8 fF, CKL 15 fF (flip-flop clock pins and wire); every switch and dummy has source = drain = VSS.
* Timeline: EN rises at 0.5 us. BOOST low until 66 us, high from 6 ns after the CLK edge at 66 us
*   to 6 ns after the edge at 131 us (a sequencer output changing right after a clock edge).
*   At 141 us CLK stays high for 2 us (a stuck clock). EN falls at 153 us with CLK still running and rises
*   again at 211 us. READY rises at 216.06 us, just after the CKL pulse at 216 us has ended (the sequencer's
*   READY flip-flop takes the falling edge of CKL), and falls at 273.5 us, between two pulses.
* First transient, with the macro's tolerances and time step (tran 10n 280u 0 0.5u, gear, reltol 1e-4):
*   points_per_period: accepted time points from 15 to 65 us (10 whole periods, BOOST low, READY low) / 10;
*   points_per_period_boost: the same from 75 to 125 us (BOOST high); points_per_period_ready: from 221 to
*   271 us (READY high); cpu_s: the CPU time of this whole transient (ngspice rusage trantime, 280 us).
*   The count is the number of elements of `time` in the window (vector arithmetic on the accepted points;
*   checked on a resistor deck stepped at exactly 0.5 us: 100 points in 50 us). For scale, the CLK source alone
*   into 5 fF costs 45.9 points a period here (its four corners a period; scratch run, tt). This deck holds no
*   XSPICE element, so ngspice keeps trtol 7; the whole-macro benches co-simulate the sequencer and run at trtol 1,
*   where the same circuit costs 213 points a period at tt and the CLK source alone 62 (scratch runs; design notes).
*   cpu_s is CPU time (getrusage) on the machine that runs the bench and moves by tens of percent with that machine's load.
* Second transient, fine (tran 0.1n 280u 0 20n), for the figures (times at half swing unless stated; edges
*   10-90 %):
*   ckd_width_ns, ckd_rise_ns, ckd_fall_ns, ckd_b_fall_ns, ckd_b_rise_ns: the CKD pulse at 41 us;
*   skew_ns = CKD_B falling minus CKD rising (negative: CKD_B leads), skew_off_ns = CKD_B rising
*   minus CKD falling, both at half swing, same pulse;
*   ckx_width_ns: CKX at 101 us (BOOST high); ckx_width_err_pct: CKX's width against CKD's in that same pulse,
*   (ckx - ckd)/ckd x 100; ckx_first_max_v: highest CKX during the pulse at 66 us, where BOOST rises after the
*   edge (the block latches BOOST between pulses, so this stays low); ckx_last_width_ns: CKX at 131 us, where
*   BOOST falls after the edge (still a whole pulse);
*   stuck_width_ns: the CKD pulse at 141 us while CLK stays high for 2 us; stuck_relaunch_v: highest
*   CKD from 141.5 to 145.9 us (must stay low until CLK falls and rises again); after_stuck_width_ns:
*   the next pulse at 146 us;
*   idd_na: mean current into VDD from 15 to 65 us (10 whole periods, BOOST low), loads included;
*   idd_boost_na: the same from 75 to 125 us (BOOST high); idd_off_na: from 160 to 210 us (EN low,
*   CLK running), with off_ckd_max_v, off_ckx_max_v, off_ckl_max_v, off_ckd_b_min_v, off_ckx_b_min_v
*   the output levels over that window; idd_ready_na: from 221 to 271 us (READY high, CKL held low);
*   ready_ckl_max_v: highest CKL from 216.5 to 273.4 us; ready_ckd_width_ns: the CKD pulse at 246 us (CKD runs on);
*   ckl_width_ns: the CKL pulse at 41 us; ckl_after_ready_width_ns: the CKL pulse at 276 us (runs again).
* Currents are means of the VDD source's current over the transient (never an operating point); the
* CLK, EN, BOOST and READY sources are not counted. Every measure starts at a value no result can take and is
* checked after; each pair of crossings is checked to lie in the pulse it names. A failed check prints
* an ERROR line and no figures (run_record.sh then fails).

Vsup vdd 0 {vdd}
* clock: the regular pulse train plus, in series, a step that rises exactly while the pulse at 141 us
* falls (the sum stays at {vdd}) and falls at 143 us: CLK is held high from 141 to 143 us
Vclkp clks clkm pulse(0 {vdd} 1u 5n 5n 50n 5u)
* Breakpoint guard (no signal), as in the whole-macro benches: ngspice 45's pulse source can lose the breakpoint of
* its rise's end; VBRK's corners fall on the pulse's own (its 4.94 us rise ends at CLK's rise start, its 5 ns high at
* CLK's rise end, its 50 ns fall at CLK's fall start, its period at CLK's fall end).
VBRK clkbrk 0 pulse(0 0 1.06u 4.94u 50n 5n 5u)
Vstk clkm 0 pwl(0 0 141.055u 0 141.06u {vdd} 143u {vdd} 143.005u 0)
Rclk clks clk 10k
Ven ens 0 pwl(0 0 0.5u 0 0.505u {vdd} 153u {vdd} 153.005u 0 211u 0 211.005u {vdd})
Ren ens en 10k
Vbst bsts 0 pwl(0 0 66.006u 0 66.007u {vdd} 131.006u {vdd} 131.007u 0)
Rbst bsts boost 10k
Vrdy rdys 0 pwl(0 0 216.06u 0 216.065u {vdd} 273.5u {vdd} 273.505u 0)
Rrdy rdys ready 10k

Xdut clk en boost ready ckd ckd_b ckx ckx_b ckl vdd 0 clkdrv

* CKD: 12 switch gates, W 0.15u L 0.3u
XSD1 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD2 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD3 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD4 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD5 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD6 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD7 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD8 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD9 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD10 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD11 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSD12 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XWD ckd 0 cparasitic c=25f
* CKD_B: 12 half-size dummies, W 0.15u L 0.15u
XDD1 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD2 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD3 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD4 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD5 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD6 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD7 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD8 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD9 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD10 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD11 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDD12 0 ckd_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XWDB ckd_b 0 cparasitic c=20f
* CKX: 3 boost switch gates; CKX_B: 3 dummies
XSX1 0 ckx 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSX2 0 ckx 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSX3 0 ckx 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XWX ckx 0 cparasitic c=10f
XDX1 0 ckx_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDX2 0 ckx_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDX3 0 ckx_b 0 0 sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XWXB ckx_b 0 cparasitic c=8f
* CKL: flip-flop clock pins and wire
XWL ckl 0 cparasitic c=15f

.options method=gear reltol=1e-4
.csparam vsup = {vdd}

.control
save clk ckd ckd_b ckx ckx_b ckl vsup#branch
* --- first transient: the macro's time step and tolerances, for the cost only
tran 10n 280u 0 0.5u
rusage trantime > cost_rusage.txt
* ngspice prints "Transient analysis time = X" (its CPU time, getrusage); characters 27 on are X
set cpu = `cut -c27- cost_rusage.txt`
let m_cpu = -1e3
let m_cpu = $cpu
let w1 = (time ge 15u) * (time lt 65u)
let w2 = (time ge 75u) * (time lt 125u)
let w3 = (time ge 221u) * (time lt 271u)
let points_per_period = mean(w1)*length(w1)/10
let points_per_period_boost = mean(w2)*length(w2)/10
let points_per_period_ready = mean(w3)*length(w3)/10
let cpu_s = m_cpu
* the second transient makes a new plot: carry the cost figures over as variables
set v_ppp = "$&points_per_period"
set v_ppb = "$&points_per_period_boost"
set v_ppr = "$&points_per_period_ready"
set v_cpu = "$&cpu_s"
set v_cpufail = 0
if m_cpu < -999
  set v_cpufail = 1
end
* --- second transient: fine, for every other figure
tran 0.1n 280u 0 20n
let vh = 0.5*vsup
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let nfail = 0
* every measure starts at a value no result can take, and is checked after
let m_wr = -1e3
let m_wf = -1e3
meas tran m_wr when v(ckd)=$&vh rise=1 td=40u > /dev/null
meas tran m_wf when v(ckd)=$&vh fall=1 td=40u > /dev/null
let m_r1 = -1e3
let m_r9 = -1e3
let m_f9 = -1e3
let m_f1 = -1e3
meas tran m_r1 when v(ckd)=$&vlo rise=1 td=40u > /dev/null
meas tran m_r9 when v(ckd)=$&vhi rise=1 td=40u > /dev/null
meas tran m_f9 when v(ckd)=$&vhi fall=1 td=40u > /dev/null
meas tran m_f1 when v(ckd)=$&vlo fall=1 td=40u > /dev/null
let m_bf9 = -1e3
let m_bf1 = -1e3
let m_bfh = -1e3
let m_br1 = -1e3
let m_br9 = -1e3
let m_brh = -1e3
meas tran m_bf9 when v(ckd_b)=$&vhi fall=1 td=40u > /dev/null
meas tran m_bf1 when v(ckd_b)=$&vlo fall=1 td=40u > /dev/null
meas tran m_bfh when v(ckd_b)=$&vh fall=1 td=40u > /dev/null
meas tran m_br1 when v(ckd_b)=$&vlo rise=1 td=40u > /dev/null
meas tran m_br9 when v(ckd_b)=$&vhi rise=1 td=40u > /dev/null
meas tran m_brh when v(ckd_b)=$&vh rise=1 td=40u > /dev/null
let m_xr = -1e3
let m_xf = -1e3
let m_xdr = -1e3
let m_xdf = -1e3
meas tran m_xr when v(ckx)=$&vh rise=1 td=100u > /dev/null
meas tran m_xf when v(ckx)=$&vh fall=1 td=100u > /dev/null
meas tran m_xdr when v(ckd)=$&vh rise=1 td=100u > /dev/null
meas tran m_xdf when v(ckd)=$&vh fall=1 td=100u > /dev/null
let m_xfirst = -1e3
meas tran m_xfirst max v(ckx) from=65.9u to=66.5u > /dev/null
let m_xlr = -1e3
let m_xlf = -1e3
meas tran m_xlr when v(ckx)=$&vh rise=1 td=130.9u > /dev/null
meas tran m_xlf when v(ckx)=$&vh fall=1 td=130.9u > /dev/null
let m_sr = -1e3
let m_sf = -1e3
meas tran m_sr when v(ckd)=$&vh rise=1 td=140u > /dev/null
meas tran m_sf when v(ckd)=$&vh fall=1 td=140u > /dev/null
let m_srel = -1e3
meas tran m_srel max v(ckd) from=141.5u to=145.9u > /dev/null
let m_ar = -1e3
let m_af = -1e3
meas tran m_ar when v(ckd)=$&vh rise=1 td=145.9u > /dev/null
meas tran m_af when v(ckd)=$&vh fall=1 td=145.9u > /dev/null
let m_i1 = 1
let m_i2 = 1
let m_i3 = 1
let m_i4 = 1
meas tran m_i1 avg vsup#branch from=15u to=65u > /dev/null
meas tran m_i2 avg vsup#branch from=75u to=125u > /dev/null
meas tran m_i3 avg vsup#branch from=160u to=210u > /dev/null
meas tran m_i4 avg vsup#branch from=221u to=271u > /dev/null
let m_o1 = -1e3
let m_o2 = -1e3
let m_o3 = -1e3
let m_o4 = -1e3
let m_o5 = -1e3
meas tran m_o1 max v(ckd) from=160u to=210u > /dev/null
meas tran m_o2 max v(ckx) from=160u to=210u > /dev/null
meas tran m_o3 max v(ckl) from=160u to=210u > /dev/null
meas tran m_o4 min v(ckd_b) from=160u to=210u > /dev/null
meas tran m_o5 min v(ckx_b) from=160u to=210u > /dev/null
let m_lr = -1e3
let m_lf = -1e3
meas tran m_lr when v(ckl)=$&vh rise=1 td=40u > /dev/null
meas tran m_lf when v(ckl)=$&vh fall=1 td=40u > /dev/null
let m_rl = -1e3
meas tran m_rl max v(ckl) from=216.5u to=273.4u > /dev/null
let m_rdr = -1e3
let m_rdf = -1e3
meas tran m_rdr when v(ckd)=$&vh rise=1 td=245.9u > /dev/null
meas tran m_rdf when v(ckd)=$&vh fall=1 td=245.9u > /dev/null
let m_alr = -1e3
let m_alf = -1e3
meas tran m_alr when v(ckl)=$&vh rise=1 td=275.9u > /dev/null
meas tran m_alf when v(ckl)=$&vh fall=1 td=275.9u > /dev/null

* a crossing time is found only if it lies after its td; a failed one keeps its start value -1e3
if $v_cpufail > 0
  echo "ERROR: measure m_cpu failed"
  let nfail = nfail + 1
end
foreach m m_wr m_wf m_r1 m_r9 m_f9 m_f1 m_bf9 m_bf1 m_bfh m_br1 m_br9 m_brh m_xr m_xf m_xdr m_xdf m_xfirst m_xlr m_xlf m_sr m_sf m_srel m_ar m_af m_o1 m_o2 m_o3 m_o4 m_o5 m_lr m_lf m_rl m_rdr m_rdf m_alr m_alf
  let tmp = $m
  if tmp < -999
    echo "ERROR: measure $m failed"
    let nfail = nfail + 1
  end
end
* a current is drawn from the supply, so its branch current is negative; 1 means failed
foreach m m_i1 m_i2 m_i3 m_i4
  let tmp = $m
  if tmp >= 0
    echo "ERROR: measure $m failed"
    let nfail = nfail + 1
  end
end

let ckd_width_ns = (m_wf - m_wr)*1e9
let ckd_rise_ns = (m_r9 - m_r1)*1e9
let ckd_fall_ns = (m_f1 - m_f9)*1e9
let ckd_b_fall_ns = (m_bf1 - m_bf9)*1e9
let ckd_b_rise_ns = (m_br9 - m_br1)*1e9
let skew_ns = (m_bfh - m_wr)*1e9
let skew_off_ns = (m_brh - m_wf)*1e9
let ckx_width_ns = (m_xf - m_xr)*1e9
let ckx_width_err_pct = ((m_xf - m_xr)/(m_xdf - m_xdr) - 1)*100
let ckx_first_max_v = m_xfirst
let ckx_last_width_ns = (m_xlf - m_xlr)*1e9
let stuck_width_ns = (m_sf - m_sr)*1e9
let stuck_relaunch_v = m_srel
let after_stuck_width_ns = (m_af - m_ar)*1e9
let idd_na = -m_i1*1e9
let idd_boost_na = -m_i2*1e9
let idd_off_na = -m_i3*1e9
let idd_ready_na = -m_i4*1e9
let off_ckd_max_v = m_o1
let off_ckx_max_v = m_o2
let off_ckl_max_v = m_o3
let off_ckd_b_min_v = m_o4
let off_ckx_b_min_v = m_o5
let ckl_width_ns = (m_lf - m_lr)*1e9
let ready_ckl_max_v = m_rl
let ready_ckd_width_ns = (m_rdf - m_rdr)*1e9
let ckl_after_ready_width_ns = (m_alf - m_alr)*1e9
* each crossing pair must belong to the pulse it names: the rise before the fall, inside that pulse
if m_wr > 41.1u or m_wf < m_wr or m_xr > 101.1u or m_xf < m_xr or m_sr > 141.1u or m_sf < m_sr
  echo "ERROR: a crossing belongs to the wrong pulse"
  let nfail = nfail + 1
end
if m_xlr > 131.1u or m_xlf < m_xlr or m_ar > 146.1u or m_af < m_ar or m_xdr > 101.1u or m_xdf < m_xdr
  echo "ERROR: a crossing belongs to the wrong pulse"
  let nfail = nfail + 1
end
if m_lr > 41.1u or m_lf < m_lr or m_rdr > 246.1u or m_rdf < m_rdr or m_alr > 276.1u or m_alf < m_alr
  echo "ERROR: a crossing belongs to the wrong pulse"
  let nfail = nfail + 1
end
* figures are printed only when every measure above succeeded
if nfail < 0.5
  echo "points_per_period = $v_ppp"
  echo "points_per_period_boost = $v_ppb"
  echo "points_per_period_ready = $v_ppr"
  echo "cpu_s = $v_cpu"
  foreach f ckd_width_ns ckd_rise_ns ckd_fall_ns ckd_b_fall_ns ckd_b_rise_ns skew_ns skew_off_ns ckx_width_ns ckx_width_err_pct ckx_first_max_v ckx_last_width_ns stuck_width_ns stuck_relaunch_v after_stuck_width_ns idd_na idd_boost_na idd_off_na idd_ready_na off_ckd_max_v off_ckx_max_v off_ckl_max_v off_ckd_b_min_v off_ckx_b_min_v ckl_width_ns ready_ckl_max_v ready_ckd_width_ns ckl_after_ready_width_ns
    let tmp = $f
    echo "$f = $&tmp"
  end
else
  echo "ERROR: $&nfail checks failed, no figures printed"
end
.endc
.end
