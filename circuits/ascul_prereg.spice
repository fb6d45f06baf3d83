* ascul_prereg: self-biased pre-regulator, VREG = VGS,n + VSG,p at I_B

.subckt ascul_prereg VBAT VSS VREG EA PG NBIAS

* pass device
* sixteen copies of the error-path diode unit, so the loop gain is about 16
* and the stack keeps 0.7 I_B under a load of 4 I_B
XMPASS1 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS2 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS3 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS4 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS5 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS6 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS7 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS8 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS9 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS10 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS11 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS12 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS13 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS14 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS15 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS16 VREG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference stack
* the upper diode is a PMOS with its n-well on its own source, so no body effect
XMDP N1 N1 VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the lower diode is the bias unit, so N1 sits at VGS(I_B)
XMDN N1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error path
* XMSENSE copies the stack current and the VBAT mirror returns it into EA,
* against I_B from XMREF. The EA diode carries the difference, so a high
* VREG starves the pass device.
XMSENSE PD N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD PD PD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU EA PD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREF EA NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EA diode carries I_B less the stack current
XMEA EA EA VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output capacitor, the dominant pole
* about 2.4 pF in two copies, since the kit bins L only up to 20 um
XCO1 VSS VREG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCO2 VSS VREG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ascul_prereg
