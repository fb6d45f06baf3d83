ASCUL datasheet
===============

ASCUL is an under-voltage lockout for one Li-ion cell on the SKY130 PDK,
built from its 5 V devices and powered from the cell alone. A second top
level serves a pack of two cells (Two-cell part, below). OUT goes high
once VBAT rises past 3.00 V and low again about 0.3 V lower, and it drives the
2 pF gate of the radio's load switch directly. The threshold needs no
bandgap: it is the gate voltage of an NMOS at the bias current, trimmed once
at 27 C with a 5-bit code. The whole IP draws 3.10 uA at 3.6 V and tt
(quiescent, in the run of the Specification section).

Every figure below names the run that made it and says where it comes from:

- model: ``model/threshold.py`` on block curves (see Threshold model below),
- schematic: the hand-written subcircuits with estimated wire loads,
- extracted core: all six leaves (the start-up, the bias, the
  pre-regulator, the divider, the bias-good detector and the trip stage)
  extracted from their layout with wiring capacitance (the divider reduced
  to merged chains, checked against Magic's whole netlist within 0.2 mV).
  This is what ``signoff run signoff/ascul.toml`` simulates,
- RTL: the trim search logic in Icarus, around a behavioural UVLO,
- routed block: the trim search after the stock OpenROAD flow, timed in
  OpenSTA.

Ports
-----

============== ========= ==================== ===========================================
Port           Direction Level                Function
============== ========= ==================== ===========================================
VBAT           supply    0 to 4.5 V           cell voltage, the only supply
VSS            ground    0 V
OUT            output    VSS or VBAT          high when VBAT is good, for a 2 pF load
TRIM4 to TRIM0 input     VSS or VBAT, static  threshold code, held from power-up, 16 untrimmed, higher is higher
============== ========= ==================== ===========================================

Operation
---------

VBAT feeds a start-up circuit, a beta-multiplier bias (I_B 0.246 uA at tt,
ramp_bias_start in the run of the Specification section) and a pre-regulator that holds VREG near 2.1 V from two stacked MOS diodes.
A 2.4 Mohm res_xhigh_po divider brings VBAT down to TRIP at about 1.08 V,
where the first inverter switches: its pull-up carries I_B and its NMOS is a
copy of the bias's diode unit, so it switches where TRIP equals VGS of that
unit at I_B. A second inverter makes the decision, and a third drives the
NMOS that shorts the divider's hysteresis section from it, so the switch
moves only once the decision is made and the crossing is regenerative
however slowly VBAT moves. A level shifter and buffer bring the decision to
OUT at VBAT. The five trim sections sit at
the top of the string behind PMOS switches.

Until a copy of I_B beats a reference current and VREG has headroom, a
bias-good detector holds OUT low and forces the hysteresis switch on, so the
part powers up at its rising threshold. On a slow power-up the detector lets
go between 1.426 V (ff_hot) and 2.027 V (ss_cold), below every threshold the
trim can set: the lowest, code 0's rising threshold, is 2.521 V at ss_cold
(``signoff sim signoff/ascul.toml release`` at the five corners,
2026-12-26, on the extracted core). The hold comes back between 1.194 V
(ff_hot) and 1.974 V (ss_cold), above a dip to 1 V. The plan puts the
release below 2.0 V at every corner; at ss_cold it is 27 mV above, on the
pending list. A 1 us dip of VREG to 1.0 V was caught
within 1.50 to 1.63 us in transient runs of the detector alone, made before
the check had hysteresis, and the gating rows below still hold OUT low
through a dip to 1 V on the whole circuit (design notes, Bias-good
detector).

A fast collapse of VBAT is caught apart from the detector. When VBAT falls
below about 1 V within a few microseconds, the core loses its supply before
the detector can act, so a brown-out reset in the trip stage, run from
charge that a 100 fF capacitor keeps near VBAT's last level, clears the
output latch, OUT and BGOK. OUT then stays low on the return until VBAT
passes the rising threshold again: on both flat tops, after a 1 us fall from
OUT high to 0 or 0.4 V, 50 us there and a return at 36 mV/us or in 1 us,
OUT stays under 1 mV while VBAT climbs from 1.2 to 2.80 V (brownout_return
and brownout_return_2cell, in the run of the Integration section). The reset
draws no current at rest, and a 1 us fall that stays above the falling
threshold, even from 4.5 V, leaves OUT high (design notes, Brown-out reset).

Specification
-------------

From ``signoff run signoff/ascul.toml`` of 2026-12-26 on the extracted core,
at the corners tt (27 C), ss_cold (-40 C), ff_hot (85 C), sf and fs (27 C),
all at VBAT = 3.6 V where a row does not set VBAT itself. Trimmed rows take the
code that the production trim picks at 27 C and are read again at -40 and
85 C.

======================================== ================ ================ ============================== ===============
Row                                      Limit            Worst value      Where, and the range            Source
======================================== ================ ================ ============================== ===============
function_typical, output edges           exactly 2        2                tt                             extracted core
function, output edges                   exactly 2        2                every corner                   extracted core
rise_trimmed at -40, 27 and 85 C         2.85 to 3.15 V   3.034 V          ss_cold -40 C, 2.982 to 3.034  extracted core
rise_untrimmed, code 16                  2.55 to 3.45 V   3.163 V          fs, 2.859 to 3.163             extracted core
rise_untrimmed_mismatch, 30 samples      2.55 to 3.45 V   3.163 V          tt sample 23, 2.880 to 3.163   extracted core
hysteresis_trimmed at -40, 27 and 85 C   0.25 to 0.35 V   0.336 V          sf -40 C, 0.313 to 0.336       extracted core
trim_range_down                          at least 16%     17.86%           sf, 17.86 to 17.88             extracted core
trim_range_up                            at least 16%     16.68%           ff_hot, 16.68 to 16.73         extracted core
trim_step_max                            at most 1.5%     1.20%            ff_hot, 1.17 to 1.20           extracted core
trim_step_min                            at least 0.5%    1.08%            ff_hot, 1.08 to 1.10           extracted core
ramp_held_low, 100 us ramp               at least 2.80 V  3.045 V          fs, 3.045 to 3.141             extracted core
ramp_high_by_3v3, 100 us ramp            at least 3.0 V   3.300 V          every corner                   extracted core
ramp_bias_start                          at least 0.05 uA 0.173 uA         ss_cold, 0.173 to 0.327        extracted core
fall_delay, 3.2 to 2.5 V in 1 us         at most 20 us    1.36 us          ss_cold, 0.83 to 1.36          extracted core
quiescent at 3.6 V                       at most 8 uA     3.10 uA          tt                             extracted core
quiescent_budget (own row)               at most 3.15 uA  3.10 uA          tt                             extracted core
prereg_stability, phase margin           at least 45 deg  71.0 deg         fs, 71.0 to 72.6               extracted core
model_agreement, both edges              at most 20 mV    5.30 mV          fs, 4.49 to 5.30               model against extracted core
ripple_immunity (stretch)                0 extra edges    0                every corner                   extracted core
prereg_rejection (stretch)               at least 26 dB   29.22 dB         ss_cold, 29.22 to 30.43        extracted leaves; fails on the assembled top at ss_cold, where the top's wiring couples VBAT into VREG
gating_fast_edge (own row)               at most 0.3 V    9.7 mV           ss_cold, 6.5 to 9.7 mV         extracted core
gating_fast_edge_mismatch, 30 samples    at most 0.3 V    7.1 mV           ff_hot sample 18               extracted core
function_mismatch (own row)              exactly 2        2                180 runs, see below            extracted core
hold_mismatch (own row)                  exactly 2        2                180 runs, see below            extracted core
load_step (own row)                      exactly 2        2                every corner                   extracted core
crossing_ripple (own row)                exactly 2        2                every corner, four phases      extracted core
search_rise_trimmed at -40, 27, 85 C     2.85 to 3.15 V   3.034 V          ss_cold -40 C, 2.985 to 3.034  extracted core
search_rise_trimmed_mismatch (own row)   2.85 to 3.15 V   3.037 V          tt, 2.978 to 3.037             extracted core
logic_bench, 3965 cases                  0 failures       0                Icarus, both ranges            RTL
logic_reset                              0 unknown bits   0                Icarus, both ranges            RTL
flow_setup_slow, flow_hold_slow          at least 0 ns    0.582 ns         slow, setup 9.394 ns           routed block
flow_setup_fast, flow_hold_fast          at least 0 ns    0.204 ns         fast, setup 9.812 ns           routed block
flow_route                               0 violations     0                detailed route                 routed block
======================================== ================ ================ ============================== ===============

The two mismatch rows of our own run the function triangle on 30 samples at
tt, ss_cold and ff_hot, each at -40 and 85 C. OUT and BGOK each switch
exactly twice on every one of the 180 runs. The load_step and crossing_ripple rows cross
each threshold at 0.4 V/ms, once with VBAT 50 mV lower while OUT is high and
once with 50 mV of ripple at 100 kHz at four phases. Outside CI, ``make
mismatch-crossing`` of 2026-12-26 ran both crossings on 30 mismatch samples at
tt, ss_cold and ff_hot, each at -40 and 85 C: two edges on all 180 runs. The
model's rows come from
the ``model`` bench, which compares ``model/threshold.py`` on block curves
with the quasi-static thresholds of the whole circuit taken to zero rate.
The search rows take the code that the trim search logic finds at 27 C in a
co-simulation with the extracted core, and the logic's rows stand at one
corner, because neither an Icarus run nor the flow's own Liberty corners
depend on the analog corner (Production trim by search, below).

Drawn cells
-----------

From ``signoff run signoff/ascul_core.toml`` of 2026-12-26, with no drc error
and an lvs match in each cell. Area and wiring capacitance are reported, not
bounded.

============= ========= ================== =====================================================
Cell          Area      Wiring capacitance Own row, worst of five corners
============= ========= ================== =====================================================
ascul_bias    2766 um2  42.7 fF            I_B 0.161 uA at ss_cold (0.13 to 0.42 uA)
ascul_prereg  4048 um2  230.8 fF           VREG 2.415 V at ss_cold (1.8 to 2.5 V)
ascul_divider 24674 um2 1515.8 fF          tap ratio 2.7801 at fs (2.766 to 2.796)
ascul_startup 1355 um2  145.4 fF           I_B reached on a supply ramp, 0.161 uA at ss_cold (0.13 to 0.42 uA)
ascul_trip    3788 um2  283.7 fF           switching point less NBIAS, +3.7 mV at sf (-8 to +13 mV)
ascul_bgood   8194 um2  844.8 fF           release on a VREG ramp, 2.018 V at ss_cold (1.25 to 2.10 V);
                                           each sink over the reference, 0.0335 at fs (0.028 to 0.036);
                                           0.235 uA at tt (0.10 to 0.25 uA)
============= ========= ================== =====================================================

.. image:: layout_ascul_bias.png
.. image:: layout_ascul_prereg.png
.. image:: layout_ascul_divider.png
.. image:: layout_ascul_startup.png
.. image:: layout_ascul_trip.png
.. image:: layout_ascul_bgood.png

Integration
-----------

Both tops are hard macros of 226.0 x 268.0 um (60568 um2), assembled from
the six drawn leaves by ``layout/ascul_assembly.py`` and signed off flat by
``signoff run signoff/ascul_top.toml`` of 2026-12-26: no drc error, an lvs
match, a LEF abstract that covers every piece of metal, and the untrimmed
rising threshold at code 16 on the flat extraction within 0.30 to 0.40 mV
(ascul_uvlo) and 0.58 to 0.79 mV (ascul_uvlo2) of the same reading on the
extracted leaves at the five corners, and OUT under 1 mV on the return from
a fast brown-out (brownout_return and brownout_return_2cell, 0.24 to 0.96 mV). Coordinates are from the macro's
lower left corner.

============== ====== ============================== ========================================
Pin            Layer  Position (um)                  Function
============== ====== ============================== ========================================
VSS            met5   strap x 0 to 226, y 0 to 3     ground, along the bottom edge
VBAT           met5   strap x 0 to 226, y 264.5      the cell, along the top edge
                      to 267.5
OUT            met4   x 170.43 to 171.03, bottom     high when VBAT is good, drives 2 pF
                      edge, 1 um deep
TRIM0          met4   x 156.485 to 157.085, top edge threshold code, static, VBAT domain, held from power-up
TRIM1          met4   x 159.485 to 160.085, top edge
TRIM2          met4   x 162.485 to 163.085, top edge
TRIM3          met4   x 165.485 to 166.085, top edge
TRIM4          met4   x 168.485 to 169.085, top edge
SENSE          met4   x 107.64 to 108.24, top edge   ascul_uvlo2 only: the pack top
============== ====== ============================== ========================================

The code must be on the TRIM pins, at VBAT level, whenever VBAT is up; pins
that read low until the SoC is powered let OUT rise at code 0's threshold,
under 2.80 V.

Straps inside the macros: ascul_uvlo joins SENSE and the string's top TOP
to VBAT, RANGE to VSS and the error path's output EA to the pass gate PG;
ascul_uvlo2 leaves TOP inside, brings SENSE out, takes RANGE to VBAT and
joins EA to PG.

The LEF abstract of each top, build/lef/ascul_uvlo.lef and
build/lef/ascul_uvlo2.lef, is written from the drawing by
``scripts/write_lef.py`` in ``make layout``: CLASS BLOCK, the pins above,
and local interconnect and first to fourth metal as obstructions over the
whole macro, with a window on each fourth-metal pin. Fifth metal carries
only the supply straps, and the LEF obstructs it over the divider and the
trip stage, x = 101 to 222.7 um and y = 6 to 258.8 um, which takes in TRIP.

Do not route over the macro. Above all keep clear of TRIP, a 2.4 Mohm node
that runs as a fourth-metal wire at x = 103.94 um from y = 17 to 72 um, and of
the divider, x = 101 to 222.7 um and y = 56 to 258.8 um, whose nodes are as
high in impedance; a wire that swings over them couples straight into the
threshold.

Budget 3.10 uA from VBAT at 3.6 V, tt, 27 C (quiescent, in the run of the
Specification section), at most 8 uA by the specification. In two-cell use
SENSE draws the divider's current besides, 1.60 uA at 7.2 V at tt (the
block_divider bench of ``signoff run signoff/ascul_core.toml``, 2026-12-26).

