Design notes
============

These notes record the bias study that set the core sizes, and every design
failure met on the way to the first working circuit, each with its cause and
fix. Figures name the deck or bench that produced them. Scratch decks that are
not in the repository are named only by what they ran.

Bias study
----------

The switching point of the trip stage is VGS of a W=1 L=14 NMOS at I_B, so we
chose the unit's W/L and the bias resistor together, sweeping both in a beta
multiplier on an ideal 2.2 V supply (tt, -40, 27 and 85 C). For a given
geometry there is one resistor value where the PTAT rise of I_B cancels the
falling VGS of the diode. With W=1 L=14 that point sits at 0.25 uA for 455 um
of 0.35 um res_high_po (about 460 kohm).

The project's ``bias`` bench (``signoff sim signoff/ascul.toml bias --corner
CORNER``) repeats the study on the whole circuit. Its figures, from the run of
the schematic at each corner:

============ ============ ============ ============ ============ ==============
Corner       VGS -40 C    VGS 27 C     VGS 85 C     VREG 3.6 V   VREG 2.05 V
(VREG at)                                           corner temp  -40 C
============ ============ ============ ============ ============ ==============
tt           1085.8 mV    1081.7 mV    1081.4 mV    2.140 V      2.040 V
ss_cold      1103.3 mV    1096.0 mV    1092.6 mV    2.286 V      2.041 V
ff_hot       1075.1 mV    1077.3 mV    1082.9 mV    2.039 V      2.038 V
============ ============ ============ ============ ============ ==============

VGS drifts by at most 11 mV over the temperature range at any of these
corners, about 30 mV at VBAT level, against the 90 mV that the accuracy
budget allows.

Headroom at VBAT = 2.05 V and -40 C, ss: VREG is 2.041 V with 9 mV across the
pass device, which is in dropout as planned. The diode side of the core mirror
has 0.94 V of VSD and the wide pair 0.73 V of VDS, both well above saturation
at 0.17 uA. The upper stack diode takes 1.11 V, so the stack runs a little
below I_B there. VGS(I_B) moves by 2.4 mV between VBAT = 3.6 V and 2.05 V,
which is 7 mV at VBAT level.

The upper stack diode is a PMOS with its n-well on its own source, so it has no
body effect. VREG is VGS,n + VSG,p, about 2.14 V at tt.

Trim switches
-------------

Each trim switch was measured at VBAT = 2.05 V at the code that puts the most
live units above it (codes 0, 1, 3, 7 and 15), so that its source sits as low
as it ever does. Scratch operating-point runs of the divider alone, then still
written as 110 unit instances with the same switches, gave:

====== ======== ================ ================= ================= ===================
Switch VSG      \|Vt\| ss -40 C   VSG - \|Vt\|       Ron ss -40 C      worst Ron, any corner
====== ======== ================ ================= ================= ===================
T0     2.050 V  1.137 V          0.913 V           651 ohm           781 ohm (sf)
T1     2.022 V  1.145 V          0.877 V           673 ohm           806 ohm (sf)
T2     1.969 V  1.161 V          0.808 V           721 ohm           859 ohm (sf)
T3     1.871 V  1.192 V          0.679 V           667 ohm           781 ohm (sf)
T4     1.701 V  1.236 V          0.465 V           780 ohm           875 ohm (sf)
H      2.000 V  0.962 V          1.038 V           555 ohm           751 ohm (ff 85 C)
====== ======== ================ ================= ================= ===================

The worst case is 3.7% of a 21.45 kohm unit at ff, 85 C, against the 5% that
the plan allows.

Trip stage
----------

The first inverter's output (X1) comes to about 18 fF while high and 32 fF
near VSS, where the trip NMOS is in triode, with its wire load. The tap
filter gives 0.26 to 0.38 us at ss, -40 C. Both were measured on the blocks
alone with an emulated divider or trip point, the divider then written as 110
unit instances.

The second inverter makes the decision and a third, starved at I_B like the
second, drives HYST, the gate of the divider's hysteresis switch, from it.
HYST therefore swings rail to rail with the decision, and the level shifter
takes X2 and HYST, so OUT cannot change before the hysteresis has engaged.
The loop from TRIP through X1, X2 and HYST back to TRIP has the gain of three
inverters, and a crossing is regenerative however slowly VBAT moves. While
the detector holds, X1 and HYST are pulled to VREG and X2 to VSS, which needs
no I_B.

The ``crossing`` bench checks the decision on slow crossings at code 16. A
coarse ramp finds the rising threshold, and VBAT then moves at 0.4 V/ms from
100 mV below each threshold to 100 mV past it, fast in between. In one run a
source in series with the cell drops VBAT by 50 mV while OUT is above half
of VBAT, which is what the radio's load does through the cell's resistance.
In four more runs 50 mV peak to peak of ripple at 100 kHz rides on VBAT, at
phases 0, 90, 180 and 270 degrees. ``crossing_2cell`` does the same on SENSE
with the tap at half of it, at twice the levels, rate, drop and ripple. Each
run must give exactly two output edges, both inside the slow segments
(load_step, crossing_ripple and their two-cell rows).

Bias-good detector
------------------

The detector holds OUT low and resets the level shifter until two things are
true: a copy of I_B beats a reference current, and VREG has the headroom that
the trip stage needs. Either one alone brings the hold back. It has no
resistor, so no hand count of the res_xhigh_po temperature coefficient that
ngspice drops is needed for it.

Release on current. A PMOS copy of I_B (W=2 L=16: a quarter of the core
diode's W/L at four times its area, so the matching of a W=4 L=8 copy) feeds
BG, against two NMOS sinks that each carry a thirty-second of a reference
current. The reference is twelve long PMOS in series with their gates on
VSS, about 50 nA at VREG = 2.2 V, with no I_B and no resistor in it. Each
sink is four W=2 L=16 units in series against the reference's four W=2 L=8
diodes in parallel: every scaled NMOS is built from W=2 units, because a
narrower one falls into another model bin with another threshold and twice
the mismatch. The excess of the copy over the sinks flows into a diode on
BG, and four copies of that diode pull BIASLOW down against a sixteenth of
the reference. Once released, BGB switches the second sink off, so I_B must
fall to about half its release level before the hold comes back: that is the
detector's hysteresis. The release level at the settled point is therefore
two sinks plus a quarter of the sixteenth of the reference that pulls
BIASLOW up, seen through the decision device's gain of four. Until the
detector was cut to this size it copied I_B at full current (W=4 L=8, sinks
of an eighth), and the IP drew 3.36 uA; the tables below marked "full-current
detector" are from that circuit.

The detector sits in ascul_core beside the trip stage, which takes BGOK and
BGB as inputs, so it is a leaf of its own and can be drawn alone. The
function bench reads labelled nets only, so it runs unchanged on drawn
cells, and beside its counts it prints both thresholds of its triangle and
BG at VBAT = 3.6 V, which move with mismatch. The release margin needs the
currents of the copy, a sink and the pull-up, which exist on the schematic
only, so it comes from the ``detector`` bench of ``make margins``: the whole
core on the schematic, 30 samples at tt, ss_cold and ff_hot at -40 and 85 C,
with probes under the detector's instance. I_B's own spread and the copy's
mismatch with the core's diode then count in the margin. The same bench
reads the supply check's release and hold on a slow VBAT ramp at 0.6 V/ms.

From ``make margins`` of 2026-12-25 on the landed quarter-current detector,
all 180 runs gave a figure. The release ratio is the settled copy over two
sinks plus a quarter of the pull-up, each from its device's drain current at
VBAT = 3.6 V; the supply levels are VREG where the check lets go on a
0.6 V/ms rise and holds again on the fall:

========= ====== ============= ===== ===== ============= ================= =================
Corner    Temp   Release ratio Sigma Min   (mean - 4)/sd Supply release    Supply hold
========= ====== ============= ===== ===== ============= ================= =================
tt         -40 C 10.03         1.41  7.50  4.3           1.906 to 1.946 V  1.897 to 1.938 V
tt          85 C 23.08         1.90  18.98 10.0          1.309 to 1.359 V  1.278 to 1.332 V
ss_cold    -40 C 9.40          1.35  7.01  4.0           1.975 to 2.014 V  1.964 to 2.005 V
ss_cold     85 C 21.84         1.86  17.89 9.6           1.381 to 1.428 V  1.350 to 1.401 V
ff_hot     -40 C 11.17         1.52  8.42  4.7           1.840 to 1.880 V  1.829 to 1.869 V
ff_hot      85 C 25.30         1.98  20.97 10.8          1.230 to 1.282 V  1.197 to 1.255 V
========= ====== ============= ===== ===== ============= ================= =================

Every sample releases with the settled copy at least 7.0 times the release
level, and the margin above four times is 4.0 sigma or more at every
corner-temperature, ss_cold, -40 C the least. At ff_hot, 85 C the supply
check holds at VREG = 1.230 V on average with a sigma of 13 mV, 17 sigma
above the 1 V dip, and its lowest sample, 1.197 V, lies 15 sigma above it;
every sample held on the slow fall. The stack's longer devices narrowed the
spread of the levels from a sigma of 27 to 64 mV to 9 to 13 mV. In VBAT the
check releases at 1.986 to 2.029 V at ss_cold, -40 C (mean 2.011 V), so 27
of the 30 samples there let go above the 2.0 V that the plan gives (the
stretch row detector_supply_release, and the pending list); code 0's rising
threshold at that corner is 2.521 V in the run of the Specification.

The table below is the full-current detector's, from ``make margins`` of
2026-12-25, each column over the samples that gave a figure (one to four
runs at a corner-temperature ended on a false solution and gave none):

========= ====== ============= ===== ===== ============= ====================
Corner    Temp   Release ratio Sigma Min   (mean - 4)/sd Supply hold (VREG)
========= ====== ============= ===== ===== ============= ====================
tt         -40 C 7.25          1.23  5.17  2.6           1.858 to 1.972 V
tt          85 C 21.6          2.09  17.4  8.5           1.170 to 1.334 V
ss_cold    -40 C 6.66          1.16  4.73  2.3           1.945 to 2.060 V
ss_cold     85 C 20.2          2.03  16.1  8.0           1.285 to 1.430 V
ff_hot     -40 C 8.30          1.34  5.97  3.2           1.772 to 1.886 V
ff_hot      85 C 24.1          2.24  19.6  9.0           1.072 to 1.232 V
========= ====== ============= ===== ===== ============= ====================

Every sample releases with the settled copy at least 4.7 times the release
level, but the margin above four times is only 2.3 sigma at ss_cold, -40 C.
At ff_hot, 85 C the supply check holds at 1.171 V on average with a sigma of
44 mV, 3.9 sigma above the 1 V dip, and its lowest sample, 1.072 V, lies
1.7 sigma above it. Sample 15 there never held on the slow fall: the window
in which the chain beats the stack closed on that part. That was short of
the three sigma on every sample that the plan asks, and the quarter-current
detector's longer stack widened that window.

The table below is the margin as the function bench printed it in the run of
2026-12-25 before the detector moved into the core (bias, pre-regulator and
divider extracted), with the nominal part from ``signoff sim
signoff/ascul.toml function --corner tt,ss_cold,ff_hot --at temp=-40,85
--samples 0`` on the same netlist:

========= ====== ========= ======= ======= ======== ======= =================
Corner    Temp   Nominal   Mean    Sigma   Lowest   Highest (mean - 4)/sigma
========= ====== ========= ======= ======= ======== ======= =================
tt         -40 C 6.89      7.01    0.91    4.87     8.68    3.3
tt          85 C 21.2      21.4    1.57    17.4     24.3    11.1
ss_cold    -40 C 6.32      6.43    0.86    4.44     8.02    2.8
ss_cold     85 C 19.8      19.9    1.52    16.1     22.8    10.5
ff_hot     -40 C 7.90      8.02    1.01    5.63     9.84    4.0
ff_hot      85 C 23.7      23.9    1.65    19.7     26.9    12.0
========= ====== ========= ======= ======= ======== ======= =================

The settled I_B is at least four times the release current on every sample,
the lowest being 4.44 at ss, -40 C. Every sample gives two output edges and
two BGOK edges (``function.hold_edges``, counted while VREG is above 1 V).
The samples are not the parts of earlier runs: every device added to the
netlist moves the order of the mismatch draws.

Mismatch sample 22 was a named case: with the first detector (a 7.4 Mohm
res_xhigh_po load against a fixed trip level) it held OUT low to VBAT =
4.16 V at tt and at ss_cold, -40 C and then toggled it every 2 us. Since the
two-cell devices joined the divider, the number 22 draws another part. In the
runs above it reads margins of 8.33 (tt, -40 C, copy 158.4 nA against
19.0 nA) and 7.71 (ss_cold, -40 C, 140.7 nA against 18.2 nA), with two edges
of OUT and of BGOK.

Supply check. VREG is good once it passes the two gate voltages of a PMOS and
an NMOS diode in series plus some overdrive: copies of that stack's current
pull SX down against a chain of PMOS in series with their gates on VSS, which
need one gate voltage only. In the landed detector the stack is long (the
PMOS diode two W=0.42 L=16 units, the NMOS diode W=0.42 L=8, five mirror
units), the chain has 58 devices of W=0.42 L=4 and two more for the
hysteresis, and a MOS capacitor from VREG to SA lets SA follow VREG's slope;
the circuit file gives the reason for each. The rest of this paragraph and
the table after it describe the full-current detector's check, with four
mirror copies and 24 chain devices. Below the stack's two gate voltages the chain wins,
so SX starts high (supply low) from 0 V. The devices on SA are short
(W=0.42 L=3) so that SA follows VREG in well under a microsecond. Scratch
transient runs of the block alone (VREG from 0 to 2.2 V in 1 ms, a 1 us fall
to 1.0 V held for 5 us, then from 2.2 V to 0 in 1 ms, PBIAS on VREG so that
only the supply check decides) gave these VREG levels where SUPPLYLOW lets go
on the rise and comes back on the fall, and the time from the start of the
1 us dip until SUPPLYLOW is high:

========= ====== ============= ============= =============
Corner    Temp   Release       Hold          Dip caught
========= ====== ============= ============= =============
tt         -40 C 1.952 V       1.944 V       1.55 us
tt          27 C 1.645 V       1.632 V       1.53 us
tt          85 C 1.334 V       1.312 V       1.50 us
ss         -40 C 2.039 V       2.031 V       1.54 us
ss          27 C 1.734 V       1.720 V       1.63 us
ss          85 C 1.430 V       1.408 V       1.54 us
ff         -40 C 1.866 V       1.858 V       1.63 us
ff          27 C 1.558 V       1.544 V       1.57 us
ff          85 C 1.232 V       1.207 V       1.53 us
sf         -40 C 1.914 V       1.905 V       1.50 us
sf          27 C 1.589 V       1.572 V       1.51 us
sf          85 C 1.193 V       1.147 V       1.53 us
fs         -40 C 1.987 V       1.980 V       1.57 us
fs          27 C 1.693 V       1.681 V       1.59 us
fs          85 C 1.411 V       1.394 V       1.54 us
========= ====== ============= ============= =============

The level falls about 5 mV/K, because it is made of two gate voltages. Every
level attempted with this topology (longer and shorter stacks, other sink
ratios, an NMOS chain with a PMOS mirror) drifted by 4 to 5 mV/K, and a level
moved down to help the cold end fell under 1 V at ff, 85 C, where the dip to
1 V must still be caught. So the level sits at 2.04 V at ss, -40 C, and the
detector there releases at VBAT = 2.050 V, 50 mV above the 2.0 V that the plan
gives. The lowest threshold it must let through at that corner is the falling
threshold of code 0, about 2.27 V (rising 2.555 V less 0.28 V of hysteresis),
so the trim range is still measured as a crossing.

The check had about 8 mV of hysteresis of its own, and that was too little
once a part released in dropout (Failures and fixes, BGOK chattered on a new
mismatch draw). Three more PMOS now sit at the top of the chain, bypassed by
a PMOS whose gate is SUPPLYOK. While the supply is low the bypass is on and
the release level is that of the 24 devices above. Once SUPPLYOK is high the
bypass opens, the chain has 27 devices, and VREG must fall further before SX
rises again. The devices load SX and not SA, so SA still follows a dip. The
table above is from the block before this change and was not run again.

The ``release`` bench ramps VBAT from 0 to 2.4 V in 1 ms and back and reads
where BGOK passes VREG/2. With the quarter-current detector, on the six
extracted leaves (``signoff sim signoff/ascul.toml release --corner
tt,ss_cold,ff_hot,sf,fs``, 2026-12-25), it releases and holds at
1.674 / 1.600 V at tt, 2.027 / 1.974 V at ss_cold, 1.425 / 1.194 V at
ff_hot, 1.642 / 1.537 V at sf and 1.714 / 1.651 V at fs, and the output
stays under 5 mV up to 2.4 V. With the brown-out reset in the trip stage
(the same command, 2026-12-26) it releases and holds at the same levels
within 1 mV (1.426 V at ff_hot, 1.643 V at sf), and the output stays under
7 mV. The figures that follow are the full-current
detector's (``signoff sim signoff/ascul.toml release --corner
CORNER`` on the schematic, 2026-12-25, with the hysteresis): release at
1.656 V and hold at 1.620 V at tt, 2.050 / 2.024 V at ss_cold, 1.246 /
1.177 V at ff_hot, 1.600 / 1.558 V at sf and 1.704 / 1.671 V at fs, 27 to
68 mV of hysteresis in VBAT. The output stays under 1 mV up to 2.4 V at every
corner. On 30 mismatch samples (a scratch configuration with rows on
release_v at ss_cold, -40 C and hold_v at ff_hot, 85 C, ``--samples 30``) the
release lies at 2.014 to 2.123 V at ss_cold, -40 C, 145 mV under that falling
threshold at its worst, and the hold at 1.102 to 1.292 V (sigma 50 mV) at
ff_hot, 85 C, 102 mV or 2.0 sigma above the dip. That margin was 152 mV
before the hysteresis. ``gating`` on 30 samples at ff_hot, the
gating_fast_edge_mismatch row, keeps the output under 0.85 mV through the dip
to 1 V.

