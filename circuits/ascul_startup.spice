* ascul_startup: kick for the bias core, off once I_B flows

.subckt ascul_startup VBAT VSS VREG NBIAS PBIAS EA

* pull-up, gate on VREG
* ten W=0.42 L=20 devices in series: strong while VREG is low, and a few nA
* at VBAT = 3.6 V once VREG is up
XMPU1 PU1 VREG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU2 PU2 VREG PU1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU3 PU3 VREG PU2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU4 PU4 VREG PU3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU5 PU5 VREG PU4 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU6 PU6 VREG PU5 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU7 PU7 VREG PU6 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU8 PU8 VREG PU7 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU9 PU9 VREG PU8 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU10 KICK VREG PU9 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release
* a bias unit on NBIAS sinks far more than the pull-up gives once the core runs
XMOFF KICK NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick
* pulls the PMOS diode of the core down, so the core starts from above its
* operating point and settles onto it
XMKICK PBIAS KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulls the error-path output down, so the pass device puts VBAT on VREG
* and the core has headroom as soon as it is kicked
XMKEA EA KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ascul_startup
