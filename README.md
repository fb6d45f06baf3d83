# ASCUL

ASCUL is a trimmed, bandgap-free under-voltage lockout for the single Li-ion
cell of a low-power radio SoC, built from the 5 V devices of the SKY130 PDK and
powered from the cell alone. Its output closes the radio's power switch once
VBAT rises past 3.00 V and opens it again about 300 mV lower. The whole IP draws
3.10 uA at 3.6 V and tt (quiescent, in the run of the Results section). A
second top level, ascul_uvlo2, serves a pack of two cells in series with the
same core: it runs from the tap between the cells and senses the pack top,
with a threshold of 6.00 V.

It ports the inverter-trip-point UVLO of Hoque and Ang ("A CMOS Under-voltage
Lockout Circuit", sections II and III) to SKY130. A divided VBAT drives a
current-starved inverter whose switching point is VGS of an NMOS at the bias
current I_B. I_B comes from a beta multiplier sized so that this VGS sits at its
zero-temperature-coefficient point, and the inverters run from a pre-regulator
set by two stacked MOS diodes. A 5-bit trim at 27 C brings the rising threshold
to 3.00 V. The production tester finds the code with ascul_trim_search, a small
successive-approximation block in SystemVerilog that tries codes on the TRIM
pins and reads OUT back, so the trimmed threshold rests on the part itself.
When VBAT collapses faster than the core can follow, a brown-out reset run
from charge stored at VBAT's last level clears the output latch, so OUT comes
back low and stays low until VBAT passes the rising threshold again.

The datasheet (doc/datasheet.rst) gives the specification table with the
source of every figure, the trim procedure, the production trim by search, the
two-cell part, the error budget, the noise estimate, the curves and the changes
from the published design.

```
VBAT ─┬────────────┬──────────────────┬──────────────────────┬───────────────┐
      │            │                  │                      │               │
 [startup] ──► [bias] ──PBIAS/NBIAS──► [prereg] ──VREG──► [trip: inverters] ──► [level shifter, buffer] ──► OUT (2 pF)
               1:4 pair               pass PMOS, two      switch at            held low until the
               res_high_po            MOS diodes, EA─PG   TRIP = VGS(I_B)      bias-good detector releases,
                                                          ▲          │ HYST    cleared by the brown-out reset
 SENSE ─► [R_PRE 90 units] ─ TOP ─► [string 2.4 Mohm] ─ TRIP ┘     ▼
           over an n-well on TOP     TRIM[4:0] ─► PMOS trim switches, NMOS hysteresis switch,
                                     RANGE ─► NMOS range switch (2 of the 6.5 hysteresis units)

 ascul_uvlo  (one cell):  SENSE = TOP = VBAT, RANGE = VSS
 ascul_uvlo2 (two cells): VBAT = tap between the cells, SENSE = pack top, TOP inside, RANGE = VBAT
```

Both tops are hard macros of 226 x 268 um with the same floorplan and pins
(datasheet, Integration); the pins sit on the top and bottom edges:

```
               SENSE (ascul_uvlo2)       TRIM0..TRIM4
 y 268 ──────────┬───────────────────────┬┬┬┬┬────────────┐  met4 pins
 VBAT strap, met5, y 264.5 to 267.5                       │
   ┌───────────┐          ┌─────────────────────────────┐ │
   │ ascul_    │          │ ascul_divider               │ │
   │ bgood     │ channel  │                             │ │
   │           │    V     │                             │ │
   │           ├───────┐  │                             │ │
   │           │ start-│  │                             │ │
   └───────────┤ up    │  │                             │ │
               └───────┘  │                             │ │
   ┌─────────────────┐    │                             │ │
   │ ascul_prereg    │    └─TRIP──RANGE───────────HYST──┘ │
   └─────────────────┘      channel A                     │
   ┌─────────────────┐    ┌─────────────────┐             │
   │ ascul_bias      │    │ ascul_trip      │             │
   └─────────────────┘    └────────┬────────┘             │
 VSS strap, met5, y 0 to 3         │                      │
 y 0 ──────────────────────────────OUT, met4 pin at x 170.7
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VBAT | supply | 0 to 4.5 V | cell voltage, the only supply |
| VSS | ground | 0 V | |
| OUT | output | VSS or VBAT | high when VBAT is good, drives a 2 pF load-switch gate |
| TRIM4 to TRIM0 | input | VSS or VBAT, static, held from power-up | threshold code, 16 is the untrimmed mid code, a higher code gives a higher threshold |

ascul_uvlo2 has the same TRIM pins, and these:

| Port | Direction | Level | Function |
|---|---|---|---|
| VBAT | supply | 0 to 4.5 V | tap between the two cells, the only supply |
| SENSE | input | 0 to 8.4 V, 9 V at most | pack top, drives the divider only |
| VSS | ground | 0 V | pack bottom |
| OUT | output | VSS or VBAT | high when the pack is good |

## Files

| Path | Contents |
|---|---|
| logic/ | the trim search RTL (ascul_trim_search.sv), its self-checking Icarus testbench, and the stock OpenROAD flow's config, constraints and script (flow.py) |
| circuits/ | one hand-written subcircuit a block: ascul_startup, ascul_bias, ascul_prereg, ascul_divider, ascul_bgood (bias-good detector), ascul_trip, and the top levels ascul_core (pre-regulator loop open between EA and PG), ascul_uvlo and ascul_uvlo2 (two cells) |
| layout/ | one klayout.db file a drawn cell (ascul_startup, ascul_bias, ascul_prereg, ascul_divider, ascul_bgood, ascul_trip, and the tops ascul_uvlo and ascul_uvlo2), their shared primitives (primitives.py), the assembly of the six leaves and their wiring that both tops place (ascul_assembly.py), and ascul_layout.py, which draws them all into build/gds/ |
| benches/ | ngspice decks, the Python command benches that trim the part before they measure it, the return from a brown-out on the flat tops (brownout.py), the logic bench (logic.py), the co-simulation of the trim search with the transistors (search.py, with its scalar-port wrapper search_wrapper.sv), the model bench (agreement.py), the slow crossings with a load step and with ripple (crossing.py), the detector's margins on the schematic (detector.sp), the two-cell triangles (triangle.py) and device voltages (stress.py), the error budget and noise benches, the datasheet's rate and Iq sweeps, and the waveform measurements (measure.py); the command benches take `--cells 2` for the two-cell part |
| model/ | the threshold model (threshold.py), the divider equation for both ranges, the error budget's sums, the production trim function, and the trim search's levels and expected outcome (search.py) |
| scripts/ | the divider reduction, the tops' LEF writer (write_lef.py), the full-against-reduced comparison, the recorders of the false-solution test cases, the two-cell share of parts in reach (share_2cell.py) and the plots in doc/ (plot_curves.py, plot_datasheet.py, plot_layout.py, plot_flow.py) |
| signoff/ | the sign-off configurations, the copy of the locked limits, the pending list, and outside CI the corner crossings, the error budget, the datasheet's curves, the two-cell mismatch runs, the brown-out mismatch runs and the two-cell device voltages |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design notes, the design review table and the plots |

## Use

    make                  # every bench of the whole circuit at the typical corner on the nominal part, with its figures (mismatch samples are left to make test)
    make layout           # draw the six leaf cells and both tops, extract the divider and the tops and reduce them, write the tops' LEF to build/lef (needs $PYTHON_EXE with klayout)
    make logic            # the trim search's Icarus testbench alone
    make flow             # the trim search through the stock OpenROAD flow, then the routed block's view in doc/
    make test             # what CI runs: layout, pytest, signoff run on every configuration, then signoff/pending
    make crossings        # outside CI: trim, trimrange, function, ramp, search, their two-cell benches and the tops' brown-out at the four corner combinations left out
    make mismatch-2cell   # outside CI: the two-cell triangles and trim search on 30 mismatch samples at both temperature ends
    make share-2cell      # outside CI: the share of 30 samples inside the two-cell trim reach at ss_cold, ff_hot, sf and fs
    make mismatch-crossing # outside CI: the slow crossings with the load step and with ripple on 30 mismatch samples at both temperature ends
    make mismatch-brownout # outside CI: the brown-out return on the flat one-cell top, 30 mismatch samples at both temperature ends
    make margins          # outside CI: the bias-good detector's release ratio and supply-check levels in the whole core, 30 samples, on the schematic
    make stress           # outside CI: device voltages of the two-cell part at 9 V, junctions with the cells 0.4 V apart, off-switch leakage
    make compare-reduced  # outside CI: Magic's whole divider against the reduced one at tt and ss_cold
    make budget           # outside CI: the threshold error budget and the noise estimate at tt
    make datasheet-curves # outside CI: the rate and Iq sweeps, then the datasheet's plots from the last signoff run

`make` on a fresh clone took 3 min 20 s on 8 cores (2026-12-25): it draws
the cells, extracts the divider and the tops, and runs every bench of the
whole circuit at tt on the nominal part, eight at a time, each ngspice on one
thread (`JOBS=N` sets how many). The 30 mismatch samples of the mismatch rows
are left to `make test`.

The project needs the sign-off command `signoff` on PATH, with ngspice 45
(with its Icarus bridge for d_cosim), Icarus Verilog, Yosys, OpenROAD with
its flow in FLOW_HOME, Magic, Netgen, KLayout and the SKY130 PDK under
PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. Python
needs numpy, scipy and pytest (`.ci/run` installs them into a virtual
environment in build/venv), and matplotlib for the plots only.

The production trim takes the rising threshold measured quasi-statically at
code 16 and 27 C, with the start of its slow window, and returns the code:

    python3 -m model.trim 3.12 --window-start 2.97     # prints 13
    python3 -m model.trim 6.10 --window-start 5.83 --cells 2     # prints 13

## Results

From `signoff run signoff/ascul.toml` on 2026-12-26, with all six leaves
(ascul_startup, ascul_bias, ascul_prereg, ascul_divider, ascul_bgood and
ascul_trip) extracted from their layout (capacitance only, the divider
reduced as the design notes describe). Every row runs on that netlist, at
tt, ss_cold, ff_hot, sf and fs. The trim search logic runs as RTL in Icarus,
alone and co-simulated with that netlist through ngspice's d_cosim. The run
ended SIGNOFF PASS, with every locked row and every row of our own met.
All three planted faults (tests/faults/: two in the
circuit, each patching the schematic and the drawing, one in the logic) were
caught, as were the layout fault of signoff/ascul_core.toml and the
assembly fault of signoff/ascul_top.toml. The rows with the suffix _2cell are our own, for
ascul_uvlo2, with SENSE swept and the tap at half of it.

| Row | Limit | tt | All five corners |
|---|---|---|---|
| function_typical, function | 2 edges | 2 | 2 |
| rise_trimmed at -40, 27, 85 C | 2.85 to 3.15 V | 3.022, 3.011, 3.011 V | 2.982 to 3.034 V |
| rise_untrimmed | 2.55 to 3.45 V | 3.011 V | 2.859 to 3.163 V |
| rise_untrimmed_mismatch, 30 samples | 2.55 to 3.45 V | 2.880 to 3.163 V | |
| hysteresis_trimmed at -40, 27, 85 C | 0.25 to 0.35 V | 0.329, 0.328, 0.327 V | 0.313 to 0.336 V |
| trim_range_down | at least 16% | 17.87% | 17.86 to 17.88% |
| trim_range_up | at least 16% | 16.70% | 16.68 to 16.73% |
| trim_step_max | at most 1.5% | 1.19% | 1.17 to 1.20% |
| trim_step_min | at least 0.5% | 1.09% | 1.08 to 1.10% |
| ramp_held_low | at least 2.80 V | 3.074 V | 3.045 to 3.141 V |
| ramp_high_by_3v3 | at least 3.0 V | 3.300 V | 3.300 V |
| ramp_bias_start | at least 0.05 uA | 0.246 uA | 0.173 to 0.327 uA |
| fall_delay | at most 20 us | 1.07 us | 0.83 to 1.36 us |
| quiescent | at most 8 uA | 3.10 uA | |
| quiescent_budget (own row) | at most 3.15 uA | 3.10 uA | |
| prereg_stability | at least 45 deg | 71.5 deg | 71.0 to 72.6 deg |
| model_agreement | at most 20 mV | 4.89 mV | 4.49 to 5.30 mV |
| ripple_immunity (stretch) | 0 edges | 0 | 0 |
| prereg_rejection (stretch), met on the extracted leaves; fails on the assembled top at ss_cold, where the top's wiring couples VBAT into VREG | at least 26 dB | 29.8 dB | 29.2 to 30.4 dB |
| gating_fast_edge (own row) | at most 0.3 V | 8.1 mV | 6.5 to 9.7 mV |
| gating_fast_edge_mismatch (own row), ff_hot, 30 samples | at most 0.3 V | | 6.3 to 7.1 mV |
| function_mismatch (own row), 30 samples at -40 and 85 C | 2 edges | 2 on every sample | 2 on every sample at tt, ss_cold, ff_hot |
| hold_mismatch (own row), same samples | 2 BGOK edges | 2 on every sample | 2 on every sample at tt, ss_cold, ff_hot |
| load_step (own row), 0.4 V/ms crossings, 50 mV load step | 2 edges | 2 | 2 |
| crossing_ripple (own row), same crossings, 50 mV of ripple at 100 kHz, four phases | 2 edges | 2 | 2 |
| search_rise_trimmed at -40, 27, 85 C, code from the trim search | 2.85 to 3.15 V | 3.022, 3.011, 3.011 V | 2.985 to 3.034 V |
| search_rise_trimmed_mismatch (own row), 30 samples at -40 and 85 C | 2.85 to 3.15 V | 2.978 to 3.037 V | |
| logic_bench, 1812 one-cell and 2153 two-cell cases in Icarus | 0 failures | 0 | |
| logic_reset | 0 unknown outputs | 0 | |
| flow_setup_slow, flow_hold_slow, 5% derate | at least 0 ns | 9.394, 0.582 ns | |
| flow_setup_fast, flow_hold_fast, 5% derate | at least 0 ns | 9.812, 0.204 ns | |
| flow_route | 0 violations | 0 | |
| rise_trimmed_2cell at -40, 27, 85 C | 5.70 to 6.30 V | 6.013, 5.990, 5.989 V | 5.984 to 6.042 V |
| hysteresis_trimmed_2cell at -40, 27, 85 C | 0.50 to 0.70 V | 0.620, 0.616, 0.615 V | 0.610 to 0.630 V |
| function_2cell, function_tap_high_2cell, function_tap_low_2cell | 2 edges | 2 | 2 |
| fall_delay_2cell, 6.4 to 5.0 V in 1 us | at most 20 us | 2.48 us | 1.86 to 2.85 us |
| ramp_held_low_2cell, 0 to 7.2 V in 100 us | at least 5.60 V | 6.183 V | 6.183 to 6.304 V |
| search_rise_trimmed_2cell at -40, 27, 85 C | 5.70 to 6.30 V | 6.047, 6.024, 6.022 V | 5.984 to 6.047 V |
| rise_untrimmed_2cell_mismatch, 30 samples | 5.5361 to 6.5889 V | 5.796 to 6.367 V | |
| model_agreement_2cell | at most 20 mV | 6.01 mV | 5.66 to 6.44 mV |
| load_step_2cell, crossing_ripple_2cell (own rows), twice the levels, rate, drop and ripple | 2 edges | 2 | 2 |

The ss_cold corner runs at -40 C and ff_hot at 85 C. The trimmed rows take
the code found at 27 C and are read again at both temperature ends. The
logic's rows stand at one corner, because an Icarus run and the flow's own
Liberty corners do not depend on the analog corner. The two-cell untrimmed
threshold lies inside the two-cell trim reach on every sample at tt, and on
30, 30, 28 and 28 of 30 samples at ss_cold, ff_hot, sf and fs (`make
share-2cell`, 2026-12-26). The routed trim search is
214 cells of sky130_fd_sc_hd on a 4832 um2 die, at 50 MHz. Thresholds
are read quasi-statically, 0.5 mV/us through a window that must prove itself,
as the design notes describe.

![Power-up ramp and threshold against trim code](doc/curves_tt.png)

The plot is made by `python3 scripts/plot_curves.py build/signoff/ascul
doc/curves_tt.png` after a signoff run.

## Layout

`signoff run signoff/ascul_core.toml` (2026-12-26) finds no drc error and an
lvs match in each of the six leaves, and holds each block alone to a row of its own.

| Cell | Area | Wiring capacitance | Block row, five corners |
|---|---|---|---|
| ascul_startup | 1355 um2 | 145.4 fF | I_B reached on a 0 to 3.6 V ramp, 0.161 to 0.363 uA (0.13 to 0.42) |
| ascul_bias | 2766 um2 | 42.7 fF | I_B 0.161 to 0.363 uA (0.13 to 0.42) |
| ascul_prereg | 4048 um2 | 230.8 fF | VREG 2.013 to 2.415 V (1.8 to 2.5) |
| ascul_divider | 24674 um2 | 1515.8 fF | VBAT/TRIP at code 16, 2.7801 to 2.7805 (2.766 to 2.796); SENSE/TRIP of the two-cell strap, 5.5884 to 5.5894 (5.578 to 5.609) |
| ascul_trip | 3788 um2 | 283.7 fF | switching point less NBIAS, +2.4 to +3.7 mV (-8 to +13) |
| ascul_bgood | 8194 um2 | 844.8 fF | release on a VREG ramp, 1.395 to 2.018 V (1.25 to 2.10); each sink over the reference, 0.0313 to 0.0335 (0.028 to 0.036); 0.235 uA at tt (0.10 to 0.25) |
| ascul_uvlo | 60568 um2 (226 x 268 um) | 3156.3 fF | flat top's rising threshold at code 16, 2.858 to 3.163 V (2.55 to 3.45), 0.30 to 0.40 mV from the extracted leaves (at most 5); OUT on the return from a brown-out, 0.24 to 0.96 mV (at most 0.3 V) |
| ascul_uvlo2 | 60568 um2 (226 x 268 um) | 3221.8 fF | the same on SENSE, 5.751 to 6.366 V (5.5361 to 6.5889), 0.58 to 0.79 mV from the extracted leaves (at most 5); OUT on the return from a brown-out, read on the tap, 0.24 to 0.96 mV (at most 0.3 V) |

The two tops are assembled from the six drawn leaves with the wiring between
them, their straps and their pins, and `signoff run signoff/ascul_top.toml`
(2026-12-26) judges them flat: no drc error, an lvs match, a LEF abstract
(build/lef/, written by scripts/write_lef.py in `make layout`) that covers all
their metal, the rows above at the five corners, and the planted assembly
fault (an open strap from EA to PG) caught by lvs. The brown-out rows
(brownout_return and brownout_return_2cell, our own) trim the flat top,
settle it with OUT high, let VBAT fall in 1 us to 0 or 0.4 V for 50 us and
bring it back at 36 mV/us or in 1 us, and read OUT's peak while VBAT (the
tap) climbs from 1.2 to 2.80 V. On 30 mismatch samples at tt, ss_cold and
ff_hot, each at -40 and 85 C, the one-cell row reads 1.93 mV at most (`make
mismatch-brownout`, 2026-12-26). They are never listed in
signoff/ascul.toml, whose rows run on the extracted leaves. The wiring
capacitance of a top is that of its flat extraction with the divider's
chains merged, as the benches simulate it (3293 and 3309 fF before).

![ascul_bias](doc/layout_ascul_bias.png) ![ascul_prereg](doc/layout_ascul_prereg.png)

![ascul_divider](doc/layout_ascul_divider.png)

![ascul_startup](doc/layout_ascul_startup.png) ![ascul_trip](doc/layout_ascul_trip.png)

![ascul_bgood](doc/layout_ascul_bgood.png)

![ascul_uvlo](doc/layout_ascul_uvlo.png) ![ascul_uvlo2](doc/layout_ascul_uvlo2.png)

![ascul_trim_search, routed](doc/layout_ascul_trim_search.png)

The views are made by `$PYTHON_EXE scripts/plot_layout.py` after `make layout`,
and the routed trim search's by `make flow`.

## Continuous integration

`.ci/run` installs the Python packages into a virtual environment in
build/venv, checks that the chip machine's tools are on PATH, and runs
`make test`. One whole pass from a fresh clone with no HOME took 23 min 31 s
on 8 cores (2026-12-25, commit "Load-step crossing at a 0.5 us step, two
edges on all 180 mismatch runs; five attempts at the detector's release
recorded") and ended
with SIGNOFF PASS for ascul, ascul_core and ascul_top. The slow-crossing
benches and the two-cell benches run at all five corners. What is not built
yet, and every figure not met, is listed in signoff/pending, which `make
test` prints at the end: the detector's release at ss_cold, -40 C, 2.027 V
of VBAT (release bench on the extracted core, 2026-12-26), 27 mV above the
2.0 V that the plan gives, after five attempts that the design notes record.