Brown-out reset
---------------

The detector and the VBAT-side hold both need the core: the detector needs
VREG near a gate voltage, and the hold's pull-up needs BGOK low with VBAT a
gate voltage above it. When VBAT falls below about 1 V within a microsecond
or two, the core loses its supply before the decision has moved. VREG keeps
about 0.6 V on its capacitor, BGOK about 1 V and NBIAS 0.8 V, and the output
latch keeps LA high a junction above VBAT. On the way back nothing drives
them until the start-up fires again, which the charge left on VREG and NBIAS
delays to about 2.3 V at ss, -40 C, and OUT followed VBAT up to there.

The brown-out reset in ascul_trip works from charge stored before the fall.
PEAK is an n-well with a p+ diffusion on VBAT in it (XM35), a diode that
keeps PEAK a few hundred mV under the highest recent VBAT on about 100 fF of
PMOS capacitor. XM36, a PMOS from PEAK with its gate on VBAT, conducts once
VBAT is more than a gate voltage below PEAK and lifts RESET, and five
minimum NMOS on RESET clear LA, OUT, BGOK, X2 and HYST. With BGOK at VSS the
VBAT-side hold pulls HOLD up as soon as VBAT passes a gate voltage on the
return, and with LA at VSS the latch comes back as it does on a power-up
from rest. Clearing X2 keeps XM10 off, so nothing pulls LB down on a fast
return, and HYST is cleared with it because X2's fall would otherwise kick
it below VSS through the wiring between them. Two NMOS in series, gated by
VBAT and VREG, pull RESET down. They hold it near VSS
whenever the core runs, lose to XM36 with VBAT at 1.0 V at ss, -40 C, and
let it go once the pre-regulator has started again. At rest PEAK sits under
VBAT, so XM36 is off and nothing draws current.

XM36 conducts into the release stack whenever VBAT falls more than a gate
voltage below PEAK, so on a slow fall PEAK follows VBAT down a gate voltage
above it while the stack holds RESET near VSS. A fast fall fires the reset
only where the stack is nearly off, with VBAT near an NMOS gate voltage.

The ``brownout`` and ``brownout_2cell`` benches of signoff/ascul_top.toml run
on the flat tops. Each trims the part at 27 C, settles it at 3.2 V (6.4 V on
the pack) with OUT high, lets VBAT fall in 1 us to 0 or 0.4 V, holds it 50 us
and brings it back to 3.6 V at 36 mV/us or in 1 us. The rows brownout_return
and brownout_return_2cell hold OUT's highest value while VBAT (the tap)
climbs from 1.2 to 2.80 V to the ramp row's 0.3 V; the bench also prints
OUT at the end of the bottom. The false-solution check remembers VBAT for
150 us there, because the core's nodes keep their charge a junction above
VBAT through the bottom and the slow return.

In ``signoff run signoff/ascul_top.toml`` of 2026-12-26 both rows read 0.24
to 0.96 mV at the five corners, highest at ss_cold, and OUT stands under
1 uV at the end of every bottom; the landed circuit read 1.42 to 2.78 V on
the same benches. ``make mismatch-brownout`` (2026-12-26, 30 samples at tt,
ss_cold and ff_hot, each at -40 and 85 C, on the flat one-cell top) gave
0.17 to 1.93 mV on all 180 runs. The two-cell top shares the trip stage and
its reset, which run there from the tap; it ran on the nominal part only.
With the reset in place, ``make mismatch-crossing`` (2026-12-26, 37 min on 8
cores) gave two edges on the load-step and the ripple crossings on all 180
runs again.

Scratch runs of the core on the five other extracted leaves and the trip
stage's schematic as it stands, under signoff's start-up file, at the
production codes of the five corners (2026-12-26):

- 320 runs: dips to 0, 0.2, 0.4, 0.6, 0.8, 0.9, 1.0 and 1.1 V, bottoms of 2
  and 50 us, both returns, from 3.6 V settled at 3.2 V and from a peak of
  3.05 V settled at 2.75 V, just above the falling threshold, where PEAK is
  lowest. OUT stayed under 1 mV while VBAT climbed from 1.2 to 2.80 V and at
  the end of every bottom. Runs of the landed circuit at ss, -40 C from
  3.6 V gave up to 2.77 V for every dip to 0.8 V or lower, and its last
  clean dips there were 0.9 V for 50 us and 1.1 V for 2 us.
- 1 ms bottoms at 0, 0.4 and 0.8 V at tt, ff_hot and fs: OUT under 1 mV.
- Falls in 1 us from 4.5 to 2.75 and 2.8 V, and from 3.6 to 2.85 V, all
  above the falling threshold: RESET stayed at 21 mV or less at every corner
  and OUT high.
- The two-cell top at code 14, the pack falling to 0 or 0.8 V, both
  returns: OUT under 1 mV at the five corners.

Measuring a threshold
---------------------

A threshold read on a fast ramp carries the trip stage's lag: at 10 mV/us
the rising threshold read about 25 mV high and the falling one about 13 mV
low, which widened the hysteresis by the same amount. Every threshold row,
the trim and the record benches now read quasi-static thresholds from
``benches/uvlo.py``. VBAT powers up to 2.0 V in 20 us and holds there for
40 us while the bias starts, ramps at 10 mV/us to 150 mV below the expected
crossing, and then at 0.5 mV/us to 100 mV beyond it, with a maximum time
step of 0.25 mV of VBAT on the slow segment. A falling window mirrors this
from above.

A reading proves its own window. OUT must be low and HYST high (for a
falling reading the other way round) at the start of the slow segment, no
output edge may fall in the fast segment, and the crossing must lie at least
50 mV into the slow segment. Otherwise the run fails and its row prints a
failing stand-in. ``tests/test_window.py`` plants an edge in the fast segment,
which must fail, and a known crossing inside the window, which must read
within 0.5 mV. An untrimmed reading has no prior, so it first takes a coarse
threshold on a 10 mV/us ramp to 4.5 V and places its slow window 40 mV below
that reading. The production trim (``model/trim.py``) takes the quasi-static
mid-code reading with its window's start and refuses a reading within 50 mV
of that start or outside 2.57 to 3.45 V.

The ``lag`` bench reads both thresholds at the mid code at 1, 0.5 and
0.25 mV/us. Halving the rate from 0.5 to 0.25 mV/us moved the rising
threshold by 1.78 mV and the falling one by -0.85 mV at tt, and by
1.73 mV and -1.03 mV at ss_cold (``signoff sim signoff/ascul.toml lag
--corner tt`` and ``--corner ss_cold``, on the schematic with the settings of
the section below and the first bias-good detector). The same bench on the present
circuit, with the bias, pre-regulator and divider extracted, gives 1.79 mV and
-0.95 mV at tt (``signoff sim signoff/ascul.toml lag --corner tt``,
2026-12-25).

Simulator settings and false solutions
--------------------------------------

