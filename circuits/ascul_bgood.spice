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
* VREG is good once it passes a PMOS and an NMOS gate voltage and some
* overdrive, about 1.64 V at tt, 27 C. Four copies of the two-diode stack's
* current pull SX down against a chain of PMOS whose gates sit on VSS, which
* needs only one gate voltage. Below the stack's two gate voltages the chain
* wins, so SX starts high (supply low) from 0 V, and when VREG falls fast and
* couples SA below VSS, the mirror turns off and SX stays high. The two gate
* voltages give the level about -5 mV/K: near 2.04 V at ss, -40 C and near
* 1.23 V at ff, 85 C, above a dip to 1 V (DC and dip runs of this block alone
* in the design notes). The devices on SA are short so that SA, with about
* 8 um2 of gate on it, follows VREG within 0.6 us on a dip; at L=20 it lagged
* by milliseconds and the hold never came back on a fast dip.
* stack and mirror: W=0.42 L=3, short for speed; the mirror's four units
* against the chain set the level
XMSP SA SA VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN SA SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSM SX SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=3 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 24 PMOS of W=0.42 L=4 in series, 0.42/96 in all, gates on VSS; fewer
* devices put the level at ss, -40 C above 2.1 V, more drop it under 1 V at
* ff, 85 C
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
XMSU24 SX VSS PU23 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hysteresis of the supply check
* Three more chain devices sit above the 24, bypassed while the supply is
* low. Once SUPPLYOK is high the bypass opens, the chain weakens, and VREG
* must fall 25 to 70 mV below the release level to hold again. With about
* 8 mV only, a sample releasing in dropout at ss, -40 C chattered: BGOK's
* rise pulled VREG down by 15 mV and brought the hold back. The extra
* devices load SX, not SA, because more gate on SA slows it on a dip.
* the chain's own W=0.42 L=4 unit, and a short bypass for tens of nA
XMSH1 CHAIN1 VSS VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSH2 CHAIN2 VSS CHAIN1 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSH3 CHAINTOP VSS CHAIN2 VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
XMBP BGB BGOK VREG VREG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN BGB BGOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
CW1 BG VSS 3f
CW2 BIASLOW VSS 3f
CW3 SUPPLYOK VSS 3f
CW4 BGOK VSS 3f
CW5 BGB VSS 2f
.ends ascul_bgood
