* block_trip: switching point of ascul_trip against NBIAS of a drawn ascul_bias

.param vreg_level = 2.2
.csparam vreg_level = 2.2
VBAT VBAT 0 PWL(0 0 20u {vdd})
VREG VREG 0 PWL(0 0 5u {vreg_level})
XBIAS VREG 0 NBIAS PBIAS ascul_bias

* the core rests at zero current from uic, so a short current into NBIAS starts it
IKICK 0 NBIAS PULSE(0 1u 10u 1u 1u 2u 1)

* detector released: BGOK high, BGB low
XDUT VBAT VREG 0 TRIP HYST OUT NBIAS PBIAS VREG 0 ascul_trip

* TRIP rises at 0.5 mV/us from well below any corner's NBIAS, through about
* the divider's source resistance, once the core has settled
VRAMP RAMP 0 PWL(0 0.85 100u 0.85 1100u 1.35)
RTRIP RAMP TRIP 470k

.control
set num_threads=1
save v(vbat) v(vreg) v(trip) v(nbias) v(pbias) v(hyst) v(out) i(vreg) i(vbat)
tran 0.1u 1100u 0 0.5u uic

* false solutions
let ceiling = vecmax(v(vbat)) + 0.3
let highest = vecmax(v(hyst))
if vecmax(v(out)) gt highest
  let highest = vecmax(v(out))
end
if vecmax(v(nbias)) gt highest
  let highest = vecmax(v(nbias))
end
if vecmax(v(pbias)) gt highest
  let highest = vecmax(v(pbias))
end
let lowest = vecmin(v(hyst))
if vecmin(v(out)) lt lowest
  let lowest = vecmin(v(out))
end
if vecmin(v(nbias)) lt lowest
  let lowest = vecmin(v(nbias))
end
if vecmin(v(pbias)) lt lowest
  let lowest = vecmin(v(pbias))
end
meas tran vreg_current avg i(vreg) from=50u to=100u
meas tran vbat_current avg i(vbat) from=50u to=100u
let supply_ua = abs(vreg_current*1e6) + abs(vbat_current*1e6)

* the window: HYST high and OUT low when the ramp starts
meas tran hyst_start find v(hyst) at=100u
meas tran out_start find v(out) at=100u

* switching point on the rising ramp
* NBIAS is read 10 us before the crossing, because the switching edge kicks
* it through the starved devices' gates while HYST passes VREG/2.
let half = vreg_level/2
meas tran crossing when v(hyst)=half fall=1
meas tran trip_at find v(trip) when v(hyst)=half fall=1
let before = crossing - 10u
meas tran nbias_at find v(nbias) at=$&before
meas tran nbias_kicked find v(nbias) at=$&crossing
meas tran out_end find v(out) at=1100u
let offset_mv = (trip_at - nbias_at)*1000
let lead_mv = (trip_at - 0.85)*1000
let kick_mv = (nbias_kicked - nbias_at)*1000
echo "note: NBIAS $&nbias_at V, moved $&kick_mv mV by the edge, HYST falls at $&crossing s, $&lead_mv mV into the ramp, OUT $&out_end V at the end"

if (highest gt ceiling) or (lowest lt -0.3) or (supply_ua gt 1000)
  echo "note: a node left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or a supply drew over 1 mA, a false solution, so no figure"
else
  if (hyst_start lt half) or (out_start gt 0.3) or (lead_mv lt 50)
    echo "note: HYST was $&hyst_start V and OUT $&out_start V when the ramp started, or the crossing came under 50 mV into it, so no figure"
  else
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