res_xhigh_po's voltage coefficient makes its body resistance negative a few
hundred volts from its operating range, and Newton can land there. Every run
sets ``reltol=1e-4 method=gear trtol=1``, and every transient bench passes its saved
waveforms through ``benches/measure.py`` (``check_solution``). A node outside -0.3 V to
the trailing maximum of VBAT + 0.3 V, or more than 1 mA drawn from VBAT after
the first 20 us, fails the run with a message naming a false solution, and
the run gives no figure. ``tests/test_window.py`` runs the check on two
recorded waveforms, ``tests/cases/solution_clean.txt``, which must pass, and
``tests/cases/solution_supply_draw.txt``, which must fail. Both are written by
``scripts/record_solution_cases.py``, which reruns the deck of an ``iq`` run
at tt, as it is and with a 2 kohm load planted on VBAT.

Hysteresis
----------

Read quasi-statically, the hysteresis lost the 20 to 40 mV of lag that the
fast ramps had added, and the divider alone gives
H = 3.00 V x [1 - 32(c + 73 + h)/((32 + h)(c + 73))] after trim to 3.00 V at
code c, with h units in the hysteresis section. With h = 6 that is 0.266 V at
code 0, under the 0.27 V we wanted as a floor above the row's 0.25 V, so the
section grew by half a unit. The extra half is a pair of equal units in
parallel, in series with the six, so every unit in the array stays the same.
With h = 6.5 the divider gives 0.284 V at code 0, 0.324 V at code 16 and
0.351 V at code 31.

The ``hysteresis`` bench forces codes 0, 16 and 31 on the untrimmed part,
reads both quasi-static thresholds, and prints the hysteresis beside the
divider's figure at the measured rising threshold. Runs of ``signoff sim
signoff/ascul.toml hysteresis --corner CORNER --at temp=-40,27,85`` on the
schematic with the first bias-good detector, measured / divider in mV, with
the gap in brackets:

======== ====== ================== ================== ==================
Corner   Temp   Code 0             Code 16            Code 31
======== ====== ================== ================== ==================
tt        -40 C 232 / 235 (-3.2)   320 / 326 (-6.0)   403 / 412 (-8.4)
tt         27 C 226 / 234 (-7.9)   314 / 325 (-11.2)  396 / 410 (-14.3)
tt         85 C 218 / 234 (-16.5)  303 / 325 (-22.1)  383 / 410 (-27.3)
ss_cold   -40 C 236 / 239 (-2.4)   326 / 332 (-5.1)   411 / 418 (-7.3)
ss_cold    27 C 231 / 237 (-6.4)   320 / 329 (-9.5)   403 / 416 (-12.8)
ss_cold    85 C 223 / 236 (-13.1)  310 / 328 (-18.0)  392 / 414 (-22.1)
ff_hot    -40 C 228 / 233 (-4.5)   316 / 323 (-7.2)   397 / 408 (-10.1)
ff_hot     27 C 223 / 233 (-10.3)  310 / 324 (-14.2)  391 / 408 (-17.7)
ff_hot     85 C 212 / 234 (-22.2)  296 / 325 (-29.4)  375 / 410 (-35.9)
sf        -40 C 222 / 223 (-1.4)   304 / 310 (-6.0)   383 / 391 (-8.3)
sf         27 C 214 / 222 (-8.6)   295 / 309 (-13.4)  372 / 389 (-16.9)
sf         85 C 198 / 222 (-23.6)  277 / 308 (-31.6)  350 / 389 (-38.7)
fs        -40 C 243 / 247 (-3.7)   336 / 343 (-6.5)   423 / 432 (-9.0)
fs         27 C 238 / 246 (-7.5)   331 / 342 (-10.6)  418 / 431 (-13.4)
fs         85 C 232 / 246 (-13.7)  323 / 342 (-18.5)  409 / 431 (-22.7)
======== ====== ================== ================== ==================

The gap grows with temperature and with the hysteresis itself, to -39 mV at
sf, 85 C, code 31, about 10% of H. Its cause is the first inverter's finite
gain, about 80 near its switching point, read from the code 31 waveform of
that run. On the rising edge the loop through the hysteresis switch
regenerates once HYST has fallen to about 0.8 V, where the switch leaves
triode, at TRIP = 1.028 V. On the falling edge HYST creeps up from VSS as TRIP
comes down, and the loop regenerates only once the switch conducts, near
HYST = 0.4 V, at TRIP = 1.033 V. While HYST creeps up, the switch already
shunts part of the hysteresis section in weak inversion, so the off-state
tap ratio falls from 0.3485 to 0.3471 just before the edge. Both effects
raise the falling threshold, and both grow as the switch's threshold voltage
drops with temperature. The trimmed rows include the gap, and
hysteresis_trimmed is met at every corner and temperature (see the results in
the README). That was the trip stage before the hysteresis switch moved
behind the decision (Trip stage). With the switch on a rail-to-rail node,
hysteresis_trimmed reads 0.313 to 0.335 V over the five corners and the three
temperatures (``signoff run signoff/ascul.toml`` of 2026-12-25, start-up and
trip stage drawn), flat with temperature within 3.2 mV at each corner, and the
table above predates that change.

Threshold model
---------------

The model (``model/threshold.py``) predicts both quasi-static thresholds from
two block curves at the same corner and temperature. The first inverter gives
HYST as a function of TRIP, and the divider, whose hysteresis switch is
driven by HYST, gives TRIP = k(HYST) VBAT. The loop stands still at a HYST
level h when

    VBAT(h) = TRIP(h) / k(h)

where TRIP(h) is the trip stage's curve read backwards. As VBAT rises, the
state with HYST high exists only up to the highest VBAT(h) on that branch,
so that maximum is the rising threshold, and the minimum on the branch with
HYST low is the falling one. With a steep inverter and a switch that is
either on or off, this reduces to VTRIP times the divider's ratio with the
hysteresis section shorted or in. The curves carry what that simple form
leaves out: the inverter's finite gain, the switch's resistance while it
turns on, and VREG at each edge.

The ``model`` bench (``benches/agreement.py``) takes the curves from the
signed-off netlist, so the bias, pre-regulator and divider are the extracted
ones. The trip stage runs with the start-up, bias and pre-regulator at a
fixed VBAT, while a bench source drives TRIP from 0.85 to 1.35 V and back at
0.2 mV/us. The divider runs alone at code 16 while a source drives HYST from
0 to 2.6 V and back at 1 mV/us. Each curve is the mean of its up and down
sweeps, which cancels the first-order lag. Both runs start from uic and pass
the false-solution check. The curves are taken at VBAT = 3.00 and 2.70 V
first, and again at the thresholds that these give.

The transistor thresholds of the whole circuit come from two quasi-static
reads, at 0.5 and 0.25 mV/us, taken to zero rate with a lag that grows as
the square root of the rate (the ``lag`` runs above fit it: at tt, 1 to 0.5
mV/us moved the rising threshold by 2.60 mV and 0.5 to 0.25 mV/us by 1.79 mV,
a ratio of 0.69 against 0.71). The bench prints the larger of the two gaps
as ``model.error_mv``. From the model row of ``signoff run
signoff/ascul.toml`` of 2026-12-25, bias, pre-regulator and divider
extracted:

======== ============= ============= ============= ============= ========== ==========
Corner   Model rise    Part rise     Model fall    Part fall     Rise gap   Fall gap
======== ============= ============= ============= ============= ========== ==========
tt       3.00262 V     3.00014 V     2.69274 V     2.69537 V     +2.48 mV   -2.63 mV
ss_cold  3.06258 V     3.05973 V     2.74126 V     2.74290 V     +2.85 mV   -1.64 mV
ff_hot   3.00674 V     3.00268 V     2.71476 V     2.71533 V     +4.06 mV   -0.57 mV
sf       2.84967 V     2.84733 V     2.55810 V     2.56126 V     +2.34 mV   -3.16 mV
fs       3.15666 V     3.15351 V     2.82966 V     2.83126 V     +3.15 mV   -1.59 mV
======== ============= ============= ============= ============= ========== ==========

The loop turns on the rising edge with HYST at 0.92 to 1.22 V and TRIP at
1.0260 to 1.1374 V, and on the falling edge with HYST at 0.40 to 0.65 V and
TRIP 1.5 to 6.3 mV higher, where the switch already shunts part of the
hysteresis section (ratio 2.4812 at code 16 with HYST at VSS, 2.4842 at tt
where the loop turns). The model reads the hysteresis 3 to 6 mV wider than
the transistors at every corner. We have not traced that rest; it is a fifth
of the 20 mV that model_agreement allows.

The second planted circuit fault (``tests/faults/trip_nmos_short.patch``)
draws the trip NMOS at L=1.4 in place of L=14, a slip of one digit. The NMOS
then no longer copies the bias's diode unit, so the first inverter switches
far below NBIAS. In a scratch run of the patched copy the model's rising
threshold at fs fell from 3.157 to 2.572 V, and the transistor threshold at
sf fell to 2.121 V, outside rise_untrimmed, which is the row that catches
it. At sf the model bench itself stops on the patched copy, because VTRIP
then lies below the 0.85 V where its TRIP sweep starts.

Error budget
------------

The untrimmed rising threshold is VTRIP times the divider's ratio, so the
budget bench (``benches/budget.py``) moves one quantity at a time and runs
the trip chain and the divider alone, each from uic with the false-solution
check. VTRIP is read on a 0.2 mV/us ramp of TRIP and the ratio from the
settled divider at code 16. Each source moves by the widest value that the
kit's corner files give it. The corner files set ``sw_u0`` for mobility, but
the kit's MOS subcircuits have ``mulu0`` commented out, so no corner moves
mobility in ngspice. The bench alters ``mulu0`` on every instance instead.
Mismatch is 30 fixed-seed samples of both blocks, taken at 3 sigma.

``make budget`` on 2026-12-25 at tt, bias, pre-regulator and divider
extracted, before the two-cell devices joined the divider, gives VTRIP
1082.3 mV times 2.7806 = 3.0094 V and this table (mV at VBAT):

============== ======================== ============== ============== ======== ========
Source         Move                     ratio x dVTRIP VTRIP x dratio High     Low
============== ======================== ============== ============== ======== ========
NMOS Vt        +-45 mV                  155.09         0.13           +154.96  -154.72
PMOS Vt        +-80 mV                  0.78           0.12           +0.24    -0.66
NMOS mobility  +-5%                     40.15          0.06           +40.09   -36.02
PMOS mobility  +-10%                    0.04           0.21           +0.25    -0.22
res_xhigh_po   +-300 ohm/sq             0.00           0.15           +0.15    -0.11
poly heads     +-12.5%                  0.74           0.01           +0.74    -0.74
res_high_po    +45/-48 ohm/sq           131.85         0.00           +131.85  -90.79
mismatch       3 sigma, 30 seeds        203.12         11.86          +203.46  -203.46
============== ======================== ============== ============== ======== ========

The threshold is the NMOS's VGS at I_B, so its Vt, the bias resistor that
sets I_B and the mismatch of the trip NMOS against the bias unit make almost
all of it. The ratio moves by under 0.2 mV with any process parameter,
because every divider unit is the same res_xhigh_po. The worst-case sum is
+-532 mV (2.523 to 3.541 V) and the root-sum-square +-290 mV (2.719 to
3.300 V). Without mismatch the worst case is 2.726 to 3.338 V.

Against it, rise_untrimmed measured 2.853 V (sf) to 3.159 V (fs) on the five
corners and rise_untrimmed_mismatch 2.881 to 3.180 V on 30 samples at tt, in
the run named in the README (the budget itself is from the run named above,
before the two-cell devices joined the divider). The sf and fs corners differ from tt only in
the two Vt values, and the budget's Vt moves rebuild them as 2.854 and
3.165 V. The predicted mismatch sigma is 67.8 mV against 67.9 mV measured.
The corners land inside the budget because no kit corner moves the bias
resistor and the mobility with the NMOS Vt. The worst-case sum reaches past
the 2.57 to 3.45 V that the production trim accepts, so a part at that
extreme is rejected at trim rather than trimmed. The root-sum-square band
stays inside it.

The same bench at the other corners (``signoff sim
signoff/budget/ascul_budget.toml budget --corner ss_cold,ff_hot,sf,fs``,
2026-12-25) keeps the order of the sources. Each figure is the larger of the
two moves, in mV at VBAT:

======== ========= ======= ============= ======== =============== =========
Corner   Nominal   NMOS Vt Bias resistor NMOS mu  Mismatch sigma  RSS
======== ========= ======= ============= ======== =============== =========
tt       3.0094 V  155.0   131.9         40.1     67.8            290.5
ss_cold  3.0689 V  152.5   74.6          26.5     59.2            247.0
ff_hot   3.0126 V  158.4   226.1         56.4     75.9            362.2
sf       2.8540 V  154.8   131.3         39.9     67.1            288.7
fs       3.1639 V  154.2   132.4         40.2     68.6            292.1
======== ========= ======= ============= ======== =============== =========

