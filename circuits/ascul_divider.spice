* ascul_divider: trimmed res_xhigh_po divider with pre-divider, hysteresis switches and tap filter

.subckt ascul_divider SENSE TOP VSS TRIP HYST RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* res_xhigh_po units of W=1.41 L=17, 25.2 kohm at tt
* 1.41 um is a width the kit characterises and Magic extracts as
* res_xhigh_po_1p41. Each section is drawn as N series units, interdigitated
* with the others, and simulated as one resistor of N*17 um plus 0.033 um for
* each of the N-1 head pairs it lacks (2*rhead*weff/rs less the 0.0592 um
* length offset), which runs ten times faster than 110 unit instances.

* pre-divider R_PRE, 90 units over an n-well on TOP
* The one-cell top shorts it (SENSE and TOP both on VBAT). In the two-cell
* top SENSE - TOP reaches 4.97 V at 9 V, and SENSE would be over 5 V to a
* body at VSS. 90 units centre the two-cell reach on the untrimmed spread.
XRPRE SENSE TOP TOP sky130_fd_pr__res_xhigh_po_1p41 l=1532.937

* string
* Eight of the 41 units above TRIP sit over the trim sections. At code 31
* TOP rises above half of SENSE, and with the cells 0.4 V apart a TRIM pin
* held at the tap would leave an off switch 0.59 V of VSG and 55 nA of
* leakage at ff, 85 C. The head section takes 0.35 V of that at 8.4 V.
XRHEAD TOP trim_top VSS sky130_fd_pr__res_xhigh_po_1p41 l=136.231
XRT0 trim_top section1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=17.000
XRT1 section1 section2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=34.033
XRT2 section2 section3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=68.099
XRT3 section3 section4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=136.231
XRT4 section4 string_top VSS sky130_fd_pr__res_xhigh_po_1p41 l=272.495
XRTOP string_top TRIP VSS sky130_fd_pr__res_xhigh_po_1p41 l=562.056
XRBOT TRIP hysteresis VSS sky130_fd_pr__res_xhigh_po_1p41 l=545.023
* hysteresis section, 6.5 units
* The half unit is a paralleled pair of units. With 6 units the quasi-static
* hysteresis of a part trimmed to code 0 fell under 0.25 V at 85 C. The two
* bottom units are the range section, which RANGE shorts in the two-cell
* top, where R_PRE would otherwise widen the hysteresis to 13%. SPICE node
* names ignore case, so the section's top is range_top, not range.
XRHYS hysteresis hysteresis_pair VSS sky130_fd_pr__res_xhigh_po_1p41 l=68.099
XRHYSA hysteresis_pair range_top VSS sky130_fd_pr__res_xhigh_po_1p41 l=17.000
XRHYSB hysteresis_pair range_top VSS sky130_fd_pr__res_xhigh_po_1p41 l=17.000
XRRANGE range_top VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=34.033

* trim switches
* A low TRIM pin shorts its section. Widths hold the on-resistance under 4%
* of a unit at VBAT = 2.05 V at every corner. The lower switches need more
* width because the live sections above them pull their source down. The
* n-well is on TOP, the highest node of the string, because in the two-cell
* top TOP sits above a TRIM pin held at the tap.
XMT0 section1 TRIM0 trim_top TOP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT1 section2 TRIM1 section1 TOP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 section3 TRIM2 section2 TOP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 section4 TRIM3 section3 TOP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT4 string_top TRIM4 section4 TOP sky130_fd_pr__pfet_g5v0d10v5 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* hysteresis switch
* Kept at W=5 L=0.5 so that HYST, pulled up by only I_B, sees a few fF.
XMH hysteresis HYST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* range switch
* W=10 gives 225 ohm, under 1% of a unit, with its gate on a tap of 2.5 V
* at ss, -40 C. Off in the one-cell top, RANGE on VSS.
XMR range_top RANGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tap filter
* 450 fF, already in inversion at the tap voltage. It gives 0.26 to 0.38 us
* with the string at ss, under the 0.5 us that the ramp budget allows.
XMC VSS TRIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ascul_divider
