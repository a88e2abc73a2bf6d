* meitra: the top of the MEITRA voltage reference macro (hand-written). It instantiates the blocks and adds the
* estimated wire loads of the schematic (the kit's cparasitic), nothing else.
* Ports (architecture, section 2): VDD VSS EN CLK TRIM4..TRIM0 VREF READY.
.subckt meitra VDD VSS EN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF READY
XCORE VDD VSS VGP A B E2 VH D1 X TAIL core
XOTA VDD VSS VGP VGP D1 X TAIL CKD CKD_B ota
XCT B CKD CKD_B VSS net_ctat
XPT E2 CKD CKD_B VSS net_ptat
XREF VH VREF VGP BOOST CKD CKD_B CKX CKX_B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS net_ref
XSU VDD VSS VGP EN CKD CKD_B CORE_OK X startup
XCK CLK EN BOOST READY CKD CKD_B CKX CKX_B CKL VCK VDD VSS clkdrv
* VCK: the switch clocks' high level, from a copy of the core's current into a clamp: it does not follow VDD (R18, R21).
XCR VGP VCK VDD VSS ckrail
XSEQ CKL EN CORE_OK BOOST READY VDD VSS seq
* Estimated wire loads (schematic): clock star nets ~25 and ~20 fF (architecture: <= 60 fF on CKD and CKD_B),
* boost clocks ~10 and ~8 fF, analog nets 20 to 50 fF from their lengths across the core and networks.
XWCKD CKD VSS cparasitic c=25f
XWCKDB CKD_B VSS cparasitic c=20f
XWCKX CKX VSS cparasitic c=10f
XWCKXB CKX_B VSS cparasitic c=8f
XWCKL CKL VSS cparasitic c=15f
XWVCK VCK VSS cparasitic c=15f
XWVGP VGP VSS cparasitic c=50f
XWA A VSS cparasitic c=20f
XWB B VSS cparasitic c=30f
XWE2 E2 VSS cparasitic c=30f
XWVH VH VSS cparasitic c=30f
XWVREF VREF VSS cparasitic c=20f
.ends meitra