.. image:: layout_ascul_uvlo.png
.. image:: layout_ascul_uvlo2.png

Trim
----

The part is measured once, untrimmed at code 16 and 27 C, with a
quasi-static rising threshold. A coarse ramp finds the crossing, then VBAT
ramps fast to 150 mV below the expected crossing and slowly, at 0.5 mV/us,
through it. The production trim takes that reading and the start of its slow window and
returns the code from the divider equation:

    code = the code c whose threshold V16 (c + 73) / 89 is nearest 3.00 V

Each code adds one unit of about 1.1% of the mid-code threshold. A part that
reads 3.12 V at code 16 gets code 13:

    $ python3 -m model.trim 3.12 --window-start 2.97
    13

The trim refuses a reading that lies within 50 mV of its window's start,
because such a reading proves no crossing. It also refuses a reading below
2.57 V, where even code 31 stays under 3.00 V, and one above 3.45 V, where
the part misses the untrimmed row. The trim bench runs
this function at every corner, and rise_trimmed is then read at -40, 27 and
85 C with the code it returns.

Production trim by search
-------------------------

In production the code is found by ascul_trim_search, a small synthesisable
block for the SoC's always-on 1.8 V domain (sky130_fd_sc_hd). The tester
holds VBAT at the level that the block requests, the block tries codes on the
TRIM pins through the SoC's level shifters and reads OUT back through a
down-shifter. Because the search closes the loop on the part itself, the
divider equation and the switch resistances drop out of the trimmed
threshold. Once done is high, the SoC stores the code in its fuses, which is
outside this IP.

