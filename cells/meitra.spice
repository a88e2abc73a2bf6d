* meitra: the top of the MEITRA voltage reference macro (hand-written). It instantiates the blocks and adds the
* estimated wire loads of the schematic (the kit's cparasitic), nothing else.
* Ports (architecture, section 2): VDD VSS EN CLK TRIM4..TRIM0 VREF READY.
.subckt meitra VDD VSS EN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF READY
XCORE VDD VSS VGP A B E2 VH D1 X TAIL NB core
XOTA VDD VSS VGP NB D1 X TAIL CKD CKD_B ota
XCT B CKD CKD_B VSS net_ctat
XPT E2 CKD CKD_B VSS net_ptat
XREF VH VREF VGP BOOST CKD CKD_B CKX CKX_B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS net_ref
XSU VDD VSS VGP EN CKD CKD_B CORE_OK X startup
XCK CLK EN BOOST READY CKD CKD_B CKX CKX_B CKL VDD VSS clkdrv
XSEQ CKL EN CORE_OK BOOST READY VDD VSS seq
* Estimated wire loads (schematic): clock star nets ~25 and ~20 fF (architecture: <= 60 fF on CKD and CKD_B),
* boost clocks ~10 and ~8 fF; the analog nets only their routes outside the core and the networks' own wiring, since
* the whole-circuit benches simulate the drawn core's extraction, which carries the core's share (make core-layout,
* signoff extract: A 40 fF, B 53, E2 14, VGP 72, VH 2). A lies wholly in the core: no estimate. B: the route to
* net_ctat's unit and C_B, 10 fF. E2: the route and the nine PTAT units' star, 20 fF. VGP: the routes to the OTA, the
* start-up and net_ref's six boost units, 30 fF. VH: the route and net_ref's strip, ladder and boost units, 25 fF.
XWCKD CKD VSS cparasitic c=25f
XWCKDB CKD_B VSS cparasitic c=20f
XWCKX CKX VSS cparasitic c=10f
XWCKXB CKX_B VSS cparasitic c=8f
XWCKL CKL VSS cparasitic c=15f
XWVGP VGP VSS cparasitic c=30f
XWB B VSS cparasitic c=10f
XWE2 E2 VSS cparasitic c=20f
XWVH VH VSS cparasitic c=25f
XWVREF VREF VSS cparasitic c=20f
.ends meitra
