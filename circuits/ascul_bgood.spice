* ascul_bgood: bias-good detector, releases once a copy of I_B beats a reference current and VREG has headroom

.subckt ascul_bgood VREG VSS PBIAS BG BGOK BGB

* copy of I_B
* same W/L as the core's PMOS diode at four times its area, for matching
XMCOPY BG PBIAS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference current
* Twelve long PMOS with their gates on VSS carry about 50 nA at VREG = 2.2 V,
* within 30% over process and temperature, and need no I_B and no resistor.
XMREF1 RC1 VSS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF2 RC2 VSS RC1 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF3 RC3 VSS RC2 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF4 RC4 VSS RC3 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF5 RC5 VSS RC4 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF6 RC6 VSS RC5 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF7 RC7 VSS RC6 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF8 RC8 VSS RC7 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF9 RC9 VSS RC8 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF10 RC10 VSS RC9 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF11 RC11 VSS RC10 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMREF12 REF VSS RC11 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMRD1 REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD2 REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD3 REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD4 REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current comparison on BG
* Each sink is an eighth of the reference. The second one is switched off
* once the detector releases, so I_B must fall well below its release level
* to hold again. The excess of the copy over the sinks flows in the BG diode.
XMSINK1 BG REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK2 SW REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSW BG BGB SW VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEX BG BG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decision
* BIASLOW is pulled up by a quarter of the reference, and the decision device
* (four copies of the BG diode) wins once the excess passes a sixteenth of it.
* XMLIM caps the pull-down at half the reference, and REF comes up slowly on
* its large gate load, so the core settles for a few us after its kick
* before BIASLOW can fall. XCBL lifts BIASLOW with VREG on a fast edge.
XMLIM BIASLOW REF DEC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDEC DEC BG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPULL PULL REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PULL PULL VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU BIASLOW PULL VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBL BIASLOW VREG BIASLOW VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply check
* A PMOS and an NMOS diode in series only conduct once VREG passes their two
* gate voltages at a few nA, about 1.5 V at tt. Their current pulls SUPPLYOK
* up against an eighth of the reference, and XMSL keeps it to a quarter of
* the reference however high VREG goes.
XMSP SA SA VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN SA SA SN VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL SN REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSM SUPPLYOK SA VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD SUPPLYOK REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP SUPPLYLOW SUPPLYOK VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN SUPPLYLOW SUPPLYOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* joined hold
XMJP1 JOIN SUPPLYLOW VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJP2 BGOK BIASLOW JOIN VREG sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN1 BGOK BIASLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJN2 BGOK SUPPLYLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP BGB BGOK VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN BGB BGOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
CW1 BG VSS 3f
CW2 BIASLOW VSS 3f
CW3 SUPPLYOK VSS 3f
CW4 BGOK VSS 3f
CW5 BGB VSS 2f
.ends ascul_bgood