================ ========= ==============================================================
Port             Direction Function
================ ========= ==============================================================
clk              input     tester clock, 1 MHz in production, up to 50 MHz
rst_n            input     asynchronous reset, active low; every output is known while low
start            input     starts a search from idle; ignored while busy
uvlo_out         input     OUT of the UVLO, through a two-flop synchroniser inside
trim[4:0]        output    code on the TRIM pins; 16 after reset, the result once done
vbat_level[1:0]  output    level requested from the tester (table below)
busy             output    search running
done             output    search ended with a valid code on trim
fail             output    search ended without a code; trim is back at 16
================ ========= ==============================================================

===================== ====================================== ==========
vbat_level            Level                                  VBAT
===================== ====================================== ==========
0                     reset level, and while idle            2.50 V
1                     compare level, target plus half a step 3.017 V
2                     check level, target less half a step   2.983 V
===================== ====================================== ==========

Every comparison starts from a reset, because once OUT is high the
hysteresis keeps it high at a higher trial code. The block sets code 31 and
asks for the reset level, where OUT must fall (the falling threshold at code
31 is at least 2.63 V for any part in the untrimmed row, and the bias-good
detector stays released). OUT is read at the end of the reset. Then the trial
code is applied, VBAT returns to the compare level and OUT is sampled after
the settling count. OUT high keeps the trial bit. Five comparisons from the
MSB give the largest code whose rising threshold lies at or below 3.017 V,
which is the code nearest 3.00 V. A result of 0 is checked once more at code 0
and the compare level, and a result of 31 at code 31 and the check level, so
that a part whose best code is 31 passes.

