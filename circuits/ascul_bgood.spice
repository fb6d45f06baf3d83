* ascul_bgood: bias-good detector, releases once a copy of I_B beats a reference current and VREG has headroom

.subckt ascul_bgood VREG VSS PBIAS BG BGOK BGB

* copy of I_B
* a quarter of the core diode's W/L at four times its area, the area of a
* W=4 L=8 copy and so its matching. In the kit's L=8 to 20 bin it carries 1.2
* to 1.45 times a quarter of such a copy, more when cold, so the settled
* ratio to the release level reads above what the sizes give.
XMCOPY BG PBIAS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* Each sink is a thirty-second of the reference. The second one is switched
* off once the detector releases, so I_B must fall well below its release
* level to hold again. The excess of the copy over the sinks flows in the BG
* diode.
* four W=2 L=16 units in series, a thirty-second of the reference diodes'
* W/L; a narrower unit would fall into another model bin
XMSINK1A BG REF SINK1A VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK1B SINK1A REF SINK1B VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK1C SINK1B REF SINK1C VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK1D SINK1C REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK2A SW REF SINK2A VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK2B SINK2A REF SINK2B VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK2C SINK2B REF SINK2C VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK2D SINK2C REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, off once released
XMSW BG BGB SW VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the BG diode, a quarter of the decision device
XMEX BG BG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decision
* BIASLOW is pulled up by a sixteenth of the reference, and the decision
* device (four copies of the BG diode) wins once the excess passes a
* sixty-fourth of it. XMLIM caps the pull-down at an eighth of the reference,
* and REF comes up slowly on its large gate load, so the core settles for a
* few us after its kick before BIASLOW can fall. XCBL lifts BIASLOW with VREG
* on a fast edge.
* an eighth of the reference diodes' W/L in one unit
XMLIM BIASLOW REF DEC VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times the BG diode
XMDEC DEC BG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in series, a sixteenth of the reference diodes' W/L
XMPULLA PULL REF PULLMID VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPULLB PULLMID REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 at a few nA, long for matching, since the pull-up is a fifth of the
* release level
XMPD PULL PULL VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU BIASLOW PULL VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor
XCBL BIASLOW VREG BIASLOW VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply check
* VREG is good once it passes a PMOS and an NMOS gate voltage and some
* overdrive, about 1.6 V at tt, 27 C. Five copies of the two-diode stack's
* current pull SX down against a chain of PMOS whose gates sit on VSS, which
* needs only one gate voltage. Below the stack's two gate voltages the chain
* wins, so SX starts high (supply low) from 0 V, and when VREG falls fast and
* couples SA below VSS, the mirror turns off and SX stays high. The two gate
* voltages give the level about -6 mV/K: near 1.99 V at ss, -40 C and near
* 1.24 V at ff, 85 C, above a dip to 1 V.
* The chain wins only in a window of VREG, and at ff, 85 C the hold level is
* its top edge. The stack is long so that the window stays open on every
* mismatch sample: at L=3, with the mirror's four units sharing one mismatch
* draw, the window closed on one sample of 30 and the check no longer held on
* a slow fall at all.
* the PMOS diode as two parallel L=16 units, the W/L of one L=8 unit at four
* times its area: less mismatch, and its gate couples SA down on a dip
XMSP1 SA SA VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP2 SA SA VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MOS capacitor from VREG to SA, about 40 fF, so that SA follows VREG's slope:
* the hold on a 9 V/ms fall at ff, 85 C came 34 mV higher, nearer the slow
* level. Twice the size left a fast start released below the level there.
XCSA VREG SA VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS diode and its mirror, five separate units so that their mismatch averages
XMSN SA SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSM1 SX SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSM2 SX SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSM3 SX SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSM4 SX SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSM5 SX SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 58 PMOS of W=0.42 L=4 in series, 0.42/232 in all, gates on VSS. With 78
* the release at ss, -40 C read 1.994 V of VBAT on the release bench, but
* the drawn check then held under 1 V at ff, 85 C on the function triangle's
* 9 V/ms fall, since a weaker chain charges SX more slowly.
XMSU1 PU1 VSS CHAINTOP VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU2 PU2 VSS PU1 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU3 PU3 VSS PU2 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU4 PU4 VSS PU3 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU5 PU5 VSS PU4 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU6 PU6 VSS PU5 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU7 PU7 VSS PU6 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU8 PU8 VSS PU7 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU9 PU9 VSS PU8 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU10 PU10 VSS PU9 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU11 PU11 VSS PU10 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU12 PU12 VSS PU11 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU13 PU13 VSS PU12 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU14 PU14 VSS PU13 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU15 PU15 VSS PU14 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU16 PU16 VSS PU15 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU17 PU17 VSS PU16 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU18 PU18 VSS PU17 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU19 PU19 VSS PU18 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU20 PU20 VSS PU19 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU21 PU21 VSS PU20 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU22 PU22 VSS PU21 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU23 PU23 VSS PU22 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU24 PU24 VSS PU23 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU25 PU25 VSS PU24 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU26 PU26 VSS PU25 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU27 PU27 VSS PU26 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU28 PU28 VSS PU27 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU29 PU29 VSS PU28 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU30 PU30 VSS PU29 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU31 PU31 VSS PU30 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU32 PU32 VSS PU31 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU33 PU33 VSS PU32 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU34 PU34 VSS PU33 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU35 PU35 VSS PU34 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU36 PU36 VSS PU35 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU37 PU37 VSS PU36 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU38 PU38 VSS PU37 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU39 PU39 VSS PU38 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU40 PU40 VSS PU39 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU41 PU41 VSS PU40 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU42 PU42 VSS PU41 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU43 PU43 VSS PU42 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU44 PU44 VSS PU43 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU45 PU45 VSS PU44 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU46 PU46 VSS PU45 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU47 PU47 VSS PU46 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU48 PU48 VSS PU47 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU49 PU49 VSS PU48 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU50 PU50 VSS PU49 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU51 PU51 VSS PU50 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU52 PU52 VSS PU51 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU53 PU53 VSS PU52 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU54 PU54 VSS PU53 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU55 PU55 VSS PU54 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU56 PU56 VSS PU55 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU57 PU57 VSS PU56 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU58 SX VSS PU57 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hysteresis of the supply check
* Two more chain devices sit above the 58, bypassed while the supply is
* low. Once SUPPLYOK is high the bypass opens and the chain weakens by 3%.
* On a slow fall VREG must then drop 9 mV (ss, -40 C) to 29 mV (ff, 85 C)
* below the release level to hold again, and 30 mV or more at 2.4 V/ms,
* where SX lags. A sample releasing in dropout at ss, -40 C once chattered
* with 8 mV: BGOK's rise pulled VREG down by 15 mV for a microsecond, a fast
* dip that meets the larger figure. Each device more moves the hold at
* ff, 85 C down by about 5 mV. The extra devices load SX, not SA, because
* more gate on SA slows it on a dip.
* the chain's own W=0.42 L=4 unit, and a short bypass for tens of nA
XMSH1 CHAIN1 VSS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSH2 CHAINTOP VSS CHAIN1 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSB CHAINTOP SUPPLYOK VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SX moves slowly near the level. The inverter's PMOS is long, so that while
* SX passes mid-rail it draws tens of nA from VREG and not microamps, which
* pulled VREG down in dropout and made the check chatter; its NMOS stays
* short, so a dip turns SUPPLYOK off fast.
XMXP SUPPLYOK SX VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXN SUPPLYOK SX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP SUPPLYLOW SUPPLYOK VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN SUPPLYLOW SUPPLYOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* joined hold
* The pull-ups are weak, so BGOK rises in about a microsecond on release.
* BGOK drives the long gates of the VBAT-side hold, about 0.1 pF, and charging
* that fast from VREG in dropout dipped VREG by 30 mV, which brought the
* supply check back and made BGOK chatter near its release at ss, -40 C. The
* pull-downs stay short, so the hold comes back fast.
XMJP1 JOIN SUPPLYLOW VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMJP2 BGOK BIASLOW JOIN VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMJN1 BGOK BIASLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJN2 BGOK SUPPLYLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MOS capacitor on BGOK, about 30 fF while off. Before the pre-regulator
* starts, the VBAT-side hold's gates lift BGOK, and at -40 C it still stood
* at 0.8 V when VREG jumped past 1 V, so BGOK read released for a moment.
XCBG VSS BGOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP BGB BGOK VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN BGB BGOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ascul_bgood