The bias resistor weighs most at ff_hot, 226 mV against 132 mV at tt. The
larger kT/q at 85 C explains a factor of 1.19 of that, and we have not traced
the rest. The ratio's mismatch is 1314 ppm at every corner, since the seeds
are the same and the kit's resistor mismatch does not change with the corner.

Noise
-----

The noise bench (``benches/noise.py``) first drives a 1.41 um res_xhigh_po
unit and a res_high_po bias strip from a current source and compares the
.noise density at 1 kHz with 4kTR. On 2026-12-25 at tt the res_xhigh_po
body gave 0.5% of its 4kTR power (1.50 against 20.42 nV/rtHz), and the
res_high_po strip all of it. ngspice therefore drops the divider's thermal
noise, so we add it by hand: the divider enters the noise deck as its
Thevenin resistance (516 kohm) in a plain resistor, with the tap capacitor
copied beside it.

The trip chain then sits at its switching point, found by a DC sweep of
that source (1081.4 mV against 1082.3 mV on the slow transient). The output
noise at HYST is integrated from 1 Hz to 1 GHz and divided by the gain from
TRIP to HYST (203.5, 3 dB at 27.7 kHz). ``make budget`` on 2026-12-25 at tt,
before the two-cell devices joined the divider, gives 131.8 uV rms at TRIP from the trip chain and 20.1 uV rms from the
divider, together 133.3 uV rms, or 0.37 mV rms at VBAT. By block, the bias
gives 114 uV, the trip stage 49 uV and the resistors 49 uV. This is an
estimate from small-signal noise, not a measured jitter. Most of it is
flicker noise of the long devices, so it grows slowly as the lower limit of
the integral drops. ngspice gave the output NMOS, on with no drain current,
a negative thermal noise in its itemised list, while the totals stayed
positive.

At the temperature corners (``signoff sim signoff/budget/ascul_budget.toml
noise --corner ss_cold,ff_hot``, 2026-12-25, before the two-cell devices) the estimate is 98.3 uV rms at
TRIP and 0.27 mV rms at VBAT at ss_cold (gain 282, 3 dB at 20.6 kHz), and
192.3 uV rms and 0.53 mV rms at ff_hot (gain 141, 3 dB at 45.3 kHz). The
res_xhigh_po body again gave about 0.5% of its 4kTR at both.

Corner crossings
----------------

The five signed-off corners pair slow devices with cold and high resistors
and fast devices with hot and low resistors. ``make crossings`` runs trim,
trimrange, function, ramp and search, and the two-cell trim_2cell,
function_2cell, ramp_2cell and search_2cell, at the four combinations they
leave out, with the rows of signoff/ascul.toml, on the same netlist as the
signed-off run. The trim benches read their trimmed part at -40, 27 and 85 C
at each of them. In the run of 2026-12-25 (about 24 min beside other jobs,
results in build/crossings/summary.txt) every one-cell row was met and no run
was refused as a false solution:

============== ================= ================= ============== ======== ===============
Corner         Trimmed rise      Hysteresis        Range down/up  Margin   Ramp release
               (-40/27/85 C)     (-40/27/85 C)
============== ================= ================= ============== ======== ===============
ss_lowres_cold 2.946/2.999/3.058 0.294/0.294/0.288 17.86/16.70%   9.86     2.999 V
ff_highres_hot 3.070/3.009/2.961 0.341/0.329/0.312 17.87/16.70%   16.7     3.032 V
ss_hot         2.994/3.005/3.024 0.310/0.306/0.298 17.87/16.69%   23.3     3.085 V
ff_cold        3.035/3.002/2.981 0.330/0.321/0.306 17.87/16.71%   6.25     3.100 V
============== ================= ================= ============== ======== ===============

The function triangle gives 2 output edges and 2 BGOK edges at each, and the
trim steps lie at 1.09 to 1.20%. The trimmed threshold lands furthest from
3.00 V at the crossings, 3.070 V at ff with high resistors, -40 C, and 2.946 V
at ss with low resistors, -40 C, against 2.987 to 3.030 V at the five corners,
still 80 mV inside the row.
The hysteresis at ff with high resistors, -40 C reads 0.341 V, 9 mV under the
row's 0.35 V.
The search's own run at the crossings is in Trim search below.

The two-cell part gives two edges on all three triangles at every crossing.
At three of them it trims to 5.896 to 6.116 V (trim_2cell) and 5.926 to
6.147 V (search_2cell), with 0.567 to 0.625 V of hysteresis and the 100 us
ramp releasing at 6.120 V or more:

============== ================= ================= ============ ===============
Corner         Trimmed rise      Hysteresis        Search code  Ramp release
               (-40/27/85 C)     (-40/27/85 C)
============== ================= ================= ============ ===============
ss_lowres_cold out of reach       out of reach      fail         no code
ff_highres_hot 6.116/5.992/5.896 0.625/0.601/0.570 29           6.120 V
ss_hot         5.992/6.012/6.049 0.594/0.586/0.571 7            6.233 V
ff_cold        6.074/6.006/5.962 0.615/0.596/0.567 23           6.272 V
============== ================= ================= ============ ===============

At ss with low resistors, -40 C, the part reads 6.626 V at code 16, 9.8% above
the typical 6.03 V and beyond the two-cell reach of +9.2% (one-cell code 8
there). The production trim refuses the reading, the search ends in fail as
it must, and the trimmed rows print their failing stand-ins. This is the
reach that the two-cell range gives up to keep every device on 5 V (Two-cell
range below), a figure and not a fault.