The testbenches and the co-simulation use this tester setup:

======================== ====================================================
Setting                  Value
======================== ====================================================
clock                    1 MHz, 10 ns edges
VBAT                     0.1 V/us between levels, through 10 ohm
TRIM pins                at VBAT level, through 10 kohm
RESET_CYCLES             20 (the 0.52 V swing takes 5.2 us, OUT falls within 1 us)
SETTLE_CYCLES            40
one search               300 us from start to done, 360 us with the end check
======================== ====================================================

The counts are parameters of the block. A slower tester needs a longer reset:
at 10 mV/us a 20 us reset reaches only 2.817 V, so a part whose code-31
falling threshold lies below that keeps OUT high.

fail is raised in two cases. A reset that left OUT high means that the
tester's slew does not fit RESET_CYCLES (or VBAT never reached the reset
level), so the comparisons after it could not be trusted. OUT low at code 0
and the compare level, or high at code 31 and the check level, means that
the part lies outside the trim's reach, which is V16 from 2.553 to 3.678 V in
terms of the untrimmed threshold at code 16. A failed part keeps code 16 and
done stays low.

Co-simulated with the extracted core through ngspice's d_cosim, with the
search at 27 C and the quasi-static rising threshold read with its code
(``signoff run signoff/ascul.toml`` of 2026-12-26, rows search_rise_trimmed
and search_rise_trimmed_mismatch):

