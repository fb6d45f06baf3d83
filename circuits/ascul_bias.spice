* ascul_bias: beta-multiplier current source, I_B = 0.25 uA at tt, 27 C

.subckt ascul_bias VREG VSS NBIAS PBIAS

* 1:4 pair, five equal units (A A B A A in layout)
* W=1 L=14 puts VGS(I_B) at its zero-temperature-coefficient point once the
* PTAT rise of I_B is counted (1.086, 1.082 and 1.081 V at -40, 27 and 85 C)
XMB  NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1 PBIAS NBIAS NR  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 PBIAS NBIAS NR  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 PBIAS NBIAS NR  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4 PBIAS NBIAS NR  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 455 um of 0.35 um res_high_po, about 460 kohm, in five strips of 91 um
* named as Magic extracts a 0.35 um strip
XR1 NR  NR1 VSS sky130_fd_pr__res_high_po_0p35 l=91
XR2 NR1 NR2 VSS sky130_fd_pr__res_high_po_0p35 l=91
XR3 NR2 NR3 VSS sky130_fd_pr__res_high_po_0p35 l=91
XR4 NR3 NR4 VSS sky130_fd_pr__res_high_po_0p35 l=91
XR5 NR4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=91

* PMOS mirror on VREG
* L=4 keeps the output resistance up, and W=2 needs only VSG = 1.21 V at ss, -40 C
XMP1 NBIAS PBIAS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 PBIAS PBIAS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ascul_bias
