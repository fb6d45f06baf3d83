* ascul_trip: trip stage, hysteresis switch driver, level shifter to VBAT, output buffer, VBAT-domain hold and brown-out reset

* BGOK and BGB come from the bias-good detector (ascul_bgood) beside it in
* the core. HYST is the gate of the divider's hysteresis switch: it is driven
* from after the decision, so OUT can change only once the hysteresis has
* engaged.
.subckt ascul_trip VBAT VREG VSS TRIP HYST OUT NBIAS PBIAS BGOK BGB

* first inverter
* The pull-up is a copy of the bias mirror and the trip NMOS is a copy of the
* bias diode unit, so the inverter switches where TRIP = NBIAS. Its output X1
* moves slowly near the threshold. Keep this node under 40 fF.
XM1 X1 PBIAS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 X1 TRIP  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second inverter, starved at I_B both ways: the decision
* minimum-size switches keep the gate load on X1 small
XM3 P2   PBIAS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 X2   X1    P2   VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 X2   X1    N2   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6 N2   NBIAS VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

* third inverter: the hysteresis switch's driver
* HYST follows the decision X2 rail to rail, so the loop TRIP, X1, X2, HYST,
* switch, TRIP is regenerative and the hysteresis step outruns a dip of
* VBAT. It is starved at I_B both ways like the second, so it draws no
* crowbar current while X2 moves; I_B still slews HYST's few fF in well
* under a microsecond.
XM30 P3   PBIAS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM31 HYST X2    P3   VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM32 HYST X2    N3   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM33 N3   NBIAS VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold in the VREG domain
* Minimum size is enough against the long trip NMOS and the starved inverters.
* These need VREG only, not I_B: X1 and HYST are forced high (rising
* threshold) and X2 low, so the level shifter is reset through its own
* pull-downs.
XM7 X1   BGOK  VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8 X2   BGB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM34 HYST BGOK VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level shifter, driven from after the decision: X2 and HYST are complementary
* the NMOS at VGS = VREG must overpower the latch PMOS at VSG = 4.5 V, so the PMOS are L=2
XM9 LA HYST VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 LB X2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XM11 is twice as long as XM12, and LB is tied to VBAT and LA to VSS by
* small MOS capacitors, so the latch powers up with LA low. Below VBAT = 1.2 V
* neither hold can drive it yet.
XM11 LA LB   VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM12 LB LA   VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM13 LA HOLD VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLB VBAT LB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLA VSS  LA VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
* the last stage charges 2 pF in well under 1 us
XM14 DRV LA   VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 DRV LA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16 OUT DRV  VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 OUT DRV  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 OUT HOLD VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold in the VBAT domain
* HOLD is pulled up whenever BGOK is low, which includes VREG still at 0 V.
* Once released its gate sits at VREG, and three L=20 devices in series keep
* the standing current near 20 nA at 3.6 V.
XM26 H1   BGOK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM27 H2   BGOK H1   VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM28 HOLD BGOK H2   VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM29 HOLD BGOK VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* brown-out reset
* On a fast fall below about 1 V the core loses its supply before its hold
* can act, and the latch keeps LA high through the dip, so OUT would follow
* VBAT back up. PEAK keeps VBAT's last level, and once VBAT falls more than a
* PMOS gate voltage under it, XM36 lifts RESET from that charge alone.
* RESET clears LA, OUT, BGOK, X2 and HYST, so the latch comes back in its
* power-up state and the VBAT-side hold is on from about 1.2 V of the
* return. It lets go once VBAT and VREG are both up, after the
* pre-regulator starts again.
* p+ on VBAT in the n-well of PEAK: a diode that charges PEAK and never drains it
XM35 VBAT PEAK PEAK PEAK sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 100 fF; at half the area a 2 us dip to 1.0 V at ss, -40 C went unseen
XCPK PEAK VSS PEAK PEAK sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM36 RESET VBAT PEAK PEAK sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* release stack
* weak enough to lose to XM36 at VBAT = 1.0 V at ss, -40 C, and still holds
* RESET under 25 mV on a 1 us fall from 4.5 to 2.75 V at ff, 85 C
XM37 RESET VBAT RESETMID VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM38 RESETMID VREG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* clears
XM39 LA RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM40 OUT RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM41 BGOK RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* X2 is cleared so that XM10 cannot pull LB down on a fast return, and HYST
* with it: through their wiring X2's fall kicked HYST 0.3 V below VSS
XM42 X2 RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM43 HYST RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ascul_trip