======== ===== ======== ======== ========
Corner   Code  -40 C    27 C     85 C
======== ===== ======== ======== ========
tt       16    3.022 V  3.011 V  3.011 V
ss_cold  15    3.034 V  3.015 V  3.006 V
ff_hot   16    2.992 V  2.998 V  3.014 V
sf       21    3.031 V  3.017 V  3.013 V
fs       11    2.993 V  2.985 V  2.987 V
======== ===== ======== ======== ========

The search finds the production trim function's code at four corners and one
code higher at sf, 21 against 20 (design notes, Trim search). On 30 mismatch
samples at tt it finds codes 11 to 20, and the trimmed threshold lies at 2.978
to 3.037 V at -40 and 85 C.

The block goes through the stock OpenROAD flow for sky130hd at 50 MHz
(``signoff run signoff/ascul.toml``, bench ``flow``, 2026-12-25). It has 214
standard cells, not counting taps and fillers, on a die of 69.5 x 69.5 um
(4832 um2), with no routing violation. With a 5% derate the worst setup slack
is 9.394 ns at the slow Liberty corner (ss, 100 C, 1.60 V) and 9.812 ns at the
fast one (ff, -40 C, 1.95 V), and the worst hold slack 0.582 and 0.204 ns.

.. image:: layout_ascul_trim_search.png

Two-cell part
-------------

ascul_uvlo2 is the same core for a pack of two Li-ion cells in series. Every
device runs from VBAT, which is the tap between the two cells, so the IP's
devices work at one cell's voltage and only the divider sees the pack. The pack
top enters on SENSE, which drives only the divider through a pre-divider of
90 units of the divider's own res_xhigh_po. OUT goes high once SENSE rises
past 6.00 V and low again about 0.6 V lower, and swings from VSS to the tap.

::

    pack +  ─────────────── SENSE
            [upper cell]
    tap     ──┬──────────── VBAT     (supply of the whole IP)
            [lower cell]
    pack -  ──┴──────────── VSS
                            OUT      to the load switch, VSS or VBAT
                            TRIM4..0 from the SoC, VSS or VBAT

============== ========= ===================== ===========================================
Port           Direction Level                 Function
============== ========= ===================== ===========================================
VBAT           supply    0 to 4.5 V            tap between the cells, the only supply
SENSE          input     0 to 8.4 V, 9 V max   pack top, drives the divider only
VSS            ground    0 V                   pack bottom
OUT            output    VSS or VBAT           high when the pack is good, for a 2 pF load
TRIM4 to TRIM0 input     VSS or VBAT, static   threshold code, held from power-up, as in one-cell use
============== ========= ===================== ===========================================

Inside ascul_uvlo2 the string's top node TOP is left to the pre-divider, and
the strap RANGE is on VBAT, where it turns on an NMOS that shorts two of the
6.5 hysteresis units, so the hysteresis is about 10% of the threshold instead
of 13%. ascul_uvlo joins SENSE and TOP to VBAT and RANGE to VSS, so the
one-cell part is unchanged by the two-cell devices.

The rising threshold at code c is VTRIP (90 + 73 + c) / 32, 6.03 V at code 16
and 6.00 V at code 15 for a typical part. Each code adds one unit, 33.7 mV
(0.56%). The production trim and the trim search take the range:

    $ python3 -m model.trim 6.10 --window-start 5.83 --cells 2
    13

A part can be trimmed when its code-16 reading lies from 5.536 to 6.589 V,
which is an untrimmed error from -8.2% to +9.2% of the 6.03 V that a typical
part reads. The trim refuses a reading outside that band. The search's tester
levels are 5.20 V (reset), 6.017 V (compare) and 5.983 V (check), with the
same clock, slew and counts as in one-cell use.

