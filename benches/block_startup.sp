* block_startup: I_B that ascul_startup brings ascul_bias to on a supply ramp

* VBAT ramps from 0 V in 100 us, and VREG follows it until it reaches the
* level where the pre-regulator holds it. The core gets no kick from the
* bench: only the start-up leg can take it out of its zero-current state.
.param vreg_level = 2.2
.csparam vreg_level = 2.2
VBAT VBAT 0 PWL(0 0 100u {vdd})
VREG VREG 0 PWL(0 0 {100u*vreg_level/vdd} {vreg_level})
XSTART VBAT 0 VREG NBIAS PBIAS EA ascul_startup
XBIAS VREG 0 NBIAS PBIAS ascul_bias

* the error-path output sees the pre-regulator's pull-up, not the bench's VREG
REA VBAT EA 10meg

.control
set num_threads=1
save v(vbat) v(vreg) v(nbias) v(pbias) v(ea) i(vreg) i(vbat)
tran 0.1u 300u 0 0.5u uic

* false solutions
let ceiling = vecmax(v(vbat)) + 0.3
let highest = vecmax(v(nbias))
if vecmax(v(pbias)) gt highest
  let highest = vecmax(v(pbias))
end
if vecmax(v(ea)) gt highest
  let highest = vecmax(v(ea))
end
let lowest = vecmin(v(nbias))
if vecmin(v(pbias)) lt lowest
  let lowest = vecmin(v(pbias))
end
if vecmin(v(ea)) lt lowest
  let lowest = vecmin(v(ea))
end

* settled supply currents
meas tran supply_early avg i(vreg) from=200u to=250u
meas tran supply avg i(vreg) from=250u to=300u
meas tran leg avg i(vbat) from=250u to=300u
meas tran nbias_end find v(nbias) at=300u
let ib_ua = -supply/2*1e6
let leg_na = -leg*1e9
let drift_pct = (supply - supply_early)/supply*100
echo "note: NBIAS $&nbias_end V, start-up leg and EA pull-up $&leg_na nA from VBAT, I_B moved $&drift_pct % from the previous 50 us"

if (highest gt ceiling) or (lowest lt -0.3) or (abs(ib_ua) gt 500) or (abs(leg_na) gt 1e6)
  echo "note: a node left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or a supply drew over 1 mA, a false solution, so no figure"
else
  echo "ib_ua = $&ib_ua"
end
.endc
.end
