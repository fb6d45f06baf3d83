* detector: margins of the bias-good detector in the whole core, the settled
* copy of I_B over its release level and the supply check's two levels
.include circuits/ascul_core.spice
.include circuits/ascul_uvlo.spice

* Slow between 0.9 and 2.15 V, where the supply check's levels lie at every
* corner, and settled at 3.6 V in between. Halving the 0.6 V/ms moves each
* level by 6 mV or less; at 2.4 V/ms SA lagged and the hold at ff, 85 C read
* 21 mV lower.
VSUP VSUP 0 PWL(0 0 0.1m 0.9 2.18m 2.15 2.3m 3.6 2.5m 3.6 2.6m 2.15 4.68m 0.9)
RSUP VSUP VBAT 10
RTRIM4 TRIM4 VBAT 10k
RTRIM3 TRIM3 0 10k
RTRIM2 TRIM2 0 10k
RTRIM1 TRIM1 0 10k
RTRIM0 TRIM0 0 10k
XDUT VBAT 0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ascul_uvlo
CLOAD OUT 0 2p

.control
set num_threads=1

* device currents need the schematic
save v(vbat) i(vsup) v(out) v(xdut.xcore.vreg) v(xdut.xcore.trip) v(xdut.xcore.hyst)
+ v(xdut.xcore.bg) v(xdut.xcore.bgok) v(xdut.xcore.xbgood.supplyok)
+ @m.xdut.xcore.xbgood.xmcopy.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xbgood.xmsink1a.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xbgood.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xbgood.xmref12.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1u 4.68m 0 1u uic

* settled copy over the release level
* Released, the second sink is switched off, so its twin stands in for it.
* The pull-up on BIASLOW counts through the decision device's gain of four.
meas tran copy avg @m.xdut.xcore.xbgood.xmcopy.msky130_fd_pr__pfet_g5v0d10v5[id] from=2.45m to=2.5m
meas tran sink avg @m.xdut.xcore.xbgood.xmsink1a.msky130_fd_pr__nfet_g5v0d10v5[id] from=2.45m to=2.5m
meas tran pull avg @m.xdut.xcore.xbgood.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] from=2.45m to=2.5m
meas tran reference avg @m.xdut.xcore.xbgood.xmref12.msky130_fd_pr__pfet_g5v0d10v5[id] from=2.45m to=2.5m
let level = 2*abs(sink) + abs(pull)/4
let ratio = abs(copy)/level
let copy_na = abs(copy)*1e9
let level_na = level*1e9
let reference_na = abs(reference)*1e9

* supply check, both ways
* Read on SUPPLYOK against VREG/2. Before the pre-regulator starts, SUPPLYOK
* can lie above a VREG of a few tens of mV, so the release is the last rise
* before the top of the ramp, which the mask below keeps apart from the fall.
* A level that is never crossed reads 9 V for the release and 0 V for the
* hold, which fail their rows.
let top = 2.4m
let ok = v(xdut.xcore.xbgood.supplyok) - v(xdut.xcore.vreg)/2
let rising = ok*(time lt top) - (time ge top)
let release_vreg = 9
let release_vbat = 9
let hold_vreg = 0
let hold_vbat = 0
meas tran release_vreg find v(xdut.xcore.vreg) when rising=0 rise=last
meas tran release_vbat find v(vbat) when rising=0 rise=last
meas tran hold_vreg find v(xdut.xcore.vreg) when ok=0 fall=1 td=2.4m
meas tran hold_vbat find v(vbat) when ok=0 fall=1 td=2.4m

* false solutions
let ceiling = vecmax(v(vbat)) + 0.3
let highest = vecmax(v(xdut.xcore.vreg))
let lowest = vecmin(v(xdut.xcore.vreg))
foreach node v(out) v(xdut.xcore.trip) v(xdut.xcore.hyst) v(xdut.xcore.bg) v(xdut.xcore.bgok) v(xdut.xcore.xbgood.supplyok)
  if vecmax($node) gt highest
    let highest = vecmax($node)
  end
  if vecmin($node) lt lowest
    let lowest = vecmin($node)
  end
end
meas tran supply_peak max i(vsup) from=20u to=4.68m
meas tran supply_dip min i(vsup) from=20u to=4.68m
let drawn_ma = max(abs(supply_peak), abs(supply_dip))*1000
if (highest gt ceiling) or (lowest lt -0.3) or (drawn_ma gt 1)
  echo "note: a node left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or VBAT drew over 1 mA ($&drawn_ma mA), a false solution, so no figure"
else
  echo "release_ratio = $&ratio"
  echo "copy_na = $&copy_na"
  echo "level_na = $&level_na"
  echo "reference_na = $&reference_na"
  echo "supply_release_vreg_v = $&release_vreg"
  echo "supply_release_vbat_v = $&release_vbat"
  echo "supply_hold_vreg_v = $&hold_vreg"
  echo "supply_hold_vbat_v = $&hold_vbat"
end
.endc
.end