From ``signoff run signoff/ascul.toml`` of 2026-12-26 on the extracted core,
at the five corners, with the tap at half of SENSE where a row does not set
it. These rows are our own, each with the suffix _2cell.

======================================== ================ ================ ============================== ===============
Row                                      Limit            Worst value      Where, and the range            Source
======================================== ================ ================ ============================== ===============
rise_trimmed_2cell at -40, 27 and 85 C   5.70 to 6.30 V   6.042 V          ss_cold -40 C, 5.984 to 6.042  extracted core
hysteresis_trimmed_2cell, same points    0.50 to 0.70 V   0.630 V          sf -40 C, 0.610 to 0.630       extracted core
function_2cell, 0 to 8.4 to 0 V          exactly 2        2                every corner                   extracted core
function_tap_high_2cell, lower cell high exactly 2        2                every corner                   extracted core
function_tap_low_2cell, upper cell high  exactly 2        2                every corner                   extracted core
fall_delay_2cell, 6.4 to 5.0 V in 1 us   at most 20 us    2.85 us          ss_cold, 1.86 to 2.85          extracted core
ramp_held_low_2cell, 0 to 7.2 V, 100 us  at least 5.60 V  6.183 V          tt, 6.183 to 6.304             extracted core
search_rise_trimmed_2cell                5.70 to 6.30 V   6.047 V          tt -40 C, 5.984 to 6.047       extracted core
load_step_2cell, crossing_ripple_2cell   exactly 2        2                every corner                   extracted core
rise_untrimmed_2cell_mismatch, tt        5.536 to 6.589 V 6.367 V          tt sample 23, 5.796 to 6.367   extracted core
model_agreement_2cell, both edges        at most 20 mV    6.44 mV          ff_hot, 5.66 to 6.44           model against extracted core
divider_ratio_2cell, SENSE / TRIP        5.578 to 5.609   5.5884           ff_hot, 5.5884 to 5.5894       extracted divider
======================================== ================ ================ ============================== ===============

The trimmed rows take the code of the production trim function at 27 C
(14 at tt, 12 at ss_cold, 15 at ff_hot, 24 at sf, 6 at fs). The search finds
15, 12, 15, 24 and 6. At tt it lands one code higher than the trim
function, because the function reads the part quasi-statically at 1 mV/us of
SENSE, which lies about 14 mV (0.24%) above the zero-rate threshold, close to
half of a two-cell step, while the search compares the part at rest. Both
codes trim the part within 5.98 to 6.05 V at every corner and temperature. The
tap-ratio row is one of signoff/ascul_core.toml, on the extracted divider
alone with TOP inside and the hysteresis section shorted, 179/32 = 5.594 by
design.

The untrimmed spread decides how many parts the two-cell trim reaches. On 30
mismatch samples at each corner (the rise_untrimmed_2cell_mismatch row at tt,
``make share-2cell`` at the others, 2026-12-26):

========= ================== ==================
Corner    Code-16 reading    Inside the reach
========= ================== ==================
tt        5.796 to 6.367 V   30 of 30
ss_cold   5.951 to 6.456 V   30 of 30
ff_hot    5.772 to 6.401 V   30 of 30
sf        5.491 to 6.056 V   28 of 30
fs        6.102 to 6.678 V   28 of 30
========= ================== ==================

A part outside the reach is refused by the trim and failed by the search.
At the corner combination ss, low resistors, -40 C, which the signed-off
corners leave out, even the nominal part reads 6.626 V and cannot be trimmed
(design notes, Corner crossings). That is the cost of keeping every device
on 5 V: the one-cell trim has twice the reach.

The divider draws SENSE / 4.5 Mohm from the pack top and nothing from the
tap. The rest of the IP draws from the tap as in one-cell use. With SENSE at
8.4 V and the tap at 4.2 V, code 16 (``make stress``, 2026-12-25, extracted
core):

========= ============== ==============
Corner    From SENSE     From the tap
========= ============== ==============
ff_hot    2.14 uA        2.88 uA
ss_cold   1.58 uA        1.38 uA
========= ============== ==============

