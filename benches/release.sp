* release: VBAT at which the bias-good detector releases on a slow power-up,
* and where it holds again on a slow power-down
.include circuits/ascul_core.spice
.include circuits/ascul_uvlo.spice

* 0 to 2.4 V in 1 ms and back in 1 ms, slow against every start-up and
* settling time
VSUP VSUP 0 PWL(0 0 1m 2.4 1.1m 2.4 2.1m 0)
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
save v(vbat) i(vsup) v(out) v(xdut.xcore.vreg) v(xdut.xcore.trip) v(xdut.xcore.hyst)
+ v(xdut.xcore.bg) v(xdut.xcore.bgok)
tran 0.5u 2.1m 0 2u uic

* release
* Before the pre-regulator starts, near VBAT = 1.2 V, BGOK can lie above a
* VREG of a few tens of mV, so the release is the last rise and the hold the
* first fall after the top of the ramp.
let released = v(xdut.xcore.bgok) - v(xdut.xcore.vreg)/2
meas tran released_at find v(vbat) when released=0 rise=last
meas tran held_at find v(vbat) when released=0 fall=1 td=1.1m
meas tran highest_out max v(out)
let highest_mv = highest_out*1000
echo "note: highest output up to 2.4 V $&highest_mv mV"

* false solutions
let ceiling = vecmax(v(vbat)) + 0.3
let highest = vecmax(v(xdut.xcore.vreg))
let lowest = vecmin(v(xdut.xcore.vreg))
foreach node v(out) v(xdut.xcore.trip) v(xdut.xcore.hyst) v(xdut.xcore.bg) v(xdut.xcore.bgok)
  if vecmax($node) gt highest
    let highest = vecmax($node)
  end
  if vecmin($node) lt lowest
    let lowest = vecmin($node)
  end
end
meas tran supply_peak max i(vsup) from=20u to=2.1m
meas tran supply_dip min i(vsup) from=20u to=2.1m
let drawn_ma = max(abs(supply_peak), abs(supply_dip))*1000
if (highest gt ceiling) or (lowest lt -0.3) or (drawn_ma gt 1)
  echo "note: a node left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or VBAT drew over 1 mA ($&drawn_ma mA), a false solution, so no figure"
else
  echo "release_v = $&released_at"
  echo "hold_v = $&held_at"
end
.endc
.end