``make crossings`` ran again on 2026-12-25 with all six leaves extracted,
the quarter-current detector and the decision that drives its hysteresis
switch, and with the slow-crossing benches added (results in
build/crossings/summary.txt, beside the margins and mismatch-crossing runs).
Every one-cell row was met at the four crossings: the trimmed rise at
2.936 to 3.064 V over the three temperatures, the hysteresis at 0.303 to
0.344 V (ff with high resistors, -40 C, 6 mV under the row's 0.35 V), the
ramp held low to 3.003 V or more, two output edges on the function triangle,
and two edges on load_step and crossing_ripple and on their two-cell rows at
every crossing. The two-cell trim rows at ss with low resistors, -40 C,
print their failing stand-ins as before, out of reach. Once the load-step run
took a 0.5 us step, the crossing and crossing_2cell benches ran again at the
four crossings (``signoff sim signoff/crossings/ascul_crossings.toml BENCH
--corner CORNER --samples 0``, 2026-12-25): load_step, crossing_ripple and
their two-cell rows gave two edges at every one.

With the brown-out reset in the trip stage, the same benches ran again at
the four crossings (``signoff sim signoff/crossings/ascul_crossings.toml``
with all eleven benches, ``-j 8``, 2026-12-26), and ``make crossings`` now
runs the tops' brownout benches there too
(signoff/crossings/ascul_top_crossings.toml). Every one-cell row was met:
the trimmed rise at 2.936 to 3.064 V, the hysteresis at 0.303 to 0.344 V,
the ramp held low to 3.005 V or more, two output and two BGOK edges on the
function triangle, and two edges on the slow crossings and their two-cell
rows. brownout_return read 0.19 to 0.95 mV, and brownout_return_2cell the
same at three crossings; at ss with low resistors, -40 C, the two-cell part
is out of reach as above, so its brown-out bench has no code and prints its
failing stand-in, like the two-cell trim rows there.

Drawn core
----------

All six leaves (the start-up, the bias, the pre-regulator, the divider, the
bias-good detector and the trip stage) are drawn with klayout.db by one short
file a cell in ``layout/``, on shared primitives (``layout/primitives.py``),
and ``layout/ascul_layout.py`` writes one GDS a cell under build/gds/
(``make layout``). Each cell ties its wells inside, taps the substrate from
VSS only and labels its ports on metal in its top cell. Every resistor in the
schematics carries the name that Magic extracts: res_xhigh_po_1p41 for the
divider and res_high_po_0p35 for the bias strips. Magic gives the drawn body
length as l, so the schematics size the units by body as well. One unit of
each was drawn and extracted before the arrays.

The divider is one array of equal units (1.41 um wide, 17 um of body, on
URPM), 45 columns by 5 live rows inside a ring of dummies. Rows 0, 2 and 4
hold the string's 112 live units and 23 filler dummies over the substrate.
Rows 1 and 3 hold the 90 units of R_PRE, each row over an n-well stripe on
TOP with its own tie, and their dummies have both ends on TOP, so that each
dummy is shorted on all three pins. Every other dummy has both ends on VSS.
The units of each section go in pairs that mirror each other through the
centre of the array, and the pairs of each section are spread evenly along
its rows, so the sections interdigitate and share a centroid.
``tests/test_layout.py`` checks that every section's centroid lies within
half a unit pitch of the array's, R_PRE and the head section included, and
that the well rows hold R_PRE only. First-metal tracks over the bodies are
numbered per row at a 0.7 um pitch. The half unit of the hysteresis section is
a pair of units in parallel. The trim switches sit in one well on TOP above
the array, and the hysteresis switch, the range switch and the tap capacitor
beside the array's trunks. Each of these three has an n+ implant of its own,
its diffusion grown by 0.125 um on every side (nsd.5a of the kit's rules).
The KLayout deck that the sign-off command runs does not check that
enclosure; a KLayout query of implant over diffusion and tap, run on all
eight GDS of ``make gds`` on 2026-12-27, found no edge of nsdm or psdm under
0.125 um from the diffusion or tap it covers.

The bias's 1:4 NMOS pair is drawn as dummy A A B A A dummy, with its sources
to one side and its drains to the other. The PMOS mirror is dummy XMP1 XMP2
dummy in one well on VREG. The resistor is five 0.35 um strips of 91 um in
series between two dummy strips, inside a VSS ring that takes the dummies at
both ends. The pre-regulator's sixteen pass units stand in two columns beside
the error-path PMOS in one well on VBAT. The upper diode has a well of its
own on VREG, and the 800 um2 output capacitor is two NMOS gates with a
substrate tap on each side.

The start-up is its ten-device pull-up chain in one well on VBAT beside its
three NMOS. In the trip stage the trip NMOS XM2 and the mirror copy XM1 lie
as the bias's diode units and PMOS mirror do (channel along x, source on the
left, gate contact above), so the cell goes beside ascul_bias unrotated and
unmirrored. TRIP and HYST leave on the left edge, the divider's side, and
LA, LB, DRV and OUT stay in the right half, so no wire that swings to VBAT
crosses them. X1 runs beside neither X2 nor HYST (Failures and fixes, False
solution once the trip stage was drawn). The drawn small nodes come to
X1 10.1 fF, X2 13.9 fF, HYST 11.9 fF and TRIP 5.2 fF inside the cell, which
replace the schematic's wire loads of 5, 3 and 3 fF.

The brown-out reset extends the trip stage to the right. Its clears of LA,
OUT and BGOK and the release stack stand in an NMOS column beyond the
latch's well, and PEAK's capacitor, diode and detector in a well of their
own on PEAK beyond that. The clears of X2 and HYST sit at the foot of the
trip NMOS's column, beside those nodes' buses, so that HYST meets no wire of
the VBAT domain; RESET reaches them along the channel at NBIAS's height,
which NBIAS uses only at its trunk.

The detector stands in columns of equal units: the copy, the reference's
twelve PMOS and its four diodes, the sinks and the pull-up as chains of
W=2 L=16 units, the supply check's stack and mirror, and its 60 chain
devices in four columns of 15 in one well on VREG. Its ports leave on a
third-metal bus along the top edge. The MOS capacitor on BGOK sits beside
the pull-downs of the joined hold.

Two block rows of our own hold the new cells alone. ``startup_bias`` is I_B
that the start-up brings a drawn bias core to on a 0 to 3.6 V supply ramp of
100 us, with no kick of the bench's own. ``trip_switching_point`` is TRIP
less NBIAS where HYST passes VREG/2 on a 0.5 mV/us TRIP ramp, with the trip
stage beside a drawn bias core: +1.5 to +2.6 mV extracted, most of it the
ramp's lag, against a band of -8 to +13 mV that the trip NMOS drawn ten times
too short leaves by 157 mV or more (before X1 moved away from HYST; +2.4 to
+3.7 mV in the run below).

From ``signoff run signoff/ascul_core.toml`` of 2026-12-26, where drc and lvs
are clean for all six cells:

============= ============ ============== ==========================
Cell          Area         Wiring         Block row
============= ============ ============== ==========================
ascul_bias    2766 um2     42.7 fF        I_B 0.161 to 0.363 uA
ascul_prereg  4048 um2     230.8 fF       VREG 2.013 to 2.415 V
ascul_divider 24674 um2    1515.8 fF      ratio 2.7801 to 2.7805
ascul_startup 1355 um2     145.4 fF       I_B 0.161 to 0.363 uA
ascul_trip    3788 um2     283.7 fF       offset +2.4 to +3.7 mV
ascul_bgood   8194 um2     844.8 fF       release 1.395 to 2.018 V
============= ============ ============== ==========================

The tap ratio at code 16 is 89/32 = 2.78125 by design, and extraction keeps
the ratio of equal units. With TOP inside and RANGE on VBAT the same row
reads SENSE / TRIP at 5.5884 to 5.5894 (divider_ratio_2cell, 179/32 =
5.5938). The divider grew from 17935 um2 to 24674 um2 with R_PRE, and its
wiring capacitance from 599.8 fF to 1515.8 fF. The planted layout fault
(``tests/faults/divider_unit_off.patch``) moves one divider unit's wiring by
one place in the drawing script, and lvs reports the unmatched nets.

Magic's divider has 329 res_xhigh_po devices, each a slow nonlinear body in
ngspice. ``scripts/reduce_divider.py`` leaves out the 127 dummies, which are
shorted on all three pins, and merges each chain of units in series with the
same body into one device.
The merged body is the sum of the units' bodies plus, for each joint, the body
that matches the pair of heads the merge removes (0.033 um at 1.41 um). The
capacitance of a chain's inner node is shared between the chain's two ends by
its position along the chain. 199 of the 202 live units merge into 10
devices, 13 are left, and the wiring capacitance goes from 1516 fF to
1428 fF, because what lay between two nodes of one chain ends up on a single
node (``make layout``, 2026-12-25). The signed-off benches take the reduced
netlist (the divider's ``extracted`` key in signoff/ascul.toml).

Magic's whole netlist is about eight times slower. In ``make compare-reduced``
of 2026-12-25 (three runs at a time on 8 cores, beside other jobs), the
quasi-static threshold, the hysteresis bench (codes 0, 16 and 31) and the
100 us ramp with its trim search took about 5 min at tt and ss_cold on the
whole netlist against 38 s reduced. The same run compares the two netlists.
Every threshold agrees within 0.3 mV, the trim code found on the ramp is the
same (16 at tt, 15 at ss_cold), and the ramp's release moves by -0.008 us at
tt and -0.013 us at ss_cold, inside the 1 mV and 0.1 us that we hold the
reduction to:

============================ ============= =============
Reading                      tt            ss_cold
============================ ============= =============
rise, code 0                 -0.10 mV      -0.10 mV
fall, code 0                 +0.00 mV      +0.10 mV
rise, code 16                -0.20 mV      -0.10 mV
fall, code 16                +0.00 mV      +0.00 mV
rise, code 31                -0.30 mV      -0.30 mV
fall, code 31                +0.00 mV      -0.10 mV
ramp release                 -0.0081 us    -0.0128 us
============================ ============= =============

The tops as macros
------------------

``layout/ascul_assembly.py`` places the six drawn leaves and draws every
wire between them into ascul_core, and ``layout/ascul_uvlo.py`` and
``layout/ascul_uvlo2.py`` each put that core in a top with its straps, its
supply straps and its pins (``make layout``). Nothing routes: every wire's
path is written out in the assembly. The leaves use no metal above the
third, so the assembly runs third metal along two channels that hold no
cell and fourth metal from each port to its channel over the cells, and the
two meet only through a via: channel A, between the bottom row and the cells
above it (y = 40.3 to 56 um), holds one horizontal track a net at a 1 um
pitch, and channel V, 10.8 um wide between ascul_startup and the divider,
one vertical trunk a net.

Floorplan, 226 x 268 um (60568 um2, of which the leaves fill 44040 um2):
the bias core and the trip stage share the bottom row, both unrotated; the
divider stands over the trip stage with its TRIP, RANGE and HYST ports at
its foot; the pre-regulator, the detector and the start-up fill the left
column, the last two turned by 270 degrees so that their ports face channel
V. The trip NMOS XM2 lies 108.1 um to the right of the bias's diode unit XMB
and 10.5 um lower, and the trip stage's mirror copy XM1 113.1 um to the
right of the bias's PMOS mirror and 11 um lower, each in its partner's
orientation. The kit models no gradient, so this distance moves no simulated
figure; it is what a process gradient would act on.

TRIP runs as one fourth-metal wire of 55 um, straight down from the
divider's tap to a via stack in the 10 um gap beside the trip stage, where
the trip stage's first-metal port runs out to meet it. HYST leaves the trip
stage's left edge in the same gap, takes channel A's lowest track, under
every other track, and rises to the divider's switch gate at its foot. No
wire that swings to VBAT crosses either: OUT leaves the trip stage straight
down to the macro's bottom edge, and the trip stage's VBAT leaves to the
right under channel A and rises along the macro's right edge. The wires that
cross TRIP are the tracks of VREG, NBIAS, PBIAS, BGOK and BGB, and in
ascul_uvlo RANGE's, which stand still once the part is up.

Supplies: VSS and VBAT are fifth-metal straps 3 um wide along the bottom and
the top edge. VSS reaches the left column and the bias core through a
0.6 um fourth-metal wire down the left edge, the divider through one in the
gap and the trip stage straight down. The trip stage's VBAT, which carries
the buffer's edge into the 2 pF load, runs 62 um of 0.3 um fourth metal and
226 um of 0.6 um, about 27 ohm at 0.047 ohm a square (a hand count, not
extracted: parasitics are capacitance only). Were the 2 pF charged by 3.6 V
in 50 ns, its 0.14 mA would drop about 4 mV across it.

Straps: ascul_uvlo joins SENSE and TOP with a via where the divider's SENSE
line crosses its TOP line, and takes both to the VBAT strap; RANGE goes to
the VSS wire in the gap, and EA to PG by a fourth-metal leg over the
pre-regulator. ascul_uvlo2 brings SENSE out to a pin on the top edge, takes
RANGE onto the trip stage's VBAT wire and has the same EA to PG leg. Pins
are fourth metal, 0.6 um wide and 1 um deep at the edge: OUT at the bottom,
TRIM0 to TRIM4 at a 3 um pitch and SENSE at the top; VBAT and VSS are the
straps. ``scripts/write_lef.py`` writes each top's LEF abstract to build/lef
from the drawing: the pins, and local interconnect and first to fourth metal
as obstructions over the whole macro, with a window 0.3 um either side of
each fourth-metal pin, and fifth metal as one over the divider and the trip
stage, which takes in TRIP.

signoff/ascul_top.toml judges the tops: drc, lvs and the LEF on each flat
top, and one row on each, the untrimmed rising threshold at code 16 on its
flat extraction (divider reduced as for the leaf), beside the same reading on
the core built from the six extracted leaves. From ``signoff run
signoff/ascul_top.toml`` of 2026-12-26:

========= ============= ============= ======= ================ ================ =======
Corner    ascul_uvlo    leaves        Gap     ascul_uvlo2      leaves           Gap
========= ============= ============= ======= ================ ================ =======
tt        3.0106 V      3.0110 V      0.37 mV 6.0587 V         6.0594 V         0.73 mV
ss_cold   3.0699 V      3.0702 V      0.30 mV 6.1794 V         6.1799 V         0.58 mV
ff_hot    3.0141 V      3.0145 V      0.40 mV 6.0645 V         6.0653 V         0.79 mV
sf        2.8583 V      2.8587 V      0.37 mV 5.7513 V         5.7521 V         0.73 mV
fs        3.1630 V      3.1634 V      0.36 mV 6.3663 V         6.3670 V         0.73 mV
========= ============= ============= ======= ================ ================ =======

The flat tops read lower than the leaves by 0.3 to 0.8 mV, against the 5 mV
held as a row: the wiring between the leaves adds 230 fF to the 3063 fF
inside them (3293 fF flat, before the reduction). The planted fault ``tests/faults/top_strap_open.patch`` leaves
the EA to PG leg 1 um short of EA, and lvs fails on both tops.

Trim search
-----------

ascul_trim_search finds the code on the part itself, so we verify it twice:
in Icarus around a behavioural UVLO, and co-simulated with the transistors.

The ``logic`` bench wraps the RTL around a hysteretic comparator whose
thresholds at each code are the divider equation's, scaled from the part's
untrimmed threshold V16. model/search.py writes the per-code ratios, the
tester's levels and the expected outcome of every case into the run folder,
and the testbench reads them, so both sides compare the same doubles and a
tie is decided alike. The 1812 one-cell cases are the sweep of V16 over 2.55 to 3.45 V
in 1 mV steps, up and then down without a reset between searches, and ten
special cases:

============================== ===================================================
Case                           What must happen
============================== ===================================================
V16 = 2.553 V                  code 31, done (its code-31 threshold is 2.9832 V)
V16 = 2.552 V                  fail, the part lies below the reach
V16 = 3.678 V                  code 0, done (its code-0 threshold is 3.0169 V)
V16 = 3.679 V                  fail, the part lies above the reach
start every 7th cycle while    start ignored, same code and length
busy (2.90 and 3.65 V)
rst_n low at cycle 150         reset values at once, then a correct search
(3.10 V)
OUT rising 30 us late          correct code, since the settling count is 40 us
(2.57 and 2.75 V)
0.01 V/us tester slew          fail at the second reset, which leaves OUT high
(2.70 V)
============================== ===================================================

Every search must also take exactly 300 or 360 busy cycles. The reset test
counts every output bit that is X or Z on every rising clock edge from the
first assertion of rst_n. The bench then runs the two-cell plan as a second
table (Two-cell range below), and its figures count both. The logic_bench row
of ``signoff run signoff/ascul.toml`` of 2026-12-25 gives 0 failures and 0
unknown bits in 1812 one-cell and 2153 two-cell cases, in about 50 s. With the
planted fault (no reset before a comparison) it gives 7289 failures, 3400 of
them in the one-cell plan. In the one-cell plan alone, before the two-cell
table, 1589 of those were wrong codes, such as code 31
in place of 30 for V16 = 2.582 V. Scratch copies of the RTL that accepted
start while busy, reset synchronously, never ended the end check, or left out
the code-31 check each failed the bench too, and so did an OUT 36 us late.
These copies were not kept.

The ``search`` bench runs the same RTL through d_cosim against the whole
circuit at 27 C. The tester's VBAT follows vbat_level at 0.1 V/us through
10 ohm, the TRIM pins are driven at VBAT level through 10 kohm, OUT is read
against a 5 Mohm divider at half of VBAT, and the clock has 10 ns edges. The
search reaches done 300.5 us after start at every corner. The code it finds
equals the production trim function's code at all five corners, from the
trim bench at 27 C (``signoff sim signoff/ascul.toml trim --at temp=27``,
2026-12-25):

======== ============= ============== ====================================
Corner   Search code   Trim function  search.rise_v at -40, 27, 85 C
======== ============= ============== ====================================
tt       16            16             3.017, 3.006, 3.005 V
ss_cold  15            15             3.030, 3.010, 3.000 V
ff_hot   16            16             2.987, 2.993, 3.009 V
sf       21            21             3.026, 3.012, 3.007 V
fs       12            12             3.025, 3.017, 3.018 V
======== ============= ============== ====================================

The thresholds are those of ``signoff sim signoff/ascul.toml search`` at the
five corners (2026-12-25), the same as rise_trimmed's because the code is the
same. At the four corner crossings (``signoff sim`` of
signoff/crossings/ascul_crossings.toml, 2026-12-25) the search finds codes 8,
23, 12 and 20 and the thresholds of the crossing table above, 2.946 to
3.070 V. On 30 mismatch samples at tt the codes spread from 11 to 20 and the
trimmed threshold lies at 2.978 to 3.038 V at -40 and 85 C (own row
search_rise_trimmed_mismatch). The production trim function was not run on
those samples.

The flow takes the RTL through the stock OpenROAD flow for sky130hd with
CORNERS = slow fast, the slow corner at ss, 100 C, 1.60 V and the fast one at
ff, -40 C, 1.95 V, and then times the final database in one OpenSTA run
for each corner with RC from the kit's max and min rules and a 5% derate.
The worst setup path at both corners is the 10 ns bound on uvlo_out into the
first synchroniser flop. Hold at the fast corner has 0.20 ns, after a hold
margin of 0.1 ns in the flow's repair, which runs without the derate.

Two-cell range
--------------

ascul_uvlo2 serves a pack of two cells in series with the same core. Every
device still runs from VBAT, which is now the tap between the cells, and the
pack top enters on SENSE into the divider only. The divider gained three
things for it, and the one-cell top straps each of them away:

- R_PRE, 90 units from SENSE to the string's top node TOP, over n-well
  stripes on TOP. ascul_uvlo joins SENSE and TOP to VBAT, so R_PRE is shorted.
- A range section of two units at the bottom of the hysteresis section, with
  an NMOS (W=10 L=0.5) that RANGE turns on. ascul_uvlo ties RANGE to VSS and
  ascul_uvlo2 to VBAT. Without it the two-cell hysteresis would be about
  13% of the threshold, 0.8 V.
- A head section of 8 of the 41 units above TRIP, between TOP and the trim
  sections. The trim PMOS keep their n-well on TOP.

The rising threshold at code c is VTRIP (90 + 73 + c) / 32 and the falling one
VTRIP (90 + 73 + c + 4.5) / 36.5. One code is one unit, 33.7 mV at 6.0 V
(0.56%), half the one-cell step, and the reach is half as wide. A part whose
code-16 reading lies between 5.536 and 6.589 V can be trimmed to 6.00 V
(``model.trim.reading_band(2)``), which is -8.2% to +9.2% of the 6.03 V that a
typical part reads at code 16.

We chose 90 units because the reach must sit on the untrimmed spread, which is
the one-cell spread. The two-cell readings at code 16 lie 5.1% below and above
tt at sf and fs (5.740 and 6.356 V against 6.048 V, trim_2cell at 27 C), and
the mismatch sigma at tt is 2.25%. 89 units would give -7.8% to +9.9%, and 91 units would put
SENSE - TOP over 5 V at 9 V.

Head section
  Without it the trim switches' sources sit on TOP. At code 31 TOP is
  0.536 of SENSE, above half of it, so a TRIM pin held at the tap leaves an
  off switch some VSG. With the cells 0.4 V apart (SENSE 8.4 V, tap 4.0 V)
  XMT0 saw 0.59 V and leaked 55 nA at ff, 85 C, against a limit of 1 nA.
  Eight units between TOP and the switches take 0.35 V of that at 8.4 V, and
  the well on TOP adds body effect, so the largest off-switch current is now
  12 pA. The threshold equation does not change, because the head's units
  are still above TRIP. In the one-cell part the switches' sources sit 8
  units below VBAT, which costs some gate drive. trim_range_down,
  trim_range_up and both step rows stay met (README, Results).

Benches
  The two-cell benches are the one-cell ones with ``--cells 2``. They sweep
  the pack on SENSE through 10 ohm, with the tap at half of SENSE (plus an
  offset where the cells are unequal) driven through 10 ohm from a
  B-source. Levels, ramp rates, windows and time steps are the one-cell ones
  times two, so the trip node sees the same ramps and lags. The window proof
  stays 50 mV of SENSE. OUT swings to the tap, so an edge is where OUT passes
  half of VBAT, not half of SENSE. The function triangle runs from 0 to
  8.4 V in 500 us and back, once with the cells equal and once with each cell
  0.4 V above the other.

False solutions
  The check of every saved node uses the higher of VBAT and SENSE as its
  ceiling, and counts the current of both sources in its 1 mA bound. With the
  tap alone as the ceiling the unbalanced triangle at code 31 is refused, as
  TOP reaches 4.56 V with the tap at 3.97 V. The benches
  save SENSE and TOP. ``tests/test_window.py`` checks a recorded two-cell run
  that must pass, the same run judged against the tap alone, which must fail,
  and the run with OUT planted 0.5 V above SENSE, which must fail
  (``scripts/record_solution_cases.py --two-cell`` records both from a
  function_2cell run folder).

Device voltages
  ``make stress`` runs ``benches/stress.py`` at ff_hot and ss_cold. It takes
  every MOSFET and resistor from the netlist it simulates and checks every
  terminal pair over the settled part of each hold, with SENSE at 9 V and the
  tap stepped from 4.5 V to 0 V and back, at codes 0 and 31. It also sweeps
  SENSE from 0 to 8.4 V and back with the tap 0.2 V above and below half of SENSE, checking every junction,
  and holds SENSE at 8.4 V and 9 V at code 31 to read every off trim switch.
  From ``make stress`` of 2026-12-25 on the extracted divider:

  ================================== ================== ==================
  Figure                             ff_hot             ss_cold
  ================================== ================== ==================
  highest terminal pair, at most 5 V 4.917 V            4.952 V
  most forward divider junction      0.016 V            0.010 V
  TOP well to the substrate          never forward      never forward
  largest off-switch current         12 pA              under 1 fA
  SENSE and tap current, 8.4 V       2.14 and 2.88 uA   1.58 and 1.38 uA
  ================================== ================== ==================

  The highest pair at ff_hot is TOP to the substrate under the head section
  at 9 V and code 31, and at ss_cold it is SENSE to TOP across R_PRE at code 0
  with OUT low. The divider's junctions are forward-biased by 16 mV at most,
  and only at the start of the sweep, where the tap is clamped at 0.2 V with SENSE at
  0 V. The n-well on TOP never forward-biases to the substrate.

  The start-up and the trip stage run from VBAT and VREG as in the one-cell
  part, and a few inner nodes of their off PMOS stacks are lifted above their
  VBAT well by gate coupling while the part powers up: 0.52 V at ff_hot for
  34 us (the start-up's pull-up chain, 0.9 nA at most) and 0.70 V at ss_cold
  for 320 us (the trip stage's hold, 11 pA at most). The bench reports them
  apart as core_forward_max_v. These are edges of the power-up and not of the
  two-cell connection. We did not run the same check on the one-cell top.

  A hand run at ss_cold on the schematic (not kept) held SENSE at 9 V and the
  tap at 3.0 V, an upper cell of 6 V that a Li-ion pack cannot have. TRIP then
  sits at 1.6 V before the bias has started, and the part did not release in
  3 ms. With the upper cell at 4.2 V and the tap rising from 0 to 3 V in 1 ms
  it released as usual, and the triangles with the cells 0.4 V apart release
  on every corner and mismatch sample (below).

Share of parts in reach
  rise_untrimmed_2cell_mismatch holds all 30 samples at tt inside the reach.
  At the other corners ``make share-2cell`` counts the samples inside it:

  ========= ================= ====================
  Corner    Samples, V        Inside the reach
  ========= ================= ====================
  tt        5.796 to 6.367    30 of 30 (the row)
  ss_cold   5.951 to 6.456    30 of 30
  ff_hot    5.772 to 6.401    30 of 30
  sf        5.491 to 6.056    28 of 30
  fs        6.102 to 6.678    28 of 30
  ========= ================= ====================

  ``make share-2cell`` of 2026-12-26 on the extracted core with the
  brown-out reset (tt from the row in the whole signoff run of that day).
  The two misses at sf read under 5.536 V and the two at fs over 6.589 V.
  They are the parts that the production trim refuses and the search fails.
  The sigma of the code-16 reading is 137 mV at tt, 2.26% of the threshold,
  close to the one-cell 2.24%. The samples are not those of the run of
  2026-12-25, which found 29 of 30 at fs: every device added to the netlist
  moves the order of the mismatch draws.

Model
  The model bench with ``--cells 2`` takes the divider's curve as TRIP over
  SENSE, with TOP inside and the trim pins and RANGE at half of SENSE, and
  the trip stage's curve at VBAT equal to half of the threshold. From the
  model_agreement_2cell row of ``signoff run signoff/ascul.toml`` of
  2026-12-25:

  ======== ============= ============= ============= ============= ========== ==========
  Corner   Model rise    Part rise     Model fall    Part fall     Rise gap   Fall gap
  ======== ============= ============= ============= ============= ========== ==========
  tt       6.03523 V     6.03338 V     5.45428 V     5.46088 V     +1.85 mV   -6.61 mV
  ss_cold  6.15737 V     6.15586 V     5.55422 V     5.55860 V     +1.51 mV   -4.38 mV
  ff_hot   6.04016 V     6.03724 V     5.49642 V     5.49837 V     +2.92 mV   -1.94 mV
  sf       5.72738 V     5.72540 V     5.18149 V     5.18835 V     +1.99 mV   -6.85 mV
  fs       6.34440 V     6.34168 V     5.73177 V     5.73666 V     +2.72 mV   -4.90 mV
  ======== ============= ============= ============= ============= ========== ==========

  The part's thresholds are read at 1 and 0.5 mV/us of SENSE and taken to
  zero rate. At tt, halving the rate moves the rising threshold by 4.3 mV of
  SENSE (0.07%), against 1.8 mV of VBAT (0.06%) in one-cell use, and the
  reading at 1 mV/us lies 14 mV (0.24%) above the zero-rate value. The fall
  gap is about twice the one-cell one in volts, as the ratio is.

Codes of the trim function and the search
  The production trim function reads the part at 1 mV/us, 14 mV high, which
  is close to half of a 33.7 mV step, while the search compares the part at
  rest. So at ss_cold, ff_hot and sf the search lands one code above the
  trim function (13 against 12, 16 against 15, 25 against 24), and at tt and
  fs both give 15 and 6. Both codes meet rise_trimmed_2cell and
  search_rise_trimmed_2cell, from 5.971 to 6.066 V at every corner and
  temperature.

Mismatch
  The two-cell part's yes-or-no decisions run on 30 mismatch samples at tt,
  ss_cold and ff_hot at -40 and 85 C outside CI (``make mismatch-2cell``,
  signoff/mismatch_2cell/ascul_mismatch_2cell.toml). On the triangles OUT
  switches exactly twice on every one of the 180 runs of each of the three (the cells equal,
  and each 0.4 V above the other), with the rising threshold on the triangle
  spread from 5.836 to 6.551 V of SENSE over the samples. The trim search
  on 30 samples at tt finds codes 5 to 23 and trims every sample to 5.986 to
  6.085 V at -40 and 85 C (own row search_rise_trimmed_2cell_mismatch of
  that configuration), 2026-12-25 on the extracted core. These rows are
  outside CI because their runs take about 10 minutes on 8 cores.

Trim search
  The search runs the two-cell part with the same RTL and counts. The tester
  levels are 6.017 V (compare), 5.983 V (check) and 5.2 V (reset). The reset
  swing is 0.82 V, 8.2 us at 0.1 V/us, inside the 20-cycle reset at 1 MHz. For
  a part inside the search's reach (code-16 reading 5.521 to 6.607 V) the
  falling threshold at code 31 is at least 5.368 V, so the reset forces OUT
  low. The logic bench runs the two-cell plan as a second table in the same
  run: 2153 cases at the two-cell levels, besides the 1812 one-cell cases.
  Its late-OUT case rises 27 us late, not 30 us, because the tester's slew to
  the compare level takes 3 us longer than in one-cell use and the settling
  count is the same. One case of its own, V16 = 5.30 V, has its code-31
  falling threshold (5.153 V) under the reset level and must fail at its
  first reset.

Failures and fixes
------------------

Pre-regulator loop oscillated
  The first error path was a high-gain stage (sense NMOS on the stack, VBAT
  mirror, I_B reference) driving the pass gate directly, compensated by a MOS
  capacitor from the gate to VBAT. Its loop gain was 66 dB with a 5 kHz
  dominant pole, and the poles of VREG, the stack and the mirror all sat near
  2 MHz, so the phase margin was -10 degrees and the 100 us power-up ramp
  showed a large limit cycle on VREG. Making the gate capacitor four times
  larger only reached 28 degrees. The fix was a current-mode error path. EA is
  now a PMOS diode that carries I_B less the stack current, and the pass device
  is sixteen copies of that diode, so the loop gain is about 16 (22 dB) with
  the dominant pole at VREG. With 2.4 pF on VREG the ``loop`` bench gives
  66.6 to 67.6 degrees at every corner.

Pass device did not mirror the EA diode
  The first current-mode cut had a W=20 pass device against a W=2 diode and
  gave a ratio near 4 instead of 10, with VREG at 1.92 V. The two widths fall
  in different model bins with different threshold voltages, which counts
  heavily in weak inversion. The pass device is now sixteen instances of the
  diode's own W=4 L=1 unit.

Start-up pull-up held the kick on
  A single W=0.42 L=20 PMOS with its gate on VREG carried 0.57 uA at
  VBAT = 4.5 V, more than the release device could sink, so the kick stayed on
  and I_B settled at 0.42 uA. Ten such devices in series give about 17 nA at
  3.6 V.

Bias started late at ss, -40 C
  Kicking current into NBIAS through an NMOS source follower suffered body
  effect, and the kick released itself through the NBIAS-gated release device
  before the core ran, so I_B reached half its value only at VBAT = 2.30 V.
  The kick now pulls the core's PMOS diode node (PBIAS) down, so the core
  starts from above its operating point, and a second kick device pulls EA
  down, so VREG follows VBAT while the core starts. I_B now reaches 90% of its
  final value at VBAT = 1.54 V (tt), 1.66 V (ss, -40 C) and 1.42 V (ff, 85 C),
  from a 100 us ramp in a scratch deck with the bias, pre-regulator and
  start-up cells.

Divider simulation too slow
  With 110 unit instances of res_xhigh_po the divider alone took 11 s of a
  300 us ramp. The model's nonlinear body resistor is slow in ngspice. Each
  section is now one resistor of the length of its units, less the head pairs
  that it does not have, and the same ramp takes 1.1 s with thresholds within
  0.5 mV.

Internal divider nodes merged with ports
  ngspice names are not case-sensitive, so internal nodes named trim1 to trim4
  and hyst merged with the ports TRIM1 to TRIM4 and HYST. They are now
  section1 to section4 and hysteresis.

Trim switches too narrow at ff, 85 C
  Switch widths of 12 um reached 5% of a unit's resistance at ff, 85 C, where
  mobility is low and the resistors are at their low corner. The switches are
  now 16 to 24 um, with at most 3.7% of a unit at any corner.

Bias-good detector failed the dip at ff, 85 C
  With VREG at 1 V, I_B still runs at a quarter of its value at ff, 85 C, and
  a plain inverter's threshold scales with VREG, so BG never read as bad and
  the hold did not come back. The detector now compares BG with a fixed
  threshold near NBIAS - 0.1 V, set by a bias-unit NMOS against a small
  PBIAS-fed load.

Output rose at VBAT = 1.06 V on the power-up ramp
  On the whole circuit the level shifter's latch powered up in the high
  state. Below about 1.2 V neither hold can drive it: the VREG-side hold has
  no supply, and the VBAT-side hold's gate (BGOK) floats up by coupling to
  about 0.5 V, so its pull-up is too weak. The latch PMOS on LA is now twice
  as long as the other, and small MOS capacitors tie LB to VBAT and LA to VSS,
  so the latch powers up with LA low. ``ramp`` now releases at 3.03 to
  3.06 V at every corner.

Threshold figures quantised by the time step
  With a 0.5 us maximum step on a 20 mV/us ramp the thresholds of
  ``trimrange`` landed on a 10 mV grid, a third of a trim step. A 0.25 us step
  keeps the error near 5 mV. The 32 ramps then took 45 to 53 s as separate
  ngspice runs, close to the minute allowed, so they now run in one ngspice
  run that sets the TRIM pins by ``alter`` between ramps, 29 s at tt.

A bench that stops is no catch
  With the start-up kick disconnected, the trim search found no threshold and
  the command benches exited with an error, which does not count as catching
  the fault. The benches now go on with an untrimmed part and print the
  failing stand-in values of their rows.

ngspice control traps
  A ``foreach`` variable named temp clashes with the simulator's own option,
  and a vector made in the operating-point plot is not visible once an AC
  analysis has made its own plot, so the loop and psrr decks read
  ``op1.vreg``.

False operating point of res_xhigh_po
  One run in thirty of the mismatch samples, and one trim code at tt, gave no
  threshold. The initial operating point had put the bias-good resistor
  string at thousands of volts, and the transient started from there with
  VREG a volt above VBAT. Every transient bench now starts with all nodes at
  0 V (uic), which is also the power-up state it means to simulate, and the
  AC benches check that VREG, BG and TRIP lie between the rails before they
  report a figure.

Bias-good detector met the dip only at some corners
  (block runs of the trip stage) The first detector was a plain VREG-domain
  inverter on BG. At ff, 85 C, I_B still flows at 88 nA with VREG at 1 V, and
  BG sat above that inverter's threshold during the dip. The fixed-threshold
  detector above replaced it. Its first load, two L=8 PMOS in series, was then
  too weak to hold BGB high while I_B was still zero, so BGOK briefly read good
  at VBAT = 1.0 to 1.45 V on a 1 us edge. A BG-gated W=0.42 L=2 pull-up on BGB
  fixed it.

Trim steps in the right reference
  The first trimrange bench took each step in percent of the lower code's
  threshold. By design that reads 1.37% at code 0 (one unit in 73) and
  0.97% at code 31, and with the ramp lag it read 1.505% at ss, -40 C. The
  specification's range and the plan's 1.1% step are both percentages of the
  untrimmed mid-code threshold, so steps are now taken in percent of the
  mid-code threshold, the same reference as the range. They read 1.15 to
  1.29% at the largest and 0.96 to 1.04% at the smallest over the corners.

False solution at ff, high resistors, 85 C
  With ngspice's default reltol, one 0.25 us step at code 26 of the trim
  range took the divider's nodes to about -2000 V, VBAT drew 8 mA through its
  10 ohm source, and the output never rose, so the range rows failed on a code
  that works. res_xhigh_po's voltage coefficient turns its body negative at
  hundreds of volts and Newton landed there. Every run now sets
  reltol=1e-4, and every transient bench checks its saved nodes and supply
  current and refuses a run that leaves the rails.

False solutions left at reltol=1e-4
  The check then caught two more. ``trimrange`` at ss with low resistors,
  -40 C (``make crossings``) put TRIP at 3136 V on the power-up edge of
  code 1 and VREG at 3.2 V with VBAT at 1.9 V, and ``trimrange`` at tt took
  HYST to -0.30 V at 18.3 us on the same edge. Both runs used the trapezoidal
  method with a 0.5 us maximum step. With ``method=gear`` both runs are clean
  and take the same time, and ``trimrange`` at tt reads 17.887, 16.717,
  1.180 and 1.096% against 17.89, 16.72, 1.18 and 1.10% of the last clean
  trapezoidal run. Every run now sets ``reltol=1e-4 method=gear``.

Hysteresis section half a unit short
  With six units the divider gives 0.266 V of hysteresis at code 0 after
  trim, and the quasi-static readings at 85 C lie 13 to 24 mV under the
  divider (see Hysteresis above), which left code 0 near the row's 0.25 V.
  The section now has six units and a paralleled pair.

A deck rerun by hand reads differently
  A bench deck rerun with plain ``ngspice -b`` in its run folder starts with
  no compatibility mode, where signoff's runs select ``hs a``, and the
  mid-code threshold at ss with low resistors, -40 C moved by 23 mV. Scratch
  comparisons are made with ``signoff sim`` only. The false-solution cases in
  tests/cases/ were recorded by such a rerun, which is harmless for them,
  because they test the check and not the circuit.

False solutions on the drawn divider
  With ``reltol=1e-4 method=gear`` the extracted and reduced divider still
  gave false solutions in the function runs on mismatch samples. At ss_cold,
  85 C, sample 20, one step at the hysteresis edge (343.35 us) took TRIP from
  1.11 to 3.37 V and on to about 150 V, with the hysteresis pair at 653 V.
  The two paralleled units of the half unit have a body of about 16.9 um, and
  res_xhigh_po's voltage coefficient turns that body negative near 111 V
  across one unit, where the long merged devices need thousands of volts. At
  ff_hot, -40 C, sample 13 did the same. Over all 183 function runs (tt,
  ss_cold and ff_hot, nominal and 30 samples at each temperature end), trtol=1
  left every run clean, vntol=1e-7 left one false solution and reltol=1e-5
  three. Every run now adds ``trtol=1``, which costs about 40% in time.

Supply check that never held in time
  The first supply check compared VREG with a reference made from VREG and
  held only below about 1.0 V of VREG at 27 C and not at all at 85 C, because
  its reference collapsed at low VREG while a strong device stack won in weak
  inversion. It was replaced by the two-diode stack against a PMOS chain.

Supply check pulled BGOK below VSS
  A version with an NMOS sink chain and a PMOS mirror (m=20, L=20) coupled its
  mirror node below VSS through the 400 um2 mirror gate when VREG fell at the
  end of the function triangle at -40 C, SUPPLYOK rose and BGOK floated to
  -0.30 V: 22 of 30 function runs at ss_cold, -40 C and 17 of 30 at tt,
  -40 C failed the false-solution check. With an NMOS mirror pulling SX down,
  SA going below VSS turns the mirror off and SX stays high, which holds.

Supply check too slow for a dip
  With L=20 devices on SA, about 240 um2 of gate hung on a node fed by nA, so
  SA lagged VREG by milliseconds: on a 2.4 V/ms fall the hold came back 0.2 V
  late at tt and never at ff_hot and sf, and a 5 us dip to 1 V was never seen
  at any corner (scratch runs of the block alone). At W=0.42 L=3 the node has
  about 8 um2 and follows a dip within 0.6 us.

Supply check chattered near its release
  With the short devices, the function runs at ss_cold, -40 C on samples 21
  and 26 ran for minutes: near the release BGOK toggled every 0.5 us. Two
  causes fed each other. The SX inverter, W=0.42 L=0.5 both ways, drew
  microamps from VREG while SX crossed mid-rail slowly, and releasing BGOK
  charged about 0.1 pF of long hold gates from VREG. In dropout both dipped
  VREG by about 30 mV, enough to bring the check back. Hysteresis on SX,
  from an extra switched mirror unit, grew to 200 mV at 85 C and lost the dip
  at ff_hot, and a Schmitt trigger with short feedback devices held sample
  21 low for good, with SX at 0.80 V and VREG stuck at 2.073 V up to
  VBAT = 4 V, most likely through the trigger's own current at mid-rail. The fix takes away the
  disturbance: the inverter's PMOS is L=4, and BGOK rises through W=0.42 L=16
  pull-ups in about a microsecond. Both samples then give two BGOK edges, and
  so does every sample of the ``hold_mismatch`` row.

d_cosim passed a Verilog 1 as unknown
  With ngspice's Icarus bridge on this machine, a scalar output at 1 reached
  XSPICE as an unknown state (a scratch module stepping 0, 1, z and x gave
  low, out_undef, low, out_undef), while inputs arrived intact. The
  dac_bridge of the search bench sets out_undef to out_high, so a 1 reads as
  high, and the wrapper looks for X and Z itself on every clock and prints
  them into the run's log, which fails the bench.

$isunknown of a concatenation in an if
  Icarus 13 takes ``if ($isunknown({a, b}))`` whatever the value, although
  ``$isunknown({a, b})`` prints 0 and a single vector works. The wrapper
  compares the reduction XOR with 1'bx, and the testbench counts every bit.

Bridged clock edges counted twice
  An adc_bridge with in_low below in_high passes an unknown state while the
  input is between them, and 0 to X to 1 gives the RTL two rising edges. All
  bridges into the logic have equal thresholds.

Repeated time points in the co-simulation
  d_cosim sets breakpoints so close together that wrdata's default digits
  wrote two equal times at fs, and the waveform reader refused the run. The
  search deck sets numdgt=15.

Port budgets lost after the clock tree
  The flow unsets SDC_FILE before its POST_CTS_TCL hook. The config passes
  the path as ASCUL_SDC and sets SKIP_CTS_REPAIR_TIMING = 1, and the hook
  reads the constraints again once the tree is built, then repairs timing.

uvlo_out left unconstrained
  OpenSTA ignores a set_max_delay from a port that has no input delay, so
  check_setup flagged uvlo_out. It gets an input delay of 0 beside its max
  delay. ``set_timing_derate`` also refuses -early and -late in one command,
  so the derate is two commands.

make failed on a fresh clone
  The typical target simulated the drawn cells before anything had drawn
  and extracted them, so every bench said there was no
  build/gds/ascul_bias.gds. It now builds the layout first, as the test
  target does. The bias study then still failed at tt, because its
  operating points do not converge with the extracted divider (gmin
  stepping gives up and a res_xhigh_po expression overflows). It takes
  operating points on purpose, so make runs it on the schematic, as its
  figures above were made.

RANGE and range were one net
  The range section's top node was first called range, beside the port
  RANGE. SPICE and netgen ignore case, so the two were one net, the range
  NMOS was diode-connected on VBAT, and the first two-cell run drew 1.1 mA
  from the tap through the bottom of the string. The node is now range_top,
  and a comment in the divider says why.

Off trim switches leaked from TOP
  With the trim sections right under TOP, an off switch of the two-cell part
  saw 0.59 V of VSG at code 31 with the cells 0.4 V apart and leaked 55 nA at
  ff, 85 C (the stress bench on the schematic). Eight of the 41 units above
  TRIP now sit between TOP and the trim sections, and the largest off-switch
  current is 12 pA.

BGOK chattered on a new mismatch draw
  The two-cell devices change the order of the mismatch draws, so every
  sample is a new part. In the first whole run after the change, one of the
  180 function samples (ss_cold, -40 C) released in dropout at VBAT =
  2.141 V and BGOK toggled twice in 1 us: its rise pulled VREG down by about
  15 mV, below the supply check's 8 mV of hysteresis. Shortening the chain by
  ten devices in a scratch copy moved the nominal part's release to the same
  VBAT and showed the same chatter. Three chain devices that are bypassed
  while the supply is low now give the check 27 to 68 mV of hysteresis, and
  the scratch part and all 180 samples give two BGOK edges. A first try with
  an extra mirror unit (W=0.42 L=6) on SA added gate area there, and OUT
  passed 2.85 V on the dip of the gating bench at sf, so the extra devices
  sit on the chain side.

Two-cell late OUT
  The logic bench's late-OUT case failed at 30 us in the two-cell plan. The
  tester needs 8.2 us to slew to the compare level instead of 5.2 us, so an
  OUT 30 us late lands just after the sample. The two-cell case rises 27 us
  late, which leaves the one-cell margin.

Reset-fail count depended on the case before
  A two-cell case whose part must fail at its first reset took 20 cycles
  after a case that had left OUT high and 80 otherwise. The testbench now
  inserts every part at the reset level with OUT low, as a tester does.

signoff extract runs lvs only
  ``signoff extract`` checks lvs but not drc, and on a failed match it
  deletes the last extraction. Layout changes are checked with ``signoff run
  signoff/ascul_core.toml --only drc,lvs``.

OUT oscillated on a slow crossing with a load step
  With HYST, the first inverter's output, on the hysteresis switch's gate,
  the second inverter flipped near HYST = 0.97 V while the switch (W=5
  L=0.5) was still on. OUT rose before the hysteresis engaged, and TRIP
  moved by only a few mV instead of the 120 mV step. The ``crossing`` bench
  run on the circuit of that time, at tt, gave 78 output edges on the load
  step run. The waveform shows OUT toggling with a period of 1.28 us (about
  780 kHz) from 2.98 V on, with HYST parked between 0.951 and 1.018 V, TRIP
  moving between 1.0774 and 1.0845 V and VBAT between 2.956 and 3.010 V, so
  every drop of 50 mV took OUT back down. The switch is now driven by a
  third inverter after the decision, and the same run gives two edges, with
  TRIP stepping from 1.080 to 1.195 V when OUT rises.

False solution once the trip stage was drawn
  The first drawing ran the HYST and X1 trunks side by side, 3.8 fF apart.
  In the whole run at fs the trim range's code 8 then jumped TRIP to
  -2.6 V in one 5 ns step, just as the loop began to regenerate, with
  string_top and the hysteresis node pulled below VSS and VBAT drawing
  169 uA, so the bench refused the run. The same deck ran clean with the
  schematic trip stage, with that capacitance at 1 fF or 0.5 fF, or with
  other solver settings, so the step is a false solution that the
  coupling set up: HYST's full swing through 3.8 fF kicks the 10 fF node X1,
  a capacitive loop around the second and third inverters. The trunks of X1
  now run between quiet nets (BGB or BGOK, NBIAS, PBIAS), the coupling is
  1.0 fF, and all 32 codes at fs and ss_cold run clean.

Loop bench overflowed at ss, -40 C
  With the start-up and trip stage drawn, the loop bench's operating point
  at ss_cold still converged (VREG 2.269 V, TRIP 1.451 V), but ngspice
  printed an overflow of a res_xhigh_po body on its first Newton step from
  0 V, and signoff refused the run, so prereg_stability had no figure there
  in a fresh-clone CI pass. The deck now sets nodesets for TRIP, HYST, OUT
  and three divider nodes near their values at code 16, and all five
  corners run with no error (73.2 to 74.9 degrees).

The function rows lost their analog figure
  With the detector's device currents gone from the function deck, its
  mismatch rows printed counts only, and signoff refused them because 30
  equal counts do not show that mismatch acts. The bench now prints both
  thresholds of its triangle and BG at 3.6 V beside the counts.

BGOK floated high before the pre-regulator started
  With the full-current detector and the drawn trip stage, hold_mismatch
  counted 3 BGOK edges on 9 of 30 samples at ss_cold, -40 C. Before the
  pre-regulator starts, BGOK is driven by nothing and floats up through the
  gates of the VBAT-side hold and the trip stage's wiring to VBAT (about
  0.8 V), and the edge counter, which starts once VREG passes 1 V, saw it
  high there once before the detector pulled it down. OUT stayed low. The
  first quarter-current cut (copy W=2 L=16, sinks and the decision's NMOS
  from W=2 units in series, a supply check with longer devices and 78 chain
  devices, the IP at 3.10 uA) still missed on one or two of 180 runs on the
  schematic and on 108 of 180 once drawn. Fix: a MOS capacitor from BGOK to
  VSS (W=4 L=8, about 30 fF while off) holds BGOK down against that
  coupling. hold_mismatch now gives two BGOK edges on all 180 runs on the
  six extracted leaves (``signoff run signoff/ascul.toml`` of 2026-12-25).

The supply check's release above 2.0 V at ss, -40 C
  The plan puts the detector's release below VBAT = 2.0 V at every corner.
  Five attempts, the first three on the chain's length:

  1. The full-current detector released at 2.050 V on the release bench.
  2. A 78-device chain released at 1.994 V, but once drawn its check held
     under 1 V at ff, 85 C on the function triangle's 9 V/ms fall, since a
     weaker chain charges SX more slowly.
  3. The landed 58-device chain releases at 2.027 V (release bench on the
     extracted core, 2026-12-25) and at 1.986 to 2.029 V on 30 samples
     (``make margins``).
  4. Seven mirror units on SX instead of five, with the landed chain, so
     that SX charges as fast. On the schematic (detector bench of
     signoff/margins/ascul_margins.toml at ss_cold and ff_hot, 2026-12-25)
     the release at ss, -40 C fell by 45 mV to 1.963 V of VBAT (1.973 V on
     the release bench), but the hold at ff, 85 C fell by 118 mV to
     VREG = 1.109 V, and on 30 samples to
     1.066 to 1.149 V (sigma 19 mV, three sigma under the mean at 1.053 V).
     At ff, 85 C the chain's current and the stack's rise almost alike with
     VREG, so the level there is the top edge of a narrow window and moves
     almost three times as far as at ss, -40 C. It was not drawn.
  5. A pull-up made from I_B in place of the chain: eight W=2 L=16 PMOS in
     series on PBIAS, an eighth of the detector's copy, and two more for the
     hysteresis. I_B rises with temperature, so the level drifts less: on
     the schematic the check let go at VREG = 1.824 V at ss, -40 C and held
     at 1.231 V at ff, 85 C (detector bench), the release bench read 1.852 V
     at ss_cold, and function_mismatch, hold_mismatch and
     gating_fast_edge_mismatch were met on every sample. Drawn (7393 um2,
     the IP at 3.077 uA), the run of signoff/ascul.toml on the six
     extracted leaves met every row but gating_fast_edge at ss_cold, where
     the output rose to 2.850 V after the dip to 1 V. Read as waveforms: at
     VREG = 1 V at ss, -40 C the core stops, PBIAS follows VREG down to 0 V,
     and the pull-up, with 1 V between its gates and VREG, conducts too
     little: SX, coupled to -0.26 V by the fall, had risen only to 0.08 V when the
     dip ended. SUPPLYOK stayed high, BGOK never fell, and on the recovery
     the trip stage decided at VREG = 1.4 V and latched high. The same deck
     on the landed circuit (its after_dip run at ss_cold, run again under
     signoff's start-up file with the detector's nets saved) lifts SX to
     1.2 V within 2 us of the dip: the charge held on the chain's internal
     nodes, near VREG before the dip, flows into SX. At ss, -40 C that
     charge, not the chain's current, catches a dip.

  The chain's level is two gate voltages, so it falls about 6 mV/K; the dip
  to 1 V at ff, 85 C bounds it from below, and at ss, -40 C only a chain
  whose nodes hold charge catches the dip. Every trim code is still
  measured, since code 0's rising threshold there is 2.521 V. The release
  stays on the pending list with its best figure, 2.027 V.

OUT came back high after a fast brown-out
  No bench took VBAT below 1 V from a state with OUT high and back:
  gating_fast_edge dips to 1 V, where the core keeps working, and the
  power-up benches start from rest. On the flat tops a 1 us fall from OUT
  high to 0 or 0.4 V, 50 us there and a return at 36 mV/us or in 1 us
  gave OUT up to 1.42 V (ff_hot) to 2.78 V (ss_cold) while VBAT climbed
  from 1.2 to 2.80 V (``signoff sim signoff/ascul_top.toml brownout
  brownout_2cell``, 2026-12-26). Cause, read as waveforms at ss, -40 C:
  VREG collapsed to about 0.6 V with BGOK near 1.0 V above it, so HOLD
  stayed low; the latch kept LA high through the dip, and the start-up did
  not fire until VBAT reached about 2.3 V, because VREG and NBIAS kept their
  charge. Fix: the brown-out reset above, which clears LA, OUT, X2 and BGOK
  from charge stored on PEAK. Its first cut pulled RESET down with two W=1
  L=1 NMOS and missed a 2 us dip to 1.0 V at ss, -40 C (OUT 0.76 V on the
  return): the stack won against the detector at VBAT = 1.0 V. W=0.42 L=4
  units fixed that. Clearing LA and BGOK alone missed dips to 0.8 and
  0.9 V there (OUT up to 0.90 V), which pass with OUT and X2 cleared as
  well, and a capacitor of half the area missed the 1.0 V dip again
  (0.76 V). Without the clear of X2, a 2 us dip to 0.2 V at sf with a 1 us
  return gave 0.45 V: RESET let go at VBAT = 1.7 V, and XM10, its gate on
  X2's stored 0.8 V, set the latch. On the flat tops that clear kicked HYST
  to -0.25 V at ss_cold and to -0.31 V at ss with low resistors, -40 C,
  where the bench refused the run, because its false-solution check allows
  0.3 V below VSS. HYST and X2 couple through 3.2 fF of wiring in the trip
  stage's extraction, and HYST floats near VSS once X2 turns its inverter's NMOS off.
  Moving HYST's buses a track away from X2 cut that to 2.1 fF and left
  -0.28 V; clearing HYST along with X2 holds it at -0.035 V or above at the
  five corners and the four crossings (the landed circuit reached
  -0.07 V). Drawn,
  the trip stage grew from 3003 to 3788 um2 to the right, inside the
  floorplan. The bias bench's operating point at VBAT = 2.05 V, tt, then
  took a res_xhigh_po body out of range during gmin stepping; nodesets on
  PEAK, RESET, HYST and X2 removed the error at tt, ff_hot, sf and fs, and
  ss_cold gives the same error as before the change.

Tracks over the unit bodies
  Numbering the first-metal tracks across the whole array would need 11
  tracks and a dummy track in every row, more than a 17 um body holds. Tracks
  are numbered per row, at a 0.7 um pitch, and no row needs more than 10.

Extraction of a top returned the reduced netlist
  ``signoff extract`` of a cell whose configuration names an ``extracted``
  netlist writes that netlist, not Magic's, so extracting the tops with
  signoff/ascul_top.toml handed scripts/reduce_divider.py its own output (13
  units, nothing to merge), and on a fresh clone there would be nothing to
  hand. ``make layout`` extracts the tops with signoff/extract/ascul_tops.toml,
  which names no extracted netlist, and reduces Magic's.

The first assembly's drc and LEF misses
  The divider's VSS drop sat on the divider's own via on its VSS rail, and
  the two cuts merged into one too long (via.1a_b): the drop moved 1 um
  right. OUT's 0.6 um wire ended 0.2 um from the trip stage's VBAT wire
  (met4.2): the VBAT wire runs 0.3 um wide there. The first LEF left local
  interconnect out of its obstructions, and took the VSS strap's pin from
  the smallest shape under its label, a via pad, leaving the strap outside
  every PIN: local interconnect is obstructed now, and a strap's pin is the
  merged strap.

A false solution on one mismatch sample of the load-step crossing
  ``make mismatch-crossing`` of 2026-12-25 (30 samples at tt, ss_cold and
  ff_hot, -40 and 85 C) gave two output edges on the load-step and the
  ripple crossings on 179 of 180 runs. At tt, -40 C, sample 7, read as
  waveforms: at 776.03 us of the load-step run, with VBAT falling slowly at
  2.774 V, OUT high and nothing switching, TRIP jumped from 1.117 V to
  -2.92 V in one time step, OUT fell, and TRIP settled at 0.164 V with VBAT
  at 2.82 V, a false solution of the divider's res_xhigh_po units that no
  part can reach; the bench refused it. Fix: the load-step run takes at
  most 0.5 us a step instead of 1 us, which lengthens that run by about a
  quarter, a second or two of a crossing bench of about a minute.
  ``make mismatch-crossing`` again (2026-12-25, 28 min
  on 8 cores) gave two edges on both crossings on all 180 runs; sample 7
  reads 3.084 V rising and 2.797 V falling. Figures of 3.051 and 2.771 V
  given here before for that sample came from the deck run by hand without
  signoff's start-up file, where VREG stood 65 mV lower, and are withdrawn.