SENSE draws 1.60 uA at 7.2 V at tt (divider_ratio_2cell's bench). No device
terminal pair exceeds 5.0 V with SENSE at 9 V and the tap anywhere from 0 to
4.5 V (4.917 V at most at ff_hot, 4.952 V at ss_cold), the divider's
junctions see 16 mV of forward bias at most with the cells 0.4 V apart, and an off trim
switch leaks 12 pA at most at ff, 85 C (design notes, Two-cell range).

Curves
------

The curves are drawn by ``scripts/plot_datasheet.py`` (``make
datasheet-curves``). Each plot names its run and its netlist in its footer.

.. image:: datasheet_trim_temp.png

Both thresholds after trim at 27 C, read again at -40 and 85 C with the same
code, at each corner.

.. image:: datasheet_trim_code.png

The rising threshold at each of the 32 codes, 27 C.

.. image:: datasheet_rate.png

Both thresholds against the VBAT ramp rate at tt, code 16. The trip stage's
lag raises the rising threshold and lowers the falling one as the ramp gets
faster. From 0.5 to 100 mV/us the rising threshold moves from 3.011 to
3.145 V and the falling one from 2.683 to 2.558 V (the runs of ``make
datasheet-curves`` on 2026-12-26).

.. image:: datasheet_transient.png

The 100 us power-up ramp from 0 to 3.6 V and the 1 us fall from 3.2 to
2.5 V at tt with the trimmed code.

.. image:: datasheet_iq.png

VBAT current on a staircase up to 4.5 V and back, code 16, at tt, ss_cold
and ff_hot.

Error budget
------------

The untrimmed rising threshold is VTRIP times the divider's ratio. ``make
budget`` moves one quantity at a time, runs the trip chain and the divider
alone at tt, and sums the moves. On 2026-12-25, with the bias, pre-regulator
and divider extracted and before the two-cell devices joined the divider, VTRIP is 1082.3 mV and the ratio 2.7806 at code 16,
for 3.009 V.

====================== ========================= ===========================
Source                 Move                      Threshold error at VBAT
====================== ========================= ===========================
NMOS Vt                +-45 mV                   +155 / -155 mV
bias resistor          +45 / -48 ohm/sq          +132 / -91 mV
NMOS mobility          +-5%                      +40 / -36 mV
poly heads             +-12.5%                   +-0.7 mV
PMOS Vt, mobility      +-80 mV, +-10%            under 0.7 mV
divider sheet          +-300 ohm/sq              under 0.2 mV
mismatch               3 sigma of 30 samples     +-203 mV (sigma 67.8 mV)
====================== ========================= ===========================

================================== =================================
Untrimmed threshold                Range
================================== =================================
predicted, worst-case sum          2.523 to 3.541 V
predicted, root-sum-square         2.719 to 3.300 V
measured, five corners             2.853 to 3.159 V
measured, 30 samples at tt         2.881 to 3.180 V (sigma 67.9 mV)
================================== =================================

The trim accepts readings from 2.57 to 3.45 V, so a part at the far end of
the worst-case sum is rejected at trim. At the other corners the
root-sum-square is 247 mV (ss_cold) to 362 mV (ff_hot), where the bias
resistor weighs most.

Threshold noise (estimate)
--------------------------

This is an estimate from .noise, not a measured jitter. At tt and 27 C the
trip chain at its switching point gives 133 uV rms referred to TRIP, from 1
Hz to 1 GHz, with the divider's thermal noise added by hand because ngspice
gives res_xhigh_po bodies none. At VBAT this is about 0.37 mV rms of
threshold noise, from ``make budget`` on 2026-12-25, before the two-cell
devices joined the divider. The same estimate gives
0.27 mV rms at ss_cold and 0.53 mV rms at ff_hot.


Threshold model
---------------

The model predicts both thresholds from two block curves at the corner's
own temperature: HYST against TRIP from the trip stage, and the divider's
TRIP/VBAT against HYST. The rising threshold is VTRIP times the divider's
ratio with the hysteresis section shorted, and the falling one the same with
the section in. The curves carry the switch's resistance while it turns on
and the inverter's finite gain. The ``model`` bench of ``signoff run
signoff/ascul.toml`` (2026-12-26) takes the curves from the same netlist as
every other row, so the divider is the extracted one, and compares the model
with the whole circuit's quasi-static thresholds read at 0.5 and 0.25 mV/us
and taken to zero rate.

======== =========== =========== =========== =========== =========
Corner   Model rise  Part rise   Model fall  Part fall   Worst gap
======== =========== =========== =========== =========== =========
tt       3.0097 V    3.0048 V    2.6863 V    2.6850 V    4.89 mV
ss_cold  3.0691 V    3.0643 V    2.7388 V    2.7370 V    4.80 mV
ff_hot   3.0135 V    3.0082 V    2.6904 V    2.6890 V    5.21 mV
sf       2.8568 V    2.8523 V    2.5498 V    2.5486 V    4.49 mV
fs       3.1627 V    3.1574 V    2.8230 V    2.8215 V    5.30 mV
======== =========== =========== =========== =========== =========

Changes from the published design
---------------------------------

ASCUL ports the inverter-trip-point UVLO of M. R. Hoque and S. S. Ang, "A
CMOS Under-voltage Lockout Circuit" (sections II and III). These are its
changes, each with the simulation that backs it. The figures are from the
run of the Specification section, and the rows of the blocks alone from the
run of the Drawn cells section.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Published design
     - ASCUL
     - Simulation that backs it
   * - The inverters switch at VREG/2, set by equal PMOS and NMOS strengths.
     - The first inverter switches at VGS of a copy of the bias's NMOS unit at
       I_B, with a pull-up that carries I_B. VREG drops out of the threshold,
       and the bias is sized so that this VGS sits near its
       zero-temperature-coefficient point.
     - rise_trimmed at -40, 27 and 85 C at every corner, 2.982 to 3.034 V.
       The model bench finds TRIP at the loop's turning point between
       1.027 V (sf) and 1.138 V (fs), with VREG between 2.04 and 2.28 V.
   * - Three series MOS diodes set VREG at 2.6 V.
     - A PMOS diode in its own well on VREG over an NMOS diode set VREG near
       2.1 V, so every block works from VBAT = 2.05 V, and the error path is
       a current mirror into sixteen pass units.
     - prereg_output on the extracted pre-regulator alone, 2.013 to 2.415 V.
       prereg_stability 71.0 to 72.6 degrees, prereg_rejection 29.22 dB or
       more up to 100 kHz on the extracted leaves; it fails on the assembled
       top at ss_cold, where the top's wiring couples VBAT into VREG.
   * - 2.5 uA bias and about 12 uA in all.
     - I_B 0.246 uA at tt, 3.10 uA in all, of which the bias-good detector
       takes 0.235 uA with its copy of I_B at a quarter.
     - quiescent, 3.10 uA at tt. bias_current on the extracted bias alone,
       0.161 to 0.363 uA; bgood_current on the extracted detector alone,
       0.235 uA at tt.
   * - No trim. The threshold holds within about 8%.
     - Five PMOS-switched trim sections at the top of the string, one at
       27 C, with the NMOS switch kept only for the hysteresis at the bottom.
     - trim_range_down 17.9%, trim_range_up 16.7%, steps 1.08 to 1.20%. The
       untrimmed rising threshold spreads from 2.859 V (sf) to 3.163 V (fs)
       and trims to 2.982 to 3.034 V.
   * - The hysteresis section is sized by equation (7) for a set VREG.
     - A 6.5-unit section of the same res_xhigh_po units as the whole
       divider, its half unit a paralleled pair, so the ratio holds over
       process and the threshold pair keeps its ratio after trim.
     - hysteresis_trimmed 0.313 to 0.336 V at every corner and temperature.
       divider_ratio on the extracted divider, 2.7801 to 2.7805 against
       89/32.
   * - The output is the second inverter, and its delay grows with the load.
     - A level shifter to VBAT and a buffer drive the 2 pF gate.
     - fall_delay 0.83 to 1.36 us. ramp_high_by_3v3, 3.300 V.
   * - M12, the hysteresis switch, follows a full-swing first inverter.
     - The first inverter is starved and switches at VGS(I_B), so its output
       moves slowly near the threshold. The switch is driven by a third
       inverter after the decision, so OUT changes only once the hysteresis
       has engaged.
     - load_step and crossing_ripple, and their two-cell rows: exactly two
       edges at every corner on 0.4 V/ms crossings with the radio's 50 mV
       load step and with 50 mV of ripple at 100 kHz at four phases. The
       load step gave 78 edges at tt with the switch on the first
       inverter's output.
   * - Nothing holds the output while the bias starts.
     - A bias-good detector, on a copy of I_B against a reference current and
       on VREG headroom, holds OUT low and selects the rising threshold.
     - function_mismatch and hold_mismatch: 2 edges of OUT and of the
       detector on each of 30 samples at tt, ss_cold and ff_hot, at -40 and
       85 C. gating_fast_edge under 10 mV on 1 us edges and a 5 us dip to 1 V.
   * - Nothing acts when the supply collapses faster than the bias can
       follow.
     - A brown-out reset, run from charge kept at VBAT's last level, clears
       the output latch, OUT and the detector's output, so the part comes
       back in its power-up state.
     - brownout_return and brownout_return_2cell on the flat tops: OUT under
       1 mV while VBAT climbs from 1.2 to 2.80 V after a 1 us fall from OUT
       high to 0 or 0.4 V, at every corner.
       ramp_held_low 3.067 V or more.
